#!/usr/bin/env python3
"""Flip-flop bench: runs benches/ff_retime.spice from a held operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

FIGURES = ["lv_pair_max_v", "decide_ps", "clk_q_ps", "aperture_ps", "ff_icc_ma"]

# At a zero or small input both latches sit near their metastable point, and
# with the kit's self-heating HBT model Newton then runs the thermal nodes to
# NaN at some corners, so the run starts from an operating point solved
# without self-heating. Holding every node there also keeps the data pair
# thermally balanced, as a random data stream would, so the decision starts
# from no thermal offset.
if __name__ == "__main__":
    sys.exit(spice_run.held_deck_bench(ROOT / "benches" / "ff_retime.spice", "flip-flop bench", FIGURES))
