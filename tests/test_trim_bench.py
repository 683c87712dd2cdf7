# ------------------------------------------------------------------ #
# test_trim_bench.py: trim testbench headers and session moves       #
# ------------------------------------------------------------------ #
import importlib.util
from pathlib import Path

import pytest

from maalowpass.ngspice import Session, SimulationError, figures, run

BENCH = Path(__file__).resolve().parents[1] / "benches" / "trim.py"
SPEC = importlib.util.spec_from_file_location("trim_bench", BENCH)
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)

HEADER = """* tt temp=85
.option seed=1
.temp 85
.param vdd=1.7
.param mode=1.0
"""

# A divider whose lower leg has a temperature coefficient, whose upper leg
# follows code and whose shunt follows mode, with a nodeset on vdd.
DIVIDER = """divider
{header}
.param code = {code}
.param mode = {mode}
.model rtemp r tc1=0.01 tnom=27
vsupply top 0 {{vdd}}
rupper top middle {{1k*(1+code)}}
rlower middle 0 rtemp r=1k
rshunt middle 0 {{2k/(1+mode)}}
.nodeset v(middle)={{0.5*vdd}}
{control}.end
"""

READ = ["op", "let middle = v(middle)", 'echo "middle_v = $&middle"']


# ------------------------------------------------------------------ headers

def test_trim_header_moves_to_27_c_and_1v8():
    header = trim_bench.trim_header(HEADER)
    assert ".temp 27\n" in header and ".param vdd=1.8\n" in header
    assert ".option seed=1\n" in header and ".param mode=1.0\n" in header


def test_header_point_is_read():
    assert trim_bench.header_point(HEADER) == ("85", "1.7")


@pytest.mark.parametrize("header", [HEADER.replace(".temp 85\n", ""), HEADER + ".param vdd=1.9\n"])
def test_header_without_one_point_fails(header):
    with pytest.raises(SimulationError):
        trim_bench.header_point(header)


# ------------------------------------------------------------------ session moves

def test_temperature_follows_reset():
    commands = trim_bench.move_to(12, 1, "85", "1.7")
    assert commands.index("reset") < commands.index("option temp=85")
    assert {"alterparam vdd=1.7", "alterparam code=12", "alterparam mode=1"} <= set(commands[:commands.index("reset")])


def test_moved_session_matches_fresh_run(tmp_path):
    fresh = run(tmp_path / "fresh", DIVIDER.format(header=HEADER, code=3, mode=1,
                                                   control=".control\n" + "\n".join(READ) + "\n.endc\n"))
    expected = figures(fresh, ["middle_v"])["middle_v"]
    deck = DIVIDER.format(header=trim_bench.trim_header(HEADER), code=0, mode=0, control="")
    with Session(tmp_path / "session", deck, timeout=60) as session:
        before = figures(session.command(READ), ["middle_v"])["middle_v"]
        session.command(trim_bench.move_to(3, 1, "85", "1.7"))
        after = figures(session.command(READ), ["middle_v"])["middle_v"]
    assert before != pytest.approx(expected, rel=1e-3)
    assert after == pytest.approx(expected, rel=1e-9)
