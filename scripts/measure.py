"""Waveform measurements for the benches: bits, eyes, PRBS alignment and energy."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import linear_sum_assignment


class WrdataError(ValueError):
    pass


def read_wrdata(path, falling=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale (time or
    frequency) first. ngspice writes a complex vector as two columns under the
    same name, real then imaginary, and these come back as one complex array.
    The scale must ascend, or descend where falling is set (a DC sweep run
    downward).
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file at {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise WrdataError(f"{path}: empty file or blank header line")
    names = lines[0].split()
    if is_number(names[0]):
        raise WrdataError(f"{path}: no vector names on line 1 (set wr_vecnames before wrdata)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WrdataError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise WrdataError(f"{path}: header but no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: NaN or infinite values")

    data = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in data:
            raise WrdataError(f"{path}: vector {name} appears twice (set wr_singlescale before wrdata)")
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    scale = data[names[0]]
    if np.iscomplexobj(scale) or np.any(np.diff(scale) > 0 if falling else np.diff(scale) < 0):
        raise WrdataError(f"{path}: scale {names[0]} is not real and "
                          + ("descending" if falling else "ascending"))
    return data


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge):
    """Interpolated times where v crosses level, edge 'rise', 'fall' or 'both'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        index = np.flatnonzero(rising)
    elif edge == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, times, threshold):
    """Logic values (0 or 1) of v at the given times, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times {times.min():.4g} to {times.max():.4g} s "
                         f"fall outside the waveform, {t[0]:.4g} to {t[-1]:.4g} s")
    return (np.interp(times, t, v) > threshold).astype(int)


class Alignment(NamedTuple):
    errors: int
    bits: int
    alignment: dict


def bit_streams(streams, period_bits):
    """The streams as arrays of 0 and 1, checked to fit period_bits serial slots."""
    if len(streams) == 0:
        raise ValueError("no streams")
    if period_bits < len(streams):
        raise ValueError(f"{len(streams)} streams cannot share {period_bits} serial slots")
    arrays = []
    for index, stream in enumerate(streams):
        array = np.asarray(stream, dtype=int)
        if array.ndim != 1 or array.size == 0:
            raise ValueError(f"stream {index} is empty")
        if not np.all((array == 0) | (array == 1)):
            raise ValueError(f"stream {index} holds values other than 0 and 1")
        arrays.append(array)
    return arrays


def align_prbs(streams, pattern, period_bits=8):
    """Compare demultiplexed streams with a periodic pattern at the best alignment.

    streams holds K bit lists sampled on the same clock edges. period_bits is
    the number of serial bits per clock (the demux ratio): stream k carries
    serial bits period_bits*i + latency + slot[k], with the slots distinct and
    in 0..period_bits-1. pattern is one period of the serial sequence. A K=1
    stream at the serial rate uses period_bits=1.

    The latency and the slots are chosen together for the fewest mismatches, so
    a stream that matches nothing, or two streams carrying the same slot,
    count their mismatches as errors. Returns (errors, bits, alignment) with
    alignment = {latency, slots, stream_errors}. A run shorter than the pattern
    proves little, so callers should hold bits to at least len(pattern).
    """
    pattern = np.asarray(pattern, dtype=int)
    if pattern.ndim != 1 or pattern.size == 0 or not np.all((pattern == 0) | (pattern == 1)):
        raise ValueError("pattern must be a non-empty list of 0 and 1")
    arrays = bit_streams(streams, period_bits)

    period = pattern.size
    offsets = np.arange(period)
    # mismatch[k, o]: errors of stream k against serial offset o
    mismatch = np.empty((len(arrays), period), dtype=int)
    for index, array in enumerate(arrays):
        serial = (period_bits * np.arange(array.size)[None, :] + offsets[:, None]) % period
        mismatch[index] = np.sum(pattern[serial] != array[None, :], axis=1)

    best = None
    for latency in range(period):
        cost = mismatch[:, (latency + np.arange(period_bits)) % period]
        rows, slots = linear_sum_assignment(cost)
        total = int(cost[rows, slots].sum())
        if best is None or total < best[0]:
            best = (total, latency, slots.tolist(), cost[rows, slots].tolist())
    total, latency, slots, stream_errors = best
    bits = int(sum(array.size for array in arrays))
    return Alignment(total, bits, {"latency": latency, "slots": slots,
                                   "stream_errors": stream_errors})


def slot_rotation(slots):
    """r when stream k carries serial slot (k + r) mod n, as rx_widen can undo; else None.

    r = 0 is the outputs in order. Any other permutation, a swapped pair or the
    reversed order among them, is a wiring fault that no lane rotation repairs.
    """
    count = len(slots)
    if count == 0 or sorted(slots) != list(range(count)):
        return None
    rotation = slots[0]
    if all(slot == (index + rotation) % count for index, slot in enumerate(slots)):
        return rotation
    return None


def align_sequence(streams, bits, period_bits=8):
    """Compare demultiplexed streams with a finite sent sequence at the best alignment.

    As align_prbs, stream k at sample i carries serial bit
    period_bits*i + latency + slot[k], but bits is the whole sequence that was
    sent, not one period, so a sample that falls outside it counts as an error.
    Returns (errors, bits, alignment) with alignment = {latency, slots,
    stream_errors, serial, wrong}: serial[k][i] is the sequence index that
    sample i of stream k was compared with, and wrong[k][i] whether it differed.
    """
    sent = np.asarray(bits, dtype=int)
    if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("the sent sequence must be a non-empty list of 0 and 1")
    arrays = bit_streams(streams, period_bits)
    samples = max(array.size for array in arrays)

    # mismatch[k, o]: errors of stream k when its first sample is serial bit o
    offsets = np.arange(-period_bits * samples, sent.size)
    mismatch = np.empty((len(arrays), offsets.size), dtype=int)
    for index, array in enumerate(arrays):
        serial = period_bits * np.arange(array.size)[None, :] + offsets[:, None]
        inside = (serial >= 0) & (serial < sent.size)
        expected = sent[np.clip(serial, 0, sent.size - 1)]
        mismatch[index] = np.sum(~inside | (expected != array[None, :]), axis=1)

    best = None
    for start in range(offsets.size - period_bits + 1):
        cost = mismatch[:, start:start + period_bits]
        rows, slots = linear_sum_assignment(cost)
        total = int(cost[rows, slots].sum())
        if best is None or total < best[0]:
            best = (total, int(offsets[start]), slots.tolist(), cost[rows, slots].tolist())
    total, latency, slots, stream_errors = best
    serial, wrong = [], []
    for array, slot in zip(arrays, slots):
        index = period_bits * np.arange(array.size) + latency + slot
        inside = (index >= 0) & (index < sent.size)
        serial.append(index.tolist())
        wrong.append((~inside | (sent[np.clip(index, 0, sent.size - 1)] != array)).tolist())
    count = int(sum(array.size for array in arrays))
    return Alignment(total, count, {"latency": latency, "slots": slots,
                                    "stream_errors": stream_errors, "serial": serial,
                                    "wrong": wrong})


def eye_heights(t, v, ui, phases=64, window=None, threshold=0.0):
    """Inner vertical eye opening at each of a grid of phases per unit interval.

    Sampling instants are phase + n*ui (absolute time) for every unit interval
    whose window lies inside the waveform. Each bit is called 1 or 0 by v
    against threshold at the instant itself, and the height is the lowest 1
    minus the highest 0 over the window around the instants (ui/10 wide by
    default). Returns (phases, heights), the height NaN where a phase sees no
    1 or no 0.
    """
    t, v, window = _eye_input(t, v, ui, window)
    grid = ui * np.arange(phases) / phases
    heights = np.array([_height_at(t, v, ui, phase, window, threshold) for phase in grid])
    return grid, heights


def _eye_input(t, v, ui, window):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if ui <= 0:
        raise ValueError("ui must be positive")
    if window is None:
        window = ui / 10
    if not 0 <= window < ui:
        raise ValueError("window must lie within one unit interval")
    return t, v, window


def _height_at(t, v, ui, phase, window, threshold):
    first = math.ceil((t[0] + window / 2 - phase) / ui)
    last = math.floor((t[-1] - window / 2 - phase) / ui)
    if last < first:
        return math.nan
    instants = phase + ui * np.arange(first, last + 1)
    ones = np.interp(instants, t, v) > threshold
    if ones.all() or not ones.any():
        return math.nan
    spread = np.linspace(-window / 2, window / 2, 9)
    values = np.interp(instants[:, None] + spread[None, :], t, v)
    return float(values[ones].min() - values[~ones].max())


def eye_height(t, v, ui, phase=None, window=None, threshold=0.0, phases=64):
    """Inner vertical eye opening of a differential waveform and its phase.

    The height is the one of eye_heights. With phase None the phase with the
    largest height is taken from a grid of phases per unit interval.
    Returns (height, phase).
    """
    if phase is not None:
        t, v, window = _eye_input(t, v, ui, window)
        phase = phase % ui
        height = _height_at(t, v, ui, phase, window, threshold)
        if math.isnan(height):
            raise ValueError(f"no 1 and 0 both present at phase {phase:.4g} s")
        return height, phase

    grid, heights = eye_heights(t, v, ui, phases, window, threshold)
    if np.all(np.isnan(heights)):
        raise ValueError("no phase has both a 1 and a 0 (waveform too short or stuck)")
    best = int(np.nanargmax(heights))
    return float(heights[best]), float(grid[best])


class PhaseInterval(NamedTuple):
    centre: float
    width: float
    height: float


def eye_phase_interval(t, v, ui, fraction=0.9, phases=128, window=0.0, threshold=0.0):
    """Phase interval where the eye is at least fraction of its largest height.

    Heights come from eye_heights on a grid of phases. The interval is the
    longest run of grid phases at or above fraction of the largest height,
    taken round the unit interval, and its ends are interpolated linearly to
    where the height crosses that level. Returns (centre, width, height) with
    the centre in 0..ui and height the largest one.
    """
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction must lie in (0, 1], got {fraction}")
    _, heights = eye_heights(t, v, ui, phases, window, threshold)
    if np.all(np.isnan(heights)):
        raise ValueError("no phase has both a 1 and a 0 (waveform too short or stuck)")
    largest = float(np.nanmax(heights))
    if largest <= 0:
        raise ValueError(f"the eye is shut at every phase (largest height {largest:.4g})")
    level = fraction * largest
    inside = np.nan_to_num(heights, nan=-math.inf) >= level
    if inside.all():
        raise ValueError("the eye holds its height at every phase, so it has no edges")

    # runs of phases inside, scanned from just after one outside so none wraps
    start = int(np.flatnonzero(~inside)[0]) + 1
    runs, first = [], None
    for index in range(start, start + phases + 1):
        if index < start + phases and inside[index % phases]:
            if first is None:
                first = index
        elif first is not None:
            runs.append((first, index - 1))
            first = None
    first, last = max(runs, key=lambda run: run[1] - run[0])

    def edge(inner, outer):
        high = heights[inner % phases]
        low = heights[outer % phases]
        if math.isnan(low):
            return float(inner)
        return inner + (high - level) / (high - low) * (outer - inner)

    step = ui / phases
    left = edge(first, first - 1) * step
    right = edge(last, last + 1) * step
    return PhaseInterval(((left + right) / 2) % ui, right - left, largest)


def energy_pj_per_bit(t, currents_and_voltages, t0, t1, bits):
    """Supply energy per bit in pJ over [t0, t1].

    currents_and_voltages holds (current, voltage) pairs, one per supply
    source, as a list or a dict of pairs. The current is the source's ngspice
    branch current, which flows into its positive node, so a supply that
    delivers power has a negative current. The voltage is an array on t or a
    number. A negative total means the currents were given with the wrong sign
    and raises.
    """
    t = np.asarray(t, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is not inside the waveform")
    if bits <= 0:
        raise ValueError("bits must be positive")
    pairs = currents_and_voltages.values() if isinstance(currents_and_voltages, dict) \
        else currents_and_voltages
    power = np.zeros_like(t)
    count = 0
    for current, voltage in pairs:
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise ValueError("every current must be sampled on t")
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        power += -current * voltage
        count += 1
    if count == 0:
        raise ValueError("no supplies given")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside],
                             [np.interp(t1, t, power)]))
    energy = np.trapezoid(values, times)
    if energy < 0:
        raise ValueError("supplies absorb net energy, check the current sign")
    return energy / bits * 1e12
