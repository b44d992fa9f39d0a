#!/usr/bin/env python3
"""Flip-flop bench: runs benches/ff_retime.spice from a held operating point."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

DECK = ROOT / "benches" / "ff_retime.spice"
FIGURES = ["lv_pair_max_v", "decide_ps", "clk_q_ps", "aperture_ps", "ff_icc_ma"]


def main():
    setting = spice_run.corner()

    # At a zero or small input both latches sit near their metastable point, and
    # with the kit's self-heating HBT model Newton then runs the thermal nodes to
    # NaN at some corners, so the run starts from an operating point solved
    # without self-heating. Holding every node there also keeps the data pair
    # thermally balanced, as a random data stream would, so the decision starts
    # from no thermal offset.
    body, log = spice_run.held_deck_run(setting, DECK, "flip-flop bench")

    figures = {}
    for line in body.splitlines():
        match = re.match(r"\s*(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice_run.BenchError(f"{log} printed no " + ", ".join(missing))
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, FileNotFoundError, ValueError) as error:
        print(f"ff_retime bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
