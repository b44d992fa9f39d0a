import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import prbs  # noqa: E402


def test_period_is_127():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127]


def test_64_ones_per_period():
    for seed in (0x01, 0x40, 0x55, 0x7F):
        assert sum(prbs.prbs7(127, seed)) == 64


def test_matches_recurrence_and_seed():
    seed = 0x5A
    bits = prbs.prbs7(300, seed)
    history = [(seed >> (6 - index)) & 1 for index in range(7)]
    sequence = history + bits
    for n in range(7, len(sequence)):
        assert sequence[n] == sequence[n - 6] ^ sequence[n - 7]


def test_bad_seed_raises():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, 128)


def waveform(points, times):
    edges, values = zip(*points)
    return np.interp(times, edges, values)


def test_pwl_levels_start_and_edge():
    bits = [1, 0, 0, 1, 1, 0]
    start, ui, edge, vppd = 1e-9, 62.5e-12, 20e-12, 0.04
    positive = prbs.pwl_points(bits, vppd, start, ui, edge)
    negative = prbs.mirror(positive)

    before = np.linspace(0, start, 50)
    assert np.all(waveform(positive, before) == 0)
    assert np.all(waveform(negative, before) == 0)

    # open circuit swings twice the swing into a matched load
    centres = start + (np.arange(len(bits)) + 0.75) * ui
    differential = waveform(positive, centres) - waveform(negative, centres)
    expected = np.where(np.array(bits) == 1, vppd, -vppd)
    assert np.allclose(differential, expected)

    # falling edge of bit 1: 20% to 80% of the step in the stated time
    fine = np.linspace(start + ui, start + 2 * ui, 20001)
    step = waveform(positive, fine)
    high, low = vppd / 2, -vppd / 2
    t80 = fine[np.argmax(step <= high - 0.2 * (high - low))]
    t20 = fine[np.argmax(step <= high - 0.8 * (high - low))]
    assert t20 - t80 == pytest.approx(edge, abs=0.01e-12)


def test_source_text_is_a_subcircuit(tmp_path):
    out = tmp_path / "source.inc"
    assert prbs.main(["--bits", "40", "--seed", "0x21", "--start", "2n",
                      "--vppd", "40m", "--out", str(out)]) == 0
    text = out.read_text()
    assert ".subckt prbs_source outp outn" in text
    assert text.count("pwl(") == 2
    assert ".ends prbs_source" in text
    pattern = "".join(line.split(": ")[1] for line in text.splitlines()
                      if line.startswith("* bits "))
    assert pattern == "".join(map(str, prbs.prbs7(40, 0x21)))


def test_parse_value():
    assert prbs.parse_value("62.5p") == pytest.approx(62.5e-12)
    assert prbs.parse_value("40m") == pytest.approx(0.04)
    assert prbs.parse_value("2e-9") == pytest.approx(2e-9)


# PRBS31

def test_prbs31_recurrence():
    bits = prbs.prbs31(3000, 0x1234567)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, len(bits)))


def test_prbs31_seed_holds_the_previous_bits():
    seed = 0x5A5A5A5
    history = [(seed >> (30 - index)) & 1 for index in range(31)]
    bits = history + prbs.prbs31(100, seed)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, len(bits)))


def test_prbs31_back_undoes_forward():
    state = 0x2468ACE
    forward = state
    for bit in prbs.prbs31(500, state):
        forward = ((forward << 1) | bit) & prbs.PRBS31_MASK
    assert prbs.prbs31_back(forward, 500) == state


@pytest.mark.parametrize("ones, length", [(True, 31), (False, 30)])
def test_longest_runs(ones, length):
    bits, start, seed = prbs.prbs31_run_segment(ones, 8, 12)
    assert len(bits) == 8 + length + 12
    assert bits == prbs.prbs31(len(bits), seed)
    run = bits[start:start + length]
    assert run == [1 if ones else 0] * length
    # the run is bounded by the other level on both sides
    assert bits[start - 1] == bits[start + length] == (0 if ones else 1)


def test_runs_need_bits_around():
    with pytest.raises(ValueError):
        prbs.prbs31_run_segment(True, 0, 4)


def test_prbs31_bad_seed():
    with pytest.raises(ValueError):
        prbs.prbs31(4, 0)
    with pytest.raises(ValueError):
        prbs.prbs31(4, 1 << 31)
