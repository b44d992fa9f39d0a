#!/usr/bin/env python3
"""Demux bench: runs benches/demux.spice from a held operating point and prints its figures."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
from measure import align_prbs, crossings, read_wrdata, sample_at  # noqa: E402
from prbs import PRBS7_PERIOD, prbs7  # noqa: E402

DECK = ROOT / "benches" / "demux.spice"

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


def edge_time(t, v, settle=SETTLE):
    """Mean 20-80% time of the rising and falling edges of a differential clock.

    Each edge is taken around a zero crossing, from the last crossing of its
    first level before it to the first crossing of its second level after it,
    so that a glitch on a flat top that dips under 80% is not read as an edge."""
    keep = t > settle
    t, v = t[keep], v[keep]
    high, low = np.percentile(v, 98), np.percentile(v, 2)
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = []
    for edge, first, second in (("rise", lower, upper), ("fall", upper, lower)):
        middles = crossings(t, v, 0.0, edge)
        starts = crossings(t, v, first, edge)
        ends = crossings(t, v, second, edge)
        for middle in middles:
            before, after = starts[starts < middle], ends[ends > middle]
            if before.size and after.size:
                times.append(after[0] - before[-1])
    if not times:
        raise ValueError("the clock has no full 20 to 80% edge after it settles")
    return float(np.mean(times))


# Drain of each kind of tail sink in the tree, and the followers' npn sinks
SINK_DRAINS = ("nt_div8m", "nt_div8s", "nt_l1", "nt_div4", "nt_l2", "nt_div2", "nt_l3")
FOLLOWER_SINKS = ("vbc_ef8", "vbc_ef4", "vbc_ef2")


def headroom(data, settle=SETTLE):
    """Least drain voltage of the latch sinks over the whole run, its margin over
    the saturation voltage of one sink unit at the tree's gate voltage (the
    deck's probe device), and the largest forward base-collector bias of the
    followers' npn sinks with the clock balanced (the run's first point, its
    operating point) or switching (after settle). The followers' sinks are left
    out while the dividers start."""
    vdsat = float(data["sink_vdsat"][0])
    drain = min(float(np.min(data[name])) for name in SINK_DRAINS)
    running = data["time"] > settle
    forward = max(max(float(data[name][0]), float(np.max(data[name][running]))) for name in FOLLOWER_SINKS)
    print(f"sink_drain_min_v = {drain:.3f}")
    print(f"sink_margin_mv = {(drain - vdsat) * 1e3:.0f}")
    print(f"tail_vbc_max_v = {forward:.3f}")


def output_bits(data, settle=SETTLE):
    """Rising ck2 edges after settle, and the bits of d0 to d7 at those edges."""
    t = data["time"]
    strobes = crossings(t, data["ck2"], 0.0, "rise")
    strobes = strobes[strobes > settle]
    streams = [sample_at(t, data[f"d{k}"], strobes, 0.0).tolist() for k in range(8)]
    return strobes, streams


def main():
    setting = spice_run.corner()
    directory = Path(setting["SIGNOFF_DIR"])

    # The tree's latches and the flip-flop start near their metastable points,
    # where Newton with the kit's self-heating model runs the thermal nodes to
    # NaN at some corners, so the run starts from a held operating point.
    spice_run.held_deck_run(setting, DECK, "demux bench")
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

    headroom(data)

    keep = t > SETTLE
    icc = np.trapezoid(data["icc"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    print(f"icc_ma = {icc * 1e3:.2f}")
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(spice_run.run_bench(main, "demux bench"))
