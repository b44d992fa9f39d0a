import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import demux_start  # noqa: E402
from measure import Alignment, align_prbs, slot_rotation  # noqa: E402
from prbs import PRBS7_PERIOD, UNIT_INTERVAL, prbs7  # noqa: E402

PATTERN = prbs7(PRBS7_PERIOD)


def demuxed(order, words=18, latency=5):
    """Streams of a 1:8 demux whose output k carries serial slot order[k]."""
    return [[PATTERN[(8 * word + latency + slot) % PRBS7_PERIOD] for word in range(words)]
            for slot in order]


def test_slots_in_order_or_rotated():
    assert slot_rotation(list(range(8))) == 0
    assert slot_rotation([(k + 3) % 8 for k in range(8)]) == 3
    assert slot_rotation([(k + 7) % 8 for k in range(8)]) == 7


@pytest.mark.parametrize("order", [[0, 6, 4, 3, 2, 5, 1, 7], [7, 6, 5, 4, 3, 2, 1, 0],
                                   [1, 0, 2, 3, 4, 5, 6, 7], [0, 1, 2, 3, 4, 5, 7, 6]])
def test_scrambled_outputs_pass_the_compare_but_not_the_order(order):
    result = align_prbs(demuxed(order), PATTERN)
    assert result.errors == 0
    assert result.alignment["slots"] == order
    assert slot_rotation(result.alignment["slots"]) is None


def test_rotated_outputs_are_in_order():
    order = [(k + 2) % 8 for k in range(8)]
    result = align_prbs(demuxed(order), PATTERN)
    assert result.errors == 0 and slot_rotation(result.alignment["slots"]) == 2


def test_forced_latches_agree_with_their_clock():
    for states in [(1, 1, 1), (-1, 1, -1), (1, -1, -1), (-1, -1, 1)]:
        signs = demux_start.forced_outputs(states)
        clock = 0
        for divider, state in zip(demux_start.DIVIDERS, states):
            master, slave = signs[divider]
            assert slave == -state
            # an open master holds the inverse of its slave, a shut one the same value
            assert master == (-slave if clock > 0 else slave)
            clock = slave


def test_forced_levels_take_the_latched_levels():
    levels = {"xdiv8": (2.5, 2.2), "xdiv4": (2.49, 2.21), "xdiv2": (2.48, 2.22)}
    values = demux_start.forced_levels(levels, (1, -1, 1))
    assert len(values) == 12
    assert [values[node] for node in ("xback.xdmx.m8p", "xback.xdmx.m8n", "xback.xdmx.s8p",
                                      "xback.xdmx.s8n")] == [2.2, 2.5, 2.2, 2.5]
    # xdiv8's slave starts low, so xdiv4's clock does and its master holds its slave's value
    assert [values[node] for node in ("xback.xdmx.m4p", "xback.xdmx.m4n", "xback.xdmx.s4p",
                                      "xback.xdmx.s4n")] == [2.49, 2.21, 2.49, 2.21]
    # xdiv2's clock starts high, so its master is open; its slave outputs are ck2_n and ck2_p
    assert [values[node] for node in ("xback.xdmx.m2p", "xback.xdmx.m2n", "xback.ck2_n",
                                      "xback.ck2_p")] == [2.48, 2.22, 2.22, 2.48]


def test_placement_counts_from_the_start():
    # Bit p of the pattern starts 20 ps after the p-th rising clock crossing
    t = np.arange(0, 11e-9, 1e-12)
    index = np.floor((t - 20e-12) / UNIT_INTERVAL).astype(int)
    din = np.where(np.array(PATTERN)[index % PRBS7_PERIOD] == 1, 0.3, -0.3)
    data = {"time": t, "din": din}
    # d0 carries bit 131 (pattern index 4) at a strobe 1.4 UI after that bit's centre
    centre = 20e-12 + 131.5 * UNIT_INTERVAL
    strobes = np.array([centre + 1.4 * UNIT_INTERVAL])
    result = Alignment(0, 144, {"latency": 1, "slots": [3, 4, 5, 6, 7, 0, 1, 2]})
    boundary, delay = demux_start.placement(data, strobes, result)
    assert boundary == 131 % 8
    assert delay == pytest.approx(1.4, abs=0.02)


def test_a_zero_crossing_at_the_release_is_no_clock_edge():
    # A clock held balanced at the start crosses zero at t = 0; the first edge is the later fall
    t = np.arange(0, 200e-12, 0.1e-12)
    clock = np.where(t < 1e-12, -t * 1e10, 0.4 * np.sin(2 * np.pi * 8e9 * t))
    master = np.where(t < 40e-12, -0.3, 0.3)
    data = {"time": t}
    for divider in demux_start.DIVIDERS:
        data[f"{divider}_clock"] = clock
        data[f"{divider}_master"] = master
    seen = demux_start.seen_states(data)
    assert all(value == pytest.approx(0.3) for value in seen.values())
