# ------------------------------------------------------------------ #
# ngspice.py: runs of decks built by the command benches             #
# ------------------------------------------------------------------ #
import math
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------ inner nets of the filter
# Plain decks probe the filter's inner nets by their schematic paths, which
# signoff turns into the flat extraction's names. A deck that a command
# bench builds gets the same from here: below the top, the extraction joins
# the path with underscores (xdut.xladder.n1p is xdut.xladder_n1p).

def subcircuit_texts(netlist):
    """Each subcircuit of a netlist, from its .subckt line to its .ends line, by lower-case name."""
    found = re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return {match[1].lower(): match[0] for match in found}


def flat_top(netlist):
    """Whether the netlist's maalowpass is a flat extraction rather than the schematic."""
    top = subcircuit_texts(netlist).get("maalowpass")
    if top is None:
        raise SimulationError("the sign-off netlist has no maalowpass")
    return not re.search(r"^x\S*\s.*\sladder\s*$", top, flags=re.MULTILINE | re.IGNORECASE)


def inner_nets(text, netlist):
    """Text with every xdut path written as the netlist names it."""
    if not flat_top(netlist):
        return text
    return re.sub(r"\bxdut\.((?:\w+\.)+\w+)", lambda match: "xdut." + match[1].replace(".", "_"), text)


def operating_point(netlist_path):
    """The filter's nodesets, named for the netlist."""
    return inner_nets((ROOT / "benches/operating_point.spice").read_text(), Path(netlist_path).read_text())


def prepare(folder, deck):
    """The run's folder with its .spiceinit and deck written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / "run.sp").write_text(deck)
    return folder


def run(folder, deck, timeout=900):
    """Run one deck in its own folder and return the log text; any ngspice error fails."""
    folder = prepare(folder, deck)
    try:
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out in {folder}") from error
    output = (folder / "run.log").read_text()
    if status != 0 or re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"ngspice failed in {folder}, see run.log there")
    return output


class Session:
    """One circuit held loaded by ngspice in pipe mode, for commands given one batch at a time.

    Parsing the kit's models and the filter takes most of a run, so a bench
    that reads the same circuit many times with a source changed (the trim
    readings) loads it once. The deck has no .control section. Every batch
    and its output go to run.log in the folder; an error line, an ngspice
    that stops, or a batch past its time-out fails the session.
    """

    MARK = "@@ batch done @@"

    def __init__(self, folder, deck, timeout=600):
        self.folder = prepare(folder, deck)
        self.timeout = timeout
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.command([])
        except SimulationError:
            self.close()
            raise

    def command(self, lines):
        """Run the lines and return their output; any error fails."""
        timer = threading.Timer(self.timeout, self.process.kill)
        timer.start()
        try:
            for line in [*lines, f"echo {self.MARK}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
            output = []
            for line in self.process.stdout:
                self.log.write(line)
                if line.strip() == self.MARK:
                    break
                output.append(line)
            else:
                raise SimulationError(f"ngspice stopped or timed out in {self.folder}, see run.log there")
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"ngspice stopped in {self.folder}, see run.log there") from error
        finally:
            timer.cancel()
            self.log.flush()
        text = "".join(output)
        if re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
            raise SimulationError(f"ngspice failed in {self.folder}, see run.log there")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def figures(output, names):
    """Values printed as 'name = number'; each name must be present, and every value finite."""
    values = {}
    for name, text in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        try:
            value = float(text)
        except ValueError as error:
            raise SimulationError(f"{name} = {text} is not a number") from error
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {text} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the log")
    return values


# ------------------------------------------------------------------ numbers

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number in SPICE notation, e.g. '20m' or '10Meg'."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# ------------------------------------------------------------------ modes

def mode_setting(name="mode"):
    """A mode parameter of the sign-off row, 0 (50 MHz) where the row sets none, 1 for 25 MHz."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "0")
    try:
        value = float(text)
    except ValueError as error:
        raise SimulationError(f"{name} = {text} is not a number") from error
    if value not in (0.0, 1.0):
        raise SimulationError(f"{name} = {text}: a mode is 0 or 1")
    return int(value)
