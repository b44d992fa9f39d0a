#!/usr/bin/env python3
"""Front-end bench: raw offset, DAC code table, trim on the model and residual offset."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
import sweep_path  # noqa: E402
from scripts import measure  # noqa: E402
from spice_run import BenchError  # noqa: E402

LOOP_NOISE_MV = 0.5
LOOP_SEED = 1

# Sweep spans and steps at the pad. The source sees the 100 ohm termination,
# so it swings twice the pad's differential voltage.
SOURCE_PER_PAD = 2
FULL_SWING_V = 0.04
RAW_SPAN_V = 0.05
CODE_SPAN_V = 0.014
OTHER_SPAN_V = 0.02
SWEEP_STEP_V = 1e-3
NOMINAL_STEP_V = 1.3e-3

# The table is built from code 32 and one code for each bit; 31 and 63 are
# measured as well and bound the superposition error. The index of the
# sweep selects the code, and the first three carry the headroom check.
CODES = [32, 0, 63, 33, 34, 36, 40, 48, 31]
BIT_CODES = [33, 34, 36, 40, 48, 0]
CHECK_CODES = [31, 63]

# The code found at one end of the temperature range is held at the other.
OTHER_END = {"ss_cold": 100, "ss_hot": 0}

FRONT_END = ROOT / "spice" / "front_end.spice"

# Stage outputs inside the front end, as the decks print them
PRE = "v(xfe.pre_p,xfe.pre_n)"
LA1 = "v(xfe.la1_p,xfe.la1_n)"

# The front end is placed first, so that a mismatch seed draws the same part
# here as in the lane bench's scan and the model bench's block runs. The decks
# drive rail, sweep, centring, code and codebase along the path of each
# analysis.
CIRCUIT = """
* front end
xfe padp padn mute d0 d1 d2 d3 d4 d5 la3_p la3_n vbn vcc 0 front_end

* ff_retime data pair, est. 30 fF per side
cff_p la3_p 0 30f
cff_n la3_n 0 30f

* vbn across the die, est. 200 fF
cw_vbn vbn 0 200f

* supplies, at rail times their value
vcc vcc supply 0
bsupply supply 0 v = {vdd} * v(rail)
vlv lv 0 {vdd_lv}

* quiet host: a floating differential source behind 50 ohm per side, DC
* coupled. The source is the sweep plus a centre, less the nominal reach of
* the code's distance from codebase, so that every code's sweep sees its zero.
vcentre centre 0 0
bid sp sn v = v(rail) * (v(sweep) + v(centre) * v(centring) - (v(code) - v(codebase)) * {SHIFT})
rsp sp padp 50
rsn sn padn 50
vmute mute 0 0

* offset code as 1.2 V logic, at rail times its level
{BITS}

* ramp aid on the nodes that float at low rail, zero from 80% of the rail on
{AID}
"""


def circuit_text():
    return (CIRCUIT.replace("{SHIFT}", f"{NOMINAL_STEP_V * SOURCE_PER_PAD:.6e}")
            .replace("{BITS}", sweep_path.code_bits()).replace("{AID}", sweep_path.ramp_aid("xfe")))


# netlist reading

def statements(text):
    """Line number and words of each statement in SPICE text, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1].extend(raw[1:].split())
            continue
        words = raw.split()
        if words and not words[0].startswith("*"):
            lines.append((number, words))
    return lines


def nodes_and_model(words):
    """Nodes of an instance line and the model or subcircuit it names last, lower case."""
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    return nodes[:-1], (nodes[-1] if nodes else "")


def subcircuits(text):
    """Ports and npn13G2 instances (collector, base, emitter) of every .subckt in text."""
    table, scope = {}, None
    for _, words in statements(text):
        key = words[0].lower()
        if key == ".subckt":
            scope = words[1].lower()
            table[scope] = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                            "npn": {}, "nmos": {}, "lv": {}}
        elif key.startswith(".ends"):
            scope = None
        elif scope and key.startswith("x"):
            nodes, model = nodes_and_model(words)
            if model == "npn13g2":
                if len(nodes) != 4:
                    raise BenchError(f"npn13G2 instance {words[0]} in {scope} has {len(nodes)} nodes")
                table[scope]["npn"][key] = nodes[:3]
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(nodes) != 4:
                    raise BenchError(f"sg13_lv instance {words[0]} in {scope} has {len(nodes)} nodes")
                table[scope]["lv"][key] = nodes
                if model == "sg13_lv_nmos":
                    table[scope]["nmos"][key] = nodes[:2]
    return table


def front_end_cells(text):
    """Ports of the front_end subcircuit, and each of its cell instances as (cell, nodes).

    The file must hold front_end alone, and every line inside it must place a
    cell, a capacitor or a zero-volt source from the vcc port to a supply
    branch of its own. Any other line fails, because a garbled line read past
    would leave a smaller front end that still looks whole. A branch that no
    cell takes fails too.
    """
    ports, cells, branches, inside = None, {}, {}, False
    for number, words in statements(text):
        key = words[0].lower()
        line = " ".join(words)
        if key == ".subckt" and not inside and ports is None and len(words) > 1 \
                and words[1].lower() == "front_end":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif key.startswith(".ends") and inside:
            inside = False
        elif inside and key.startswith("x"):
            nodes, cell = nodes_and_model(words)
            if not nodes or key in cells:
                raise BenchError(f"front end line {number} cannot be read: {line}")
            cells[key] = (cell, nodes)
        elif inside and key.startswith("v") and len(words) == 4:
            positive, branch, value = (word.lower() for word in words[1:])
            if positive != "vcc" or "vcc" not in ports or value != "0" or branch in ports \
                    or branch in branches.values() or key in branches:
                raise BenchError(f"front end line {number} is no supply branch of its own: {line}")
            branches[key] = branch
        elif not (inside and key.startswith("c") and len(words) == 4):
            raise BenchError(f"front end line {number} is not a cell, capacitor or supply branch "
                             f"of front_end: {line}")
    if ports is None or inside or not cells:
        raise BenchError("the front end file holds no closed .subckt front_end with cells")
    taken = {node for _, nodes in cells.values() for node in nodes}
    unused = [name for name, branch in branches.items() if branch not in taken]
    if unused:
        raise BenchError("no cell of front_end takes the supply branch of " + ", ".join(unused))
    return ports, cells


def placement(circuit, cell):
    """Name and nodes of the one instance of cell in the bench's circuit."""
    found = []
    for _, words in statements(circuit):
        if words[0].lower().startswith("x"):
            nodes, model = nodes_and_model(words)
            if model == cell:
                found.append((words[0].lower(), nodes))
    if len(found) != 1:
        raise BenchError(f"the circuit places {cell} {len(found)} times, not once")
    return found[0]


def placed_cells(netlist_text, front_end_text, circuit):
    """Each cell of the front end as the circuit places it, with its ports mapped to node names.

    Nets inside the front end take its instance name (xfe.pre_p), and its own
    ports the nets that the circuit connects to them.
    """
    ports, cells = front_end_cells(front_end_text)
    name, outside = placement(circuit, "front_end")
    if len(outside) != len(ports):
        raise BenchError(f"front_end has {len(ports)} ports, the circuit connects {len(outside)}")
    outer = dict(zip(ports, outside))
    table = subcircuits(netlist_text)
    placed = {}
    for instance, (cell, nodes) in cells.items():
        if cell not in table:
            raise BenchError(f"the netlist holds no subcircuit {cell}")
        inner = table[cell]["ports"]
        if len(inner) != len(nodes):
            raise BenchError(f"{cell} has {len(inner)} ports, front_end connects {len(nodes)} at {instance}")
        nets = [outer.get(node, f"{name}.{node}") for node in nodes]
        placed[f"{name}.{instance}"] = (cell, dict(zip(inner, nets)))
    return placed


def current_sources(netlist_text, placed):
    """Every current-source HBT of the front end with its node names in the circuit.

    A current source is an npn13G2 whose base is on vbn; bias_gen's follower,
    whose emitter drives vbn, is counted with them.
    """
    table = subcircuits(netlist_text)
    devices = {}
    for path, (cell, mapping) in placed.items():
        for name, (collector, base, emitter) in table[cell]["npn"].items():
            if base != "vbn" and not (cell == "bias_gen" and emitter == "vbn"):
                continue
            devices[f"{path}.{name}"] = [mapping.get(node, f"{path}.{node}") for node in (collector, base, emitter)]
    stages = [path for path, (cell, _) in placed.items() if cell == "la_stage"]
    if not stages or not all(any(name.startswith(f"{path}.") for name in devices) for path in stages):
        raise BenchError("found no tail units in la_stage")
    return devices


def low_voltage_devices(netlist_text, placed):
    """Terminal nodes of every sg13_lv device of the front end, for the 1.32 V check."""
    table = subcircuits(netlist_text)
    devices = {}
    for path, (cell, mapping) in placed.items():
        for name, nodes in table[cell]["lv"].items():
            devices[f"{path}.{name}"] = [mapping.get(node, f"{path}.{node}") for node in nodes]
    return devices


def current_sinks(netlist_text, placed):
    """Every sg13_lv current sink of the front end: an NMOS whose gate is a diode's drain."""
    table = subcircuits(netlist_text)
    sinks = {}
    for path, (cell, mapping) in placed.items():
        nmos = table[cell]["nmos"]
        diodes = {drain for drain, gate in nmos.values() if drain == gate}
        for name, (drain, gate) in nmos.items():
            if gate in diodes and drain != gate:
                sinks[f"{path}.{name}"] = [mapping.get(node, f"{path}.{node}") for node in (drain, gate)]
    return sinks


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# decks

# Columns of every sweep file, as the measurements read them
COLUMNS = ["v(padp,padn)", "v(la3_p,la3_n)", PRE, LA1, "i(vcc)"]


class SweepPath(sweep_path.SweepPath):
    """The analyses of a deck at one code each, moving the sweep and the centring.

    A row is (file, code index, sweep source) or None for a point passed on
    the way.
    """

    def __init__(self):
        super().__init__(moved=["sweep", "centring"], held=["code", "codebase"])

    def start(self, code, codebase, sweep, centring=0.0, row=None):
        """A new analysis at code from 0 V, ending at full rail on the given sweep, which gives row."""
        super().start(row, code=code, codebase=codebase, sweep=sweep, centring=centring)


def grid(span, step, descending=False):
    """Source values of a sweep over a span and step given at the pad."""
    high, step = span * SOURCE_PER_PAD, step * SOURCE_PER_PAD
    values = [round(-high + count * step, 12) for count in range(round(2 * high / step) + 1)]
    return values[::-1] if descending else values


def path_deck(setting, title, path, analyses, columns):
    """A deck that runs each analysis of path with its own lines before and after.

    analyses holds (name, before, after) for each analysis, in order: the
    sweep writes NAME.dat.
    """
    text = "\n".join(spice_run.prelude(setting, title, [FRONT_END, "circuit.spice"])[2:])
    body = sweep_path.hbts_off(text, setting["SIGNOFF_DIR"])
    for number, (name, before, after) in enumerate(analyses):
        body += before + path.analysis(number, name, columns) + after
    return "\n".join(spice_run.prelude(setting, title, [FRONT_END, "circuit.spice"])
                     + ["", "* path", *path.sources(), ".option warn=1", ".control",
                        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, ".endc", ".end", ""])


def centre_lines(first, last):
    """Centre later analyses on the source that zeroed the output between the points first and last.

    The output is zero at 0 V too, so the search starts after the ramp.
    """
    return ["let output = v(la3_p) - v(la3_n)",
            f"meas dc zero_source find v(sweep) when output=0 cross=1 from={first} to={last}",
            "alter vcentre dc = $&zero_source"]


def path_rows(folder, path, names, columns):
    """Write each file of the path's rows in the form read_sweeps reads, from the analyses' NAMEs.

    Rows are checked against the path at full rail, and come in the order of
    code index and sweep source. Returns the rows of each file.
    """
    files = {}
    for (file, index, sweep), values in sweep_path.measured_rows(folder, path, names):
        files.setdefault(file, []).append([sweep, index] + [values[column] for column in columns])
    for file, rows in files.items():
        rows.sort(key=lambda row: (row[1], row[0]))
        lines = [" ".join(["v-sweep", "v(index)"] + columns)]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (Path(folder) / f"{file}.dat").write_text("\n".join(lines) + "\n")
    return files


# measurements

def read_sweeps(path):
    """Rows of a wrdata file from a plain or nested DC sweep, as arrays grouped by code index."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file at {path}")
    text = path.read_text().splitlines()
    if not text or measure.is_number(text[0].split()[0]):
        raise BenchError(f"{path}: no vector names on line 1")
    names = text[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in text[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a field is not a number") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise BenchError(f"{path}: {table.shape} values under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: NaN or infinite values")
    data = {name: table[:, column] for column, name in enumerate(names)}
    groups = {}
    for index in np.unique(np.round(data["v(index)"])):
        rows = np.round(data["v(index)"]) == index
        groups[int(index)] = {name: values[rows] for name, values in data.items()}
    return groups


def zero_input(sweep, where):
    """Pad voltage at which the la3 output crosses zero, and la1's gain there."""
    vin = sweep["v(padp,padn)"]
    vout = sweep["v(la3_p,la3_n)"]
    above = vout >= 0
    change = np.nonzero(above[:-1] != above[1:])[0]
    if change.size != 1:
        raise BenchError(f"{where}: the output crosses zero {change.size} times in the sweep, not once")
    index = change[0]
    if vout[index] == vout[index + 1]:
        raise BenchError(f"{where}: flat output at the crossing")
    weight = vout[index] / (vout[index] - vout[index + 1])
    zero = vin[index] + weight * (vin[index + 1] - vin[index])

    # first stage's gain at the crossing, output over input
    gain = np.gradient(sweep[LA1], sweep[PRE])
    return zero, gain[index] + weight * (gain[index + 1] - gain[index])


def zeros_by_code(path, count):
    groups = read_sweeps(path)
    if sorted(groups) != list(range(count)):
        raise BenchError(f"{path}: code indices {sorted(groups)}, expected 0 to {count - 1}")
    return {CODES[index]: zero_input(sweep, f"{path} code {CODES[index]}") for index, sweep in groups.items()}


def single_zero(path):
    groups = read_sweeps(path)
    if len(groups) != 1:
        raise BenchError(f"{path}: {len(groups)} codes in a single sweep")
    return zero_input(next(iter(groups.values())), str(path))


def headroom(path, devices, sinks, low_voltage):
    """Worst bias of the current sources over every code and input level.

    Returns the smallest VCE and largest base-collector forward bias of the
    HBTs, the largest gate-drain voltage of the NMOS sinks, the largest
    terminal pair of the sg13_lv devices, the smallest full-swing output at
    code 32 and the largest supply current, each with where it was found.
    """
    worst = {"vce": (math.inf, ""), "vbc": (-math.inf, ""), "vgd": (-math.inf, ""), "pair": (-math.inf, ""),
             "swing": (math.inf, ""), "icc": (-math.inf, "")}

    def keep(key, value, where, lower):
        if (value < worst[key][0]) if lower else (value > worst[key][0]):
            worst[key] = (value, where)

    for index, data in read_sweeps(path).items():
        code = CODES[index]
        if len(data["v(index)"]) != 3:
            raise BenchError(f"{path}: code {code} holds no three input levels")

        def level(node):
            return 0.0 if node == "0" else data[f"v({node})"]

        for name, (collector, base, emitter) in devices.items():
            keep("vce", np.min(level(collector) - level(emitter)), f"{name} code {code}", True)
            keep("vbc", np.max(level(base) - level(collector)), f"{name} code {code}", False)
        for name, (drain, gate) in sinks.items():
            keep("vgd", np.max(level(gate) - level(drain)), f"{name} code {code}", False)
        for name, terminals in low_voltage.items():
            levels = np.array([level(node) * np.ones(3) for node in terminals])
            keep("pair", np.max(levels.max(axis=0) - levels.min(axis=0)), f"{name} code {code}", False)
        if code == 32:
            output = data["v(la3_p,la3_n)"]
            keep("swing", min(abs(output[0]), abs(output[-1])), f"code {code}", True)
        keep("icc", -np.min(data["i(vcc)"]), f"code {code}", False)
    return worst


def code_table(zeros):
    """Input-referred correction at every code from code 32 and the single-bit codes.

    zeros maps a code to the input that zeroes the output. The loop's correction
    rises with the code and is -(z(code) - z(32)).
    """
    weights = [-(zeros[32 + (1 << bit)] - zeros[32]) for bit in range(5)]
    weights.append(zeros[0] - zeros[32])
    table = []
    for code in range(64):
        value = sum(weights[bit] for bit in range(5) if (code >> bit) & 1)
        table.append(value + (((code >> 5) & 1) - 1) * weights[5])
    return np.array(table)


def fingerprint(rows, where):
    """Operating point at code 32 with no input, which carries the sample's mismatch, from its one row."""
    if len(rows) != 1:
        raise BenchError(f"{where}: {len(rows)} fingerprint rows, not one")
    return rows[0][2 + COLUMNS.index(PRE)], rows[0][2 + COLUMNS.index(LA1)]


def same_mismatch(first, second):
    """True when two decks solved the same circuit with the same mismatch draw.

    Samples differ by millivolts at these nodes, and two solutions of one
    circuit by the solver's tolerance.
    """
    return all(math.isclose(x, y, rel_tol=1e-4, abs_tol=1e-6) for x, y in zip(first, second))


def measure_deck(setting, probes):
    """The measuring deck, an analysis for each code, and its path and columns.

    Code 32 comes first with the raw sweep and headroom, and the source that
    zeroes the raw sweep centres the table's sweeps. Codes 0 and 63 carry
    their headroom before their table sweep.
    """
    columns = COLUMNS + probes
    path = SweepPath()
    raw = grid(RAW_SPAN_V, 2 * SWEEP_STEP_V)
    headroom = grid(FULL_SWING_V, FULL_SWING_V)
    table = grid(CODE_SPAN_V, SWEEP_STEP_V)

    # raw sweep and headroom at code 32
    path.start(32, 32, raw[0])
    raw_start = len(path.points)
    path.measure("raw", 0, raw)
    path.measure("headroom", 0, headroom[::-1])
    analyses = [("path_32", ["alter vcentre dc = 0"], centre_lines(raw_start, raw_start + len(raw) - 1))]

    # headroom at codes 0 and 63, then each code of the table
    for index in list(range(1, len(CODES))) + [0]:
        code = CODES[index]
        if index in (1, 2):
            path.start(code, 32, headroom[0])
            path.measure("headroom", index, headroom)
            path.move(centring=1.0)
            path.move(sweep=table[0])
            path.measure("codes", index, table)
        else:
            path.start(code, 32, table[0], centring=1.0)
            path.measure("codes", index, table)
        analyses.append((f"path_{index}", [], []))
    return path_deck(setting, "Front end raw offset and DAC codes", path, analyses, columns), path, analyses, columns


def measure_step(setting, folder, devices, sinks, low_voltage):
    """Headroom, raw offset and the codes of the table, in one deck."""
    nodes = sorted({node for group in (devices, sinks, low_voltage) for terminals in group.values()
                    for node in terminals} - {"0"})
    text, path, analyses, columns = measure_deck(setting, [voltage(node) for node in nodes])
    spice_run.run(folder, "measure", text, "the measuring deck")
    rows = path_rows(folder, path, [name for name, _, _ in analyses], columns)
    return (zeros_by_code(folder / "codes.dat", len(CODES)), single_zero(folder / "raw.dat"),
            fingerprint([row for row in rows["raw"] if row[0] == 0.0], "the measuring deck"))


def residual_deck(setting, code, expected, other_temp):
    """The residual deck at the loop's code, with the other end of the range if asked: its text, path and analyses.

    The fingerprint is taken at code 32 with no input, and the residual sweep
    at the loop's code goes on in the same analysis when that is 32 too.
    """
    centre = f"{expected * SOURCE_PER_PAD:.6e}"
    residual = grid(CODE_SPAN_V, SWEEP_STEP_V)
    path = SweepPath()
    path.start(32, 32, 0.0, row=("fingerprint", 0, 0.0))
    analyses = [("path_32", [f"alter vcentre dc = {centre}"], [])]
    if code == 32:
        path.move(sweep=residual[0])
        path.move(centring=1.0)
    else:
        path.start(code, code, residual[0], centring=1.0)
        analyses.append(("path_residual", [], []))
    path.measure("residual", 0, residual)

    if other_temp is not None:
        # fingerprint, raw sweep and residual at the loop's code, then codes 32, 0 and 63
        other = grid(RAW_SPAN_V, 2 * SWEEP_STEP_V)
        path.start(32, 32, 0.0, row=("other_fingerprint", 0, 0.0))
        path.move(sweep=other[0])
        raw_start = len(path.points)
        path.measure("other_raw", 0, other)
        analyses.append(("path_other_32", [f"option temp={other_temp}", "alter vcentre dc = 0"],
                         centre_lines(raw_start, raw_start + len(other) - 1)))
        if code == 32:
            path.move(sweep=other[0])
            path.measure("other_residual", 0, other)
        else:
            path.start(code, code, other[0])
            path.measure("other_residual", 0, other)
            analyses.append(("path_other_residual", [], []))
        for index in (1, 2, 0):
            codes = grid(OTHER_SPAN_V, SWEEP_STEP_V)
            path.start(CODES[index], 32, codes[0], centring=1.0)
            path.measure("other_codes", index, codes)
            analyses.append((f"path_other_{index}", [], []))
    return path_deck(setting, "Front end residual offset", path, analyses, COLUMNS), path, analyses


def residual_step(setting, folder, code, expected, other_temp):
    """Input-referred offset at the loop's code, and at the other end of the range if asked."""
    text, path, analyses = residual_deck(setting, code, expected, other_temp)
    spice_run.run(folder, "residual", text, "the residual deck")
    rows = path_rows(folder, path, [name for name, _, _ in analyses], COLUMNS)
    prints = {"residual": fingerprint(rows.get("fingerprint", []), "the residual deck")}
    if other_temp is not None:
        prints["other"] = fingerprint(rows.get("other_fingerprint", []), "the residual deck at the other end")
    return prints


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="hold this code instead of running the loop (by hand only)")
    arguments = parser.parse_args()

    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    corner = setting["SIGNOFF_CORNER"]
    netlist = Path(setting["SIGNOFF_NETLIST"]).read_text()
    circuit = circuit_text()
    placed = placed_cells(netlist, FRONT_END.read_text(), circuit)
    devices, sinks = current_sources(netlist, placed), current_sinks(netlist, placed)
    low_voltage = low_voltage_devices(netlist, placed)
    (folder / "circuit.spice").write_text(f"* front end under test at {corner}\n" + circuit)

    # step 1: transistors, code 32 and the table
    zeros_gains, (zero_32, _), print_measure = measure_step(setting, folder, devices, sinks, low_voltage)
    zeros = {code: zero for code, (zero, _) in zeros_gains.items()}
    if abs(zeros[32] - zero_32) > 0.05 * SWEEP_STEP_V:
        raise BenchError(f"code 32 zeroes at {zero_32 * 1e3:.3f} mV in the wide sweep and at "
                         f"{zeros[32] * 1e3:.3f} mV in the code sweep")
    table = code_table(zeros)
    table_error = max(abs(table[code] + (zeros[code] - zeros[32])) for code in CHECK_CODES)
    worst = headroom(folder / "headroom.dat", devices, sinks, low_voltage)

    # step 2: the offset loop on the model
    if arguments.code is None:
        from scripts import trim
        result = trim.run(folder / "trim", offset_mv=-zeros[32] * 1e3, dac_table_mv=list(table * 1e3),
                          noise_mv=LOOP_NOISE_MV, seed=LOOP_SEED)
        code = result["code"]
        print(f"trim status {result['status']}, code {code}", file=sys.stderr)
    else:
        code = arguments.code

    # step 3: transistors at the loop's code
    other_temp = OTHER_END.get(corner)
    prints = residual_step(setting, folder, code, zeros[32] - table[code], other_temp)
    if not same_mismatch(prints["residual"], print_measure):
        raise BenchError(f"the residual deck's operating point {prints['residual']} differs from "
                         f"the measuring deck's {print_measure}, so their mismatch differs")
    residual, _ = single_zero(folder / "residual.dat")

    print(f"offset_raw_mv = {zeros[32] * 1e3:.4f}")
    print(f"reach_code0_mv = {(zeros[0] - zeros[32]) * 1e3:.4f}")
    print(f"reach_code63_mv = {(zeros[63] - zeros[32]) * 1e3:.4f}")
    print(f"trim_range_mv = {min(abs(zeros[0] - zeros[32]), abs(zeros[63] - zeros[32])) * 1e3:.4f}")
    print(f"dac_step_mv = {abs(zeros[63] - zeros[0]) / 63 * 1e3:.4f}")
    print(f"dac_table_error_mv = {table_error * 1e3:.4f}")
    for index in (0, 32, 63):
        print(f"la1_gain_db_code{index} = {20 * math.log10(abs(zeros_gains[index][1])):.4f}")
    print(f"tail_vce_min_v = {worst['vce'][0]:.4f}")
    print(f"tail_vbc_max_v = {worst['vbc'][0]:.4f}")
    print(f"sink_vgd_max_v = {worst['vgd'][0]:.4f}")
    print(f"lv_pair_max_v = {worst['pair'][0]:.4f}")
    print(f"la3_swing_mv = {worst['swing'][0] * 1e3:.2f}")
    print(f"icc_ma = {worst['icc'][0] * 1e3:.3f}")
    print(f"trim_code = {code}")
    print(f"offset_residual_mv = {abs(residual) * 1e3:.4f}")
    if other_temp is not None:
        drift, _ = single_zero(folder / "other_residual.dat")
        other_raw, _ = single_zero(folder / "other_raw.dat")
        other = {code: zero for code, (zero, _) in zeros_by_code(folder / "other_codes.dat", 3).items()}
        print(f"offset_drift_mv = {abs(drift) * 1e3:.4f}")
        print(f"offset_raw_other_mv = {other_raw * 1e3:.4f}")
        print(f"dac_step_other_mv = {abs(other[63] - other[0]) / 63 * 1e3:.4f}")
        print(f"fingerprint at {other_temp} C: {prints['other']}", file=sys.stderr)
    for key in ("vce", "vbc", "vgd", "pair"):
        print(f"worst {key} at {worst[key][1]}", file=sys.stderr)
    print(f"fingerprint: {print_measure}", file=sys.stderr)
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WrdataError, FileNotFoundError, ValueError, KeyError, RuntimeError) as error:
        print(f"frontend bench: {error}", file=sys.stderr)
        sys.exit(1)
