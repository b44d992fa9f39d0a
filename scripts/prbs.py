"""PRBS7 pattern and the differential PWL source that carries it into a bench."""

import argparse
import sys

PRBS7_PERIOD = 127
UNIT_INTERVAL = 62.5e-12
EDGE_20_80 = 20e-12

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit seed state.

    Every new bit is s[n] = s[n-6] xor s[n-7], where the seed holds the seven
    bits before the first one (bit 6 the oldest).
    """
    state = int(seed)
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl_points(bits, vppd, start, ui=UNIT_INTERVAL, edge=EDGE_20_80, vcm=0.0):
    """Corner points of the open-circuit voltage of the p side.

    vppd is the differential swing into a matched 100 ohm load, so each side's
    open-circuit voltage moves by vppd around vcm (the n side is the mirror).
    The source sits at vcm up to start, then bit k ramps linearly from
    start + k*ui over edge/0.6 (20% to 80% in edge).
    """
    ramp = edge / 0.6
    if not 0 < ramp < ui:
        raise ValueError(f"edge {edge} does not fit in a unit interval of {ui}")
    if start < 0:
        raise ValueError(f"start must not be negative, got {start}")
    half = vppd / 2.0
    points = [(0.0, vcm)]
    level = vcm
    for index, bit in enumerate(bits):
        target = vcm + (half if bit else -half)
        if target == level:
            continue
        begin = start + index * ui
        if begin > points[-1][0]:
            points.append((begin, level))
        points.append((begin + ramp, target))
        level = target
    return points


def mirror(points, vcm=0.0):
    return [(time, 2.0 * vcm - value) for time, value in points]


def format_pwl(points, per_line=4):
    pairs = [f"{time:.9g} {value:.9g}" for time, value in points]
    lines = []
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[first:first + per_line]))
    return lines


def pattern_comment(bits, per_line=64):
    text = "".join(str(bit) for bit in bits)
    return [f"* bits {first}: {text[first:first + per_line]}"
            for first in range(0, len(text), per_line)]


def source_text(bits, vppd, start, seed, ui=UNIT_INTERVAL, edge=EDGE_20_80, vcm=0.0,
                name="prbs_source"):
    positive = pwl_points(bits, vppd, start, ui, edge, vcm)
    negative = mirror(positive, vcm)
    stop = start + len(bits) * ui
    lines = [
        "* PRBS7 differential source, written by scripts/prbs.py",
        f"* seed {seed:#04x}, {len(bits)} bits from {start:.6g} s to {stop:.6g} s,"
        f" ui {ui:.6g} s, 20-80 edge {edge:.6g} s",
        f"* {vppd * 1e3:.6g} mVppd into 100 ohm, so {2 * vppd * 1e3:.6g} mVppd open circuit",
        *pattern_comment(bits),
        f".subckt {name} outp outn",
        "vp outp 0 pwl(",
        *format_pwl(positive),
        "+ )",
        "vn outn 0 pwl(",
        *format_pwl(negative),
        "+ )",
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def parse_value(text):
    """A number with an optional SPICE scale suffix (2n, 62.5p, 40m)."""
    text = text.strip().lower()
    if text and text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, required=True, help="number of bits")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F,
                        help="7-bit start state, 1..127 (default 0x7f)")
    parser.add_argument("--start", type=parse_value, required=True,
                        help="time of the first bit, zero differential before it (e.g. 2n)")
    parser.add_argument("--vppd", type=parse_value, required=True,
                        help="differential swing into 100 ohm in volts (e.g. 40m)")
    parser.add_argument("--ui", type=parse_value, default=UNIT_INTERVAL)
    parser.add_argument("--edge", type=parse_value, default=EDGE_20_80,
                        help="20%%-80%% edge time")
    parser.add_argument("--vcm", type=parse_value, default=0.0,
                        help="open-circuit common mode of both sides")
    parser.add_argument("--name", default="prbs_source", help="subcircuit name")
    parser.add_argument("--out", required=True, help="file to write ('-' for stdout)")
    args = parser.parse_args(argv)

    bits = prbs7(args.bits, args.seed)
    text = source_text(bits, args.vppd, args.start, args.seed, args.ui, args.edge,
                       args.vcm, args.name)
    if args.out == "-":
        sys.stdout.write(text)
    else:
        with open(args.out, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
