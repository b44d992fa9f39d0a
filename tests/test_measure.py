import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import measure  # noqa: E402
from scripts.prbs import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 62.5e-12
PATTERN = prbs7(127)


# read_wrdata

def test_read_wrdata_transient():
    data = measure.read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert len(data["time"]) == 13
    assert data["time"][0] == pytest.approx(99.36e-12)
    assert data["v(out)"][5] == pytest.approx(4.87489494e-02)
    assert data["i(vin)"][5] == pytest.approx(-9.51251051e-04)


def test_read_wrdata_complex():
    data = measure.read_wrdata(CASES / "wrdata_ac.txt")
    assert list(data) == ["frequency", "v(out)"]
    # 1 kohm and 100 fF at 1 GHz
    expected = 1 / (1 + 2j * np.pi * 1e9 * 1e3 * 100e-15)
    assert data["v(out)"][1] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, error", [
    ("missing.txt", FileNotFoundError),
    ("wrdata_no_header.txt", measure.WrdataError),
    ("wrdata_garbled.txt", measure.WrdataError),
    ("wrdata_short_line.txt", measure.WrdataError),
])
def test_read_wrdata_bad_input_raises(name, error):
    with pytest.raises(error):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_empty_raises(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.WrdataError):
        measure.read_wrdata(empty)


# crossings and sample_at

def test_crossings_of_a_sine():
    frequency = 1e9
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * np.pi * frequency * t)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    period = 1 / frequency
    assert np.allclose(rises, (1 / 12 + np.arange(3)) * period, atol=1e-14)
    assert np.allclose(falls, (5 / 12 + np.arange(3)) * period, atol=1e-14)
    both = measure.crossings(t, v, 0.5, "both")
    assert np.allclose(both, np.sort(np.concatenate((rises, falls))))


def test_crossings_bad_edge_raises():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_sample_at():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 1.0, -1.0])
    assert measure.sample_at(t, v, [0.25, 0.75, 2.5, 2.75], 0.0).tolist() == [0, 1, 0, 0]
    assert measure.sample_at(t, -v, [0.25, 0.75], 0.0).tolist() == [1, 0]
    with pytest.raises(ValueError):
        measure.sample_at(t, v, [3.5], 0.0)


# align_prbs

def demux(serial, ways, latency, slots, words):
    return [[serial[(ways * word + latency + slot) % len(serial)] for word in range(words)]
            for slot in slots]


def test_align_eight_streams():
    slots = [3, 0, 7, 1, 6, 2, 5, 4]
    streams = demux(PATTERN, 8, 37, slots, 20)
    errors, bits, alignment = measure.align_prbs(streams, PATTERN)
    assert (errors, bits) == (0, 160)
    assert alignment["latency"] == 37
    assert alignment["slots"] == slots


def test_align_counts_a_dead_stream():
    streams = demux(PATTERN, 8, 5, range(8), 32)
    streams[2] = [0] * 32
    errors, bits, alignment = measure.align_prbs(streams, PATTERN)
    assert bits == 256
    assert errors >= 8
    assert alignment["stream_errors"][2] == errors


def test_align_counts_a_duplicated_slot():
    streams = demux(PATTERN, 8, 5, range(8), 32)
    streams[6] = list(streams[1])
    errors, _, _ = measure.align_prbs(streams, PATTERN)
    assert errors >= 8


def test_align_counts_an_inverted_stream():
    streams = demux(PATTERN, 8, 5, range(8), 32)
    streams[0] = [1 - bit for bit in streams[0]]
    errors, _, _ = measure.align_prbs(streams, PATTERN)
    assert errors >= 8


@pytest.mark.parametrize("flips", [(3,), (150,), (3, 150), (150, 151, 152)])
def test_align_single_stream_counts_each_flip(flips):
    serial = [PATTERN[(index + 90) % 127] for index in range(200)]
    for index in flips:
        serial[index] ^= 1
    errors, bits, alignment = measure.align_prbs([serial], PATTERN, period_bits=1)
    assert (errors, bits) == (len(flips), 200)
    assert alignment["latency"] == 90


def test_align_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.align_prbs([], PATTERN)
    with pytest.raises(ValueError):
        measure.align_prbs([[0, 1, 2]], PATTERN, period_bits=1)
    with pytest.raises(ValueError):
        measure.align_prbs([[0, 1]] * 3, PATTERN, period_bits=2)


# eye_height

def diamond(levels, offset, ui=UI):
    """Straight lines between bit centres at offset + n*ui."""
    t = offset + ui * np.arange(len(levels))
    return t, np.asarray(levels, dtype=float)


def test_eye_of_a_diamond():
    amplitude = 0.02
    levels = [amplitude if bit else -amplitude for bit in PATTERN[:60]]
    offset = 20 / 64 * UI
    t, v = diamond(levels, offset)
    height, phase = measure.eye_height(t, v, UI, window=0.0)
    assert height == pytest.approx(2 * amplitude)
    assert phase == pytest.approx(offset)
    # lines fall by 2A per ui, so a window of ui/10 loses a tenth of the height
    height, _ = measure.eye_height(t, v, UI, phase=offset, window=UI / 10)
    assert height == pytest.approx(1.8 * amplitude)
    # sampled at the crossings the eye is shut
    height, _ = measure.eye_height(t, v, UI, phase=offset + UI / 2, window=UI / 10)
    assert height < 0


@pytest.mark.parametrize("order", [(0.012, 0.015), (0.015, 0.012)])
def test_eye_takes_lowest_one_and_highest_zero(order):
    levels = [0.02 if bit else -0.02 for bit in PATTERN[:60]]
    ones = [index for index, bit in enumerate(PATTERN[:60]) if bit]
    zeros = [index for index, bit in enumerate(PATTERN[:60]) if not bit]
    levels[ones[3]], levels[ones[-3]] = order
    levels[zeros[2]], levels[zeros[-2]] = -order[1], -order[0]
    t, v = diamond(levels, 0.0)
    height, phase = measure.eye_height(t, v, UI, phase=0.0, window=0.0)
    assert height == pytest.approx(0.012 - (-0.012))


def test_eye_of_a_stuck_waveform_raises():
    t = np.linspace(0, 10 * UI, 100)
    with pytest.raises(ValueError):
        measure.eye_height(t, np.full_like(t, 0.01), UI)


# energy_pj_per_bit

def test_energy_of_two_rails():
    t = np.linspace(0, 2e-9, 2001)
    vcc = np.full_like(t, 2.5)
    icc = np.where(t < 1e-9, -0.010, -0.020)
    idd = np.full_like(t, -0.005)
    energy = measure.energy_pj_per_bit(t, [(icc, vcc), (idd, 1.2)], 0.5e-9, 1.5e-9, 16)
    expected = (2.5 * (0.010 * 0.5e-9 + 0.020 * 0.5e-9) + 1.2 * 0.005 * 1e-9) / 16 * 1e12
    assert energy == pytest.approx(expected, rel=1e-3)
    later = measure.energy_pj_per_bit(t, {"vcc": (icc, vcc)}, 1.0e-9, 2.0e-9, 16)
    assert later == pytest.approx(2.5 * 0.020 * 1e-9 / 16 * 1e12, rel=1e-3)


def test_energy_wrong_sign_or_window_raises():
    t = np.linspace(0, 1e-9, 101)
    current = np.full_like(t, 0.01)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, [(current, 2.5)], 0, 1e-9, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, [(-current, 2.5)], 0, 2e-9, 16)


# eye_phase_interval

def trapezoid(bits, offset, rise, amplitude=0.2, tilt=0.0, ui=UI):
    """Bits centred at offset + n*ui with linear edges of rise, flat between them.

    tilt lowers a one (and raises a zero) by that fraction at the start of its
    flat part, so the eye's largest height sits at the end of the flat part.
    """
    points = []
    for index, bit in enumerate(bits):
        sign = 1.0 if bit else -1.0
        start = offset + (index - 0.5) * ui + rise / 2
        stop = offset + (index + 0.5) * ui - rise / 2
        points.append((start, sign * amplitude * (1 - tilt)))
        points.append((stop, sign * amplitude))
    t, v = np.array(points).T
    return t, v


@pytest.mark.parametrize("offset", [20e-12, 2e-12, 61e-12])
def test_phase_interval_of_a_trapezoid(offset):
    t, v = trapezoid(PATTERN, offset, rise=20e-12)
    centre, width, height = measure.eye_phase_interval(t, v, UI)
    # the height falls linearly inside 0.45 rise of an edge
    assert width == pytest.approx(UI - 0.9 * 20e-12, abs=1e-15)
    assert (centre - offset + UI / 2) % UI - UI / 2 == pytest.approx(0, abs=1e-15)
    assert height == pytest.approx(0.4)
    _, wider, _ = measure.eye_phase_interval(t, v, UI, fraction=0.5)
    assert wider == pytest.approx(UI - 0.5 * 20e-12, abs=1e-15)


@pytest.mark.parametrize("reverse", [False, True])
def test_phase_interval_ignores_a_tilted_top(reverse):
    t, v = trapezoid(PATTERN, 30e-12, rise=20e-12, tilt=0.03)
    if reverse:
        t, v = 60e-12 - t[::-1], v[::-1]
    # mirrored in time, the bit centres stay at 30 ps and the tilt turns round
    _, argmax = measure.eye_height(t, v, UI, window=0.0, phases=128)
    centre, width, _ = measure.eye_phase_interval(t, v, UI)
    assert abs(argmax - 30e-12) > 15e-12
    assert centre == pytest.approx(30e-12, abs=0.5e-12)
    assert width == pytest.approx(UI - 0.9 * 20e-12, abs=0.5e-12)


def test_phase_interval_bad_input_raises():
    t = np.linspace(0, 20 * UI, 400)
    with pytest.raises(ValueError):
        measure.eye_phase_interval(t, np.full_like(t, 0.01), UI)
    t, v = trapezoid(PATTERN, 20e-12, rise=20e-12)
    for fraction in (0.0, 1.5):
        with pytest.raises(ValueError):
            measure.eye_phase_interval(t, v, UI, fraction=fraction)


def test_falling_scale_read_where_asked(tmp_path):
    path = tmp_path / "down.dat"
    path.write_text("v-sweep v(out)\n0 1\n-0.1 2\n-0.2 3\n")
    with pytest.raises(measure.WrdataError, match="ascending"):
        measure.read_wrdata(path)
    assert list(measure.read_wrdata(path, falling=True)["v(out)"]) == [1, 2, 3]
    rising = tmp_path / "up.dat"
    rising.write_text("v-sweep v(out)\n0 1\n0.1 2\n")
    with pytest.raises(measure.WrdataError, match="descending"):
        measure.read_wrdata(rising, falling=True)
