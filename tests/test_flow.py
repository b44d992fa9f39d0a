import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# corner report

def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(text("flow_corners.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(0.4123)
    assert slacks[("slow", "hold")] == pytest.approx(0.1876)
    assert slacks[("fast", "setup")] == pytest.approx(2.0510)
    assert slacks[("fast", "hold")] == pytest.approx(-0.0420)


def test_corner_slacks_garbled_fails():
    with pytest.raises(flow.BenchError, match="unparsed"):
        flow.corner_slacks(text("flow_corners_garbled.rpt"))


def test_corner_slacks_missing_corner_fails():
    with pytest.raises(flow.BenchError, match="fast"):
        flow.corner_slacks(text("flow_corners_no_fast.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.read_text(tmp_path / "6_corners.rpt")


# derate as OpenSTA wrote it

def test_derate_shorthand():
    assert flow.derate_pct(text("flow_constraints.sdc")) == pytest.approx(5.0)


def test_derate_smallest_of_split_kinds():
    assert flow.derate_pct(text("flow_constraints_split.sdc")) == pytest.approx(3.0)


def test_derate_without_late_fails():
    with pytest.raises(flow.BenchError, match="-late"):
        flow.derate_pct(text("flow_constraints_no_late.sdc"))


def test_derate_on_objects_fails():
    with pytest.raises(flow.BenchError, match="qualifier or objects"):
        flow.derate_pct(text("flow_constraints_instance.sdc"))


# routing and cells

def test_route_violations_agree():
    assert flow.route_violations(CASES / "flow_route.json", CASES / "flow_route_drc.rpt") == 2


def test_route_violations_disagree_fails():
    with pytest.raises(flow.BenchError, match="lists 2"):
        flow.route_violations(CASES / "flow_route_disagree.json", CASES / "flow_route_drc.rpt")


def test_cells_without_antenna_diodes():
    area, cells = flow.cell_figures(CASES / "flow_finish.json")
    assert area == pytest.approx(146304.1136)
    assert cells == 9631


def test_garbled_metrics_fail():
    with pytest.raises(flow.BenchError, match="not valid JSON"):
        flow.check_against_finish({}, CASES / "flow_finish_garbled.json")


def test_slacks_checked_against_finish():
    slacks = flow.corner_slacks(text("flow_corners.rpt"))
    flow.check_against_finish(slacks, CASES / "flow_finish.json")
    swapped = dict(slacks)
    swapped[("fast", "hold")], swapped[("slow", "hold")] = 0.1876, 0.3
    with pytest.raises(flow.BenchError, match="hold"):
        flow.check_against_finish(swapped, CASES / "flow_finish.json")


# run outside signoff

def test_no_flow_without_signoff(monkeypatch):
    for name in flow.SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)

    def started(*arguments, **options):
        raise AssertionError("flow/run.sh was started outside signoff")

    monkeypatch.setattr(flow.subprocess, "run", started)
    with pytest.raises(flow.BenchError, match="SIGNOFF_DIR, SIGNOFF_CORNER"):
        flow.main()


def test_short_refusal_of_the_flow_script_stays_one_line(monkeypatch):
    refusal = "flow/run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts\n"
    monkeypatch.setattr(flow.subprocess, "run",
                        lambda *arguments, **options: subprocess.CompletedProcess([], 1, refusal))
    with pytest.raises(flow.BenchError) as caught:
        flow.run_flow()
    assert str(caught.value) == "flow/run.sh exited with 1: " + refusal.strip()
