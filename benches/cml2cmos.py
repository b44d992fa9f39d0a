#!/usr/bin/env python3
"""Converter bench: runs each analysis of benches/cml2cmos.spice from a start of its own."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

DECK = ROOT / "benches" / "cml2cmos.spice"
WHAT = "converter bench"
ANALYSES = ("tran", "tran", "dc")
FIGURES = (["vdd_lv_v", "cm_p", "cm_n", "cm_in_v", "rise_a", "rise_b", "fall_a", "fall_b", "duty_pct",
            "lv_pair_max_v"],
           ["lv_pair_max_v_vdd_off"],
           ["lv_pair_max_v_vdd_ramp"])
ANALYSIS = re.compile(r"\s*(tran|dc)\s", re.IGNORECASE)


def paragraphs(lines):
    """Lines split at blank lines, the blank lines dropped."""
    groups = [[]]
    for line in lines:
        if line.strip():
            groups[-1].append(line)
        elif groups[-1]:
            groups.append([])
    return [group for group in groups if group]


def analysis_sections(control):
    """A control block's lines ahead of its analyses, each analysis with the lines that measure it,
    and the lines that follow them all.

    A section starts at a paragraph that runs an analysis and takes the
    paragraphs after it up to the next analysis. The tail starts at the
    first paragraph after the analyses that changes plot.
    """
    head, sections, tail = [], [], []
    for group in paragraphs(control):
        if tail or (sections and any(line.strip().lower().startswith("setplot") for line in group)):
            tail += group
        elif any(ANALYSIS.match(line) for line in group):
            sections.append(list(group))
        elif sections:
            sections[-1] += [""] + group
        else:
            head += group + [""]
    if not sections or not tail:
        raise spice_run.BenchError("a control block with no analysis or no lines after them")
    return head, sections, tail


def section_kind(section):
    """tran or dc, the analysis that a section runs."""
    return next(ANALYSIS.match(line).group(1).lower() for line in section if ANALYSIS.match(line))


def controls(control):
    """One control block for each analysis of the deck, .control to .endc: its head, the analysis
    and its tail."""
    if ".endc" not in control:
        raise spice_run.BenchError(f"{DECK.name} has no .endc line")
    head, sections, tail = analysis_sections(control[:control.index(".endc") + 1])
    kinds = tuple(section_kind(section) for section in sections)
    if kinds != ANALYSES:
        raise spice_run.BenchError(f"{DECK.name} runs {' '.join(kinds)}, not {' '.join(ANALYSES)}")
    return [head + section + [""] + tail for section in sections]


def ahead_of_sweep(control, line):
    """Control lines with line put ahead of their one DC sweep."""
    sweeps = [index for index, text in enumerate(control) if re.match(r"\s*dc\s", text, re.IGNORECASE)]
    if len(sweeps) != 1:
        raise spice_run.BenchError(f"a control block with {len(sweeps)} DC sweeps, not one")
    return control[:sweeps[0]] + [line] + control[sweeps[0]:]


def without_ranges(body):
    """A log with the window that meas prints after an average or an extreme cut off, so that
    its value reads as a figure."""
    return re.sub(r"(?m)^(\s*\w+\s*=\s*\S+)\s+from=.*$", r"\1", body)


def seeded_run(setting, folder, control, what, following):
    """One analysis of the deck from seeded's nodeset, run in folder: the finished Run.

    following names the sources that the seed's ramp brings up with vcc, each
    to its value in this analysis (spice_run.supply_following).
    """
    circuit, _ = spice_run.split_deck(DECK)
    text = "\n".join(spice_run.prelude(setting, what[0].upper() + what[1:]) + circuit + control
                     + [".end"]) + "\n"
    text, _ = spice_run.seeded(setting, folder, "run", text, f"the {what}", following=following)
    return spice_run.run(folder, "run", text, f"the {what}")


def main():
    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    vdd, vdd_lv = float(setting["SIGNOFF_VDD"]), float(setting["SIGNOFF_VDD_LV"])
    up, down, ramp = controls(spice_run.split_deck(DECK)[1])

    # Each analysis is a run of its own, because a DC sweep after a transient
    # integrates the charges with the transient's last coefficients. The seed
    # of the rail-down and ramp runs holds vdd at 0 V, as their analyses start.
    #
    # The ramp's first point solved by Newton from the seed's nodeset at every
    # corner, and at ss_cold its second to fourth points, predicted from the
    # zeroed state, stepped gmin under Sparse. KLU at pivrel 0.1 takes them by Newton.
    ramp = ahead_of_sweep(ramp, spice_run.FACTOR_SOLVER)

    vdd_off = {"Vccc": vdd, "Vdd": 0.0}
    runs = [seeded_run(setting, folder / "up", up, f"{WHAT} with the rail up", {"Vccc": vdd, "Vdd": vdd_lv}),
            seeded_run(setting, folder / "down", down, f"{WHAT} with the rail down", vdd_off),
            seeded_run(setting, folder / "ramp", ramp, f"{WHAT} with the rail ramping", vdd_off)]
    for done, names in zip(runs, FIGURES):
        spice_run.print_figures(without_ranges(done.body), names, done.log)
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(spice_run.run_bench(main, WHAT))
