#!/usr/bin/env python3
"""Flip-flop bench: runs benches/ff_retime.spice from a held operating point."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

DECK = ROOT / "benches" / "ff_retime.spice"
FIGURES = ["lv_pair_max_v", "decide_ps", "decide_30mv_ok", "clk_q_ps", "aperture_ps", "ff_icc_ma"]


def split_deck():
    """The deck's circuit and its control block, with $ROOT filled in."""
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    start = lines.index(".control")
    return lines[1:start], lines[start:]


def seed_operating_point(setting, folder, circuit):
    """Node voltages at the zero-differential start, without self-heating.

    At a zero or small input both latches sit near their metastable point, and
    with the kit's self-heating HBT model Newton then runs the thermal nodes to
    NaN at some corners. Without self-heating the operating point converges, at
    0 C first and from there at the corner's temperature, as in the lane bench.
    Holding every node there also keeps the data pair thermally balanced, as a
    random data stream would, so the decision starts from no thermal offset.
    """
    cells = Path(setting["SIGNOFF_NETLIST"]).read_text()
    (folder / "cells_no_heating.spice").write_text(
        lane.without_self_heating(cells, "the bench's netlists"))
    lane.cold_start(setting, folder, [f".include {setting['SIGNOFF_HEADER']}",
                                      ".include cells_no_heating.spice"] + circuit,
                    "the flip-flop bench")
    return lane.read_nodes(folder / "seed.ic")


def main():
    setting = lane.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    circuit, control = split_deck()

    seed_folder = folder / "seed"
    seed_folder.mkdir(exist_ok=True)
    seed = seed_operating_point(setting, seed_folder, circuit)

    # each run's own operating point solves the thermal nodes around these
    (folder / "initial.spice").write_text(lane.initial(seed))
    text = "\n".join([f"* Flip-flop bench at {setting['SIGNOFF_CORNER']}",
                      f".include {setting['SIGNOFF_HEADER']}",
                      f".include {setting['SIGNOFF_NETLIST']}"] + circuit
                     + [".include initial.spice"] + control) + "\n"
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text(text)
    result, body, _ = lane.ngspice(folder, deck, log)
    fatal = lane.failures(body)
    if result != 0 or fatal:
        raise lane.BenchError(f"ngspice failed on {deck}, see {log}: "
                              + (fatal[0] if fatal else f"exit {result}"))

    figures = {}
    for line in body.splitlines():
        match = re.match(r"\s*(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise lane.BenchError(f"{log} printed no " + ", ".join(missing))
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, FileNotFoundError, ValueError) as error:
        print(f"ff_retime bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
