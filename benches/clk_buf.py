#!/usr/bin/env python3
"""Clock buffer bench: runs benches/clk_buf.spice from a held operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

FIGURES = ["pad_vppd", "ckf_vppd", "ckf_cm_v", "ckd_vppd", "ckd_cm_v", "icc_ma", "ck_delay_ps",
           "lv_pair_max_v", "vbn_v"]

# From a cold Newton start at ff_cold the kit's self-heating HBT model ran
# bias_gen's nodes to NaN on the extracted cells, so the run starts from an
# operating point solved without self-heating, as the flip-flop bench does.
if __name__ == "__main__":
    sys.exit(spice_run.held_deck_bench(ROOT / "benches" / "clk_buf.spice", "clock buffer bench", FIGURES))
