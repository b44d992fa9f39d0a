#!/usr/bin/env python3
"""Clock buffer bench: runs benches/clk_buf.spice from a held operating point."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

DECK = ROOT / "benches" / "clk_buf.spice"
FIGURES = ["pad_vppd", "ckf_vppd", "ckf_cm_v", "ckd_vppd", "ckd_cm_v", "icc_ma", "ck_delay_ps",
           "lv_pair_max_v", "vbn_v"]


def main():
    setting = lane.corner()

    # From a cold Newton start at ff_cold the kit's self-heating HBT model ran
    # bias_gen's nodes to NaN on the extracted cells, so the run starts from an
    # operating point solved without self-heating, as the flip-flop bench does.
    body, log = lane.held_deck_run(setting, DECK, "clock buffer bench")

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
        print(f"clk_buf bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
