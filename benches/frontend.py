#!/usr/bin/env python3
"""Front-end bench: raw offset, DAC code table, trim on the model and residual offset."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import measure  # noqa: E402

LOOP_NOISE_MV = 0.5
LOOP_SEED = 1
FULL_SWING_V = 0.08
RAW_SPAN_V = 0.05
CODE_SPAN_V = 0.008
RESIDUAL_SPAN_V = 0.006
NOMINAL_STEP_V = 1.1e-3
SWEEP_STEP_V = 0.5e-3

# The table is built from code 32 and one code for each bit; 0, 31 and 63 are
# measured as well and bound the superposition error.
BIT_CODES = [33, 34, 36, 40, 48, 0]
CHECK_CODES = [31, 63]

# The code found at one end of the temperature range is held at the other.
OTHER_END = {"ss_cold": 100, "ss_hot": 0}

CELLS = ["rx_term", "bias_gen", "preamp", "la_stage", "offset_dac"]
INSTANCES = {"xpre": "preamp", "xla1": "la_stage", "xla2": "la_stage", "xla3": "la_stage",
             "xdac": "offset_dac", "xbias": "bias_gen"}

CIRCUIT = """
* supplies
vcc vcc 0 {vdd}
vlv lv 0 {vdd_lv}

* quiet host: a floating differential source behind 50 ohm per side, DC coupled
vid sp sn 0
rsp sp padp 50
rsn sn padn 50
xrx padp padn ctap vcc 0 rx_term
vmute mute 0 0

* offset code, set in the control blocks
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

* chain
xbias vbn vcc 0 bias_gen
xpre padp padn ctap mute pre_p pre_n vbn vcc 0 preamp
xla1 pre_p pre_n la1_p la1_n la1_ep la1_en vbn vcc 0 la_stage
xdac la1_ep la1_en d0 d1 d2 d3 d4 d5 vbn vcc 0 offset_dac
xla2 la1_p la1_n la2_p la2_n la2_e la2_e vbn vcc 0 la_stage
xla3 la2_p la2_n la3_p la3_n la3_e la3_e vbn vcc 0 la_stage

* stage-to-stage wires, est. 10 fF per side
cw_pre_p pre_p 0 10f
cw_pre_n pre_n 0 10f
cw_la1_p la1_p 0 10f
cw_la1_n la1_n 0 10f
cw_la2_p la2_p 0 10f
cw_la2_n la2_n 0 10f
cw_la3_p la3_p 0 10f
cw_la3_n la3_n 0 10f

* ff_retime data pair, est. 30 fF per side
cff_p la3_p 0 30f
cff_n la3_n 0 30f

* vbn across the die, est. 200 fF
cw_vbn vbn 0 200f
"""

TOP_PORTS = {
    "xpre": ["padp", "padn", "ctap", "mute", "pre_p", "pre_n", "vbn", "vcc", "0"],
    "xla1": ["pre_p", "pre_n", "la1_p", "la1_n", "la1_ep", "la1_en", "vbn", "vcc", "0"],
    "xla2": ["la1_p", "la1_n", "la2_p", "la2_n", "la2_e", "la2_e", "vbn", "vcc", "0"],
    "xla3": ["la2_p", "la2_n", "la3_p", "la3_n", "la3_e", "la3_e", "vbn", "vcc", "0"],
    "xdac": ["la1_ep", "la1_en", "d0", "d1", "d2", "d3", "d4", "d5", "vbn", "vcc", "0"],
    "xbias": ["vbn", "vcc", "0"],
}


class BenchError(RuntimeError):
    pass


def setting_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VDD_LV"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run by signoff: " + ", ".join(missing) + " not set")
    setting = {name: os.environ[name] for name in names}
    setting["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names no file: {setting[name]}")
    return setting


# netlist reading

def subcircuits(text):
    """Ports and npn13G2 instances (collector, base, emitter) of every .subckt in text."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    table, scope = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            scope = words[1].lower()
            table[scope] = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                            "npn": {}, "nmos": {}, "lv": {}}
        elif key.startswith(".ends"):
            scope = None
        elif scope and key.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == "npn13g2":
                if len(nodes) != 5:
                    raise BenchError(f"npn13G2 instance {words[0]} in {scope} has {len(nodes) - 1} nodes")
                table[scope]["npn"][key] = nodes[:3]
            elif nodes and nodes[-1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(nodes) != 5:
                    raise BenchError(f"sg13_lv instance {words[0]} in {scope} has {len(nodes) - 1} nodes")
                table[scope]["lv"][key] = nodes[:4]
                if nodes[-1] == "sg13_lv_nmos":
                    table[scope]["nmos"][key] = nodes[:2]
    return table


def current_sources(netlist_text):
    """Every current-source HBT of the front end with its top-level node names.

    A current source is an npn13G2 whose base is on vbn; bias_gen's follower,
    whose emitter drives vbn, is counted with them.
    """
    table = subcircuits(netlist_text)
    devices = {}
    for instance, cell in INSTANCES.items():
        if cell not in table:
            raise BenchError(f"the netlist holds no subcircuit {cell}")
        ports = table[cell]["ports"]
        if len(ports) != len(TOP_PORTS[instance]):
            raise BenchError(f"{cell} has {len(ports)} ports, the bench connects {len(TOP_PORTS[instance])}")
        mapping = dict(zip(ports, TOP_PORTS[instance]))
        for name, (collector, base, emitter) in table[cell]["npn"].items():
            if base != "vbn" and not (cell == "bias_gen" and emitter == "vbn"):
                continue
            nodes = [mapping.get(node, f"{instance}.{node}") for node in (collector, base, emitter)]
            devices[f"{instance}.{name}"] = nodes
    if not any(name.startswith("xla2.") for name in devices):
        raise BenchError("found no tail units in la_stage")
    return devices


def low_voltage_devices(netlist_text):
    """Terminal nodes of every sg13_lv device of the front end, for the 1.32 V check."""
    table = subcircuits(netlist_text)
    devices = {}
    for instance, cell in INSTANCES.items():
        mapping = dict(zip(table[cell]["ports"], TOP_PORTS[instance]))
        for name, nodes in table[cell]["lv"].items():
            devices[f"{instance}.{name}"] = [mapping.get(node, f"{instance}.{node}") for node in nodes]
    return devices


def current_sinks(netlist_text):
    """Every sg13_lv current sink of the front end: an NMOS whose gate is a diode's drain."""
    table = subcircuits(netlist_text)
    sinks = {}
    for instance, cell in INSTANCES.items():
        mapping = dict(zip(table[cell]["ports"], TOP_PORTS[instance]))
        nmos = table[cell]["nmos"]
        diodes = {drain for drain, gate in nmos.values() if drain == gate}
        for name, (drain, gate) in nmos.items():
            if gate in diodes and drain != gate:
                sinks[f"{instance}.{name}"] = [mapping.get(node, f"{instance}.{node}") for node in (drain, gate)]
    return sinks


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# decks

def code_lines(code, vdd_lv):
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} is outside 0 to 63")
    return [f"alter vd{bit} dc = {vdd_lv * ((code >> bit) & 1):g}" for bit in range(6)]


def deck(setting, title, body):
    return "\n".join([f"* {title} at {setting['SIGNOFF_CORNER']}",
                      f".include {setting['SIGNOFF_HEADER']}",
                      f".include {setting['SIGNOFF_NETLIST']}",
                      ".include circuit.spice",
                      ".option warn=1",
                      ".control",
                      "set num_threads=1",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      *body,
                      ".endc",
                      ".end", ""])


def sweep_lines(name, low, high, step):
    return [f"dc vid {low:.6f} {high:.6f} {step:.6f}",
            f"wrdata {name}.dat v(padp,padn) v(la3_p,la3_n) v(pre_p,pre_n) v(la1_p,la1_n)"]


def headroom_lines(nodes, codes, vdd_lv):
    probes = " ".join(voltage(node) for node in sorted(set(nodes) - {"0"}))
    lines = []
    for code in codes:
        lines += code_lines(code, vdd_lv)
        lines += [f"dc vid {-FULL_SWING_V} {FULL_SWING_V} {FULL_SWING_V}",
                  f"wrdata headroom_{code}.dat {probes} v(la3_p,la3_n) i(vcc)"]
    return lines


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    fatal = [line for line in body.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
             or "Timestep too small" in line or "aborted" in line
             or "no convergence" in line.lower()]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {path}, see {log}: "
                         + (fatal[0].strip() if fatal else f"exit {result.returncode}"))
    return body


# measurements

def zero_input(path):
    """Input at which the la3 differential output crosses zero, rising or falling."""
    data = measure.read_wrdata(path)
    vin = column(data, "padp")
    vout = column(data, "la3_p")
    sign = np.sign(vout)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if change.size != 1:
        raise BenchError(f"{path}: the output crosses zero {change.size} times in the sweep, not once")
    index = change[0]
    if vout[index] == vout[index + 1]:
        raise BenchError(f"{path}: flat output at the crossing")
    weight = vout[index] / (vout[index] - vout[index + 1])
    zero = vin[index] + weight * (vin[index + 1] - vin[index])

    # first stage's gain at the crossing, output over input
    gain = np.gradient(column(data, "la1_p"), column(data, "pre_p"))
    return zero, gain[index] + weight * (gain[index + 1] - gain[index])


def source_per_pad(path):
    """Source volts per pad volt, from the ends of a sweep; the termination halves the source."""
    data = measure.read_wrdata(path)
    vin = column(data, "padp")
    if vin[-1] == vin[0]:
        raise BenchError(f"{path}: the pad does not follow the source")
    return (data["v-sweep"][-1] - data["v-sweep"][0]) / (vin[-1] - vin[0])


def column(data, fragment):
    if fragment in data:
        return data[fragment]
    names = [name for name in data if fragment in name]
    if len(names) != 1:
        raise BenchError(f"expected one vector with {fragment!r}, found {names}")
    return data[names[0]]


def headroom(folder, devices, sinks, low_voltage, codes):
    """Worst bias of the current sources over the swept input levels and codes.

    Returns the smallest VCE and largest base-collector forward bias of the
    HBTs, the largest gate-drain voltage of the NMOS sinks, the smallest
    full-swing output and the supply current, with the worst device of each.
    """
    worst = {"vce": (math.inf, ""), "vbc": (-math.inf, ""), "vgd": (-math.inf, ""), "pair": (-math.inf, ""),
             "swing": (math.inf, ""), "icc": (-math.inf, "")}

    def keep(key, value, where, lower):
        if (value < worst[key][0]) if lower else (value > worst[key][0]):
            worst[key] = (value, where)

    for code in codes:
        data = measure.read_wrdata(folder / f"headroom_{code}.dat")
        if len(next(iter(data.values()))) != 3:
            raise BenchError(f"headroom_{code}.dat holds no three input levels")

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
            output = column(data, "v(la3_p,la3_n)")
            keep("swing", min(abs(output[0]), abs(output[-1])), f"code {code}", True)
        keep("icc", -np.max(column(data, "i(vcc)")), f"code {code}", False)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="skip the loop and hold this code (by hand only)")
    arguments = parser.parse_args()

    setting = setting_from_environment()
    folder = Path(setting["SIGNOFF_DIR"])
    corner = setting["SIGNOFF_CORNER"]
    vdd_lv = float(setting["SIGNOFF_VDD_LV"])
    netlist = Path(setting["SIGNOFF_NETLIST"]).read_text()
    devices, sinks = current_sources(netlist), current_sinks(netlist)
    low_voltage = low_voltage_devices(netlist)
    (folder / "circuit.spice").write_text(f"* front end under test at {corner}\n" + CIRCUIT)

    # step 1: headroom, raw offset and the code sweeps
    nodes = [node for group in (devices, sinks, low_voltage) for terminals in group.values()
             for node in terminals]
    body = headroom_lines(nodes, [0, 32, 63], vdd_lv)
    body += code_lines(32, vdd_lv) + sweep_lines("zero_32", -RAW_SPAN_V * 2, RAW_SPAN_V * 2,
                                                          SWEEP_STEP_V * 2)
    run_ngspice(folder, "raw", deck(setting, "Front end raw offset", body))
    zero_32, gain_32 = zero_input(folder / "zero_32.dat")
    scale = source_per_pad(folder / "zero_32.dat")

    body = []
    for code in BIT_CODES + CHECK_CODES:
        centre = (zero_32 - (code - 32) * NOMINAL_STEP_V) * scale
        body += code_lines(code, vdd_lv)
        body += sweep_lines(f"zero_{code}", centre - CODE_SPAN_V * scale, centre + CODE_SPAN_V * scale,
                            SWEEP_STEP_V * scale)
    run_ngspice(folder, "codes", deck(setting, "Front end DAC codes", body))
    zeros, gains = {32: zero_32}, {32: gain_32}
    for code in BIT_CODES + CHECK_CODES:
        zeros[code], gains[code] = zero_input(folder / f"zero_{code}.dat")
    table = code_table(zeros)
    table_error = max(abs(table[code] + (zeros[code] - zero_32)) for code in CHECK_CODES)

    worst = headroom(folder, devices, sinks, low_voltage, [0, 32, 63])
    print(f"offset_raw_mv = {zero_32 * 1e3:.4f}")
    print(f"reach_code0_mv = {(zeros[0] - zero_32) * 1e3:.4f}")
    print(f"reach_code63_mv = {(zeros[63] - zero_32) * 1e3:.4f}")
    print(f"trim_range_mv = {min(abs(zeros[0] - zero_32), abs(zeros[63] - zero_32)) * 1e3:.4f}")
    print(f"dac_step_mv = {abs(zeros[63] - zeros[0]) / 63 * 1e3:.4f}")
    print(f"dac_table_error_mv = {table_error * 1e3:.4f}")
    for code in (0, 32, 63):
        print(f"la1_gain_db_code{code} = {20 * math.log10(abs(gains[code])):.4f}")
    print(f"tail_vce_min_v = {worst['vce'][0]:.4f}")
    print(f"tail_vbc_max_v = {worst['vbc'][0]:.4f}")
    print(f"sink_vgd_max_v = {worst['vgd'][0]:.4f}")
    print(f"lv_pair_max_v = {worst['pair'][0]:.4f}")
    print(f"la3_swing_mv = {worst['swing'][0] * 1e3:.2f}")
    print(f"icc_ma = {worst['icc'][0] * 1e3:.3f}")
    for key in ("vce", "vbc", "vgd", "pair"):
        print(f"worst {key} at {worst[key][1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WrdataError, FileNotFoundError, ValueError, KeyError) as error:
        print(f"frontend bench: {error}", file=sys.stderr)
        sys.exit(1)
