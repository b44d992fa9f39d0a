"""Corner checks, ngspice runs and the held start that every bench script shares."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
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


# Operating point methods

# ngspice's notes when Newton from the starting values fails and CKTop steps
# gmin or the sources, or runs its transient operating point
STEPPING = re.compile(r"^\s*Note: (Starting (dynamic |true )?gmin stepping|Starting source stepping"
                      r"|Transient op started)", re.IGNORECASE | re.MULTILINE)
STEPPED = []
STEPPED_LOCK = threading.Lock()


def operating_point_method(body, log):
    """How the operating points of a run ended, from ngspice's own notes in its log.

    "Newton" when no operating point of the run needed more, else the stepping
    notes in the order ngspice printed them, counted. A log without the
    circuit line that ngspice prints first was not read, and fails.
    """
    if not re.search(r"^Circuit: ", body, re.MULTILINE):
        raise BenchError(f"{log} holds no circuit line, so how its operating point ended is unknown")
    found = [match.group(1).lower() for match in STEPPING.finditer(body)]
    if not found:
        return "Newton"
    counted = {}
    for note in found:
        name = re.sub(r"^starting ", "", note).replace("transient op started", "transient op")
        counted[name] = counted.get(name, 0) + 1
    return ", ".join(f"{name} {count}" if count > 1 else name for name, count in counted.items())


def record_method(log, what, method, cpu_s):
    """Count a run whose operating point needed stepping, say so on standard error and in its log."""
    line = f"{what}: operating point by {method}, {cpu_s:.1f} CPU s"
    with STEPPED_LOCK:
        if method != "Newton":
            STEPPED.append(str(log))
        with open(log, "a") as output:
            output.write(f"\nspice_run: {line}\n")
    print(f"{Path(log).name}: {line}", file=sys.stderr)


def stepped_runs():
    """How many runs of this process needed gmin stepping, source stepping or a transient operating point."""
    with STEPPED_LOCK:
        return len(STEPPED)


def print_cost():
    """A bench's last figures: its runs that stepped, and the CPU seconds of the script and its runs."""
    seconds = sum(usage.ru_utime + usage.ru_stime
                  for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"stepped_runs = {stepped_runs()}")
    print(f"bench_cpu_s = {seconds:.1f}")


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
        print_cost()
    except (RuntimeError, FileNotFoundError, ValueError) as error:
        print(f"{what}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


# Transient solver

# The benches' transients run on KLU with the trapezoidal rule and these
# tolerances, and save only what their decks write or measure. Operating
# points, DC sweeps and .noise keep Sparse, because KLU breaks .noise and can
# fail an HBT operating point, except the held starts' supply ramps, which
# cold_start runs under KLU. The deserialiser deck keeps Sparse too, because
# its cold operating point fails under KLU at ss_hot. A reset takes the options back to
# the netlist's, so the line goes ahead of every tran.
#
# KLU keeps the pivots of its first factorisation, made at the held operating
# point, and at the default pivrel of 1e-3 the flip-flop deck stopped with
# "timestep too small" 5.6 ps after the release at tt, at the first demux
# latch. With pivrel=0.1 it runs, and gives Sparse's clock edge to 0.1 fs.
TRANSIENT_SOLVER = "option klu method=trap abstol=1e-10 vntol=1e-5 pivrel=0.1"


# KLU alone, for a deck that keeps Sparse's Gear integration and its own step
FACTOR_SOLVER = "option klu pivrel=0.1"


def transient_solver(control, solver=TRANSIENT_SOLVER):
    """Control lines with solver (TRANSIENT_SOLVER unless given) ahead of every tran."""
    lines = []
    for line in control:
        analysis = re.match(r"(\s*)tran\s", line, re.IGNORECASE)
        if analysis:
            lines.append(analysis.group(1) + solver)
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
        self.method = None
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
        self.method = operating_point_method(self.body, self.log)
        record_method(self.log, self.what, self.method, self.cpu_s)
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


# HBT junctions

def deck_tree(text, folder):
    """The subcircuits and top-level statements of SPICE text, its .include lines followed.

    A relative include is read from folder. Returns a dict of each
    subcircuit's ports and statements, and the top level's statements.
    """
    subcircuits, top = {}, []

    def read(text, folder, seen):
        scope = []
        for line in statements(text):
            words = line.split()
            key = words[0].lower()
            if key == ".include":
                path = Path(words[1].strip("\"'"))
                path = (path if path.is_absolute() else Path(folder) / path).resolve()
                if path not in seen and path.is_file():
                    seen.add(path)
                    read(path.read_text(errors="replace"), path.parent, seen)
            elif key == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                scope.append(words[1].lower())
                subcircuits.setdefault(scope[-1], (ports, []))
            elif key.startswith(".ends") and scope:
                scope.pop()
            elif not key.startswith("."):
                (subcircuits[scope[-1]][1] if scope else top).append(words)

    read(text, folder, set())
    return subcircuits, top


def instance_cell(words):
    """The nodes and the cell of an X line."""
    named = [word.lower() for word in words[1:] if "=" not in word]
    if "params:" in named:
        named = named[:named.index("params:")]
    return named[:-1], named[-1] if named else ""


def hbt_devices(text, folder):
    """ngspice's name of the VBIC device in every npn13G2 that SPICE text places.

    Subcircuits are walked down from the top level, and an instance xq of
    npn13G2 inside xa becomes q.xa.xq.qnpn13g2.
    """
    subcircuits, top = deck_tree(text, folder)
    found = []

    def walk(lines, path):
        for words in lines:
            if not words[0].lower().startswith("x"):
                continue
            _, cell = instance_cell(words)
            if cell == "npn13g2":
                found.append(f"q.{path}{words[0].lower()}.qnpn13g2")
            elif cell in subcircuits:
                walk(subcircuits[cell][1], f"{path}{words[0].lower()}.")

    walk(top, "")
    if not found:
        raise BenchError(f"no npn13G2 instance found in the deck run in {folder}")
    return found


def flat_node(node, path, mapping):
    """A subcircuit's node as ngspice names it in the flat circuit: ground, a port's outer
    node from mapping, or the node under the instance path."""
    node = node.lower()
    if node in ("0", "gnd"):
        return "0"
    return mapping.get(node, f"{path}{node}")


def sourced_nodes(text, folder):
    """The nodes that voltage sources alone tie to ground, named as ngspice names them.

    Such a node has no conductance of its own in the matrix when only
    sources meet there, as a level's zero-volt supply branches behind a
    bench's own sense source do, and KLU then refuses an .ic on it. Its
    voltage is the sources' in any case, so a held start leaves it out.
    """
    subcircuits, top = deck_tree(text, folder)
    links = []

    def walk(lines, path, mapping):
        def name(node):
            return flat_node(node, path, mapping)

        for words in lines:
            key = words[0].lower()
            if key.startswith("v") and len(words) >= 3:
                links.append((name(words[1]), name(words[2])))
            elif key.startswith("x"):
                nodes, cell = instance_cell(words)
                if cell in subcircuits:
                    ports = subcircuits[cell][0]
                    walk(subcircuits[cell][1], f"{path}{key}.",
                         dict(zip(ports, (name(node) for node in nodes))))

    walk(top, "", {})
    held = {"0"}
    grown = True
    while grown:
        grown = False
        for one, other in links:
            if (one in held) != (other in held):
                held.update((one, other))
                grown = True
    held.discard("0")
    return held


def statements(text):
    """Statements of SPICE text, continuation lines joined, comments and parameter spacing dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return [re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", "0", line)).strip() for line in lines]


def junctions_off(devices):
    """A control block that starts every HBT's junctions at zero in an operating point.

    In the first Newton iteration of an operating point ngspice takes each
    npn13G2's junctions to the model's critical voltage, where a device of
    any size carries tens of milliamperes. With self-heating that step heats
    it by 100 K, and from 63 C ambient up the kit's VBIC gives NaN there: the
    held start at ss_hot met NaN and stepped gmin even with every node, the
    thermal ones too, given its own solution. Without self-heating the
    supply ramp's first step stepped gmin at every corner, and an operating
    point at 90 C and above did so from its own solution as a nodeset. "off"
    takes zero junction voltages for that iteration and while nodesets are
    held, which a held run or a supply ramp gets past in a few iterations to
    the same solution as before. A free operating point from another state's
    nodeset stepped gmin with it, so such points are reached by a ramp.
    """
    return ".control\n" + "".join(f"alter @{device}[off]=1\n" for device in devices) + ".endc\n"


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


# KLU gave the drawn benches' DC steps Sparse's solution to the last printed
# digit at every corner, in a sixth to two thirds of the time. It keeps the
# pivots of its first factorisation, at vcc = 0, and at the default pivrel the
# divider's ramp at ss_cold failed Newton where the converters' outputs fall.
RAMP_SOLVER = ".option klu pivrel=0.1"


def supply_ramp(setting):
    """The DC sweep of vcc from 0 V to the corner's supply in a hundred steps."""
    supply = float(setting["SIGNOFF_VDD"])
    return f"dc vcc 0 {supply:g} {supply / 100:g}"


def supply_following(values, setting):
    """Sources that hold each node at its value's share of the corner's supply, taken from vcc,
    so that it comes up with a supply ramp and reaches its value at full supply."""
    supply = float(setting["SIGNOFF_VDD"])
    return [f"ehold_{node} {node} 0 vcc 0 {value / supply:.12g}" for node, value in values.items()]


def cold_start(setting, folder, circuit, what):
    """Operating point of circuit without self-heating at the corner, reached by bringing the supply up.

    circuit follows the header and cells_no_heating.spice, which must be in
    folder. vcc is swept up from 0 V in a hundred DC steps, each solved from
    the one before, and the last step is the operating point. Newton from a
    guess at full supply ran bias_gen's nodes to NaN at ff_cold in the lane
    and the demux bench, where gmin and source stepping failed too. The first
    step starts from zero junction voltages (junctions_off). Writes seed.ic in
    folder and returns the CPU seconds of the run.
    """
    folder = Path(folder)
    deck = prelude(setting, f"Operating point of {what} without self-heating",
                   netlist="cells_no_heating.spice") + circuit
    off = [f"alter @{device}[off]=1" for device in hbt_devices("\n".join(deck[2:]), folder)]
    text = "\n".join(deck + [RAMP_SOLVER, ".control", "set num_threads=1"] + off
                      + [supply_ramp(setting), "wrnodev seed.ic", "rusage time", ".endc", ".end", ""])
    done = run(folder, "seed", text, f"the operating point of {what} without self-heating",
               outputs=["seed.ic"])
    return analysis_seconds(done.body, done.log)


def read_nodes(path, thermal=False):
    """Circuit node voltages from a wrnodev file, with the HBTs' thermal nodes if thermal."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.ic v\(([^)#]+)\) = (\S+)\s*$", line)
        if match and (thermal or not match.group(1).endswith(".t")):
            nodes[match.group(1)] = float(match.group(2))
    # ngspice writes the last Newton iterate even when the operating point failed
    bad = [node for node, value in nodes.items() if not math.isfinite(value)]
    if bad or not nodes:
        raise BenchError(f"{path} holds no usable operating point ({len(bad)} nodes not finite)")
    return nodes


def initial(seed, devices, sourced=()):
    """The held start: .ic lines that hold every node of the seed but the sourced ones, and
    junctions_off for devices."""
    return ("".join(f".ic v({node})={value:.9g}\n" for node, value in seed.items()
                    if node.lower() not in sourced)
            + junctions_off(devices))


def held_start(seed, text, folder):
    """The held start of a deck whose circuit is text (with its includes): initial's
    lines for seed, and the deck's HBT devices for after_resets."""
    devices = hbt_devices(text, folder)
    return initial(seed, devices, sourced_nodes(text, folder)), devices


def after_resets(control, devices):
    """Control lines with the HBTs' junction start set again after every reset, which undoes it."""
    lines = []
    for line in control:
        lines.append(line)
        if line.strip().lower() == "reset":
            lines += [f"alter @{device}[off]=1" for device in devices]
    return lines


def split_deck(path):
    """A plain deck's circuit and its control block, with $ROOT filled in."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if ".control" not in lines:
        raise BenchError(f"{path} has no .control line")
    start = lines.index(".control")
    return lines[1:start], lines[start:]


# Logic at power-up

def logic_devices(text, folder, cells):
    """The MOS devices inside every instance of the named cells that SPICE text places, and the
    nets of those instances that other elements than capacitors share.

    Each device is (kind, drain, gate, source, bulk), kind "n" or "p", its
    nodes named as ngspice names them (xdiv.f0_m). Capacitors inside the
    cells are passed over, and any other element is refused.
    """
    subcircuits, top = deck_tree(text, folder)
    cells = {cell.lower() for cell in cells}
    devices, ports, shared = [], set(), set()

    def walk(lines, path, mapping):
        def name(node):
            return flat_node(node, path, mapping)

        for words in lines:
            key = words[0].lower()
            nodes, cell = instance_cell(words) if key.startswith("x") else ([], "")
            if cell.endswith(("_nmos", "_pmos")) and len(nodes) == 4:
                devices.append((cell[-4],) + tuple(name(node) for node in nodes))
            elif cell in subcircuits:
                walk(subcircuits[cell][1], f"{path}{key}.",
                     dict(zip(subcircuits[cell][0], (name(node) for node in nodes))))
            elif not key.startswith("c"):
                raise BenchError(f"{words[0]} in {path.rstrip('.')} is not a MOS device")

    for words in top:
        key = words[0].lower()
        nodes, cell = instance_cell(words) if key.startswith("x") else ([], "")
        nodes = ["0" if node == "gnd" else node for node in nodes]
        if cell in cells:
            ports.update(nodes)
            walk(subcircuits[cell][1], f"{key}.", dict(zip(subcircuits[cell][0], nodes)))
        elif not key.startswith("c"):
            shared.update(word.lower() for word in words[1:])
    if not devices:
        raise BenchError(f"no instance of {', '.join(sorted(cells))} found")
    return devices, ports & shared


def keeper_devices(devices, rails):
    """Indices of the devices that form clocked keepers: two devices of one kind in series
    from their rail through a node of their own to a node whose inverter drives the outer
    device's gate. rails maps each rail to its level."""
    inverters = {}
    for kind, drain, gate, source, _ in devices:
        level = 0 if kind == "n" else 1
        for rail, other in ((drain, source), (source, drain)):
            if rails.get(rail) == level:
                inverters.setdefault((gate, other), set()).add(kind)
    inverters = {pair for pair, kinds in inverters.items() if kinds == {"n", "p"}}

    gates, touches = {device[2] for device in devices}, {}
    for index, (_, drain, _, source, _) in enumerate(devices):
        for node in {drain, source}:
            touches.setdefault(node, []).append(index)
    keepers = set()
    for middle, pair in touches.items():
        if middle in rails or middle in gates or len(pair) != 2:
            continue
        one, other = (devices[index] for index in pair)
        if one[0] != other[0]:
            continue
        level = 0 if one[0] == "n" else 1
        far = [{device[1], device[3]} - {middle} for device in (one, other)]
        for outer, rail, held in ((one, far[0], far[1]), (other, far[1], far[0])):
            if (len(rail) == len(held) == 1 and rails.get(min(rail)) == level
                    and (min(held), outer[2]) in inverters):
                keepers.update(pair)
    return keepers


def settled_levels(devices, fixed, levels):
    """levels after switch-level steps to a fixed point: a node takes the level of the fixed
    nodes that conducting devices tie it to, and 0 where they tie it to none."""
    for _ in range(len(levels) + 2):
        parent = {node: node for node in levels}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for kind, drain, gate, source, _ in devices:
            if levels[gate] == (1 if kind == "n" else 0):
                parent[root(drain)] = root(source)
        tied = {}
        for node, level in fixed.items():
            tied.setdefault(root(node), set()).add(level)
        settled = dict(levels)
        for node in levels:
            if node not in fixed:
                ties = tied.get(root(node), set())
                if len(ties) > 1:
                    raise BenchError(f"the logic ties {node} to both levels")
                settled[node] = min(ties, default=0)
        if settled == levels:
            return levels
        levels = settled
    raise BenchError("the logic's levels did not settle")


def logic_levels(devices, fixed):
    """The switch-level state, 0 or 1, of every node of devices that fixed does not give.

    fixed gives the rails and the inputs. A node that no conducting path
    ties to a fixed node sits at 0, and the clocked keepers are left out until
    the rest has settled, so every latch that holds starts with the node its
    keeper holds low, and a transparent one follows its input. The keepers
    then hold that state and set their own middle nodes.
    """
    nodes = {node for device in devices for node in device[1:4]}
    fixed = {node: level for node, level in fixed.items() if node in nodes}
    levels = {node: fixed.get(node, 0) for node in nodes}
    keepers = keeper_devices(devices, {device[4]: 0 if device[0] == "n" else 1 for device in devices})
    levels = settled_levels([device for index, device in enumerate(devices) if index not in keepers],
                            fixed, levels)
    levels = settled_levels(devices, fixed, levels)
    return {node: level for node, level in levels.items() if node not in fixed}


def logic_nodesets(text, folder, cells, supply):
    """.nodeset lines that give every node of the named CMOS cells its logic_levels state,
    for the first point of a supply ramp that leaves those cells at full supply.

    The cells' rails are their devices' bulk nets, at 0 and supply. Their
    inputs from other blocks are taken at 0 V, which holds where those
    blocks' supplies come up with vcc from 0 V.
    """
    devices, inputs = logic_devices(text, folder, cells)
    fixed = {device[4]: 0 if device[0] == "n" else 1 for device in devices}
    fixed.update({node: 0 for node in inputs if node not in fixed})
    return [f".nodeset v({node})={level * supply:g}"
            for node, level in sorted(logic_levels(devices, fixed).items())]


def seed_nodes(setting, folder, circuit, what, following=None, logic=()):
    """Every node of a deck's circuit at its operating point without self-heating, solved in folder.

    following maps voltage sources to their values at time zero, which the
    ramp brings up with vcc (following_sources), and the ramp then gives
    every node 1 Gohm to ground, as seeded's does.

    logic names CMOS cells on vdd_lv that stay at full supply through the
    ramp. From every node at zero Newton found no state of their latches in
    the ramp's first point and stepped gmin, so that point starts from
    logic_nodesets. Nodesets act only while Newton starts a sweep's first
    point, and the rest of the ramp sees the circuit alone.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if following:
        circuit = following_sources(circuit, following, setting) + [".option rshunt=1e9"]
    if logic:
        circuit = circuit + logic_nodesets("\n".join(prelude(setting, what)[2:] + circuit), folder, logic,
                                           float(setting["SIGNOFF_VDD_LV"]))
    cells_without_heating(setting, folder, f"{what}'s netlists")
    cold_start(setting, folder, circuit, what)
    return read_nodes(folder / "seed.ic")


def held_deck(setting, deck_path, what, control=None, folder=None, following=None, logic=()):
    """A plain deck with its held start, ready to run in folder (SIGNOFF_DIR unless given).

    The deck's circuit is solved without self-heating at the corner, in
    folder/seed, and the run holds every node there while its own operating
    point solves the HBTs' thermal nodes, and releases them at time zero.
    control, a list of lines from .control to .endc, takes the place of the
    deck's own, and following and logic go to seed_nodes. Returns the deck's
    text, which includes initial.spice from folder.
    """
    folder = Path(folder or setting["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    circuit, own_control = split_deck(deck_path)
    control = own_control if control is None else list(control) + [".end"]

    seed = seed_nodes(setting, folder / "seed", circuit, f"the {what}", following, logic)
    start, devices = held_start(seed, "\n".join(prelude(setting, what)[2:] + circuit), folder)
    (folder / "initial.spice").write_text(start)

    return "\n".join(prelude(setting, f"{what[0].upper()}{what[1:]}") + circuit
                     + [".include initial.spice"] + after_resets(control, devices)) + "\n"


def held_deck_run(setting, deck_path, what, control=None, folder=None):
    """Run a plain deck from its held start (held_deck) to its end.

    Returns the run's output and its log's path.
    """
    folder = Path(folder or setting["SIGNOFF_DIR"])
    done = run(folder, "run", held_deck(setting, deck_path, what, control, folder), f"the {what}")
    return done.body, done.log


# Seeded operating point

# The ambient from which one npn13G2 gave NaN after the junction start
HOT_JUNCTION_START_C = 63.0

# Newton from seeded's nodeset stops within reltol of the operating point,
# where gmin stepping's last steps had landed much closer: at the default
# 1e-3 the model bench's ac run moved by up to 8e-4 of a tight solution's
# (reltol 1e-7), at 1e-5 by 7e-7, as its printed digits allow. Only the
# operating point of a linear analysis uses it.
OPERATING_POINT_TOLERANCE = """
* Newton from the nodeset, finished to 1e-5
.option reltol=1e-5
"""


def ramp_circuit(setting, lines, following=None):
    """The circuit lines of a deck for its supply ramp, and the levels that it includes.

    The corner's header and netlist are left to cold_start, and every other
    .include becomes a level of cells_no_heating.spice. The deck's own
    .nodeset and .ic lines are left out, because the ramp finds every node
    itself, and HBTs that the deck places itself lose their self-heating too.
    following maps voltage sources to their values at time zero, which the
    ramp brings up with vcc (supply_following).
    """
    own = {setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"]}
    circuit, levels = [], []
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include" and len(words) > 1:
            if words[1].strip("\"'") not in own:
                levels.append(words[1].strip("\"'"))
        elif key in (".nodeset", ".ic"):
            continue
        else:
            circuit.append(line)
    circuit = re.sub(r"(?im)^(x\S*\s[^\n]*\bnpn13G2\b[^\n]*)$", r"\1 selft=0", "\n".join(circuit))
    return following_sources(circuit.split("\n"), following or {}, setting), levels


def following_sources(lines, following, setting):
    """Circuit lines with each voltage source named in following replaced by one that comes up
    with vcc to the value given (supply_following)."""
    circuit = []
    for line in lines:
        words = line.split()
        if words and words[0] in following:
            circuit += supply_following({words[1]: following[words[0]]}, setting)
        else:
            circuit.append(line)
    return circuit


def seeded(setting, folder, name, deck, what, following=None, scale=None):
    """deck with a .nodeset of every node at its circuit's operating point without self-heating,
    and the analysis seconds of the ramp that found it.

    deck is a whole deck, the corner's header and netlist included, up to a
    .control line. Its operating points from ngspice's own start stepped gmin
    with and without self-heating, and the HBTs' junction start alone did not
    mend it. The nodeset takes every node from a supply ramp of the same
    circuit without self-heating (ramp_circuit), solved in folder/NAME_seed,
    the HBTs' thermal nodes too: held at zero rise while the nodesets hold,
    they cannot run to NaN, and Newton then finds the heated point. The ramp
    gives every node 1 Gohm to ground, since near vcc = 0.17 V nodes that
    touch only devices still off had no path and Newton failed a step.

    From HOT_JUNCTION_START_C up, the HBTs' junctions also start at zero
    (junctions_off): there the kit's VBIC gives NaN after ngspice's junction
    start whatever the nodeset, and every block deck of the model bench
    stepped gmin at ss_hot without it. Below, the same block with the
    nodeset ran the thermal nodes to NaN at tt and ss_cold on release of the
    nodeset.

    following names the deck's voltage sources that the ramp brings up with
    vcc, each to its value at time zero (supply_following). The model
    bench's demux deck, its clock and data held at full value from vcc = 0 V,
    stepped gmin in its ramp at ss_hot.

    The seed takes the place of the deck's own .nodeset lines. scale names a
    parameter, 1 here, by which every nodeset is multiplied, so that the
    deck's control block can take them all to zero (alterparam and reset)
    for the analyses that follow.
    """
    lines = deck.splitlines()
    start = lines.index(".control")
    circuit, levels = ramp_circuit(setting, lines[1:start], following)
    seed = Path(folder) / f"{name}_seed"
    seed.mkdir(parents=True, exist_ok=True)
    cells_without_heating(setting, seed, f"the netlists of {what}", levels)
    seconds = cold_start(setting, seed, circuit + [".option rshunt=1e9"], what)
    nodes = read_nodes(seed / "seed.ic", thermal=True)
    if scale:
        nodesets = [f".param {scale}=1"] + [f".nodeset v({node})={{{scale}*({value:.9g})}}"
                                            for node, value in nodes.items()]
    else:
        nodesets = [f".nodeset v({node})={value:.9g}" for node, value in nodes.items()]
    if float(setting["SIGNOFF_TEMP"]) >= HOT_JUNCTION_START_C:
        nodesets += junctions_off(hbt_devices("\n".join(lines[1:]), folder)).splitlines()
    kept = [line for line in lines[:start] if not line.lower().startswith(".nodeset")]
    return "\n".join(kept + nodesets + lines[start:]) + "\n", seconds


def run_bench(main, what):
    """A bench script's exit status: main's, or 1 with the reason on standard error when a run fails."""
    try:
        return main()
    except (RuntimeError, FileNotFoundError, ValueError) as error:
        print(f"{what}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


def seeded_deck_bench(deck, what, names):
    """A whole bench script: run a plain deck of a linear analysis from seeded's nodeset, its
    operating point finished to OPERATING_POINT_TOLERANCE, and print the named figures.

    Returns the exit status, 1 with the reason on standard error when a run
    fails.
    """
    def main():
        setting = corner()
        folder = Path(setting["SIGNOFF_DIR"])
        circuit, control = split_deck(deck)
        text = "\n".join(prelude(setting, f"{what[0].upper()}{what[1:]}")
                         + OPERATING_POINT_TOLERANCE.splitlines() + circuit + control) + "\n"
        text, _ = seeded(setting, folder, "run", text, f"the {what}")
        done = run(folder, "run", text, f"the {what}")
        print_figures(done.body, names, done.log)
        print_cost()
        return 0

    return run_bench(main, what)


# DC paths

def path_source(node, path, values):
    """A source that holds node at values along the path node's points, and between them on straight lines.

    Points where the line does not bend are left out of the table.
    """
    points = list(zip(path, values))
    if len(points) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise BenchError(f"the path of {node} needs two or more points in rising order")
    kept = [points[0]]
    for (x0, y0), (x1, y1), (x2, y2) in zip(points, points[1:], points[2:]):
        bend = (y1 - y0) * (x2 - x1) - (y2 - y1) * (x1 - x0)
        if abs(bend) > 1e-12 * max(abs(y0), abs(y1), abs(y2), 1.0) * (x2 - x0):
            kept.append((x1, y1))
    kept.append(points[-1])
    table = ", ".join(f"{x!r}, {y!r}" for x, y in kept)
    return f"b{node} {node} 0 v = pwl(v(path), {table})"
