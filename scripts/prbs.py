"""PRBS7 and PRBS31 patterns and the differential PWL source that carries them into a bench."""

import argparse
import sys

PRBS7_PERIOD = 127
UNIT_INTERVAL = 62.5e-12
EDGE_20_80 = 20e-12

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def shift_register(count, seed, length, tap, name):
    """count bits of s[n] = s[n-tap] xor s[n-length] from a seed of the length bits before them."""
    state = int(seed)
    mask = (1 << length) - 1
    if not 0 < state <= mask:
        raise ValueError(f"{name} seed must be 1..{mask}, got {seed}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    bits = []
    for _ in range(count):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit seed state.

    Every new bit is s[n] = s[n-6] xor s[n-7], where the seed holds the seven
    bits before the first one (bit 6 the oldest).
    """
    return shift_register(count, seed, 7, 6, "PRBS7")


PRBS31_MASK = (1 << 31) - 1


def prbs31(count, seed=PRBS31_MASK):
    """Return count bits of PRBS31 (x^31 + x^28 + 1) from a 31-bit seed state.

    Every new bit is s[n] = s[n-28] xor s[n-31], where the seed holds the 31
    bits before the first one (bit 30 the oldest).
    """
    return shift_register(count, seed, 31, 28, "PRBS31")


def prbs31_back(state, steps):
    """The PRBS31 state steps bits earlier: s[n-31] = s[n] xor s[n-28]."""
    state = int(state)
    if not 0 < state <= PRBS31_MASK:
        raise ValueError(f"PRBS31 state must be 1..2^31-1, got {state}")
    for _ in range(steps):
        oldest = (state ^ (state >> 28)) & 1
        state = (state >> 1) | (oldest << 30)
    return state


def prbs31_run_segment(ones, before, after):
    """PRBS31 around its longest run of ones (31 bits) or of zeros (30 bits).

    Returns (bits, start, seed): before bits, the run, then after bits, all
    consecutive bits of the sequence; start is the index of the run's first
    bit and seed the state that prbs31 starts from to give these bits.
    """
    if before < 1 or after < 1:
        raise ValueError("a run needs at least one bit either side to be a run")
    # The state after the run: 31 ones, or 30 zeros behind the one that precedes them
    length = 31 if ones else 30
    end = PRBS31_MASK if ones else 1 << 30
    seed = prbs31_back(end, length + before)
    bits = prbs31(before + length + after, seed)
    return bits, before, seed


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


def source_text(bits, vppd, start, seed=None, ui=UNIT_INTERVAL, edge=EDGE_20_80, vcm=0.0,
                name="prbs_source", about=None):
    positive = pwl_points(bits, vppd, start, ui, edge, vcm)
    negative = mirror(positive, vcm)
    stop = start + len(bits) * ui
    pattern = about or f"seed {seed:#x}"
    lines = [
        "* PRBS differential source, written by scripts/prbs.py",
        f"* {pattern}, {len(bits)} bits from {start:.6g} s to {stop:.6g} s,"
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
    parser.add_argument("--pattern", choices=("prbs7", "prbs31"), default="prbs7")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=None,
                        help="start state, 1..127 for PRBS7 (default 0x7f), 1..2^31-1 for PRBS31 "
                             "(default all ones)")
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

    generator, default = (prbs7, 0x7F) if args.pattern == "prbs7" else (prbs31, PRBS31_MASK)
    seed = default if args.seed is None else args.seed
    try:
        bits = generator(args.bits, seed)
        text = source_text(bits, args.vppd, args.start, seed, args.ui, args.edge,
                           args.vcm, args.name)
    except ValueError as error:
        parser.error(str(error))
    if args.out == "-":
        sys.stdout.write(text)
    else:
        with open(args.out, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
