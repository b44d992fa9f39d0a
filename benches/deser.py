#!/usr/bin/env python3
"""Deserialiser bench: runs benches/deser.spice from a held operating point and prints its figures."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deser_post  # noqa: E402
import spice_run  # noqa: E402

DECK = ROOT / "benches" / "deser.spice"
WHAT = "deserialiser bench"
LOGIC = ("deser8", "div8")


def converter_supplies(setting):
    """The deck's sources that supply its converters, each with its value: {vdd} or {vdd_lv}."""
    circuit, _ = spice_run.split_deck(DECK)
    pins = set()
    for line in circuit:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "cml2cmos":
            pins.update(word.lower() for word in words[1:-1])
    values = {"{vdd}": float(setting["SIGNOFF_VDD"]), "{vdd_lv}": float(setting["SIGNOFF_VDD_LV"])}
    found = {}
    for line in circuit:
        words = line.split()
        if (len(words) == 4 and words[0].lower().startswith("v") and words[1].lower() in pins
                and words[2] == "0" and words[3] in values):
            found[words[0]] = values[words[3]]
    if not found:
        raise spice_run.BenchError(f"{DECK.name} has no supply source of its own for a converter")
    return found


def start(setting, folder):
    """The deserialiser deck from its held start, running in folder: the Run to wait for.

    From ngspice's junction start the self-heating HBT model gave NaN and
    the transient operating point stepped gmin at every corner, and the
    HBTs' "off" alone did not mend it. The deck keeps Sparse and its own
    Gear step. The lane bench starts the same run beside its PRBS7 run.

    The seed's supply ramp brings the converters' supplies up with vcc, and
    gives every node 1 Gohm to ground. With them at full supply from
    vcc = 0 V its first step met a singular matrix in a converter and stepped
    gmin. deser8 and div8 stay at full supply, and the ramp's first point
    starts their latches in a defined state (spice_run.logic_nodesets), every
    latch that holds with its stored node low. That is the state in which
    gmin stepping had left div8 at every corner, so the word clock keeps its
    phase. Brought up with vcc instead, their latches stepped gmin further up
    the ramp at ss_hot, ss_cold and ff_cold, and at tt div8 started in the
    other state, which moved the word clock and dropped a word.
    """
    text = spice_run.held_deck(setting, DECK, WHAT, folder=folder, following=converter_supplies(setting),
                               logic=LOGIC)
    return spice_run.Run(folder, "run", text, f"the {WHAT}")


def main():
    setting = spice_run.corner()
    start(setting, Path(setting["SIGNOFF_DIR"])).wait()
    deser_post.main()
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(spice_run.run_bench(main, WHAT))
