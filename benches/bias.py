#!/usr/bin/env python3
"""Bias start-up bench: runs benches/bias.spice with a seeded reference operating point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

DECK = ROOT / "benches" / "bias.spice"
WHAT = "bias start-up bench"
FIGURES = ["vbn_ref_v", "vbp_ref_v", "vbn_last_off_ns", "vbn_dc_v", "vbn_dc_error_pct", "vbn_settle_ns",
           "vbn_end_v", "vbp_end_v"]
SCALE = "seed_scale"


def zero_supply_start(control, devices):
    """The deck's control lines with the seed's nodesets taken to zero ahead of its DC sweep,
    every HBT's junctions starting at zero and the sweep factored by KLU.

    The sweep and the transient start at vcc = 0, where the only solution is
    every node at zero. The seed's nodesets at full supply held there, and
    ngspice's junction start, ran the thermal nodes to NaN and stepped gmin
    at vcc = 0 (the sweep at ss_hot, ss_cold and ff_cold, the transient at
    ss_hot and ff_cold). Nodesets and junctions at zero are that solution, so
    the start-up itself is no easier. Under Sparse the sweep at ss_cold still
    failed Newton at a later step and stepped gmin from there; KLU at pivrel
    0.1, as in the held starts' supply ramps, took every step by Newton.
    """
    sweeps = [index for index, line in enumerate(control) if line.strip().lower().startswith("dc ")]
    if len(sweeps) != 1:
        raise spice_run.BenchError(f"{DECK.name} should run one DC sweep, not {len(sweeps)}")
    start = [f"alterparam {SCALE}=0", "reset"] + [f"alter @{device}[off]=1" for device in devices]
    return control[:sweeps[0]] + start + [spice_run.FACTOR_SOLVER] + control[sweeps[0]:]


def main():
    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    circuit, control = spice_run.split_deck(DECK)
    deck = "\n".join(spice_run.prelude(setting, "Bias start-up bench") + circuit + control) + "\n"

    # The reference operating point starts from every node of a supply ramp
    # without self-heating. From the deck's own nodeset on vbn and vbp it
    # stepped gmin at every corner, NaN in the thermal nodes.
    deck, _ = spice_run.seeded(setting, folder, "run", deck, f"the {WHAT}", scale=SCALE)
    lines = deck.splitlines()
    start = lines.index(".control")
    devices = spice_run.hbt_devices("\n".join(lines[1:start]), folder)
    deck = "\n".join(lines[:start] + zero_supply_start(lines[start:], devices)) + "\n"

    done = spice_run.run(folder, "run", deck, f"the {WHAT}")
    spice_run.print_figures(done.body, FIGURES, done.log)
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(spice_run.run_bench(main, WHAT))
