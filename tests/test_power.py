import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_figures_of_a_log():
    figures = power.read_figures((CASES / "power.log").read_text(), "case")
    assert figures["clk_buf_mw"] == 30 and figures["total_mw"] == 246.5
    assert set(figures) == set(power.FIGURES)


def test_missing_or_garbled_figure_fails():
    text = (CASES / "power.log").read_text()
    with pytest.raises(power.spice_run.BenchError, match="printed no la2_mw"):
        power.read_figures(text.replace("la2_mw = 12\n", ""), "case")
    with pytest.raises(power.spice_run.BenchError, match="la2_mw printed as 'nan"):
        power.read_figures(text.replace("la2_mw = 12", "la2_mw = nan(0x1)"), "case")
    with pytest.raises(power.spice_run.BenchError, match="not a finite number: la2_mw"):
        power.read_figures(text.replace("la2_mw = 12", "la2_mw = nan"), "case")


def test_a_missing_branch_fails_the_balance():
    figures = power.read_figures((CASES / "power.log").read_text(), "case")
    power.check_balance(figures)
    with pytest.raises(power.spice_run.BenchError, match="a branch is missing"):
        power.check_balance(dict(figures, supply_mw=276.5))


def test_a_still_divider_fails():
    text = (CASES / "power.log").read_text()
    power.check_toggle(text, "case")
    with pytest.raises(power.spice_run.BenchError, match="did not run"):
        power.check_toggle(text.replace("ck2g_swing = 0.998", "ck2g_swing = 0.02"), "case")
    with pytest.raises(power.spice_run.BenchError, match="printed no ck2g_swing"):
        power.check_toggle(text.replace("ck2g_swing = 0.998\n", ""), "case")



def balanced_start():
    """Every divider output of the lane at one level, as the held start leaves them."""
    return {power.LANE + node: 2.35 for _, master, slave in power.demux_start.DIVIDERS.values()
            for node in master + slave} | {"xlane.xback.xdmx.l1ap": 2.5}


def test_dividers_leave_their_balanced_point():
    start = power.split_dividers(balanced_start())
    assert start["xlane.xback.xdmx.l1ap"] == 2.5
    for divider, signs in power.demux_start.forced_outputs(power.STATES).items():
        _, master, slave = power.demux_start.DIVIDERS[divider]
        for sign, (positive, negative) in zip(signs, (master, slave)):
            high, low = start[power.LANE + positive], start[power.LANE + negative]
            assert high - low == pytest.approx(sign * power.SPLIT)
            assert (high + low) / 2 == pytest.approx(2.35)


def test_a_latched_divider_is_not_split():
    seed = balanced_start() | {"xlane.xback.xdmx.s4p": 2.5}
    with pytest.raises(power.spice_run.BenchError, match="xdiv4's slave is not balanced"):
        power.split_dividers(seed)

def test_control_runs_the_lanes_transient():
    lines = power.control()
    assert lines[0] == ".control" and lines[-1] == ".end"
    assert power.TRANSIENT not in lines
    transient = power.lane.transient_lines(power.STOP)
    at = lines.index(transient[-1])
    assert lines[at - len(transient) + 1:at + 1] == transient
    # every figure is measured after the transient, and within it
    measures = [index for index, line in enumerate(lines) if line.startswith("meas ")]
    assert measures and min(measures) > at
    ends = {float(end) for end in re.findall(r"to=(\S+)n\b", "\n".join(lines))}
    assert ends == {power.STOP * 1e9}


def subcircuits():
    """Instances (name to subcircuit) and voltage sources of each level's subcircuits."""
    table, scope = {}, None
    for level in power.lane.LEVELS:
        for line in (ROOT / level).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                scope = table.setdefault(words[1], {"instances": {}, "sources": set()})
            elif key.startswith(".ends"):
                scope = None
            elif scope is not None and key.startswith("x"):
                scope["instances"][key] = words[-1]
            elif scope is not None and key.startswith("+") and scope["instances"]:
                last = list(scope["instances"])[-1]
                scope["instances"][last] = words[-1]
            elif scope is not None and key.startswith("v"):
                scope["sources"].add(key)
    return table


def test_every_branch_is_a_source_of_the_lane():
    table = subcircuits()
    top = power.lane.LANE_INSTANCE.split()
    saved = re.findall(r"i\((v\.[^)]+)\)", power.DECK.read_text())
    assert len(set(saved)) == 13 and len(saved) == 2 * 13
    for branch in saved:
        path = branch.split(".")[1:]
        assert path[0] == top[0]
        cell = top[-1]
        for instance in path[1:-1]:
            cell = table[cell]["instances"][instance]
        assert path[-1] in table[cell]["sources"], branch


def test_refuses_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(power.spice_run.BenchError, match="SIGNOFF_DIR"):
        power.main()
