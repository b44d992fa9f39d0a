#!/usr/bin/env python3
"""Power bench: benches/power.spice from a held operating point, as the lane bench runs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

DECK = ROOT / "benches" / "power.spice"
BLOCKS = ("bias_gen", "rx_term", "preamp", "la1", "offset_dac", "la2", "la3", "ck_term",
          "clk_buf", "ff_retime", "demux_tree", "cml2cmos")
FIGURES = [f"{block}_mw" for block in BLOCKS] + ["total_mw", "supply_mw"]

# The sum of the sensed branches must match the supplies' own draw
BALANCE = 1e-3


def read_figures(body, log):
    return spice_run.printed(body, FIGURES, log)


def main():
    setting = spice_run.corner()

    # With self-heating, Newton runs the HBTs' thermal nodes to NaN, even from
    # a nodeset, so the run starts from the blocks solved without it, as the
    # lane bench does. The whole lane hangs on one bias_gen here, whose DC
    # solution turns back near 2 V of supply, so the supply ramps in time,
    # with the clock still as the DC steps would have it.
    body, log = spice_run.held_deck_run(setting, DECK, "power bench", ramp="time",
                                        still=("clock_amplitude",))

    figures = read_figures(body, log)
    if abs(figures["total_mw"] / figures["supply_mw"] - 1) > BALANCE:
        raise spice_run.BenchError(f"the blocks draw {figures['total_mw']:.3f} mW and the supplies "
                                   f"{figures['supply_mw']:.3f} mW, so a branch is missing")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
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
