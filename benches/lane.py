#!/usr/bin/env python3
"""Lane bench: PRBS7 from the bench driver through the channel to the eight demux outputs."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import measure, prbs  # noqa: E402

UI = 62.5e-12
CLOCK_HZ = 16e9
SEED = 0x7F
DATA_VPPD = 40e-3
CLOCK_VPPD = 400e-3
PATTERN_START = 0.2e-9
CLOCK_START = 0.1e-9
PHASE_STOP = 3.5e-9
PHASE_SETTLE = 1.2e-9
LANE_STOP = 12e-9
SETTLE = 3e-9
PAD_DC_LIMIT = 0.5e-3

LEVELS = ["spice/div2.spice", "spice/demux_1to2.spice", "spice/demux_tree.spice",
          "spice/lane_core.spice", "spice/tyrvik_lane.spice", "channel/channel.spice"]


class BenchError(RuntimeError):
    pass


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDD_LV"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run by signoff: " + ", ".join(missing) + " not set")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names no file: {setting[name]}")
    return setting


def prelude(setting, title):
    lines = [f"* {title} at {setting['SIGNOFF_CORNER']}",
             f".include {setting['SIGNOFF_HEADER']}",
             f".include {setting['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return lines


def sources(clock_delay):
    """Driver, channel and clock source; the clock's sine starts at clock_delay."""
    amplitude = CLOCK_VPPD / 2
    return f"""
.include source.spice
xdrv drv_p drv_n prbs_source
rdrv_p drv_p src_p 50
rdrv_n drv_n src_n 50
xchannel src_p src_n rxp rxn channel

* 16 GHz clock behind 50 ohm per side, AC coupled; zero differential until it starts
vck_p ck_src_p 0 sin(0 {amplitude} {CLOCK_HZ} {clock_delay:.6e})
vck_n ck_src_n 0 sin(0 {-amplitude} {CLOCK_HZ} {clock_delay:.6e})
rck_p ck_src_p ck_ac_p 50
rck_n ck_src_n ck_ac_n 50
cck_p ck_ac_p ckp 100n
cck_n ck_ac_n ckn 100n

vcc vcc 0 {{vdd}}
vdd vdd 0 {{vdd_lv}}

* Newton finds no operating point for the whole lane unless every node has a
* path to ground; 1 Gohm per node adds about 2 nA, far below any bias here.
.option rshunt=1e9

* logic inputs: mute off, offset code 32
vmute mute 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 0
vdac5 dac5 0 {{vdd_lv}}
"""


def write_source(folder, bits):
    text = prbs.source_text(prbs.prbs7(bits, SEED), DATA_VPPD, PATTERN_START, SEED)
    (folder / "source.spice").write_text(text)


# Integration settings tried in turn when a transient stops with "timestep too small".
# The tail units of la_stage run with about 0.5 V forward on their base-collector
# junction, and the kit's self-heating HBT model now and then gives no solution
# there after a time step; another method or tolerance gets past the same point.
RETRIES = ["", "option method=gear", "option abstol=1e-10 vntol=1e-5", "option gmin=1e-15",
           "option method=gear abstol=1e-10 vntol=1e-5"]


def run_ngspice(folder, deck_name, text, output):
    deck = folder / deck_name
    log = folder / (deck.stem + ".log")
    for setting in RETRIES:
        (folder / output).unlink(missing_ok=True)
        deck.write_text(text.replace("set num_threads=1", "set num_threads=1\n" + setting))
        result, body = ngspice(folder, deck, log)

        # a failed operating point is not helped by another integration method
        if "Timestep too small; time =" not in body:
            break
    fatal = [line for line in body.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
             or "Timestep too small" in line or "aborted" in line]
    if result.returncode != 0 or fatal or not (folder / output).is_file():
        raise BenchError(f"ngspice failed on {deck}, see {log}: "
                         + (fatal[0] if fatal else f"exit {result.returncode}"))
    return measure.read_wrdata(folder / output)


def ngspice(folder, deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    return result, log.read_text(errors="replace")


def run_phase(setting, folder):
    """Front end and clock path alone, to put the clock at the eye centre."""
    write_source(folder, int(PHASE_STOP / UI))
    text = "\n".join(prelude(setting, "Lane phase run") + [sources(CLOCK_START), """
xcore rxp rxn ckp ckn mute dac0 dac1 dac2 dac3 dac4 dac5 q_p q_n ckd_p ckd_n vbn vcc 0 lane_core

* first demux level and first divider, estimated as their input capacitance
cq_p q_p 0 30f
cq_n q_n 0 30f
cckd_p ckd_p 0 40f
cckd_n ckd_n 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p """ + f"{PHASE_STOP:.4e}" + """ 0 1p
wrdata phase.dat v(xcore.la3_p,xcore.la3_n) v(xcore.ckf_p,xcore.ckf_n)
.endc
.end
"""])
    data = run_ngspice(folder, "phase.sp", text, "phase.dat")
    t = data["time"]
    keep = t > PHASE_SETTLE
    data_names = [name for name in data if "la3" in name]
    clock_names = [name for name in data if "ckf" in name]
    if not data_names or not clock_names:
        raise BenchError(f"phase run wrote {list(data)}, not the flip-flop's data and clock")
    eye, data_phase = measure.eye_height(t[keep], data[data_names[0]][keep], UI)
    edges = measure.crossings(t[keep], data[clock_names[0]][keep], 0.0, "rise")
    if len(edges) < 8:
        raise BenchError("phase run: the flip-flop's clock does not toggle")
    angle = 2 * math.pi * (edges % UI) / UI
    clock_phase = (math.atan2(sum(map(math.sin, angle)), sum(map(math.cos, angle)))
                   / (2 * math.pi) * UI) % UI
    return eye, data_phase, clock_phase


def netlist_table(text):
    """Instance names and the subcircuit each one calls, for every .subckt in text."""
    table, scope, lines = {}, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            scope = words[1].lower()
            table[scope] = {}
        elif key.startswith(".ends"):
            scope = None
        elif key.startswith("x"):
            calls = [word for word in words[1:] if "=" not in word]
            table.setdefault(scope, {})[key] = calls[-1].lower()
    return table


def circuit_node(name, table):
    """True for a node of the project's own netlists, False for a kit device's inner node."""
    scope = None
    for part in name.lower().split(".")[:-1]:
        called = table.get(scope, {}).get(part)
        if called not in table:
            return False
        scope = called
    return True


def seed_operating_point(setting, folder, clock_delay):
    """Nodesets for the whole lane from the lane with only its first converter.

    Newton finds no operating point for the whole lane from scratch: at DC the
    dividers rest at their balanced point, so the clock converter and some data
    converters sit at the middle of their gain. The lane with one converter on
    d0 solves, and its voltages, with the first converter's copied to the other
    eight, start the whole lane's operating point.
    """
    lane = (ROOT / "spice/tyrvik_lane.spice").read_text()
    seed = re.sub(r"(?m)^\.subckt tyrvik_lane", ".subckt lane_seed", lane)
    seed = re.sub(r"(?m)^\.ends tyrvik_lane", ".ends lane_seed", seed)
    seed = re.sub(r"(?m)^xcv[1-7k] .*\n", "", seed)
    text = "\n".join(prelude(setting, "Lane operating point seed") + [sources(clock_delay), seed, """
xlane rxp rxn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck2g mute dac0 dac1 dac2 dac3 dac4 dac5 vcc vdd 0 lane_seed

.control
set num_threads=1
op
wrnodev seed.ic
.endc
.end
"""])
    deck = folder / "seed.sp"
    deck.write_text(text)
    (folder / "seed.ic").unlink(missing_ok=True)
    result, body = ngspice(folder, deck, folder / "seed.log")
    if result.returncode != 0 or not (folder / "seed.ic").is_file():
        raise BenchError(f"no operating point for the lane with one converter, see {folder / 'seed.log'}")

    table = netlist_table(Path(setting["SIGNOFF_NETLIST"]).read_text()
                          + "".join((ROOT / level).read_text() for level in LEVELS) + text)
    lines = []
    for line in (folder / "seed.ic").read_text().splitlines():
        match = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line)
        if not match or not circuit_node(match.group(1), table):
            continue
        node, value = match.groups()
        lines.append(f".nodeset v({node})={value}")
        if node.startswith("xlane.xcv0."):
            for converter in ("1", "2", "3", "4", "5", "6", "7", "k"):
                lines.append(f".nodeset v({node.replace('xcv0.', 'xcv' + converter + '.')})={value}")
    if not any("xlane.xcv0." in line for line in lines):
        raise BenchError("the seed operating point holds no converter nodes")
    (folder / "nodeset.spice").write_text("\n".join(lines) + "\n")


def run_lane(setting, folder, clock_delay):
    write_source(folder, int(LANE_STOP / UI))
    outputs = " ".join(f"v(d{index})" for index in range(8))
    text = "\n".join(prelude(setting, "Lane run") + [sources(clock_delay), """
xlane rxp rxn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck2g mute dac0 dac1 dac2 dac3 dac4 dac5 vcc vdd 0 tyrvik_lane

* deser8 data inputs and div8 clock input, estimated
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f
cck2g ck2g 0 10f

.include nodeset.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p """ + f"{LANE_STOP:.4e}" + """ 0 1p
wrdata lane.dat """ + outputs + """ v(ck2g) v(rxp,rxn) v(xlane.xcore.pre_p,xlane.xcore.pre_n) i(vcc) i(vdd)
.endc
.end
"""])
    return run_ngspice(folder, "lane.sp", text, "lane.dat")


def column(data, fragment):
    names = [name for name in data if fragment in name]
    if len(names) != 1:
        raise BenchError(f"expected one vector with {fragment!r}, found {names}")
    return data[names[0]]


def compare(data, vdd_lv):
    t = data["time"]
    edges = measure.crossings(t, column(data, "ck2g"), vdd_lv / 2, "rise")
    edges = edges[(edges > SETTLE) & (edges < t[-1] - 20e-12)]
    if len(edges) < 4:
        raise BenchError("ck2g does not toggle after settling")
    streams = [measure.sample_at(t, column(data, f"(d{index})"), edges, vdd_lv / 2)
               for index in range(8)]
    result = measure.align_prbs(streams, prbs.prbs7(127, SEED), period_bits=8)

    # setup and hold of d against the ck2g edge that samples it
    setup, hold = math.inf, math.inf
    for index in range(8):
        changes = measure.crossings(t, column(data, f"(d{index})"), vdd_lv / 2, "both")
        for edge in edges:
            before = changes[changes <= edge]
            after = changes[changes > edge]
            if before.size:
                setup = min(setup, edge - before[-1])
            if after.size:
                hold = min(hold, after[0] - edge)
    return result, edges, setup, hold


def start_deser(setting, folder):
    """Start the deserialiser bench at this corner, beside the lane run."""
    deck = (ROOT / "benches/deser.spice").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in deck[1:]]
    text = "\n".join([f"* Deserialiser bench at {setting['SIGNOFF_CORNER']}",
                      f".include {setting['SIGNOFF_HEADER']}",
                      f".include {setting['SIGNOFF_NETLIST']}"] + body) + "\n"
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def deser_power(process, folder):
    """deser8 and div8 power from the deserialiser bench started by start_deser."""
    log = folder / "run.log"
    if process.wait() != 0:
        raise BenchError(f"deserialiser deck failed, see {log}")
    body = log.read_text(errors="replace")
    if "Timestep too small" in body or "aborted" in body:
        raise BenchError(f"deserialiser deck stopped early, see {log}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, str(ROOT / "benches/deser_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    if post.returncode != 0:
        raise BenchError(f"deserialiser post script failed: {post.stderr.strip()}")
    figures = {}
    for line in (body + post.stdout).splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("deser8_mw", "div8_mw", "errors"):
        if name not in figures:
            raise BenchError(f"the deserialiser bench printed no {name}")
    if figures["errors"] != 0:
        raise BenchError(f"the deserialiser bench saw {figures['errors']:g} errors")
    return figures["deser8_mw"], figures["div8_mw"]


def main():
    setting = corner()
    folder = Path(setting["SIGNOFF_DIR"])
    vdd = float(setting["SIGNOFF_VDD"])
    vdd_lv = float(setting["SIGNOFF_VDD_LV"])

    phase_folder = folder / "phase"
    phase_folder.mkdir(exist_ok=True)
    eye_la3, data_phase, clock_phase = run_phase(setting, phase_folder)
    # The flip-flop bench puts its aperture within 0.7 ps of the clock crossing at
    # every corner, a hundredth of a unit interval, so the bench takes it as zero.
    aperture = 0.0
    shift = (data_phase - clock_phase - aperture) % UI
    clock_delay = CLOCK_START + shift
    print(f"eye_la3_mv = {eye_la3 * 1e3:.3f}")
    print(f"clock_shift_ps = {shift * 1e12:.2f}")

    deser_folder = folder / "deser"
    deser_folder.mkdir(exist_ok=True)
    deser = start_deser(setting, deser_folder)

    lane_folder = folder / "lane"
    lane_folder.mkdir(exist_ok=True)
    try:
        write_source(lane_folder, int(LANE_STOP / UI))
        seed_operating_point(setting, lane_folder, clock_delay)
        data = run_lane(setting, lane_folder, clock_delay)
    except BenchError:
        deser.kill()
        raise
    t = data["time"]

    pad = column(data, "rxp")
    pad_dc = abs(pad[0])
    print(f"pad_dc_mv = {pad_dc * 1e3:.4f}")

    result, edges, setup, hold = compare(data, vdd_lv)
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"latency_bits = {result.alignment['latency']}")
    print(f"d_setup_ps = {setup * 1e12:.1f}")
    print(f"d_hold_ps = {hold * 1e12:.1f}")

    after = t > PATTERN_START + 2e-9
    eye_pad, _ = measure.eye_height(t[after], pad[after], UI)
    eye_pre, _ = measure.eye_height(t[after], column(data, "pre_p")[after], UI)
    print(f"eye_pad_mv = {eye_pad * 1e3:.3f}")
    print(f"eye_preamp_mv = {eye_pre * 1e3:.3f}")

    window = (edges[0], edges[-1])
    bits_in_window = (window[1] - window[0]) * CLOCK_HZ
    lane_energy = measure.energy_pj_per_bit(
        t, [(column(data, "i(vcc)"), vdd), (column(data, "i(vdd)"), vdd_lv)],
        window[0], window[1], bits_in_window)
    deser8_mw, div8_mw = deser_power(deser, deser_folder)
    deser_energy = (8 * deser8_mw + div8_mw) * 1e-3 / CLOCK_HZ * 1e12
    print(f"lane_mw = {lane_energy * CLOCK_HZ * 1e-9:.2f}")
    print(f"deser_mw = {8 * deser8_mw + div8_mw:.2f}")
    print(f"energy_pj_per_bit = {lane_energy + deser_energy:.3f}")

    if pad_dc > PAD_DC_LIMIT:
        raise BenchError(f"pad differential DC {pad_dc * 1e3:.3f} mV exceeds 0.5 mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WrdataError, FileNotFoundError, ValueError) as error:
        print(f"lane bench: {error}", file=sys.stderr)
        sys.exit(1)
