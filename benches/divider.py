#!/usr/bin/env python3
"""Divider bench: runs benches/divider.spice from a held operating point and prints its figures."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
from demux import FOLLOWER_SINKS, SINK_DRAINS, edge_time, headroom  # noqa: E402
from measure import read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "divider.spice"

# Every divider runs from the first nanoseconds; the 2 GHz clock has six periods after this.
SETTLE = 3e-9

CLOCKS = (("16g", "ck16"), ("8g", "ck8"), ("4g", "ck4"), ("2g_pins", "ck2i"), ("2g_converter", "ck2"))


def figures(data):
    missing = [name for name in ("time", "icc", "sink_vdsat") + tuple(vector for _, vector in CLOCKS)
               + SINK_DRAINS + FOLLOWER_SINKS if name not in data]
    if missing:
        raise ValueError("the run wrote no " + ", ".join(missing))
    t = data["time"]
    edges = {name: edge_time(t, data[vector], SETTLE) * 1e12 for name, vector in CLOCKS}
    for name, value in edges.items():
        print(f"edge_{name}_ps = {value:.1f}")
    print(f"edge_2g_ps = {max(edges['2g_pins'], edges['2g_converter']):.1f}")

    headroom(data, SETTLE)

    keep = t > SETTLE
    icc = np.trapezoid(data["icc"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    print(f"icc_ma = {icc * 1e3:.2f}")


def main():
    setting = spice_run.corner()

    # Every latch of the tree starts balanced, near its metastable point, where
    # Newton with the kit's self-heating model runs the thermal nodes to NaN at
    # tt, so the run starts from a held operating point.
    spice_run.held_deck_run(setting, DECK, "divider bench", control=spice_run.transient_control(DECK))
    figures(read_wrdata(Path(setting["SIGNOFF_DIR"]) / "divider.txt"))
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(spice_run.run_bench(main, "divider bench"))
