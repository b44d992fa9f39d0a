import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import demux  # noqa: E402
import divider  # noqa: E402

STEP = 0.1e-12


def clock(period, ramp, stop=6e-9, amplitude=0.3, glitch=0.0):
    """A differential clock with linear 0-100% ramps, and a dip of glitch volts
    in the middle of every flat top and bottom."""
    t = np.arange(0.0, stop, STEP)
    phase = (t % period) / period
    half = ramp / period
    v = np.where(phase < half, -1 + 2 * phase / half,
                 np.where(phase < 0.5, 1.0,
                          np.where(phase < 0.5 + half, 1 - 2 * (phase - 0.5) / half, -1.0)))
    v = amplitude * v
    if glitch:
        centre = np.minimum(np.abs(phase - (0.5 + half) / 2), np.abs(phase - (1 + 0.5 + half) / 2))
        dip = np.clip(1 - centre * period / 3e-12, 0, None) * glitch
        v = v - np.sign(v) * dip
    return t, v


def test_edge_of_a_known_ramp():
    t, v = clock(125e-12, 20e-12)
    assert demux.edge_time(t, v, 1e-9) == pytest.approx(12e-12, rel=0.02)
    t, v = clock(125e-12, 40e-12)
    assert demux.edge_time(t, v, 1e-9) == pytest.approx(24e-12, rel=0.02)


def test_a_glitch_on_the_flat_top_is_no_edge():
    # The dip reaches 0.15 of 0.3 V, under the 80% level at 0.18 V, as the
    # 8 GHz clock's did at ff_cold
    t, v = clock(125e-12, 20e-12, glitch=0.15)
    assert v.max() == pytest.approx(0.3, abs=1e-3)
    assert demux.edge_time(t, v, 1e-9) == pytest.approx(12e-12, rel=0.05)


def test_a_clock_that_never_switches_fails():
    t = np.arange(0.0, 6e-9, STEP)
    with pytest.raises(ValueError):
        demux.edge_time(t, 0.3 + 0 * t, 1e-9)


def run_data(drains=None, forward=None):
    t, v = clock(125e-12, 20e-12)
    data = {"time": t, "icc": 0 * t - 0.05, "sink_vdsat": 0 * t + 0.25}
    for _, vector in divider.CLOCKS:
        data[vector] = v
    for name in demux.SINK_DRAINS:
        data[name] = 0 * t + 0.6
    for name in demux.FOLLOWER_SINKS:
        data[name] = 0 * t - 0.2
    for name, value in (drains or {}).items():
        data[name] = 0 * t + value
    for name, value in (forward or {}).items():
        data[name] = 0 * t + value
    return data


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("low", ["nt_div8m", "nt_l3"])
def test_headroom_takes_the_lowest_drain_and_the_most_forward_sink(capsys, low):
    other = "nt_l3" if low == "nt_div8m" else "nt_div8m"
    data = run_data({low: 0.35, other: 0.45}, {"vbc_ef8": -0.05, "vbc_ef2": -0.15})
    demux.headroom(data, 1e-9)
    figures = printed(capsys)
    assert float(figures["sink_drain_min_v"]) == pytest.approx(0.35)
    assert float(figures["sink_margin_mv"]) == pytest.approx(100)
    assert float(figures["tail_vbc_max_v"]) == pytest.approx(-0.05)


def test_follower_sinks_are_judged_balanced_and_running_not_while_starting(capsys):
    data = run_data()
    t = data["time"]
    data["vbc_ef4"] = np.where((t > 0.2e-9) & (t < 0.3e-9), 0.1, -0.2)
    demux.headroom(data, 1e-9)
    assert float(printed(capsys)["tail_vbc_max_v"]) == pytest.approx(-0.2)
    data["vbc_ef4"][0] = 0.02
    demux.headroom(data, 1e-9)
    assert float(printed(capsys)["tail_vbc_max_v"]) == pytest.approx(0.02)


@pytest.mark.parametrize("slow", ["ck2i", "ck2"])
def test_the_2g_edge_is_the_slower_of_the_pins_and_the_converter(capsys, slow):
    data = run_data()
    data[slow] = clock(500e-12, 40e-12)[1]
    divider.figures(data)
    figures = printed(capsys)
    assert float(figures["edge_2g_ps"]) == pytest.approx(24, rel=0.03)
    assert float(figures["edge_8g_ps"]) == pytest.approx(12, rel=0.03)


def test_a_run_without_a_vector_fails():
    data = run_data()
    del data["nt_l1"]
    with pytest.raises(ValueError, match="nt_l1"):
        divider.figures(data)
