#!/usr/bin/env python3
"""Power bench: benches/power.spice from a held operating point, as the lane bench runs."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

DECK = ROOT / "benches" / "power.spice"
BLOCKS = ("bias_gen", "rx_term", "preamp", "la1", "offset_dac", "la2", "la3", "ck_term",
          "clk_buf", "ff_retime", "demux_tree", "cml2cmos")
FIGURES = [f"{block}_mw" for block in BLOCKS] + ["total_mw", "supply_mw"]

# The sum of the sensed branches must match the supplies' own draw
BALANCE = 1e-3


def split_deck():
    """The deck's circuit and its control block, with $ROOT filled in."""
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    start = lines.index(".control")
    return lines[1:start], lines[start:]


def read_figures(body, log):
    figures = {}
    for line in body.splitlines():
        match = re.match(r"\s*(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise lane.BenchError(f"{log}: {match.group(1)} printed as {match.group(2)!r}") \
                    from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise lane.BenchError(f"{log} printed no " + ", ".join(missing))
    bad = [name for name in FIGURES if not math.isfinite(figures[name])]
    if bad:
        raise lane.BenchError(f"{log}: not a finite number: " + ", ".join(bad))
    return figures


def main():
    setting = lane.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    circuit, control = split_deck()

    # With self-heating, Newton runs the HBTs' thermal nodes to NaN, even from
    # a nodeset. As in the lane bench, the blocks are solved without it first,
    # and the run holds every node there while its own operating point solves
    # the thermal nodes, then releases them at time zero.
    seed_folder = folder / "seed"
    seed_folder.mkdir(exist_ok=True)
    cells = Path(setting["SIGNOFF_NETLIST"]).read_text()
    (seed_folder / "cells_no_heating.spice").write_text(
        lane.without_self_heating(cells, "the power bench's netlists"))
    lane.cold_start(setting, seed_folder, [f".include {setting['SIGNOFF_HEADER']}",
                                           ".include cells_no_heating.spice"] + circuit,
                    "the power bench")
    seed = lane.read_nodes(seed_folder / "seed.ic")
    (folder / "initial.spice").write_text(lane.initial(seed))

    text = "\n".join([f"* Power bench at {setting['SIGNOFF_CORNER']}",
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

    figures = read_figures(body, log)
    if abs(figures["total_mw"] / figures["supply_mw"] - 1) > BALANCE:
        raise lane.BenchError(f"the blocks draw {figures['total_mw']:.3f} mW and the supplies "
                              f"{figures['supply_mw']:.3f} mW, so a branch is missing")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, FileNotFoundError, ValueError) as error:
        print(f"power bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
