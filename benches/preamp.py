#!/usr/bin/env python3
"""Preamplifier block bench: runs benches/preamp.spice from a seeded operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

FIGURES = ["out_cm_v", "icc_ma", "lv_pair_max_v", "gain_db", "bw_ghz", "mute_leak_mvppd", "switch_ohm"]

# From ngspice's own start the deck's operating point stepped dynamic gmin at
# every corner, so every node starts from a supply ramp without self-heating.
if __name__ == "__main__":
    sys.exit(spice_run.seeded_deck_bench(ROOT / "benches" / "preamp.spice", "preamp bench", FIGURES))
