#!/usr/bin/env python3
"""Print CI's wall time and CPU total from bash's `times` line for its children."""

import argparse
import re
import sys

CPU_AIM_MINUTES = 200


def seconds(text):
    match = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", text)
    if not match:
        raise ValueError(f"not a time of bash's times: {text!r}")
    return 60 * int(match.group(1)) + float(match.group(2))


def cpu_minutes(line):
    """User plus system minutes from the children's line of `times`, such as '12m3.5s 1m0.2s'."""
    fields = line.split()
    if len(fields) != 2:
        raise ValueError(f"expected user and system time, got {line!r}")
    return sum(seconds(field) for field in fields) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cpu", required=True, help="the children's line of bash's times")
    parser.add_argument("--wall", required=True, type=int, help="wall seconds")
    parser.add_argument("--cores", required=True, type=int)
    args = parser.parse_args(argv)
    try:
        cpu = cpu_minutes(args.cpu)
    except ValueError as error:
        print(f"ci: CPU total unknown: {error}", file=sys.stderr)
        return 1
    print(f"ci: wall time {args.wall / 60:.1f} minutes on {args.cores} cores, "
          f"CPU total {cpu:.1f} minutes (aim at most {CPU_AIM_MINUTES})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
