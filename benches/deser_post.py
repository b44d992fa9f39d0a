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
SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_CORNER")
VECTORS = ["time", "v(vcc)", "v(vdd)", "v(wclk)", "v(ckt)", "v(d)", "v(ck2g)", "v(xconvd.sp)",
           "v(xconvd.sn)", "i(vccd)", "i(vddd)", "i(vdds)", "i(vddv)"] + [f"v(q{k})" for k in range(8)]


class PostError(RuntimeError):
    pass


def mean_over(t, v, t0, t1):
    keep = (t >= t0) & (t <= t1)
    if np.count_nonzero(keep) < 2:
        raise PostError(f"fewer than two samples from {t0:.4g} to {t1:.4g} s")
    return np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def read_run():
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise PostError(f"{', '.join(missing)} not set; benches/deser.py runs it after the deser deck "
                        "(make deser)")
    path = Path(os.environ["SIGNOFF_DIR"]) / "deser.txt"
    data = read_wrdata(path)
    absent = [name for name in VECTORS if name not in data]
    if absent:
        raise PostError(f"{path} has no vector {', '.join(absent)}")
    return data


def main():
    data = read_run()
    t = data["time"]
    vcc = float(np.mean(data["v(vcc)"]))
    vdd = float(np.mean(data["v(vdd)"]))
    half = vdd / 2

    # words, read by the logic on the rising word clock
    wclk = data["v(wclk)"]
    strobes = crossings(t, wclk, half, "rise")
    strobes = strobes[strobes > SETTLE]
    if strobes.size < 2:
        raise PostError("fewer than two words after start-up")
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
    if not setup or not hold:
        raise PostError("no data edge on both sides of a shift-register clock edge")
    print(f"setup_ps = {min(setup) * 1e12:.1f}")
    print(f"hold_ps = {min(hold) * 1e12:.1f}")

    # converted 2 GHz clock
    ck2g = data["v(ck2g)"]
    rise = crossings(t, ck2g, half, "rise")
    fall = crossings(t, ck2g, half, "fall")
    rise = rise[rise > SETTLE]
    high = [fall[fall > r][0] - r for r in rise[:-1] if np.any(fall > r)]
    period = np.diff(rise)
    if not high or period.size == 0:
        raise PostError("ck2g does not toggle after start-up")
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
    try:
        main()
    except (PostError, OSError, ValueError) as error:
        print(f"deser post: {error}", file=sys.stderr)
        sys.exit(1)
