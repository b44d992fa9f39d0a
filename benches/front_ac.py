#!/usr/bin/env python3
"""Front-end small-signal bench: runs benches/front_ac.spice from a seeded operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

FIGURES = ["la1_dc_mv", "preamp_gain_db", "preamp_peak_db", "preamp_bw_ghz", "la_gain_db", "la_peak_db",
           "la_bw_ghz"]

# Run as a plain deck, both operating points (op and the ac's) stepped gmin
# at tt and ss_hot, so every node starts from a supply ramp without
# self-heating, as the input bench does.
if __name__ == "__main__":
    sys.exit(spice_run.seeded_deck_bench(ROOT / "benches" / "front_ac.spice", "front-end ac bench", FIGURES))
