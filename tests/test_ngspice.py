# ------------------------------------------------------------------ #
# test_ngspice.py: batch runs and figure lines                       #
# ------------------------------------------------------------------ #
import pytest

from maalowpass.ngspice import SimulationError, figures, mode_setting, run

DIVIDER = """divider
vsupply top 0 1.8
rupper top middle 3k
rlower middle 0 1k
.control
op
let middle = v(middle)
echo "middle_v = $&middle"
.endc
.end
"""


def test_figures_are_read():
    values = figures("a = 1\nnoise_uv = 2.5e+02\ntext line\n", ["noise_uv"])
    assert values == {"a": 1.0, "noise_uv": 250.0}


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="no f3db_mhz"):
        figures("code = 12\n", ["code", "f3db_mhz"])


@pytest.mark.parametrize("line", ["f3db_mhz = nan", "f3db_mhz = inf", "f3db_mhz = 4.9e+01MHz"])
def test_garbled_figure_fails(line):
    with pytest.raises(SimulationError):
        figures(f"code = 12\n{line}\n", ["code", "f3db_mhz"])


def test_divider_runs(tmp_path):
    assert figures(run(tmp_path / "divider", DIVIDER), ["middle_v"])["middle_v"] == pytest.approx(0.45)


def test_deck_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path / "broken", DIVIDER.replace("rlower middle 0 1k", "xlower middle 0 nokit_resistor"))


# ------------------------------------------------------------------ modes

def test_mode_defaults_to_50_mhz(monkeypatch):
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    assert mode_setting() == 0


@pytest.mark.parametrize("text, expected", [("1", 1), ("1.0", 1), ("0", 0)])
def test_mode_is_read(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_TRIM_MODE", text)
    assert mode_setting("trim_mode") == expected


@pytest.mark.parametrize("text", ["2", "0.5", "high", ""])
def test_garbled_mode_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_MODE", text)
    with pytest.raises(SimulationError):
        mode_setting()
