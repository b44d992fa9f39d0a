#!/usr/bin/env python3
"""Power bench: the lane from its held start, each CML block read from its own supply branch."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import demux_start  # noqa: E402
import lane  # noqa: E402
import spice_run  # noqa: E402

DECK = ROOT / "benches" / "power.spice"
BLOCKS = ("bias_gen", "rx_term", "preamp", "la1", "offset_dac", "la2", "la3", "ck_term",
          "clk_buf", "ff_retime", "demux_tree", "cml2cmos")
FIGURES = [f"{block}_mw" for block in BLOCKS] + ["total_mw", "supply_mw"]

# The sum of the sensed branches must match the supplies' own draw
BALANCE = 1e-3

# The deck's line that the lane's transient command takes the place of, and
# the transient's end. The deck reads the last nanosecond, two periods of the
# 2 GHz clock. The self-heating correction still lowers the total by about
# 1 mW per ns then at tt, mostly in the demux tree.
TRANSIENT = "* lane transient"
STOP = 3e-9

# The nominal part's front end sits within a microvolt of zero at code 32,
# where the trimmed lane's front end sits within its residual offset.
CODE = 32

# Each divider's master and slave leave the held start split by 15 mV about
# their balanced point, with the signs of demux_start's state 111
SPLIT = 15e-3
STATES = (1, 1, 1)

# The back end sits in tyrvik_lane as xlane.xback
LANE = "xlane."

# ck2g must swing this share of vdd in the window, or a divider stood still
TOGGLE = 0.8


def read_figures(body, log):
    return spice_run.printed(body, FIGURES, log)


def check_balance(figures):
    if abs(figures["total_mw"] / figures["supply_mw"] - 1) > BALANCE:
        raise spice_run.BenchError(f"the blocks draw {figures['total_mw']:.3f} mW and the supplies "
                                   f"{figures['supply_mw']:.3f} mW, so a branch is missing")


def check_toggle(body, log):
    swing = spice_run.printed(body, ["ck2g_swing"], log)["ck2g_swing"]
    if swing < TOGGLE:
        raise spice_run.BenchError(f"ck2g swings {swing:.2f} of vdd in the window, so the "
                                   f"dividers did not run, see {log}")


def control():
    """The deck's control block with the lane's transient command in place."""
    circuit, lines = spice_run.split_deck(DECK)
    if any(line.strip() and not line.startswith("*") for line in circuit):
        raise spice_run.BenchError(f"{DECK} holds circuit lines, but the lane is placed by {__file__}")
    if lines.count(TRANSIENT) != 1:
        raise spice_run.BenchError(f"{DECK} has no single line '{TRANSIENT}'")
    at = lines.index(TRANSIENT)
    return lines[:at] + lane.transient_lines(STOP) + lines[at + 1:]


def split_dividers(seed):
    """The held start with each divider's outputs split by SPLIT about its balanced point.

    The lane's held start, with the clock at zero, leaves every divider there.
    The lane's part has mismatch to take the dividers off that point, the
    nominal part has none, and an earlier start of this bench stalled there in
    the 8 GHz divider's master latch. Forced to the levels of a latched data
    latch instead, as the demux_start bench forces them, the dividers drove
    the 8, 4 and 2 GHz clocks to full swing in the run's own operating point
    while the latches on those clocks stayed held at the tail and emitter
    voltages of a balanced clock, so that their clock devices passed whatever
    current the held nodes asked and heated up (58 K in the first level's
    latch at ss_cold, whose run then stalled at 83 ps). A split of 15 mV takes
    each divider off its balanced point and leaves every other node where the
    operating point has it.
    """
    start = dict(seed)
    for divider, (master, slave) in demux_start.forced_outputs(STATES).items():
        _, master_nodes, slave_nodes = demux_start.DIVIDERS[divider]
        for latch, sign, (positive, negative) in (("master", master, master_nodes),
                                                  ("slave", slave, slave_nodes)):
            positive, negative = LANE + positive, LANE + negative
            if abs(seed[positive] - seed[negative]) > SPLIT / 2:
                raise spice_run.BenchError(
                    f"{divider}'s {latch} is not balanced in the held start "
                    f"({seed[positive]:.4f} and {seed[negative]:.4f} V)")
            start = lane.split_pair(start, positive, negative, sign * SPLIT)
    return start


def held_start(setting, folder):
    """.ic lines of the lane bench's held start at CODE with the dividers split, and its CPU seconds."""
    core, core_cpu = lane.seed_operating_point(setting, folder / "core", CODE, lane.CORE_INSTANCE,
                                               lane.CORE_LOADS, "the lane core")
    back, back_cpu = lane.back_end_operating_point(setting, folder / "back_end", core)
    start = split_dividers(lane.held_start(back, core))
    text = lane.deck_initial(setting, folder, start, lane.lane_circuit(CODE, lane.CLOCK_START))
    return [text.rstrip("\n")], core_cpu + back_cpu


def deck_text(setting, start):
    return "\n".join(lane.prelude(setting, "Power bench") + lane.lane_circuit(CODE, lane.CLOCK_START)
                     + start + control()) + "\n"


def main():
    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    start, start_cpu = held_start(setting, folder / "held_start")

    # PRBS7 and the clock start as in the lane's PRBS7 run, without its phase
    # shift. With the data at rest and the data path held fully decided from
    # the start (code 33), ngspice stalled in the first demux level's latch
    # within 250 ps at tt and ff_cold.
    run_folder = folder / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    lane.write_source(run_folder, lane.prbs.prbs7(int(STOP / lane.UI), lane.SEED))
    done = spice_run.run(run_folder, "power", deck_text(setting, start), "the power bench")
    run_cpu = spice_run.analysis_seconds(done.body, done.log)

    figures = read_figures(done.body, done.log)
    check_toggle(done.body, done.log)
    check_balance(figures)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    print(f"start_cpu_s = {start_cpu:.1f}")
    print(f"cpu_s = {start_cpu + run_cpu:.1f}")
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice_run.BenchError as error:
        print(f"power bench: {error}", file=sys.stderr)
        sys.exit(1)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"power bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
