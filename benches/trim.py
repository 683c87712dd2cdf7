#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# trim.py: production trim, then cutoff, attenuation and noise       #
# ------------------------------------------------------------------ #
"""Trim the whole filter at 27 C and 1.8 V, then measure at the corner's point.

One ngspice session holds the filter. The search runs on a copy of the
corner's header with its temperature and supply replaced, so the process and
passives stay those of the corner. The code is written in the mode that
trim_mode names (50 MHz unless set), and the trimmed response is measured in
the same session at the header's temperature and supply, in the mode that
mode names.
"""

import functools
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from maalowpass import ngspice  # noqa: E402
from maalowpass.ngspice import SimulationError  # noqa: E402
from maalowpass.trim import TARGET_HZ, TrimError, trim  # noqa: E402

TRIM_VDD = 1.8

# ------------------------------------------------------------------ decks

TEMPERATURE_LINE = re.compile(r"^\.temp (\S+)\s*$", flags=re.MULTILINE)
SUPPLY_LINE = re.compile(r"^\.param vdd=(\S+)\s*$", flags=re.MULTILINE)


def header_point(header):
    """The temperature and supply that the corner's header sets, as written there."""
    temperatures = TEMPERATURE_LINE.findall(header)
    supplies = SUPPLY_LINE.findall(header)
    if len(temperatures) != 1 or len(supplies) != 1:
        raise SimulationError("header must hold exactly one .temp and one .param vdd line")
    return temperatures[0], supplies[0]


def trim_header(header):
    """The corner's header at 27 C and 1.8 V."""
    header_point(header)
    header = TEMPERATURE_LINE.sub(".temp 27", header)
    return SUPPLY_LINE.sub(f".param vdd={TRIM_VDD:g}", header)


def deck(title, header, code, mode):
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""{title}
{header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
{ngspice.operating_point(netlist)}
.param code = {code}
.param mode = {mode}
.param rload = 10k
.param supply_start = 1
.param ramp = 1u
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
.end
"""


# ------------------------------------------------------------------ trim and measure

# A reading writes the code on the trim pins, as the tester does, and takes
# both amplitudes from one operating point: a linear sweep of three points
# has 1 MHz and the target at its ends (ngspice 45 gives one point for lin 2).
READ_CODE = """ac lin 3 1Meg {target:g}
let reading_low = mag(v(outp)[0]-v(outn)[0])
echo "reading_low = $&reading_low"
let reading_high = mag(v(outp)[2]-v(outn)[2])
echo "reading_high = $&reading_high"
destroy all
"""


def write_code(code):
    """Set the fixture's trim pin sources to a code at the trim supply, their dc
    value and their ramp alike, so that every path to the operating point sees
    it (a transient operating point, where gmin and source stepping fail, takes the ramp's)."""
    lines = []
    for bit in range(5):
        level = TRIM_VDD * ((code >> bit) & 1)
        lines += [f"alter vtrim{bit} dc = {level:g}", f"alter @vtrim{bit}[pwl] = [ 0 {level:g} 1e-6 {level:g} ]"]
    return lines


MEASURE = """ac dec 100 1Meg 500Meg
let gain = db(v(outp)-v(outn))
let drop = gain - gain[0]
meas ac f3db when drop=-3.0103 fall=1
meas ac rejection find drop at=200Meg
meas ac rejection_half find drop at=100Meg
let f3db_mhz = f3db/1e6
let atten_200mhz_db = -rejection
let atten_100mhz_db = -rejection_half
echo "f3db_mhz = $&f3db_mhz"
echo "atten_200mhz_db = $&atten_200mhz_db"
echo "atten_100mhz_db = $&atten_100mhz_db"
noise v(outp,outn) vsp dec 50 100k 100Meg
setplot noise2
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
"""


def move_to(code, mode, temperature, vdd):
    """Rebuild the session's circuit with a code, mode and supply, at a temperature.

    reset parses the deck again with the new parameters, so the trim and mode
    pins, the supply and the nodesets are those of a fresh deck. Altering the
    sources alone leaves the nodesets at the trim supply, and the operating
    point then converges through gmin stepping to a cutoff up to 0.02 % off.
    reset also restores the deck's .temp, so the temperature is set after it.
    """
    return [f"alterparam vdd={vdd}", f"alterparam code={code}", f"alterparam mode={mode}", "reset",
            f"option temp={temperature}"]


FIGURES = ["f3db_mhz", "atten_200mhz_db", "atten_100mhz_db", "noise_uv"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    try:
        mode = ngspice.mode_setting("mode")
        trim_mode = ngspice.mode_setting("trim_mode")
        target = TARGET_HZ / (1 + trim_mode)
        trim_point = trim_header(header)
        temperature, vdd = header_point(header)

        # The search's circuit is loaded once and every reading writes its
        # code on the trim pins. A simulated reading has no noise, so the
        # procedure's check reading of the chosen code is the search's
        # reading of it, kept here.
        session = ngspice.Session(folder / "trim_session", deck("maalowpass trim and trimmed response", trim_point,
                                                               0, trim_mode), timeout=600)

        @functools.cache
        def measure(code):
            output = session.command(write_code(code) + READ_CODE.format(target=target).splitlines())
            values = ngspice.figures(output, ["reading_low", "reading_high"])
            print(f"trim: code {code:2d} read {values['reading_low']:.6f} at 1 MHz and "
                  f"{values['reading_high']:.6f} at {target / 1e6:g} MHz")
            return values["reading_low"], values["reading_high"]

        with session:
            result = trim(measure, target=target)
            print(f"trim: at {target / 1e6:g} MHz, {result.report()}")
            session.command(move_to(result.code, mode, temperature, vdd))
            values = ngspice.figures(session.command(MEASURE.splitlines()), FIGURES)
    except (TrimError, SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
