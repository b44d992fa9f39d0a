#!/usr/bin/env python3
"""Input match bench: runs benches/input.spice from a seeded operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

FIGURES = ["rl_4g_db", "rl_8g_db", "c_side_ff", "c_pad_esd_ff"]

# From ngspice's junction start at ss_hot the self-heating HBT model gave NaN
# and the operating point stepped gmin, so every node starts from a supply
# ramp without self-heating.
if __name__ == "__main__":
    sys.exit(spice_run.seeded_deck_bench(ROOT / "benches" / "input.spice", "input match bench", FIGURES))
