#!/usr/bin/env python3
"""Flow bench: the logic through the kit's OpenROAD flow, figures from the flow's own reports."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "tyrvik_logic"
CORNERS = ("slow", "fast")
# What signoff sets for every command bench, no_corners ones included
SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

CORNER_LINE = re.compile(r"^corner (\w+) (setup|hold) worst slack (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*)$")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check"}
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def read_text(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def corner_slacks(text):
    """Worst setup and hold slack at each corner from the hook's corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed line in the corner report: {line!r}")
        corner, check, value = match.groups()
        key = (corner, check)
        if key in slacks:
            raise BenchError(f"{check} slack at {corner} printed twice")
        slacks[key] = float(value)
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise BenchError(f"corner report has no worst slack for {', '.join(missing)}")
    return slacks


def derate_pct(text):
    """Smallest early and late derate on cell and net delays, in percent, from write_sdc output.

    A line without a delay kind is OpenSTA's shorthand for cell and net delays alike.
    """
    factors = {}
    for line in text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        if not words:
            raise BenchError(f"unparsed derate line: {line!r}")
        flags, value = words[:-1], words[-1]
        if any(flag not in DERATE_FLAGS for flag in flags):
            raise BenchError(f"derate line with a qualifier or objects this bench does not read: {line!r}")
        try:
            factor = float(value)
        except ValueError:
            raise BenchError(f"unparsed derate line: {line!r}") from None
        sides = [side for side in ("-early", "-late") if side in flags]
        if len(sides) != 1:
            raise BenchError(f"derate line without exactly one of -early and -late: {line!r}")
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["-cell_delay", "-net_delay"]
        for kind in kinds:
            factors[(sides[0], kind)] = factor
    needed = [(side, kind) for side in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in factors]
    if missing:
        raise BenchError(f"no derate for {', '.join(missing)} in the constraints OpenSTA wrote")
    percents = []
    for side, kind in needed:
        factor = factors[(side, kind)]
        percents.append((1 - factor) * 100 if side == "-early" else (factor - 1) * 100)
    return round(min(percents), 6)


def load_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{path} holds no metrics object")
    return metrics


def read_metrics(path, keys):
    metrics = load_metrics(path)
    values = {}
    for key in keys:
        if key not in metrics:
            raise BenchError(f"{path.name} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"{path.name}: {key} is not a number: {value!r}")
        values[key] = value
    return values


def route_violations(metrics_path, drc_path):
    """Violations left by the detailed router, agreed between its metric and its report."""
    count = read_metrics(metrics_path, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    entries = len(DRC_ENTRY.findall(read_text(drc_path)))
    if entries != count:
        raise BenchError(f"the router's metric gives {count} violations and {drc_path.name} lists {entries}")
    return int(count)


def cell_figures(metrics_path):
    """Area and count of the logic's standard cells in the finished design.

    The flow's stdcell figures leave fill out already; antenna diodes, taps and endcaps are taken off here.
    """
    keys = ["finish__design__instance__area__stdcell", "finish__design__instance__count__stdcell"]
    metrics = load_metrics(metrics_path)
    physical = [key for key in metrics if key.startswith("finish__design__instance__")
                and re.search(r"__class:(tap_cell|endcap_cell|antenna_cell)$", key)]
    values = read_metrics(metrics_path, keys + physical)
    area = values[keys[0]]
    count = values[keys[1]]
    for key in physical:
        if "__area__" in key:
            area -= values[key]
        elif "__count__" in key:
            count -= values[key]
    return area, int(count)


def check_against_finish(slacks, metrics_path):
    """The hook's worst slacks must agree with the flow's own finish metrics."""
    keys = ["finish__timing__setup__ws", "finish__timing__hold__ws"]
    values = read_metrics(metrics_path, keys)
    for check, key in zip(("setup", "hold"), keys):
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(worst - values[key]) > 1e-3:
            raise BenchError(f"worst {check} slack {worst:.4f} ns over the corners disagrees with "
                             f"{key} = {values[key]:.4f} ns")


def check_signoff():
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the flow bench runs under signoff (make flow)")


def run_flow():
    script = ROOT / "flow" / "run.sh"
    if not script.is_file():
        raise BenchError(f"missing {script}")
    try:
        result = subprocess.run([str(script)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except OSError as error:
        raise BenchError(f"cannot start {script}: {error}") from None
    if result.returncode != 0:
        lines = result.stdout.strip().splitlines()
        if len(lines) <= 1:
            raise BenchError(f"flow/run.sh exited with {result.returncode}: {''.join(lines) or 'no output'}")
        raise BenchError(f"flow/run.sh exited with {result.returncode}:\n{result.stdout[-3000:]}")


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(read_text(reports / "6_corners.rpt"))
    check_against_finish(slacks, logs / "6_report.json")
    area, cells = cell_figures(logs / "6_report.json")
    return {
        "route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
        "setup_slack_slow_ns": slacks[("slow", "setup")],
        "hold_slack_slow_ns": slacks[("slow", "hold")],
        "setup_slack_fast_ns": slacks[("fast", "setup")],
        "hold_slack_fast_ns": slacks[("fast", "hold")],
        "derate_pct": derate_pct(read_text(reports / "6_constraints.sdc")),
        "logic_area_um2": area,
        "logic_cells": cells,
    }


def main():
    check_signoff()
    run_flow()
    for name, value in figures(WORK).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
