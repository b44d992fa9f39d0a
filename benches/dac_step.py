#!/usr/bin/env python3
"""Offset DAC step bench: runs benches/dac_step.spice from a held operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
import sweep_path  # noqa: E402

DECK = ROOT / "benches" / "dac_step.spice"
AID = "* {AID}"
WHAT = "offset DAC step bench"
STEPS = ["15_16", "16_15", "31_32", "32_31"]
FIGURES = (["settle_ns", "step_min_mv", "glitch_lsb"] + [f"settle_{step}_ns" for step in STEPS]
           + [f"step_{step}_mv" for step in STEPS] + [f"glitch_{step}_lsb" for step in STEPS])


def main():
    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])

    # The DAC's bit inverters sit on vbn, and with the sized drivers the
    # supply ramp at tt failed Newton at its first points, where their nodes
    # float, and went on through gmin and source stepping to a transient
    # operating point. The front-end bench's ramp aid on those nodes mends it.
    text = DECK.read_text()
    if AID not in text:
        raise spice_run.BenchError(f"{DECK} has no line {AID!r} for the ramp aid")
    deck = folder / "dac_step.spice"
    deck.write_text(text.replace(AID, sweep_path.ramp_aid("xfe")))

    # The front end's HBTs run to NaN from a cold Newton start with
    # self-heating, so the run starts from an operating point solved without it.
    body, log = spice_run.held_deck_run(setting, deck, WHAT, control=spice_run.transient_control(deck))
    spice_run.print_figures(body, FIGURES, log)
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(spice_run.run_bench(main, WHAT))
