#!/usr/bin/env python3
"""Clock input bench: runs benches/ck_input.spice from a seeded operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

FIGURES = ["c_p_ff", "c_n_ff", "c_p_8g_ff", "g_p_ms", "c_side_ff"]

# From ngspice's junction start at ss_hot and ff_cold the self-heating HBT
# model gave NaN in bias_gen and clk_buf and the operating point stepped gmin,
# so every node starts from a supply ramp without self-heating.
if __name__ == "__main__":
    sys.exit(spice_run.seeded_deck_bench(ROOT / "benches" / "ck_input.spice", "clock input bench", FIGURES))
