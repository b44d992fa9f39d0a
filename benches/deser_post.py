"""Figures of the deserialiser bench from the deck's wrdata file."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.measure import align_prbs, crossings, read_wrdata, sample_at  # noqa: E402
from scripts.prbs import PRBS7_PERIOD, prbs7  # noqa: E402

# A word is read about 2 ns after its load, and the load takes the 8 bits before
# it, so a strobe before about 6.7 ns can still hold the idle level sent ahead
# of the first bit at 640 ps. Where that strobe falls depends on the state in
# which div8 starts, which differs between corners.
SETTLE = 8e-9


def mean_over(t, v, t0, t1):
    keep = (t >= t0) & (t <= t1)
    return np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(run / "deser.txt")
    t = data["time"]
    vcc = float(np.mean(data["v(vcc)"]))
    vdd = float(np.mean(data["v(vdd)"]))
    half = vdd / 2

    # words, read by the logic on the rising word clock
    wclk = data["v(wclk)"]
    strobes = crossings(t, wclk, half, "rise")
    strobes = strobes[strobes > SETTLE]
    if strobes.size < 2:
        sys.exit("fewer than two words after start-up")
    streams = [sample_at(t, data[f"v(q{k})"], strobes, half) for k in range(8)]
    errors, bits, alignment = align_prbs(streams, prbs7(PRBS7_PERIOD), period_bits=8)
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"latency_bits = {alignment['latency']}")

    # word delay after each falling word clock edge
    delays = []
    for edge in crossings(t, wclk, half, "fall"):
        if edge < SETTLE:
            continue
        for k in range(8):
            moves = crossings(t, data[f"v(q{k})"], half, "both")
            moves = moves[(moves > edge) & (moves < edge + 2e-9)]
            delays.extend(moves - edge)
    if delays:
        print(f"word_delay_min_ps = {min(delays) * 1e12:.1f}")
        print(f"word_delay_max_ps = {max(delays) * 1e12:.1f}")

    # data window at the first shift-register flop
    clock = crossings(t, data["v(ckt)"], half, "rise")
    clock = clock[clock > SETTLE]
    moves = crossings(t, data["v(d)"], half, "both")
    setup, hold = [], []
    for edge in clock:
        before = moves[moves < edge]
        after = moves[moves > edge]
        if before.size:
            setup.append(edge - before[-1])
        if after.size:
            hold.append(after[0] - edge)
    print(f"setup_ps = {min(setup) * 1e12:.1f}")
    print(f"hold_ps = {min(hold) * 1e12:.1f}")

    # converted 2 GHz clock
    ck2g = data["v(ck2g)"]
    rise = crossings(t, ck2g, half, "rise")
    fall = crossings(t, ck2g, half, "fall")
    rise = rise[rise > SETTLE]
    high = [fall[fall > r][0] - r for r in rise[:-1] if np.any(fall > r)]
    period = np.diff(rise)
    print(f"duty_pct = {100 * np.mean(high) / np.mean(period):.1f}")

    # amplifier input common mode and power over whole words
    t0, t1 = strobes[0], strobes[-1]
    common = (data["v(xconvd.sp)"] + data["v(xconvd.sn)"]) / 2
    print(f"cm_in_v = {mean_over(t, common, t0, t1):.4f}")
    conv = -vcc * data["i(vccd)"] - vdd * data["i(vddd)"]
    print(f"conv_mw = {mean_over(t, conv, t0, t1) * 1e3:.3f}")
    print(f"deser8_mw = {mean_over(t, -vdd * data['i(vdds)'], t0, t1) * 1e3:.3f}")
    print(f"div8_mw = {mean_over(t, -vdd * data['i(vddv)'], t0, t1) * 1e3:.3f}")


if __name__ == "__main__":
    main()
