#!/usr/bin/env python3
"""Front-end small-signal bench: runs benches/front_ac.spice from a seeded operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

FIGURES = ["la1_dc_mv", "preamp_gain_db", "preamp_peak_db", "preamp_bw_ghz", "la_gain_db", "la_peak_db",
           "la_bw_ghz"]

# The front end's operating point from ngspice's own start stepped gmin in
# every block deck of the model bench, so every node starts from a supply ramp
# without self-heating, as the input bench does.
if __name__ == "__main__":
    sys.exit(spice_run.seeded_deck_bench(ROOT / "benches" / "front_ac.spice", "front-end ac bench", FIGURES))
