#!/usr/bin/env python3
"""Lane bench: a mismatched part, trimmed on the model, carries PRBS7 and PRBS31 from the driver to the eight demux outputs."""

import math
import numbers
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deser as deser_bench  # noqa: E402
import spice_run  # noqa: E402
from scripts import measure, prbs  # noqa: E402
from spice_run import BenchError, analysis_seconds, read_nodes  # noqa: E402

UI = 62.5e-12
CLOCK_HZ = 16e9
SEED = 0x7F
DATA_VPPD = 40e-3
# the clock port's minimum, as the flip-flop's own bench drives it
CLOCK_VPPD = 300e-3
PAD_DC_LIMIT = 0.5e-3

CLOCK_START = 0.1e-9
PATTERN_START = 0.2e-9
PHASE_SETTLE = 1.2e-9
PHASE_STOP = PHASE_SETTLE + 130 * UI
LANE_STOP = 12e-9
SETTLE = 3e-9
EYE_FRACTION = 0.9

# Mismatch: the seeds of the frontend bench's samples, and how close the
# lane's own operating point must put the residual to the block runs' figure
SEEDS = range(1, 11)
RESIDUAL_TOLERANCE = 0.5e-3
SAME_PART_TOLERANCE = 0.05e-3

# The flip-flop's row decides 30 mVppd, so the clock margins end where the la3
# eye at the sampling instant falls below it
DECISION_VPPD = 30e-3
MARGIN_STEP = 0.25e-12

# PRBS31 segments: its longest run of ones (31) and of zeros (30), each with
# the bits after it. The bits ahead of the first run cover the settling time.
PRBS31_LEAD = int(round(SETTLE / UI))
PRBS31_GAP = 4
PRBS31_AFTER = 16
PRBS31_TRAIL = 24

# Largest time step of the lane's transients
LARGEST_STEP = "2p"

LEVELS = ["spice/front_end.spice", "spice/div2.spice", "spice/demux_1to2.spice",
          "spice/demux_tree.spice", "spice/lane_core.spice", "spice/tyrvik_lane.spice",
          "channel/channel.spice"]


def forced_code():
    """LANE_CODE from the environment (make lane-untrimmed), or None to apply the trimmed code."""
    text = os.environ.get("LANE_CODE", "").strip()
    if not text:
        return None
    if not re.fullmatch(r"\d+", text) or not 0 <= int(text) <= 63:
        raise BenchError(f"LANE_CODE must be a whole number from 0 to 63, got {text!r}")
    return int(text)


def prelude(setting, title):
    return spice_run.prelude(setting, title, [ROOT / level for level in LEVELS])


# Mismatch

def mismatch_header(setting, seed, path):
    """signoff's header for this corner with the kit's mismatch sections and a fixed seed.

    signoff gives a row without samples the nominal libraries, so the bench
    writes this header itself, as signoff writes a sample's: every .lib section
    that has a _mismatch twin takes it, and .option seed is the sample's number.
    """
    lines = [f"* Written by benches/lane.py from {setting['SIGNOFF_HEADER']}: "
             f"mismatch sections, seed {seed}"]
    switched, seeded = 0, False
    for line in Path(setting["SIGNOFF_HEADER"]).read_text().splitlines():
        library = re.match(r"\s*\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if library:
            models, section = library.groups()
            if not section.lower().endswith("_mismatch"):
                twin = f"{section}_mismatch"
                found = re.search(rf"^\s*\.lib\s+{re.escape(twin)}\s*$",
                                  Path(models).read_text(errors="replace"),
                                  re.IGNORECASE | re.MULTILINE)
                if found:
                    line = f".lib {models} {twin}"
                    switched += 1
        elif re.match(r"\s*\.option\s+seed\s*=", line, re.IGNORECASE):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if not seeded:
        lines.append(f".option seed={seed}")
    if not any("cornerHBT.lib" in line and "_mismatch" in line for line in lines):
        raise BenchError(f"{setting['SIGNOFF_HEADER']} gave no HBT mismatch section")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path), switched


def model_module():
    try:
        import model
    except ImportError as error:
        raise BenchError(f"no model module on the path: {error}") from None
    return model


def scan(setting, folder):
    """Raw offset at code 32 of the front end for every seed, by the block runs' own DC deck."""
    model = model_module()
    folder.mkdir(parents=True, exist_ok=True)
    offsets, cpu = {}, 0.0
    for seed in SEEDS:
        header, _ = mismatch_header(setting, seed, folder / f"header_seed{seed}.spice")
        part = dict(setting, SIGNOFF_HEADER=str(header))
        run = folder / f"seed{seed}"
        run.mkdir(exist_ok=True)
        done = model.dc_run(part, run, f"the scan's DC run of seed {seed}", codes=(32,),
                            control=["rusage time"])
        cpu += analysis_seconds(done.body, done.log)
        data = model.read_dc(run, 32)
        offsets[seed] = model.crossing_zero(model.column(data, "v(inp,inn)"),
                                            model.column(data, "v(la3_p,la3_n)"))
    worst = max(offsets, key=lambda seed: abs(offsets[seed]))
    return worst, offsets, cpu


# Model side on the part

# The model's preamplifier eye is read ahead of the flip-flop, whose parameters
# come from the model bench's own characterisation, so this run takes a plain
# sampler there: no aperture, window or regeneration delay. The model lumps the
# part's offset at its input, where the transistors spread it over the stages,
# so the eye run leaves it out.
PLAIN_SAMPLER = {"ff_clk_q_ps": 0.0, "ff_tau_ps": 1.0, "ff_knee_mv": 1.0, "ff_dead_band_mv": 0.0,
                 "ff_aperture_ps": 0.0, "ff_window_ps": 0.0, "offset_mv": 0.0}


def model_side(part, folder, forced):
    """Block runs of the front end on the part, the real logic's trim on the model, its eye.

    Returns the code to apply, the model's preamplifier eye in mV, the block
    parameters and the trim's own result.
    """
    model = model_module()
    folder.mkdir(parents=True, exist_ok=True)
    params = model.front_end_runs(part, folder)
    trim = model.run_trim(params, folder)
    code = trim.get("code") if isinstance(trim, dict) else None
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code <= 63:
        raise BenchError(f"the model's trim gave no code in 0..63: {trim!r}")
    if trim.get("status") != "done":
        raise BenchError(f"the model's trim ended in {trim.get('status')!r} with code {code}")
    eye = model.preamp_eye_mv(dict(params, **PLAIN_SAMPLER), folder)
    try:
        eye = float(eye)
    except (TypeError, ValueError):
        raise BenchError(f"the model's preamplifier eye is not a number: {eye!r}") from None
    if not math.isfinite(eye) or eye <= 0:
        raise BenchError(f"the model's preamplifier eye is {eye} mV")
    return (int(code) if forced is None else forced), eye, params, trim


def block_sweeps(part, folder, code, predicted, heating=True):
    """The block runs' DC sweeps of the part at the applied code and at code 32.

    The sweep at the applied code runs in fine steps around zero, wide enough
    for predicted, the residual that the block runs' offset and DAC step give
    there (an untrimmed part at code 32 keeps its whole raw offset). Returns
    each code's zero and sweep. Without heating the sweeps run on the netlist
    with self-heating off, as the lane's held operating points do.
    """
    model = model_module()
    folder.mkdir(parents=True, exist_ok=True)
    if not heating:
        cells = spice_run.cells_without_heating(part, folder, "the netlist")
        part = dict(part, SIGNOFF_NETLIST=str(cells))
    found = {}
    half, step = model.RESIDUAL_SPAN
    fine = (max(half, 2 * abs(predicted) + 5e-3), step)
    for applied, span in ((code, fine), (32, model.DC_SPAN)):
        run = folder / f"code{applied}"
        run.mkdir(exist_ok=True)
        model.dc_run(part, run, f"the block runs' DC sweep at code {applied}", codes=(applied,), span=span)
        data = model.read_dc(run, applied)
        zero = model.crossing_zero(model.column(data, "v(inp,inn)"),
                                   model.column(data, "v(la3_p,la3_n)"))
        found[applied] = (zero, data)
    return found[code], found[32]


def input_referred(sweep, node, value, zero):
    """The input at which the sweep's node would read value, as an offset from the sweep's zero.

    A lane that is the same part reads, at zero input, what the sweep reads at
    zero input, and so gives back the sweep's own zero. Only the monotonic
    stretch of the sweep around its zero input is used.
    """
    x = np.asarray(sweep["v(inp,inn)"], dtype=float)
    y = np.asarray(sweep[node], dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    slope = np.sign(np.diff(y))
    middle = int(np.clip(np.searchsorted(x, 0.0), 1, x.size - 1)) - 1
    if slope[middle] == 0:
        raise BenchError(f"the block runs' {node} is flat at zero input")
    first, last = middle, middle
    while first > 0 and slope[first - 1] == slope[middle]:
        first -= 1
    while last < slope.size - 1 and slope[last + 1] == slope[middle]:
        last += 1
    x, y = x[first:last + 2], y[first:last + 2]
    if not min(y[0], y[-1]) < value < max(y[0], y[-1]):
        raise BenchError(f"the lane's {node} of {value * 1e3:.3f} mV lies outside the block runs' "
                         f"monotonic sweep, {y.min() * 1e3:.3f} to {y.max() * 1e3:.3f} mV")
    if slope[middle] < 0:
        x, y = x[::-1], y[::-1]
    return zero - float(np.interp(value, y, x))


# Sources and decks

def sources(code, clock_delay, source="source.spice"):
    """Supplies, driver, channel, clock and logic inputs; zero differential at time zero."""
    amplitude = CLOCK_VPPD / 2
    dac = "\n".join(f"vdac{bit} dac{bit} 0 {{vdd_lv * {code >> bit & 1}}}" for bit in range(6))
    return f"""
.include {source}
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


# The lane comes first in its decks, so that its front end takes the same
# mismatch draws as in the scan and block runs.
LANE_INSTANCE = """
xlane rxp rxn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck2g mute dac0 dac1 dac2 dac3 dac4 dac5 vcc vdd 0 tyrvik_lane
"""

LANE_LOADS = """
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

CORE_INSTANCE = """
xcore rxp rxn ckp ckn mute dac0 dac1 dac2 dac3 dac4 dac5 q_p q_n ckd_p ckd_n vbn vcc 0 lane_core
"""

CORE_LOADS = """
* demux tree's input wire (10 fF est.) and first level's data pins (6 fF at tt, .ac)
cq_p q_p 0 16f
cq_n q_n 0 16f
* 8 GHz divider's clock pins, 12 fF at tt (.ac), and their wiring, est.
cckd_p ckd_p 0 14f
cckd_n ckd_n 0 14f
"""


def write_source(folder, bits):
    (folder / "source.spice").write_text(prbs.source_text(bits, DATA_VPPD, PATTERN_START, SEED))


def cells_no_heating(setting, folder):
    spice_run.cells_without_heating(setting, folder, "the lane's netlists",
                                    [ROOT / level for level in LEVELS[:-1]])


def circuit_no_heating(instance, loads, code):
    """The lines after the header and cells_no_heating.spice of a deck without self-heating."""
    return [f".include {ROOT / LEVELS[-1]}", instance, sources(code, CLOCK_START), loads]


def deck_initial(setting, folder, seed, circuit):
    """The held start of a deck with the lane's levels: its .ic lines and junction block."""
    return spice_run.held_start(seed, "\n".join(prelude(setting, "")[2:] + circuit), folder)[0]


def seed_operating_point(setting, folder, code, instance, loads, what):
    """Node voltages of a deck at its operating point without self-heating.

    With the kit's self-heating HBT model, Newton finds no operating point for
    the whole lane at ff_cold and needs about half an hour at ss_hot, because
    the thermal nodes run to NaN in the first iterations. Without self-heating
    the supply ramp reaches it at every corner. Each run holds every circuit
    node at this point while its own operating point solves the thermal and
    inner device nodes, then releases them at time zero.
    """
    folder.mkdir(parents=True, exist_ok=True)
    cells_no_heating(setting, folder)
    write_source(folder, [0])
    cpu = spice_run.cold_start(setting, folder, circuit_no_heating(instance, loads, code), what)
    return read_nodes(folder / "seed.ic"), cpu


BACK_INSTANCE = """
xback q_p q_n ckd_p ckd_n d0 d1 d2 d3 d4 d5 d6 d7 ck2g vbn vcc vdd 0 lane_back
"""

# lane_core's outputs into the back end
CORE_OUTPUTS = ("q_p", "q_n", "ckd_p", "ckd_n", "vbn")

# The least difference of q_p and q_n that the back end's ramp holds
DATA_SPLIT = 15e-3


def split_pair(values, positive, negative, difference):
    """values with positive and negative moved about their middle to differ by difference."""
    middle = (values[positive] + values[negative]) / 2
    return dict(values, **{positive: middle + difference / 2, negative: middle - difference / 2})


def decided(values, positive, negative, least):
    """values with positive and negative at least least apart, in the sign of their difference
    (positive above when they are equal)."""
    difference = values[positive] - values[negative]
    if abs(difference) >= least:
        return dict(values)
    return split_pair(values, positive, negative, least if difference >= 0 else -least)


def back_end_operating_point(setting, folder, core):
    """Node voltages of the lane's back end (demux tree and converters) without
    self-heating, with lane_core's outputs held at lane_core's own solution.

    With the tree's sink bias, Newton ran bias_gen's nodes to NaN in the whole
    lane at ff_cold from an all-zero guess, and gmin and source stepping
    failed, while lane_core and the back end each solve alone. The lane's
    held start is therefore made of the two (held_start).

    lane_core's outputs follow vcc up the supply ramp, as they do in the
    lane, and reach lane_core's solution at full supply. Held at their full
    values from vcc = 0 V, the ramp's solution turned near vcc = 1.85 V
    (singular matrix at xback.xcv0.es) and ngspice stepped gmin there at
    every corner.

    q_p and q_n are held at least DATA_SPLIT apart, as a part in use has
    them. The nominal lane_core at code 32 with its clock at zero leaves its
    flip-flop balanced at ff_cold, with q_p equal to q_n. Every data latch of
    the nominal tree then stays at its balanced point up the ramp until its
    gain passes one, and there the ramp failed (singular matrix at vcc =
    2.18 V). A 1 mV split was enough and 0.1 mV was not.
    """
    folder.mkdir(parents=True, exist_ok=True)
    cells_no_heating(setting, folder)
    values = decided({node: core[node] for node in CORE_OUTPUTS}, "q_p", "q_n", DATA_SPLIT)
    circuit = (["vcc vcc 0 {vdd}", "vdd vdd 0 {vdd_lv}", ".option rshunt=1e9"]
               + spice_run.supply_following(values, setting) + [BACK_INSTANCE, LANE_LOADS])
    cpu = spice_run.cold_start(setting, folder, circuit, "the lane's back end")
    return read_nodes(folder / "seed.ic"), cpu


def core_operating_points(setting, folder, code, vdd_lv):
    """lane_core muted at the applied code and at code 32, each at its own operating point.

    Each solves the phase deck's circuit (the lane's front end, clock path and
    flip-flop) without self-heating by a supply ramp of its own, muted, as
    the unmuted point is reached, and reads la3 and la1 at the front end's
    outputs at full supply. From the unmuted point as a nodeset, Newton
    stepped gmin at ss_hot, and at every corner once the HBTs' junctions
    started at zero.
    """
    folder.mkdir(parents=True, exist_ok=True)
    cells_no_heating(setting, folder)
    write_source(folder, [0])
    circuit = circuit_no_heating(CORE_INSTANCE, CORE_LOADS, code)
    devices = spice_run.hbt_devices("\n".join([".include cells_no_heating.spice"] + circuit), folder)
    alters = []
    for label, applied in (("muted", code), ("muted32", 32)):
        alters += [f"alter vdac{bit} dc = {vdd_lv if applied >> bit & 1 else 0:g}" for bit in range(6)]
        alters += [spice_run.supply_ramp(setting),
                   "let la3_ramp = v(xcore.la3_p) - v(xcore.la3_n)",
                   "let la1_ramp = v(xcore.xfe.la1_p) - v(xcore.xfe.la1_n)",
                   "let la3 = la3_ramp[length(la3_ramp) - 1]",
                   "let la1 = la1_ramp[length(la1_ramp) - 1]",
                   f'echo "{label}_la3 = $&la3"', f'echo "{label}_la1 = $&la1"']
    text = "\n".join(spice_run.prelude(setting, f"Lane core muted at code {code} and 32, "
                                            "without self-heating", netlist="cells_no_heating.spice")
                     + circuit + [spice_run.junctions_off(devices), spice_run.RAMP_SOLVER, ".control",
                                  "set num_threads=1", f"alter vmute dc = {vdd_lv:g}"] + alters
                     + ["rusage time", ".endc", ".end", ""])
    done = spice_run.run(folder, "muted", text, "the lane core's muted operating points")
    body, log = done.body, done.log
    values = {}
    for name in ("muted_la3", "muted_la1", "muted32_la3", "muted32_la1"):
        found = re.findall(rf"^{name} = (\S+)\s*$", body, re.MULTILINE)
        if len(found) != 1 or not measure.is_number(found[0]) or not math.isfinite(float(found[0])):
            raise BenchError(f"{log} printed no single finite {name}")
        values[name] = float(found[0])
    return values, analysis_seconds(body, log)


def held_start(back, core):
    """The lane's held start: lane_core's nodes from the part's own solution and
    the back end's from its own solution at lane_core's outputs.

    With mismatch the whole lane without self-heating finds no operating point:
    at tt, seed 5, Newton, gmin stepping, source stepping and the transient
    operating point all fail, from no nodeset or from the nominal solution,
    while lane_core alone solves in about a second, and with the tree's sink
    bias the nominal lane failed too at ff_cold. So the part's front end, clock
    path and flip-flop come from lane_core's own operating point, and the demux
    tree and converters from the back end's. Each run's own operating point
    then holds these with the part's mismatch in every device.
    """
    merged = {}
    for node, value in back.items():
        # the back end's inner nodes, and the lane's outputs and supplies
        merged[f"xlane.{node}" if node.startswith("xback.") or node in CORE_OUTPUTS else node] = value
    inner = sum(node.startswith("xback.") for node in back)
    replaced = 0
    for node, value in core.items():
        if node.startswith("xcore.") or node in CORE_OUTPUTS:
            merged[f"xlane.{node}"] = value
            replaced += 1
        else:
            # sources, channel, clock and supplies, which the part's own solution holds at its code
            merged[node] = value
    if replaced < 100 or inner < 100:
        raise BenchError(f"only {replaced} nodes of lane_core and {inner} of the back end found "
                         "in their operating points")
    return merged


def flip_flop_aperture(setting, folder):
    """The flip-flop's aperture from its own row's deck, benches/ff_retime.spice.

    It runs on the corner's nominal libraries: the flip-flop there is a
    different draw from the lane's in any case, and its row is judged nominal.
    """
    deck = ROOT / "benches/ff_retime.spice"
    body, log = spice_run.held_deck_run(setting, deck, "flip-flop bench",
                                        control=spice_run.transient_control(deck), folder=folder)
    found = re.findall(r"^\s*aperture_ps = (\S+)\s*$", body, re.MULTILINE)
    if len(found) != 1 or not measure.is_number(found[0]):
        raise BenchError(f"{log} printed no single aperture_ps")
    return float(found[0]) * 1e-12


def transient(folder, deck_name, text, what):
    """Run a transient deck that writes run.dat.

    Returns the run's data and its time in seconds twice: as ngspice logs it,
    and as the kernel counts the process's CPU time.
    """
    done = spice_run.run(folder, Path(deck_name).stem, text, what, outputs=["run.dat"])
    return measure.read_wrdata(folder / "run.dat"), (analysis_seconds(done.body, done.log), done.cpu_s)


def transient_lines(stop):
    """The lane's solver setting and transient command, for every transient of the whole lane."""
    return spice_run.transient_solver([f"tran 0.5p {stop:.4e} 0 {LARGEST_STEP}"])


def transient_control(stop, vectors):
    return "\n".join(["", ".include initial.spice", "", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", spice_run.saved(vectors)]
                     + transient_lines(stop)
                     + [f"wrdata run.dat {vectors}", "rusage time", ".endc", ".end", ""])


# Clock phase

def run_phase(setting, folder, code):
    """Front end, clock path and flip-flop alone, from their own operating point, to find the eye centre."""
    seed, op_cpu = seed_operating_point(setting, folder / "seed", code, CORE_INSTANCE, CORE_LOADS,
                                        "the phase deck")
    write_source(folder, prbs.prbs7(int(PHASE_STOP / UI), SEED))
    circuit = [CORE_INSTANCE, sources(code, CLOCK_START), CORE_LOADS]
    (folder / "initial.spice").write_text(deck_initial(setting, folder, seed, circuit))
    text = "\n".join(prelude(setting, "Lane phase run") + circuit) + transient_control(
        PHASE_STOP, "v(xcore.la3_p,xcore.la3_n) v(xcore.ckf_p,xcore.ckf_n)")
    data, cpu = transient(folder, "phase.sp", text, "the phase run")
    t = data["time"]
    keep = t > PHASE_SETTLE
    eye = measure.eye_phase_interval(t[keep], column(data, "la3")[keep], UI,
                                     fraction=EYE_FRACTION)
    edges = measure.crossings(t[keep], column(data, "ckf")[keep], 0.0, "rise")
    if len(edges) < 8:
        raise BenchError("phase run: the flip-flop's clock does not toggle")
    return eye, clock_phase(edges), seed, op_cpu, cpu


def clock_phase(edges):
    """Mean phase of the clock's rising crossings within a unit interval."""
    angle = 2 * math.pi * (np.asarray(edges) % UI) / UI
    return (math.atan2(float(np.sum(np.sin(angle))), float(np.sum(np.cos(angle))))
            / (2 * math.pi) * UI) % UI


# Lane runs

LANE_VECTORS = (" ".join(f"v(d{index})" for index in range(8)) + " v(ck2g)")


def lane_circuit(code, clock_delay):
    return [LANE_INSTANCE, sources(code, clock_delay), LANE_LOADS]


def lane_deck(setting, code, clock_delay, stop, vectors, title):
    return "\n".join(prelude(setting, title) + lane_circuit(code, clock_delay)) + transient_control(
        stop, vectors)


def lane_initial(setting, folder, seed, code, clock_delay):
    """The lane's held start in folder."""
    (folder / "initial.spice").write_text(deck_initial(setting, folder, seed,
                                                       lane_circuit(code, clock_delay)))


def run_prbs7(setting, folder, seed, code, clock_delay):
    folder.mkdir(parents=True, exist_ok=True)
    write_source(folder, prbs.prbs7(int(LANE_STOP / UI), SEED))
    lane_initial(setting, folder, seed, code, clock_delay)
    vectors = (LANE_VECTORS + " v(rxp,rxn) v(xlane.xcore.xfe.pre_p,xlane.xcore.xfe.pre_n)"
               " v(xlane.xcore.la3_p,xlane.xcore.la3_n) v(xlane.xcore.ckf_p,xlane.xcore.ckf_n)"
               " i(vcc) i(vdd)")
    return transient(folder, "lane.sp", lane_deck(setting, code, clock_delay, LANE_STOP, vectors,
                                                "Lane run, PRBS7"), "the lane run")


def prbs31_pattern():
    """The sent PRBS31 bits and the index ranges of the two segments in them."""
    ones, ones_start, _ = prbs.prbs31_run_segment(True, PRBS31_LEAD, PRBS31_AFTER)
    zeros, zeros_start, _ = prbs.prbs31_run_segment(False, PRBS31_GAP, PRBS31_AFTER + PRBS31_TRAIL)
    bits = ones + zeros
    segments = [(ones_start, len(ones)), (len(ones) + zeros_start,
                                          len(ones) + zeros_start + 30 + PRBS31_AFTER)]
    return bits, segments


def run_prbs31(setting, folder, seed, code, clock_delay):
    folder.mkdir(parents=True, exist_ok=True)
    bits, segments = prbs31_pattern()
    (folder / "source.spice").write_text(
        prbs.source_text(bits, DATA_VPPD, PATTERN_START, about="PRBS31 around its longest run of "
                         "ones, then around its longest run of zeros"))
    lane_initial(setting, folder, seed, code, clock_delay)
    stop = PATTERN_START + len(bits) * UI
    data, cpu = transient(folder, "lane.sp", lane_deck(
        setting, code, clock_delay, stop, LANE_VECTORS, "Lane run, PRBS31 longest runs"),
        "the PRBS31 run")
    return data, cpu, bits, segments


def column(data, fragment):
    names = [name for name in data if fragment in name]
    if len(names) != 1:
        raise BenchError(f"expected one vector with {fragment!r}, found {names}")
    return data[names[0]]


def sampled_streams(data, vdd_lv):
    t = data["time"]
    edges = measure.crossings(t, column(data, "ck2g"), vdd_lv / 2, "rise")
    edges = edges[(edges > SETTLE) & (edges < t[-1] - 20e-12)]
    if len(edges) < 4:
        raise BenchError("ck2g does not toggle after settling")
    streams = [measure.sample_at(t, column(data, f"(d{index})"), edges, vdd_lv / 2)
               for index in range(8)]
    return streams, edges


def in_order(result):
    """The rotation of the eight outputs' serial slots; any other order fails the bench."""
    slots = result.alignment["slots"]
    rotation = measure.slot_rotation(slots)
    if rotation is None:
        raise BenchError("the eight outputs carry serial slots " + " ".join(map(str, slots))
                         + ", which is neither in order nor a rotation that rx_widen undoes")
    return rotation


def compare(data, vdd_lv):
    t = data["time"]
    streams, edges = sampled_streams(data, vdd_lv)
    result = measure.align_prbs(streams, prbs.prbs7(127, SEED), period_bits=8)
    rotation = in_order(result)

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
    return result, rotation, edges, setup, hold


def compare_prbs31(data, vdd_lv, bits, segments):
    """Errors and bits of the two segments, compared in order after latency."""
    streams, _ = sampled_streams(data, vdd_lv)
    result = measure.align_sequence(streams, bits, period_bits=8)
    rotation = in_order(result)
    errors = compared = 0
    for serial, wrong in zip(result.alignment["serial"], result.alignment["wrong"]):
        for index, miss in zip(serial, wrong):
            if any(first <= index < last for first, last in segments):
                compared += 1
                errors += int(miss)
    return errors, compared, result, rotation


def clock_margins(t, la3, clock_edges, aperture, limit, after, step=MARGIN_STEP):
    """How far the sampling instant can move early and late before the la3 eye falls below limit.

    The sampling instants are the flip-flop's rising clock crossings plus its
    aperture. Each bit keeps the level it has at the instant, and the eye at an
    offset is its lowest one less its highest zero there. Returns the eye at
    the instant and the early and late margins (seconds).
    """
    t = np.asarray(t, dtype=float)
    la3 = np.asarray(la3, dtype=float)
    instants = np.asarray(clock_edges, dtype=float) + aperture
    instants = instants[(instants > after) & (instants + UI < t[-1])]
    if instants.size < 16:
        raise BenchError(f"only {instants.size} sampling instants after {after * 1e9:g} ns")
    levels = np.interp(instants, t, la3) > 0
    if levels.all() or not levels.any():
        raise BenchError("la3 holds one level at every sampling instant")

    def eye(offset):
        values = np.interp(instants + offset, t, la3)
        return float(values[levels].min() - values[~levels].max())

    centre = eye(0.0)
    margins = []
    for sign in (-1, 1):
        offset = 0.0
        while offset + step <= UI and eye(sign * (offset + step)) >= limit:
            offset += step
        margins.append(offset if centre >= limit else 0.0)
    return centre, margins[0], margins[1]


# Deserialiser power, beside the lane run at tt

def start_deser(setting, folder):
    """Start the deserialiser bench at this corner from its own held start, beside the lane run."""
    return deser_bench.start(setting, folder)


def deser_power(deser, folder):
    """deser8 and div8 power from the deserialiser bench started by start_deser."""
    body = deser.wait().body
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, str(ROOT / "benches/deser_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    if post.returncode != 0:
        raise BenchError(f"deserialiser post script failed: {post.stderr.strip()}")
    figures = spice_run.printed(body + post.stdout, ("deser8_mw", "div8_mw"), "the deserialiser bench")
    return figures["deser8_mw"], figures["div8_mw"]


# Figures

def prbs7_figures(setting, data, eye_model, aperture, deser):
    """Bits, order, eyes, clock margins, pad DC and, beside the deserialiser deck, energy."""
    vdd = float(setting["SIGNOFF_VDD"])
    vdd_lv = float(setting["SIGNOFF_VDD_LV"])
    t = data["time"]

    pad = column(data, "rxp")
    # the pattern reaches the pad a channel delay after it starts
    quiet = t <= PATTERN_START
    pad_dc = float(np.max(np.abs(pad[quiet])))
    print(f"pad_dc_mv = {pad_dc * 1e3:.4f}")

    result, rotation, edges, setup, hold = compare(data, vdd_lv)
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print("serial slots of d0 to d7: " + " ".join(map(str, result.alignment["slots"])))
    print(f"slot_rotation = {rotation}")
    print(f"latency_bits = {result.alignment['latency']}")
    print(f"d_setup_ps = {setup * 1e12:.1f}")
    print(f"d_hold_ps = {hold * 1e12:.1f}")

    after = t > PATTERN_START + 2e-9
    eye_pad, _ = measure.eye_height(t[after], pad[after], UI)
    # about its own mean level, because the preamplifier's own offset is corrected after it
    pre = column(data, "pre_p")[after]
    eye_pre, _ = measure.eye_height(t[after], pre, UI, threshold=float(np.mean(pre)))
    print(f"eye_pad_mv = {eye_pad * 1e3:.3f}")
    print(f"eye_preamp_mv = {eye_pre * 1e3:.3f}")
    print(f"eye_model_mv = {eye_model:.3f}")
    print(f"eye_error_pct = {100 * abs(eye_model - eye_pre * 1e3) / (eye_pre * 1e3):.2f}")

    clock_edges = measure.crossings(t, column(data, "ckf"), 0.0, "rise")
    centre, early, late = clock_margins(t, column(data, "la3"), clock_edges, aperture,
                                        DECISION_VPPD, PATTERN_START + 2e-9)
    print(f"eye_la3_sampling_mv = {centre * 1e3:.2f}")
    print(f"early_margin_ps = {early * 1e12:.2f}")
    print(f"late_margin_ps = {late * 1e12:.2f}")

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


def same_part(part, folder, core_seed, code, params, vdd_lv):
    """lane_core's own operating point against the block runs of the scanned part.

    lane_core is solved without self-heating, so it is held to the block runs'
    sweeps without self-heating, and the model's residual, with self-heating,
    is printed beside them. Returns the muted operating points' CPU seconds;
    fails unless lane_core, muted at the applied code, gives the block runs'
    residual within 0.5 mV.
    """
    predicted = (params["offset_mv"] - (code - 32) * params["dac_step_mv"]) * 1e-3
    (expected, sweep), (zero32, sweep32) = block_sweeps(part, folder / "expected", code, predicted,
                                                        False)
    (model_residual, _), _ = block_sweeps(part, folder / "expected_heating", code, predicted, True)
    values, cpu = core_operating_points(part, folder / "muted", code, vdd_lv)
    residual = input_referred(sweep, "v(la3_p,la3_n)", values["muted_la3"], expected)
    unmuted = input_referred(sweep, "v(la3_p,la3_n)",
                             core_seed["xcore.la3_p"] - core_seed["xcore.la3_n"], expected)
    raw = input_referred(sweep32, "v(xfe.la1_p,xfe.la1_n)", values["muted32_la1"], zero32)
    print(f"raw_offset_lane_mv = {raw * 1e3:.4f}")
    print(f"raw_offset_no_heating_mv = {zero32 * 1e3:.4f}")
    print(f"residual_model_mv = {model_residual * 1e3:.4f}")
    print(f"residual_expected_mv = {expected * 1e3:.4f}")
    print(f"residual_lane_mv = {residual * 1e3:.4f}")
    print(f"residual_lane_unmuted_mv = {unmuted * 1e3:.4f}")
    print(f"residual_difference_mv = {abs(residual - expected) * 1e3:.4f}")
    if abs(residual - expected) > RESIDUAL_TOLERANCE:
        raise BenchError(f"muted at code {code}, the lane core's own operating point gives a residual "
                         f"of {residual * 1e3:.3f} mV against the block runs' {expected * 1e3:.3f} mV "
                         "without self-heating, so the lane is not the scanned part")
    return cpu


def main():
    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    vdd_lv = float(setting["SIGNOFF_VDD_LV"])
    forced = forced_code()
    started = time.monotonic()

    with ThreadPoolExecutor(max_workers=2) as pool:
        # the flip-flop's aperture from its own deck, beside the scan and the model
        aperture_job = pool.submit(flip_flop_aperture, setting, folder / "aperture")

        # the seed of ten with the largest raw offset
        seed, offsets, scan_cpu = scan(setting, folder / "scan")
        for number in SEEDS:
            print(f"scan seed {number}: raw offset {offsets[number] * 1e3:.4f} mV", file=sys.stderr)
        header, switched = mismatch_header(setting, seed, folder / "mismatch.spice")
        part = dict(setting, SIGNOFF_HEADER=str(header))
        print(f"part_seed = {seed}")
        print(f"raw_offset_mv = {offsets[seed] * 1e3:.4f}")
        print(f"scan_cpu_s = {scan_cpu:.1f}")

        # the model's block runs on that part, and the real logic's trim on the model
        code, eye_model, params, trim = model_side(part, folder / "model", forced)
        if abs(params["offset_mv"] * 1e-3 - offsets[seed]) > SAME_PART_TOLERANCE:
            raise BenchError(f"the block runs give seed {seed} a raw offset of "
                             f"{params['offset_mv']:.4f} mV against the scan's "
                             f"{offsets[seed] * 1e3:.4f} mV")
        print(f"trim_code = {code}")
        print(f"trim_code_model = {trim['code']}")
        if forced is not None:
            print(f"LANE_CODE={forced}: the lane runs at code {forced}, not at the trimmed "
                  f"code {trim['code']}", file=sys.stderr)
        model_done = time.monotonic()

        # lane_core's own operating point and the phase run, then the same-part check
        eye, phase, core_seed, phase_op_cpu, phase_cpu = run_phase(
            part, folder / "phase", code)
        # the back end at lane_core's outputs, beside the same-part check
        back_job = pool.submit(back_end_operating_point, setting, folder / "back_end", core_seed)
        muted_cpu = same_part(part, folder, core_seed, code, params, vdd_lv)
        print(f"muted_cpu_s = {muted_cpu:.1f}")
        back, back_cpu = back_job.result()
        print(f"back_end_op_cpu_s = {back_cpu:.1f}")
        lane_seed = held_start(back, core_seed)
        aperture = aperture_job.result()
        ready = time.monotonic()

    # the clock's crossing plus the aperture at the middle of the eye
    shift = (eye.centre - aperture - phase) % UI
    clock_delay = CLOCK_START + shift
    print(f"aperture_ps = {aperture * 1e12:.2f}")
    print(f"eye_la3_mv = {eye.height * 1e3:.3f}")
    print(f"eye_flat_width_ps = {eye.width * 1e12:.2f}")
    print(f"clock_shift_ps = {shift * 1e12:.2f}")
    print(f"phase_op_cpu_s = {phase_op_cpu:.1f}")
    print(f"phase_cpu_s = {phase_cpu[0]:.1f}")

    # The energy row is judged at tt alone, so the deserialiser deck runs there only.
    deser = None
    if setting["SIGNOFF_CORNER"] == "tt":
        deser_folder = folder / "deser"
        deser_folder.mkdir(exist_ok=True)
        deser = start_deser(setting, deser_folder)

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            prbs7_job = pool.submit(run_prbs7, part, folder / "lane", lane_seed, code, clock_delay)
            prbs31_job = pool.submit(run_prbs31, part, folder / "prbs31", lane_seed, code,
                                     clock_delay)
            data, lane_cpu = prbs7_job.result()
            data31, cpu31, bits31, segments = prbs31_job.result()
        print(f"cpu_s = {lane_cpu[0]:.1f}")
        print(f"process_cpu_s = {lane_cpu[1]:.1f}")
        prbs7_figures(setting, data, eye_model, aperture, deser)
    finally:
        if deser:
            deser.stop()

    errors31, bits_compared31, result31, rotation31 = compare_prbs31(data31, vdd_lv, bits31, segments)
    print(f"prbs31_errors = {errors31}")
    print(f"prbs31_bits = {bits_compared31}")
    print(f"prbs31_all_errors = {result31.errors}")
    print(f"prbs31_all_bits = {result31.bits}")
    print(f"prbs31_latency_bits = {result31.alignment['latency']}")
    print(f"prbs31_slot_rotation = {rotation31}")
    print(f"prbs31_cpu_s = {cpu31[0]:.1f}")
    spice_run.print_cost()

    finished = time.monotonic()
    print(f"chain: model side {model_done - started:.0f} s, operating points and phase "
          f"{ready - model_done:.0f} s, PRBS7 and PRBS31 runs {finished - ready:.0f} s "
          "(wall clock)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.WrdataError, FileNotFoundError, ValueError) as error:
        print(f"lane bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
