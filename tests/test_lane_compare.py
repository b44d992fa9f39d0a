import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from scripts import measure, prbs  # noqa: E402

PATTERN = prbs.prbs7(127, lane.SEED)


def streams_from(serial, slots, latency=5, samples=24):
    """Stream k carries serial bit 8i + latency + slots[k]."""
    return [[serial[(8 * index + latency + slot) % len(serial)] for index in range(samples)]
            for slot in slots]


def judged(streams):
    result = measure.align_prbs(streams, PATTERN, period_bits=8)
    return result, lane.in_order(result)


# order of the eight outputs

def test_outputs_in_order_pass():
    result, rotation = judged(streams_from(PATTERN, range(8), latency=13))
    assert result.errors == 0
    assert rotation == 0
    assert result.alignment["latency"] == 13


@pytest.mark.parametrize("rotation", [1, 3, 7])
def test_a_rotation_passes(rotation):
    result, found = judged(streams_from(PATTERN, [(k + rotation) % 8 for k in range(8)]))
    assert result.errors == 0
    assert found == rotation


@pytest.mark.parametrize("slots", [[1, 0, 2, 3, 4, 5, 6, 7], [0, 1, 2, 3, 4, 5, 7, 6],
                                   list(reversed(range(8))), [0, 6, 4, 3, 2, 5, 1, 7]])
def test_permuted_outputs_fail(slots):
    with pytest.raises(lane.BenchError, match="neither in order nor a rotation"):
        judged(streams_from(PATTERN, slots))


def test_a_garbled_stream_fails():
    streams = streams_from(PATTERN, range(8))
    rng = np.random.default_rng(3)
    streams[4] = rng.integers(0, 2, len(streams[4])).tolist()
    try:
        result, _ = judged(streams)
    except lane.BenchError:
        return
    assert result.errors > 0


def test_slot_rotation():
    assert measure.slot_rotation([2, 3, 0, 1]) == 2
    assert measure.slot_rotation([0, 1, 2, 3]) == 0
    assert measure.slot_rotation([1, 0, 2, 3]) is None
    assert measure.slot_rotation([0, 0, 2, 3]) is None
    assert measure.slot_rotation([]) is None


# PRBS31 segments, a finite sequence

def test_sequence_found_at_its_latency():
    bits, segments = lane.prbs31_pattern()
    streams = [[bits[8 * index + 21 + slot] for index in range(16)] for slot in range(8)]
    result = measure.align_sequence(streams, bits)
    assert result.errors == 0
    assert result.alignment["latency"] == 21
    assert lane.in_order(result) == 0


def test_sequence_counts_an_error_in_a_run():
    bits, segments = lane.prbs31_pattern()
    first = segments[0][0]
    streams = [[bits[8 * index + slot] for index in range(20)] for slot in range(8)]
    # flip one bit inside the run of ones
    streams[(first + 3) % 8][(first + 3) // 8] ^= 1
    result = measure.align_sequence(streams, bits)
    assert result.errors == 1
    wrong = [(index, miss) for serial, flags in zip(result.alignment["serial"], result.alignment["wrong"])
             for index, miss in zip(serial, flags) if miss]
    assert wrong == [(first + 3, True)]


def test_sequence_beyond_the_pattern_counts_as_errors():
    bits = prbs.prbs31(40)
    streams = [[bits[(8 * index + slot) % 40] for index in range(8)] for slot in range(8)]
    result = measure.align_sequence(streams, bits)
    assert result.errors > 0


def test_segments_hold_the_runs():
    bits, segments = lane.prbs31_pattern()
    (ones, ones_end), (zeros, zeros_end) = segments
    assert bits[ones:ones + 31] == [1] * 31
    assert bits[zeros:zeros + 30] == [0] * 30
    assert ones_end - ones + zeros_end - zeros >= 64


# clock margins

def test_clock_margins_of_a_known_eye():
    ui = lane.UI
    t = np.arange(0, 200 * ui, ui / 64)
    rng = np.random.default_rng(1)
    levels = rng.integers(0, 2, 200) * 2 - 1
    # a raised-cosine eye: 0.1 V at the centre of each bit, zero at its edges
    phase = (t % ui) / ui
    value = 0.1 * levels[(t // ui).astype(int)] * np.sin(np.pi * phase)
    edges = np.arange(10, 190) * ui + ui / 2 - 2e-12
    centre, early, late = lane.clock_margins(t, value, edges, 2e-12, 0.03, 0.0)
    assert centre == pytest.approx(0.2, rel=1e-3)
    # the eye 0.2 sin(pi x) reaches 0.03 at x = 0.0479 and 0.9521
    expected = (0.5 - np.arcsin(0.15) / np.pi) * ui
    assert early == pytest.approx(expected, abs=0.3e-12)
    assert late == pytest.approx(expected, abs=0.3e-12)


# the lane's own operating point against the block runs

def test_input_referred_gives_the_zero_back():
    x = np.linspace(-0.02, 0.02, 401)
    sweep = {"v(inp,inn)": x, "v(la3_p,la3_n)": 0.3 * np.tanh((x - 1e-3) / 0.01)}
    lane_value = float(0.3 * np.tanh((0.0 - 1e-3) / 0.01))
    assert lane.input_referred(sweep, "v(la3_p,la3_n)", lane_value, 1e-3) == pytest.approx(1e-3, abs=1e-7)
    other = float(0.3 * np.tanh((0.0 - 1.6e-3) / 0.01))
    assert lane.input_referred(sweep, "v(la3_p,la3_n)", other, 1e-3) == pytest.approx(1.6e-3, abs=1e-6)


def test_input_referred_outside_the_sweep_fails():
    x = np.linspace(-0.02, 0.02, 41)
    sweep = {"v(inp,inn)": x, "v(la3_p,la3_n)": 10 * x}
    with pytest.raises(lane.BenchError, match="outside"):
        lane.input_referred(sweep, "v(la3_p,la3_n)", 0.5, 0.0)


def test_mismatch_header(tmp_path):
    models = tmp_path / "cornerHBT.lib"
    models.write_text(".LIB hbt_typ\n.ENDL hbt_typ\n.LIB hbt_typ_mismatch\n.ENDL hbt_typ_mismatch\n")
    diodes = tmp_path / "cornerDIO.lib"
    diodes.write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models} hbt_typ\n.lib {diodes} dio_tt\n.option seed=1 \n.temp 27\n")
    path, switched = lane.mismatch_header({"SIGNOFF_HEADER": str(header)}, 7, tmp_path / "out.spice")
    text = path.read_text()
    assert f".lib {models} hbt_typ_mismatch" in text
    assert f".lib {diodes} dio_tt" in text
    assert ".option seed=7" in text and "seed=1" not in text
    assert switched == 1


def test_mismatch_header_without_hbt_section_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(lane.BenchError, match="HBT"):
        lane.mismatch_header({"SIGNOFF_HEADER": str(header)}, 3, tmp_path / "out.spice")


@pytest.mark.parametrize("text", ["x", "64", "-1", "3.5"])
def test_bad_lane_code(monkeypatch, text):
    monkeypatch.setenv("LANE_CODE", text)
    with pytest.raises(lane.BenchError, match="LANE_CODE"):
        lane.forced_code()


def test_lane_code(monkeypatch):
    monkeypatch.setenv("LANE_CODE", "32")
    assert lane.forced_code() == 32
    monkeypatch.delenv("LANE_CODE")
    assert lane.forced_code() is None


def test_the_back_end_ramp_brings_the_core_outputs_up_with_vcc(tmp_path, monkeypatch):
    ramps = []

    def ramp(setting, folder, circuit, what):
        ramps.append(circuit)
        (Path(folder) / "seed.ic").write_text(".ic v(xback.xdmx.b1p) = 2.1\n")
        return 2.0

    monkeypatch.setattr(lane, "cells_no_heating", lambda setting, folder: None)
    monkeypatch.setattr(lane.spice_run, "cold_start", ramp)
    core = {"q_p": 2.0, "q_n": 1.75, "ckd_p": 1.5, "ckd_n": 1.25, "vbn": 0.875, "xcore.a": 1.0}
    nodes, cpu = lane.back_end_operating_point({"SIGNOFF_VDD": "2.5"}, tmp_path / "back", core)
    assert nodes == {"xback.xdmx.b1p": 2.1} and cpu == 2.0
    held = [line for line in ramps[0] if line.startswith(("ehold", "vhold"))]
    assert held == ["ehold_q_p q_p 0 vcc 0 0.8", "ehold_q_n q_n 0 vcc 0 0.7", "ehold_ckd_p ckd_p 0 vcc 0 0.6",
                    "ehold_ckd_n ckd_n 0 vcc 0 0.5", "ehold_vbn vbn 0 vcc 0 0.35"]


    # a balanced flip-flop's outputs are held apart
    lane.back_end_operating_point({"SIGNOFF_VDD": "2.5"}, tmp_path / "balanced", dict(core, q_n=2.0))
    held = [line for line in ramps[1] if line.startswith("ehold_q")]
    assert held == ["ehold_q_p q_p 0 vcc 0 0.803", "ehold_q_n q_n 0 vcc 0 0.797"]


def test_a_pair_is_split_about_its_middle():
    values = {"a": 2.0, "b": 1.9, "c": 1.0}
    split = lane.split_pair(values, "a", "b", -0.02)
    assert split["a"] == pytest.approx(1.94) and split["b"] == pytest.approx(1.96) and split["c"] == 1.0
    assert values == {"a": 2.0, "b": 1.9, "c": 1.0}


def test_a_balanced_pair_is_decided():
    assert lane.decided({"p": 2.0, "n": 1.9}, "p", "n", 0.015) == {"p": 2.0, "n": 1.9}
    assert lane.decided({"p": 1.9, "n": 2.0}, "p", "n", 0.015) == {"p": 1.9, "n": 2.0}
    equal = lane.decided({"p": 2.0, "n": 2.0}, "p", "n", 0.015)
    assert equal["p"] == pytest.approx(2.0075) and equal["n"] == pytest.approx(1.9925)
    close = lane.decided({"p": 2.0, "n": 2.002}, "p", "n", 0.015)
    assert close["p"] == pytest.approx(1.9935) and close["n"] == pytest.approx(2.0085)
