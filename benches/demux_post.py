"""Figures of the demux bench from the waveforms that benches/demux.spice writes."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from measure import align_prbs, crossings, read_wrdata, sample_at  # noqa: E402
from prbs import PRBS7_PERIOD, prbs7  # noqa: E402

# The tree settles and every divider starts within the first 5 ns.
SETTLE = 5e-9

# Sampling clock and input data of each level
LEVELS = {
    "l1": ("ck8", ["din"]),
    "l2": ("ck4", ["l1a", "l1b"]),
    "l3": ("ck2i", ["l2aa", "l2ab", "l2ba", "l2bb"]),
}

CLOCKS = {"edge_16g_ps": "ck16", "edge_8g_ps": "ck8", "edge_4g_ps": "ck4",
          "edge_2g_ps": "ck2i", "edge_ck2_ps": "ck2"}


def margin(data, clock, inputs):
    """Smallest distance from a clock edge to the nearest data transition."""
    t = data["time"]
    edges = crossings(t, data[clock], 0.0, "both")
    edges = edges[edges > SETTLE]
    worst = np.inf
    for name in inputs:
        changes = crossings(t, data[name], 0.0, "both")
        index = np.clip(np.searchsorted(changes, edges), 1, len(changes) - 1)
        before = edges - changes[index - 1]
        after = changes[index] - edges
        worst = min(worst, np.min(np.minimum(np.abs(before), np.abs(after))))
    return worst


def edge_time(t, v):
    """Mean 20-80% time of the rising and falling edges of a differential clock."""
    keep = t > SETTLE
    t, v = t[keep], v[keep]
    high, low = np.percentile(v, 98), np.percentile(v, 2)
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = []
    for edge, first, second in (("rise", lower, upper), ("fall", upper, lower)):
        starts = crossings(t, v, first, edge)
        ends = crossings(t, v, second, edge)
        for start in starts:
            later = ends[ends > start]
            if later.size:
                times.append(later[0] - start)
    return float(np.mean(times))


def output_bits(data, settle=SETTLE):
    """Rising ck2 edges after settle, and the bits of d0 to d7 at those edges."""
    t = data["time"]
    strobes = crossings(t, data["ck2"], 0.0, "rise")
    strobes = strobes[strobes > settle]
    streams = [sample_at(t, data[f"d{k}"], strobes, 0.0).tolist() for k in range(8)]
    return strobes, streams


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(directory / "demux.txt")
    t = data["time"]

    # Bits at the rising edges of ck2
    strobes, streams = output_bits(data)
    result = align_prbs(streams, prbs7(PRBS7_PERIOD))
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print("serial slots of d0 to d7: " + " ".join(str(slot) for slot in result.alignment["slots"])
          + f", latency {result.alignment['latency']}")

    for level, (clock, inputs) in LEVELS.items():
        print(f"margin_{level}_ps = {margin(data, clock, inputs) * 1e12:.1f}")

    # Output timing against ck2, as the deserialiser sees it after the converters
    changes = np.sort(np.concatenate([crossings(t, data[f"d{k}"], 0.0, "both") for k in range(8)]))
    inside = strobes[(strobes > changes[0]) & (strobes < changes[-1])]
    index = np.searchsorted(changes, inside)
    print(f"out_setup_ps = {np.min(inside - changes[index - 1]) * 1e12:.1f}")
    print(f"out_hold_ps = {np.min(changes[index] - inside) * 1e12:.1f}")

    for name, vector in CLOCKS.items():
        print(f"{name} = {edge_time(t, data[vector]) * 1e12:.1f}")

    # Headroom of the tail units at 8 and 2 GHz
    keep = t > SETTLE
    vce = min(np.min(data[name][keep]) for name in ("vce_div8", "vce_l1", "vce_l3"))
    print(f"tail_vce_min_v = {vce:.3f}")

    icc = np.trapezoid(data["icc"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    print(f"icc_ma = {icc * 1e3:.2f}")


if __name__ == "__main__":
    main()
