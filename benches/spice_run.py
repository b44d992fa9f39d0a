"""Corner checks, ngspice runs and the held start that every bench script shares."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


# Corner

REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
            "SIGNOFF_VDD", "SIGNOFF_VDD_LV")
FILES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
NUMBERS = ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDD_LV")


def corner():
    """Every SIGNOFF_* variable of this run, once check_setting has passed them."""
    setting = {name: value for name, value in os.environ.items() if name.startswith("SIGNOFF_")}
    check_setting(setting)
    return setting


def check_setting(setting):
    """Refuse a setting that signoff did not give.

    Every variable must be set, the header and netlist must be files,
    SIGNOFF_DIR a folder, and the supplies and temperature numbers.
    """
    missing = [name for name in REQUIRED if not setting.get(name)]
    if missing:
        raise BenchError("run by signoff: " + ", ".join(missing) + " not set")
    for name in FILES:
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names no file: {setting[name]}")
    if not Path(setting["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR names no folder: {setting['SIGNOFF_DIR']}")
    for name in NUMBERS:
        try:
            value = float(setting[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number: {setting[name]!r}")


def prelude(setting, title, includes=(), netlist=None):
    """Title line, the corner's header and the netlist (or another in its place), then includes."""
    return ([f"* {title} at {setting['SIGNOFF_CORNER']}",
             f".include {setting['SIGNOFF_HEADER']}",
             f".include {netlist or setting['SIGNOFF_NETLIST']}"]
            + [f".include {path}" for path in includes])


# Failure patterns

# A run is void when its log holds a line that starts with an error or fatal
# message, a time step too small, an aborted analysis, a failed convergence or
# a control line that ngspice skipped as no command it knows.
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|no convergence|no such command",
                     re.IGNORECASE)
STALL = re.compile(r"timestep too small", re.IGNORECASE)


def failures(body):
    """The lines of a log that void its run."""
    return [line.strip() for line in body.splitlines() if FAILURE.search(line)]


def stall(body):
    """Where a run stopped, from its log.

    ngspice's line that names the node or device in trouble, else the first
    line of a time step too small.
    """
    lines = body.splitlines()
    for line in lines:
        if "trouble with" in line:
            return line.strip()
    for line in lines:
        if STALL.search(line):
            return line.strip()
    return "no stall line in the log"


def analysis_seconds(body, log):
    """ngspice's 'Total analysis time' of one run, from 'rusage time' in its log.

    This build of ngspice logs no other CPU figure. With one thread it agrees
    with the kernel's count for the process within about 1.5%.
    """
    times = re.findall(r"^Total analysis time \(seconds\) = (\S+)", body, re.MULTILINE)
    if not times:
        raise BenchError(f"no analysis time in {log}")
    return float(times[-1])


# Printed figures

def printed(body, names, where, error=BenchError):
    """Values printed as 'name = number' in a log, every name required and finite."""
    found = {}
    for line in body.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise error(f"{where}: {match.group(1)} printed as {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{where} printed no " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise error(f"{where}: not a finite number: " + ", ".join(bad))
    return found


def print_figures(body, names, where):
    """Print the named figures of a log as the bench's own, with the digits the run printed."""
    for name, value in printed(body, names, where).items():
        print(f"{name} = {value!r}")


def held_deck_bench(deck, what, names):
    """A whole bench script: run a transient deck from its held start and print the named figures.

    The deck's control block runs on the transient solver. Returns the exit
    status, 1 with the reason on standard error when a run fails.
    """
    try:
        body, log = held_deck_run(corner(), deck, what, control=transient_control(deck))
        print_figures(body, names, log)
    except (RuntimeError, FileNotFoundError, ValueError) as error:
        print(f"{what}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


# Transient solver

# The benches' transients run on KLU with the trapezoidal rule and these
# tolerances, and save only what their decks write or measure. Operating
# points, DC sweeps and .noise keep Sparse, because KLU breaks .noise and can
# fail an HBT operating point; so does the deserialiser deck, whose cold
# operating point fails under KLU at ss_hot. A reset takes the options back to
# the netlist's, so the line goes ahead of every tran.
#
# KLU keeps the pivots of its first factorisation, made at the held operating
# point, and at the default pivrel of 1e-3 the flip-flop deck stopped with
# "timestep too small" 5.6 ps after the release at tt, at the first demux
# latch. With pivrel=0.1 it runs, and gives Sparse's clock edge to 0.1 fs.
TRANSIENT_SOLVER = "option klu method=trap abstol=1e-10 vntol=1e-5 pivrel=0.1"


def transient_solver(control):
    """Control lines with TRANSIENT_SOLVER ahead of every tran."""
    lines = []
    for line in control:
        analysis = re.match(r"(\s*)tran\s", line, re.IGNORECASE)
        if analysis:
            lines.append(analysis.group(1) + TRANSIENT_SOLVER)
        lines.append(line)
    if len(lines) == len(control):
        raise BenchError("a control block given the transient solver runs no transient")
    return lines


def transient_control(deck):
    """A plain deck's control block, .control to .endc, with the transient solver."""
    _, control = split_deck(deck)
    if ".endc" not in control:
        raise BenchError(f"{deck} has no .endc line")
    return transient_solver(control[:control.index(".endc") + 1])


def saved(vectors):
    """A save line for the nodes and source currents of wrdata's vectors."""
    names = []
    for vector in vectors.split():
        match = re.fullmatch(r"([vi])\(([^()]+)\)", vector, re.IGNORECASE)
        if not match:
            raise BenchError(f"no node or current to save in {vector!r}")
        if match.group(1).lower() == "i":
            names.append(f"{match.group(2)}#branch")
        else:
            names += [node.strip() for node in match.group(2).split(",")]
    return "save " + " ".join(dict.fromkeys(names))


# Runs

def one_thread(text):
    """The deck with 'set num_threads=1' at the top of its control block, where it has none."""
    lines = text.splitlines()
    threads = [line.strip() for line in lines
               if re.match(r"\s*set\s+num_threads\b", line, re.IGNORECASE)]
    if threads:
        other = [line for line in threads
                 if not re.fullmatch(r"set\s+num_threads\s*=\s*1", line, re.IGNORECASE)]
        if other:
            raise BenchError(f"a deck asks for more than one thread: {other[0]}")
        return text
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise BenchError("a deck has no control block to hold its one thread")
    lines.insert(starts[0] + 1, "set num_threads=1")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


class Run:
    """ngspice in batch mode on NAME.sp in a folder, its output in NAME.log and NAME.err.

    The run starts when made; wait() checks it. outputs are files that the
    run must write, removed first so that an old one never passes. Standard
    output and standard error go to separate files, because ngspice buffers
    the one and not the other, and a line that a deck echoes was found cut in
    two by a solver note in a shared file. body is the first followed by the
    second.
    """

    def __init__(self, folder, name, text, what, outputs=()):
        self.folder = Path(folder)
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.err = self.folder / f"{name}.err"
        self.what = what
        self.outputs = [self.folder / output for output in outputs]
        self.body = None
        self.cpu_s = None
        for path in self.outputs:
            path.unlink(missing_ok=True)
        self.deck.write_text(one_thread(text))
        with open(self.log, "w") as output, open(self.err, "w") as errors:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.folder,
                                            stdout=output, stderr=errors)

    def wait(self):
        """Wait for the run, and raise unless it ended cleanly and wrote its outputs."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        output = self.log.read_text(errors="replace")
        errors = self.err.read_text(errors="replace")
        self.body = output + ("\n" if errors and not output.endswith("\n") else "") + errors
        fatal = failures(self.body)
        if any(STALL.search(line) for line in fatal):
            raise BenchError(f"{self.what} stalled, see {self.log}: {stall(self.body)}")
        if self.process.returncode != 0 or fatal:
            raise BenchError(f"ngspice failed on {self.what}, see {self.log}: "
                             + (fatal[0] if fatal else f"exit {self.process.returncode}"))
        missing = [path.name for path in self.outputs if not path.is_file()]
        if missing:
            raise BenchError(f"{self.what} wrote no {', '.join(missing)}, see {self.log}")
        return self

    def stop(self):
        """End a run that is no longer wanted."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run(folder, name, text, what, outputs=()):
    """Run a deck to its end; see Run."""
    return Run(folder, name, text, what, outputs).wait()


# Held start

def without_self_heating(cells, where):
    """The netlist with every npn13G2 instance's self-heating switched off."""
    cells, count = re.subn(r"(?im)^(x\S*\s[^\n]*\bnpn13G2\b[^\n]*)$", r"\1 selft=0", cells)
    if count == 0:
        raise BenchError(f"no npn13G2 instance found in {where}")
    return cells


def cells_without_heating(setting, folder, where, levels=()):
    """cells_no_heating.spice in folder: the netlist and the given levels, self-heating off."""
    cells = Path(setting["SIGNOFF_NETLIST"]).read_text() + "".join(
        Path(level).read_text() for level in levels)
    path = Path(folder) / "cells_no_heating.spice"
    path.write_text(without_self_heating(cells, where))
    return path


def cold_start(setting, folder, circuit, what, ramp="steps", still=()):
    """Operating point of circuit at 0 C, then from there at the corner's temperature.

    circuit follows the header and cells_no_heating.spice, which must be in
    folder. At 0 C vcc is swept up from 0 V in a hundred DC steps, each solved
    from the one before, and the last step is the operating point. Newton from
    an all-zero guess at full supply ran bias_gen's nodes to NaN at ff_cold in
    the lane and the demux bench once the tree had its sink bias, where gmin
    and source stepping failed too. With ramp="time" vcc instead rises from 0 V
    in 100 ns of transient and the state 200 ns later is taken, as the supply
    comes up on a board: with the whole lane on one bias_gen the DC steps meet
    a turning point of the solution near 2 V, where the bias leaves its
    low-current state and no next step exists. still names parameters set to
    zero for the ramp, such as a clock's amplitude, which the DC steps never
    see. Writes cold.ic and seed.ic in folder and returns the CPU seconds of
    both runs.
    """
    cpu = 0.0
    supply = float(setting["SIGNOFF_VDD"])
    if ramp == "steps":
        ramp = f"dc vcc 0 {supply:g} {supply / 100:g}"
    elif ramp == "time":
        # reset takes the circuit back to its netlist, so the temperature is set again after it
        still_lines = [f"alterparam {name} = 0" for name in still] + ["reset", "option temp=0"]
        ramp = "\n".join((still_lines if still else [])
                          + [f"alter @vcc[pwl] = [ 0 0 100n {supply:g} ]", "tran 0.5n 300n 0 1n"])
    else:
        raise BenchError(f"no supply ramp called {ramp!r}")
    steps = [("cold", "option temp=0", "", ramp), ("seed", "", ".include cold_nodeset.spice", "op")]
    for name, option, include, analysis in steps:
        text = "\n".join(prelude(setting, f"Operating point of {what} without self-heating",
                                 netlist="cells_no_heating.spice") + circuit + [include, f"""
.control
set num_threads=1
{option}
{analysis}
wrnodev {name}.ic
rusage time
.endc
.end
"""])
        done = run(folder, name, text, f"the operating point of {what} without self-heating",
                   outputs=[f"{name}.ic"])
        cpu += analysis_seconds(done.body, done.log)
        if name == "cold":
            nodes = read_nodes(Path(folder) / "cold.ic")
            (Path(folder) / "cold_nodeset.spice").write_text(
                "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes.items()))
    return cpu


def read_nodes(path):
    """Circuit node voltages from a wrnodev file, without the HBTs' thermal nodes."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.ic v\(([^)#]+)\) = (\S+)\s*$", line)
        if match and not match.group(1).endswith(".t"):
            nodes[match.group(1)] = float(match.group(2))
    # ngspice writes the last Newton iterate even when the operating point failed
    bad = [node for node, value in nodes.items() if not math.isfinite(value)]
    if bad or not nodes:
        raise BenchError(f"{path} holds no usable operating point ({len(bad)} nodes not finite)")
    return nodes


def initial(seed):
    """.ic lines that hold every node of the seed."""
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in seed.items())


def split_deck(path):
    """A plain deck's circuit and its control block, with $ROOT filled in."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if ".control" not in lines:
        raise BenchError(f"{path} has no .control line")
    start = lines.index(".control")
    return lines[1:start], lines[start:]


def seed_nodes(setting, folder, circuit, what, ramp="steps", still=()):
    """Every node of a deck's circuit at its operating point without self-heating, solved in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_without_heating(setting, folder, f"{what}'s netlists")
    cold_start(setting, folder, circuit, what, ramp, still)
    return read_nodes(folder / "seed.ic")


def held_deck_run(setting, deck_path, what, control=None, folder=None, ramp="steps", still=()):
    """Run a plain deck from an operating point solved without self-heating.

    The deck's circuit is solved without self-heating at 0 C and then at the corner, and
    the run holds every node there while its own operating point solves the
    HBTs' thermal nodes. control, a list of lines from .control to .endc, takes
    the place of the deck's own, and ramp and still are cold_start's. Returns the run's
    output and its log's path.
    """
    folder = Path(folder or setting["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    circuit, own_control = split_deck(deck_path)
    control = own_control if control is None else list(control) + [".end"]

    seed = seed_nodes(setting, folder / "seed", circuit, f"the {what}", ramp, still)
    (folder / "initial.spice").write_text(initial(seed))

    text = "\n".join(prelude(setting, f"{what[0].upper()}{what[1:]}") + circuit
                     + [".include initial.spice"] + control) + "\n"
    done = run(folder, "run", text, f"the {what}")
    return done.body, done.log
