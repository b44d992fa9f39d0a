#!/usr/bin/env python3
"""Lane bench: PRBS7 from the bench driver through the channel to the eight demux outputs."""

import math
import numbers
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from scripts import measure, prbs  # noqa: E402

UI = 62.5e-12
CLOCK_HZ = 16e9
SEED = 0x7F
DATA_VPPD = 40e-3
CLOCK_VPPD = 400e-3
PAD_DC_LIMIT = 0.5e-3

CLOCK_START = 0.1e-9
PATTERN_START = 0.2e-9
PHASE_SETTLE = 1.2e-9
PHASE_STOP = PHASE_SETTLE + 130 * UI
LANE_STOP = 12e-9
SETTLE = 3e-9
EYE_FRACTION = 0.9

# Gear integration in every lane transient at every corner. With the
# trapezoidal rule the phase run at ff_cold stops with "timestep too small"
# near the first data edge, at clk_buf's followers.
INTEGRATION = "option method=gear"

# Solver settings for the phase and lane runs, tried in this order while a run
# stops with "timestep too small". With the extracted flip-flop the runs stop
# now and then in the first 200 ps, mostly at a tail device of the 8 GHz
# divider, whose base-collector junction sits 0.45 V forward while the clock is
# balanced and every node drifts from the held operating point. Which setting
# passes changes from corner to corner and with the last digit of a wire load,
# so none of them is the cause; the divider's tail headroom is.
SETTINGS = [("default", "", "1p"),
            ("reltol 5e-4", "option reltol=5e-4", "1p"),
            ("step 0.9 ps", "", "0.9p"),
            ("reltol 5e-4, step 0.9 ps", "option reltol=5e-4", "0.9p"),
            ("step 0.5 ps", "", "0.5p")]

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
    setting = {name: value for name, value in os.environ.items() if name.startswith("SIGNOFF_")}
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


def model_side(setting, folder):
    """Block runs and the model at this corner: the trim code and the model's preamplifier eye."""
    try:
        import model
    except ImportError as error:
        raise BenchError(f"no model module on the path: {error}") from None
    folder.mkdir(exist_ok=True)
    params = model.block_runs(setting, folder)
    trim = model.run_trim(params, folder)
    eye = model.preamp_eye_mv(params, folder)
    code = trim.get("code") if isinstance(trim, dict) else None
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code <= 63:
        raise BenchError(f"the model's trim gave no code in 0..63: {trim!r}")
    if trim.get("status") != "done":
        raise BenchError(f"the model's trim ended in {trim.get('status')!r} with code {code}")
    try:
        eye = float(eye)
    except (TypeError, ValueError):
        raise BenchError(f"the model's preamplifier eye is not a number: {eye!r}") from None
    if not math.isfinite(eye) or eye <= 0:
        raise BenchError(f"the model's preamplifier eye is {eye} mV")
    return int(code), eye


def sources(code, clock_delay):
    """Supplies, driver, channel, clock and logic inputs; zero differential at time zero."""
    amplitude = CLOCK_VPPD / 2
    dac = "\n".join(f"vdac{bit} dac{bit} 0 {{vdd_lv * {code >> bit & 1}}}" for bit in range(6))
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

* The lane's nodes need a path to ground for Newton; 1 Gohm per node adds
* about 2 nA, far below any bias here.
.option rshunt=1e9

* logic inputs: mute off, offset code {code}
vmute mute 0 0
{dac}
"""


LANE_INSTANCE = """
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
"""


def seed_operating_point(setting, folder, code):
    """Node voltages of the whole lane at its operating point without self-heating.

    With the kit's self-heating HBT model, Newton finds no operating point for
    the whole lane at ff_cold and needs about half an hour at ss_hot, because
    the thermal nodes run to NaN in the first iterations. Without self-heating
    it converges at 0 C at every corner, and from there at the corner's own
    temperature. At ff_cold's supplies it does not converge at 27 C. Each run holds every circuit node at this point while its own
    operating point solves the thermal and inner device nodes, then releases
    them at time zero.
    """
    cells = Path(setting["SIGNOFF_NETLIST"]).read_text() + "".join(
        (ROOT / level).read_text() for level in LEVELS[:-1])
    (folder / "cells_no_heating.spice").write_text(without_self_heating(cells, "the lane's netlists"))
    write_source(folder, 0)
    circuit = [f".include {setting['SIGNOFF_HEADER']}", ".include cells_no_heating.spice",
               f".include {ROOT / LEVELS[-1]}", sources(code, CLOCK_START), LANE_INSTANCE]
    cpu = cold_start(setting, folder, circuit, "the lane")

    # thermal nodes are left to each run's own operating point
    seed = read_nodes(folder / "seed.ic")
    if not any(node.startswith("xlane.xcv0.") for node in seed):
        raise BenchError(f"{folder / 'seed.ic'} holds no converter nodes")
    return seed, cpu


def without_self_heating(cells, where):
    """The netlist with every npn13G2 instance's self-heating switched off."""
    cells, count = re.subn(r"(?im)^(x\S*\s[^\n]*\bnpn13G2\b[^\n]*)$", r"\1 selft=0", cells)
    if count == 0:
        raise BenchError(f"no npn13G2 instance found in {where}")
    return cells


def cold_start(setting, folder, circuit, what):
    """Operating point of circuit at 0 C, then from there at the corner's temperature.

    Writes cold.ic and seed.ic in folder and returns the CPU seconds of both runs.
    """
    cpu = 0.0
    steps = [("cold", "option temp=0", ""), ("seed", "", ".include cold_nodeset.spice")]
    for name, option, include in steps:
        text = "\n".join([f"* Operating point of {what} without self-heating at "
                          f"{setting['SIGNOFF_CORNER']}"] + circuit + [include, f"""
.control
set num_threads=1
{option}
op
wrnodev {name}.ic
rusage time
.endc
.end
"""])
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        deck.write_text(text)
        (folder / f"{name}.ic").unlink(missing_ok=True)
        result, body, _ = ngspice(folder, deck, log)
        if result != 0 or failures(body) or not (folder / f"{name}.ic").is_file():
            raise BenchError(f"no operating point for {what} without self-heating, see {log}: "
                             + (failures(body) or [f"exit {result}"])[0])
        cpu += analysis_seconds(body, log)
        if name == "cold":
            nodes = read_nodes(folder / "cold.ic")
            (folder / "cold_nodeset.spice").write_text(
                "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes.items()))
    return cpu


def split_deck(path):
    """A plain deck's circuit and its control block, with $ROOT filled in."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    start = lines.index(".control")
    return lines[1:start], lines[start:]


def held_deck_run(setting, deck_path, what):
    """Run a plain deck from an operating point solved without self-heating.

    The deck's circuit is solved without self-heating at 0 C and then at the corner, and
    the run holds every node there while its own operating point solves the
    HBTs' thermal nodes. Returns the run's output and its log's path.
    """
    folder = Path(setting["SIGNOFF_DIR"])
    circuit, control = split_deck(deck_path)

    seed_folder = folder / "seed"
    seed_folder.mkdir(exist_ok=True)
    cells = Path(setting["SIGNOFF_NETLIST"]).read_text()
    (seed_folder / "cells_no_heating.spice").write_text(
        without_self_heating(cells, f"the {what}'s netlists"))
    cold_start(setting, seed_folder, [f".include {setting['SIGNOFF_HEADER']}",
                                      ".include cells_no_heating.spice"] + circuit, f"the {what}")
    (folder / "initial.spice").write_text(initial(read_nodes(seed_folder / "seed.ic")))

    text = "\n".join([f"* {what[0].upper()}{what[1:]} at {setting['SIGNOFF_CORNER']}",
                      f".include {setting['SIGNOFF_HEADER']}",
                      f".include {setting['SIGNOFF_NETLIST']}"] + circuit
                     + [".include initial.spice"] + control) + "\n"
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text(text)
    result, body, _ = ngspice(folder, deck, log)
    fatal = failures(body)
    if result != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck}, see {log}: "
                         + (fatal[0] if fatal else f"exit {result}"))
    return body, log


def read_nodes(path):
    """Circuit node voltages from a wrnodev file, without the HBTs' thermal nodes."""
    nodes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.ic v\(([^)#]+)\) = (\S+)\s*$", line)
        if match and not match.group(1).endswith(".t"):
            nodes[match.group(1)] = float(match.group(2))
    # ngspice writes the last Newton iterate even when the operating point failed
    bad = [node for node, value in nodes.items() if not math.isfinite(value)]
    if bad or not nodes:
        raise BenchError(f"{path} holds no usable operating point ({len(bad)} nodes not finite)")
    return nodes


def initial(seed, rename=None):
    """.ic lines from the seed, with node names mapped by rename (None drops a node)."""
    lines = []
    for node, value in seed.items():
        name = rename(node) if rename else node
        if name:
            lines.append(f".ic v({name})={value:.9g}")
    return "\n".join(lines) + "\n"


def core_node(node):
    """A node of the whole lane as named in the phase run, where lane_core is xcore."""
    if node.startswith("xlane.xcore."):
        return node[len("xlane."):]
    if node in ("xlane.q_p", "xlane.q_n", "xlane.ckd_p", "xlane.ckd_n", "xlane.vbn"):
        return node[len("xlane."):]
    if node.startswith("xlane.") or node in ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7",
                                             "ck2g", "vdd"):
        return None
    return node


def failures(body):
    return [line.strip() for line in body.splitlines()
            if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
            or "Timestep too small" in line or "aborted" in line]


def write_source(folder, bits):
    text = prbs.source_text(prbs.prbs7(bits, SEED), DATA_VPPD, PATTERN_START, SEED)
    (folder / "source.spice").write_text(text)


def run_ngspice(folder, deck_name, text, output):
    """Run a transient deck, trying SETTINGS in turn while it stops early.

    The deck holds {tolerance} and {max_step} for the setting. Returns its data,
    its time in seconds twice (as ngspice logs it, and as the kernel counts the
    process's CPU time, over every attempt) and the number of the setting that
    ran through.
    """
    deck = folder / deck_name
    log = folder / (deck.stem + ".log")
    total = [0.0, 0.0]
    for attempt, (label, tolerance, max_step) in enumerate(SETTINGS, start=1):
        (folder / output).unlink(missing_ok=True)
        deck.write_text(text.replace("{tolerance}", tolerance).replace("{max_step}", max_step))
        result, body, usage = ngspice(folder, deck, log)
        total[1] += usage
        fatal = failures(body)
        if any("Timestep too small" in line for line in fatal) and attempt < len(SETTINGS):
            times = re.findall(r"^Total analysis time \(seconds\) = (\S+)", body, re.MULTILINE)
            total[0] += float(times[-1]) if times else 0.0
            (folder / f"{deck.stem}.attempt{attempt}.log").write_text(body)
            continue
        if result != 0 or fatal or not (folder / output).is_file():
            raise BenchError(f"ngspice failed on {deck} with setting {label!r}, see {log}: "
                             + (fatal[0] if fatal else f"exit {result}"))
        total[0] += analysis_seconds(body, log)
        return measure.read_wrdata(folder / output), tuple(total), attempt
    raise BenchError(f"no setting ran {deck} through")


def ngspice(folder, deck, log):
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def analysis_seconds(body, log):
    """ngspice's 'Total analysis time' of one run, from 'rusage time' in its log.

    This build of ngspice logs no other CPU figure. With one thread it agrees
    with the kernel's count for the process within about 1.5%.
    """
    times = re.findall(r"^Total analysis time \(seconds\) = (\S+)", body, re.MULTILINE)
    if not times:
        raise BenchError(f"no analysis time in {log}")
    return float(times[-1])


def run_phase(setting, folder, seed, code):
    """Front end and clock path alone, to put the clock at the eye centre."""
    write_source(folder, int(PHASE_STOP / UI))
    (folder / "initial.spice").write_text(initial(seed, core_node))
    text = "\n".join(prelude(setting, "Lane phase run") + [sources(code, CLOCK_START), """
xcore rxp rxn ckp ckn mute dac0 dac1 dac2 dac3 dac4 dac5 q_p q_n ckd_p ckd_n vbn vcc 0 lane_core

* first demux level and first divider, estimated as their input capacitance
cq_p q_p 0 30f
cq_n q_n 0 30f
cckd_p ckd_p 0 40f
cckd_n ckd_n 0 40f

.include initial.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + INTEGRATION + """
{tolerance}
tran 0.5p """ + f"{PHASE_STOP:.4e}" + """ 0 {max_step}
wrdata phase.dat v(xcore.la3_p,xcore.la3_n) v(xcore.ckf_p,xcore.ckf_n)
rusage time
.endc
.end
"""])
    data, cpu, attempt = run_ngspice(folder, "phase.sp", text, "phase.dat")
    t = data["time"]
    keep = t > PHASE_SETTLE
    eye = measure.eye_phase_interval(t[keep], column(data, "la3")[keep], UI,
                                     fraction=EYE_FRACTION)
    edges = measure.crossings(t[keep], column(data, "ckf")[keep], 0.0, "rise")
    if len(edges) < 8:
        raise BenchError("phase run: the flip-flop's clock does not toggle")
    angle = 2 * math.pi * (edges % UI) / UI
    clock_phase = (math.atan2(sum(map(math.sin, angle)), sum(map(math.cos, angle)))
                   / (2 * math.pi) * UI) % UI
    return eye, clock_phase, cpu, attempt


def run_lane(setting, folder, seed, clock_delay, code):
    write_source(folder, int(LANE_STOP / UI))
    (folder / "initial.spice").write_text(initial(seed))
    outputs = " ".join(f"v(d{index})" for index in range(8))
    text = "\n".join(prelude(setting, "Lane run") + [sources(code, clock_delay), LANE_INSTANCE, """
.include initial.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + INTEGRATION + """
{tolerance}
tran 0.5p """ + f"{LANE_STOP:.4e}" + """ 0 {max_step}
wrdata lane.dat """ + outputs + """ v(ck2g) v(rxp,rxn) v(xlane.xcore.pre_p,xlane.xcore.pre_n) i(vcc) i(vdd)
rusage time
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


def lane_figures(setting, folder, seed, clock_delay, code, eye_model, deser):
    """Whole transistor lane: bits, eyes, pad DC and, beside the deserialiser deck, energy."""
    vdd = float(setting["SIGNOFF_VDD"])
    vdd_lv = float(setting["SIGNOFF_VDD_LV"])
    data, lane_cpu, attempt = run_lane(setting, folder, seed, clock_delay, code)
    t = data["time"]
    print(f"lane_setting = {attempt}")
    print(f"cpu_s = {lane_cpu[0]:.1f}")
    print(f"process_cpu_s = {lane_cpu[1]:.1f}")

    pad = column(data, "rxp")
    # the pattern reaches the pad a channel delay after it starts
    quiet = t <= PATTERN_START
    pad_dc = float(np.max(np.abs(pad[quiet])))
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
    print(f"eye_model_mv = {eye_model:.3f}")
    print(f"eye_error_pct = {100 * abs(eye_model - eye_pre * 1e3) / (eye_pre * 1e3):.2f}")

    if deser:
        window = (edges[0], edges[-1])
        bits_in_window = (window[1] - window[0]) * CLOCK_HZ
        lane_energy = measure.energy_pj_per_bit(
            t, [(column(data, "i(vcc)"), vdd), (column(data, "i(vdd)"), vdd_lv)],
            window[0], window[1], bits_in_window)
        deser8_mw, div8_mw = deser_power(deser, Path(setting["SIGNOFF_DIR"]) / "deser")
        deser_energy = (8 * deser8_mw + div8_mw) * 1e-3 / CLOCK_HZ * 1e12
        print(f"lane_mw = {lane_energy * CLOCK_HZ * 1e-9:.2f}")
        print(f"deser_mw = {8 * deser8_mw + div8_mw:.2f}")
        print(f"energy_pj_per_bit = {lane_energy + deser_energy:.3f}")

    if pad_dc > PAD_DC_LIMIT:
        raise BenchError(f"pad differential DC {pad_dc * 1e3:.3f} mV exceeds 0.5 mV")


def main():
    setting = corner()
    folder = Path(setting["SIGNOFF_DIR"])

    # model first: trim code and the model's preamplifier eye
    code, eye_model = model_side(setting, folder / "model")
    print(f"trim_code = {code}")

    seed_folder = folder / "seed"
    seed_folder.mkdir(exist_ok=True)
    seed, seed_cpu = seed_operating_point(setting, seed_folder, code)
    print(f"seed_cpu_s = {seed_cpu:.1f}")

    # clock phase at the middle of the 90% eye at the flip-flop input
    phase_folder = folder / "phase"
    phase_folder.mkdir(exist_ok=True)
    eye, clock_phase, phase_cpu, phase_attempt = run_phase(setting, phase_folder, seed, code)
    # The flip-flop bench puts its aperture within 0.7 ps of the clock crossing at
    # every corner, a hundredth of a unit interval, so the bench takes it as zero.
    shift = (eye.centre - clock_phase) % UI
    clock_delay = CLOCK_START + shift
    print(f"eye_la3_mv = {eye.height * 1e3:.3f}")
    print(f"phase_margin_ps = {eye.width * 1e12:.2f}")
    print(f"clock_shift_ps = {shift * 1e12:.2f}")
    print(f"phase_setting = {phase_attempt}")
    print(f"phase_cpu_s = {phase_cpu[0]:.1f}")

    # The energy row is judged at tt alone, so the deserialiser deck runs there only.
    deser = None
    if setting["SIGNOFF_CORNER"] == "tt":
        deser_folder = folder / "deser"
        deser_folder.mkdir(exist_ok=True)
        deser = start_deser(setting, deser_folder)

    lane_folder = folder / "lane"
    lane_folder.mkdir(exist_ok=True)
    try:
        lane_figures(setting, lane_folder, seed, clock_delay, code, eye_model, deser)
    finally:
        if deser and deser.poll() is None:
            deser.kill()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.WrdataError, FileNotFoundError, ValueError) as error:
        print(f"lane bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
