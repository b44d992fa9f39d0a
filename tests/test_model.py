import math
import shutil
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import erfc

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import spice_run  # noqa: E402
from scripts.prbs import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = model.UI
STEP = model.STEP
Q_1E12 = 7.0345  # Q(x) = 1e-12


def q(x):
    return 0.5 * erfc(x / math.sqrt(2))


def cursor_pulse(cursors, steps=16):
    """Flat-topped pulse holding each cursor for one unit interval, after one empty UI."""
    return np.concatenate([np.zeros(steps)] + [np.full(steps, value) for value in cursors]
                          + [np.zeros(steps)])


# channel taps

def test_read_taps_committed():
    taps = model.read_taps()
    assert taps.size == 1024
    assert np.argmax(taps) > 0
    # a 1 V bit reaches the pad as a few hundred mV through 5 dB and the pad load
    assert 0.2 < taps.max() < 0.5
    assert abs(taps[-16:]).max() < 0.005 * taps.max()


@pytest.mark.parametrize("name", ["taps_garbled.txt", "taps_short.txt", "taps_wrong_step.txt",
                                  "no_such_file.txt"])
def test_read_taps_bad_input(name):
    with pytest.raises(model.ModelError):
        model.read_taps(CASES / name)


def test_nrz_waveform_superposition():
    taps = np.zeros(40)
    taps[3:19] = 0.5
    wave = model.nrz_waveform([1, 1, 0, 1], 0.04, taps)
    assert wave[3 + 8] == pytest.approx(0.02)
    assert wave[3 + 16 + 8] == pytest.approx(0.02)
    assert wave[3 + 32 + 8] == pytest.approx(-0.02)
    assert wave[3 + 48 + 8] == pytest.approx(0.02)


def test_nrz_waveform_rejects_bad_bits():
    with pytest.raises(model.ModelError):
        model.nrz_waveform([1, 2, 0], 0.04, np.ones(16))
    with pytest.raises(model.ModelError):
        model.nrz_waveform([], 0.04, np.ones(16))


# statistical eye

def test_sensitivity_without_isi():
    # no ISI: BER = Q(0.5 A / sigma), so 1e-12 needs A = 2 x 7.03 sigma
    entries = model.eye_set(cursor_pulse([0.5]), STEP)
    sigma = 1e-3
    found = model.sensitivity(entries, sigma, 0.0)
    assert found == pytest.approx(2 * Q_1E12 * sigma, rel=0.005)


def test_sensitivity_with_postcursor():
    main, post, sigma = 1.0, 0.25, 1e-3
    entries = model.eye_set(cursor_pulse([main, post]), STEP)
    expected = brentq(lambda a: math.log10(0.5 * (q(a * (main - post) / sigma)
                                                  + q(a * (main + post) / sigma))) + 12,
                      1e-4, 0.03)
    assert model.sensitivity(entries, sigma, 0.0) == pytest.approx(expected, rel=0.005)


def test_threshold_and_deadband_cost_swing():
    sigma, offset, deadband = 1e-3, 2e-3, 1e-3
    entries = model.eye_set(cursor_pulse([1.0]), STEP)
    # bit 1 is read against offset + deadband and bit 0 against offset - deadband
    expected = brentq(lambda a: math.log10(0.5 * (q((a - offset - deadband) / sigma)
                                                  + q((a + offset - deadband) / sigma))) + 12,
                      1e-4, 0.03)
    found = model.sensitivity(entries, sigma, 0.0, threshold=offset, deadband=deadband)
    assert found == pytest.approx(expected, rel=0.005)
    assert found > model.sensitivity(entries, sigma, 0.0)


def triangle(steps_per_ui=64):
    step = UI / steps_per_ui
    times = np.arange(4 * steps_per_ui + 1) * step
    return np.maximum(0.0, 1 - np.abs(times - 2 * UI) / UI), step


def test_eye_width_of_triangle():
    # main 1 - |d|/UI, one neighbour |d|/UI: open while A (1 - 2|d|/UI) > x sigma,
    # where 0.5 Q(x) = 1e-12 from the transitions that have an opposite neighbour
    pulse, step = triangle()
    entries = model.eye_set(pulse, step)
    sigma = 0.01
    x = brentq(lambda value: q(value) - 2e-12, 5, 9)
    assert model.eye_width(entries, 1.0, sigma, 0.0) == pytest.approx(1 - x * sigma, abs=0.005)


def test_eye_width_with_jitter():
    # the edges now move with the jitter: 0.25 Q((W/2 - d) / rj) = 1e-12 at each edge
    pulse, step = triangle()
    entries = model.eye_set(pulse, step)
    rj = 0.5e-12
    x = brentq(lambda value: q(value) - 4e-12, 5, 9)
    found = model.eye_width(entries, 1.0, 1e-5, rj)
    assert found == pytest.approx(1 - 2 * x * rj / UI, abs=0.01)


def test_closed_eye_has_no_width():
    entries = model.eye_set(cursor_pulse([0.5, 0.6]), STEP)
    assert model.eye_width(entries, 0.04, 1e-3, 0.0) == 0.0


@pytest.mark.parametrize("pulse", [-cursor_pulse([0.5]), np.zeros(64),
                                   np.full(64, np.nan), np.ones(2)])
def test_eye_set_rejects_bad_pulse(pulse):
    with pytest.raises(model.ModelError):
        model.eye_set(pulse, STEP)


def test_ber_needs_noise():
    entries = model.eye_set(cursor_pulse([0.5]), STEP)
    with pytest.raises(model.ModelError):
        model.ber_curve(entries, 0.04, 0.0)


# block-run fits

def test_crossing_zero():
    x = np.linspace(-0.08, 0.08, 161)
    assert model.crossing_zero(x, 30 * (x - 0.0123)) == pytest.approx(0.0123, abs=1e-9)
    assert model.crossing_zero(x, -30 * (x + 0.005)) == pytest.approx(-0.005, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.crossing_zero(x, np.sin(200 * x))
    with pytest.raises(model.ModelError):
        model.crossing_zero(x, x + 1)


def test_fit_poles_one_and_two():
    frequency = np.logspace(8, np.log10(200e9), 200)
    one = 3.0 / (1 + 1j * frequency / 20e9)
    gain, first, second, error = model.fit_poles(frequency, one)
    assert gain == pytest.approx(3.0, rel=0.01)
    assert first == pytest.approx(20e9, rel=0.02)
    assert second > 500e9
    two = 2.0 / ((1 + 1j * frequency / 15e9) * (1 + 1j * frequency / 45e9))
    gain, first, second, error = model.fit_poles(frequency, two)
    assert (gain, first, second) == pytest.approx((2.0, 15e9, 45e9), rel=0.02)
    assert error < 1e-3


def test_fit_poles_rejects_bad_input():
    frequency = np.logspace(8, 11, 50)
    with pytest.raises(model.ModelError):
        model.fit_poles(frequency, np.full(50, np.nan))
    with pytest.raises(model.ModelError):
        model.fit_poles(frequency[:5], np.ones(5))


def test_fit_swing():
    x = np.linspace(-0.08, 0.08, 161)
    y = 0.3 * np.tanh(4.0 * (x - 0.002) / 0.3)
    swing, offset = model.fit_swing(x, y, 4.0)
    assert swing == pytest.approx(0.3, rel=0.01)
    assert offset == pytest.approx(0.002, abs=1e-4)


def test_fit_regeneration_known_answers():
    levels = [0.02, 0.015, 0.01]
    clk_q, knee, tau, band = 6.8e-12, 0.03, 2e-12, 0.008
    times = [clk_q + tau * math.log((knee - band) / (level - band)) for level in levels]
    assert model.fit_regeneration(clk_q, levels, times) == pytest.approx((tau, band, knee),
                                                                          rel=1e-4)
    # a plain logarithm gives no dead band
    times = [clk_q + tau * math.log(knee / level) for level in levels]
    found = model.fit_regeneration(clk_q, levels, times)
    assert found[0] == pytest.approx(tau, rel=1e-3)
    assert found[1] == pytest.approx(0.0, abs=1e-5)
    assert found[2] == pytest.approx(knee, rel=1e-3)


def test_fit_regeneration_without_order():
    # times that do not rise in turn get one logarithm through all four points
    clk_q, tau = 5.76e-12, 0.2e-12
    levels = [0.04, 0.03, 0.02]
    times = [clk_q + tau * math.log(0.25 / level) for level in levels]
    times[1], times[2] = times[2], times[1]
    found_tau, band, knee = model.fit_regeneration(clk_q, levels, times)
    assert band == 0.0
    assert 0.1e-12 < found_tau < 0.3e-12
    assert knee == pytest.approx(0.25, rel=0.3)


@pytest.mark.parametrize("levels, times", [([0.02, 0.015, 0.01], [7e-12, 6e-12, 9e-12]),
                                           ([0.015, 0.02, 0.01], [8e-12, 8.5e-12, 9e-12]),
                                           ([0.02, 0.015], [8e-12, 9e-12]),
                                           ([0.02, 0.015, 0.01], [6e-12, 8e-12, 9e-12]),
                                           ([0.02, 0.015, 0.01], [8e-12, 8.5e-12, math.nan])])
def test_fit_regeneration_bad_input(levels, times):
    with pytest.raises(model.ModelError):
        model.fit_regeneration(6.8e-12, levels, times)


def test_figures_from_log():
    text = "noise_out_v = 1.9e-02\nother line\ndecide0_ps = 6.76\n"
    assert model.figures(text, ["noise_out_v", "decide0_ps"]) == {
        "noise_out_v": pytest.approx(0.019), "decide0_ps": pytest.approx(6.76)}
    with pytest.raises(model.ModelError):
        model.figures(text, ["aperture_ps"])
    with pytest.raises(model.ModelError):
        model.figures("aperture_ps = nan\n", ["aperture_ps"])
    with pytest.raises(model.ModelError):
        model.figures("aperture_ps = 1.2.3\n", ["aperture_ps"])


# flip-flop characterisation and its agreement figure

FLIP_FLOP_LOG = """Note: Simulation executed from .control section
ck_edge_ps = 10.61
decide0_ps = 9.66
decide1_ps = 12.1
decide2_ps = 14.2
decide3_ps = 19.7
decide4_ps = 14.3
decide5_ps = 15.9
aperture_ps = 1.2
"""


def test_flip_flop_figures():
    found = model.flip_flop_figures(FLIP_FLOP_LOG)
    assert found["decide5_ps"] == pytest.approx(15.9)
    assert found["ck_edge_ps"] == pytest.approx(10.61)
    assert len(found) == 8


@pytest.mark.parametrize("old, new", [("decide5_ps = 15.9\n", ""),
                                      ("decide5_ps = 15.9", "decide5_ps = 15.9.1"),
                                      ("aperture_ps = 1.2", "aperture_ps = nan"),
                                      ("ck_edge_ps = 10.61", "ck_edge_ps = inf")])
def test_flip_flop_figures_garbled(old, new):
    with pytest.raises(model.ModelError):
        model.flip_flop_figures(FLIP_FLOP_LOG.replace(old, new))


def test_flip_flop_control_prints_what_is_read():
    lines = model.flip_flop_control()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "set num_threads=1" in lines
    printed = [line.split('"')[1].split(" = ")[0] for line in lines if line.startswith("echo")]
    assert sorted(printed) == sorted(model.flip_flop_figures(FLIP_FLOP_LOG))
    assert "alterparam amp = 0.00625" in lines
    transients = [index for index, line in enumerate(lines) if line.strip().startswith("tran ")]
    assert len(transients) == 8
    assert all(lines[index - 1].strip() == spice_run.FACTOR_SOLVER for index in transients)


def test_decision_error_pct():
    assert model.decision_error_pct(18.0, 20.0) == pytest.approx(10.0)
    assert model.decision_error_pct(22.0, 20.0) == pytest.approx(10.0)
    for transistor in (0.0, -5.0, math.nan):
        with pytest.raises(model.ModelError):
            model.decision_error_pct(18.0, transistor)
    with pytest.raises(model.ModelError):
        model.decision_error_pct(math.inf, 20.0)


def test_step_decision_output():
    text = "q_before = 0\nq_after = 1\ndecide_ps = 15.25\n"
    assert model.step_decision(text) == pytest.approx(15.25)
    for bad in (text.replace("q_after = 1", "q_after = 0"), text.replace("decide_ps = 15.25\n", ""),
                text.replace("15.25", "x15")):
        with pytest.raises(model.ModelError):
            model.step_decision(bad)


# the SystemVerilog model against the taps

def linear_params(gain=2.0):
    params = {"preamp_gain": gain, "mute_leak": 0.25, "ff_clk_q_ps": 7.0, "ff_tau_ps": 1.0,
              "ff_knee_mv": 250.0, "ff_dead_band_mv": 0.0, "ff_aperture_ps": 0.0, "ff_window_ps": 4.0,
              "demux_latch_ps": 10.0, "converter_delay_ps": 150.0}
    for stage in ("preamp", "la1", "la2", "la3"):
        params[f"{stage}_gain"] = gain if stage == "preamp" else 1.0
        params[f"{stage}_pole1_ghz"] = 0.0
        params[f"{stage}_pole2_ghz"] = 0.0
        params[f"{stage}_swing_mv"] = 1e6
    return params


def test_model_step_decision_follows_the_model(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    params = {"ff_clk_q_ps": 9.0, "ff_tau_ps": 4.0, "ff_knee_mv": 45.0, "ff_dead_band_mv": 8.0,
              "ff_aperture_ps": -1.0, "ff_window_ps": 10.0}
    # 25 mVppd is 12.5 mV differential, between the dead band and the knee
    expected = 9.0 + 4.0 * math.log((45.0 - 8.0) / (12.5 - 8.0))
    assert model.model_step_decision(params, 0.00625, tmp_path) == pytest.approx(expected, abs=1e-4)
    # above the knee the model decides in clk_q
    assert model.model_step_decision(params, 0.05, tmp_path) == pytest.approx(9.0, abs=1e-4)
    # inside the dead band q never follows the step
    with pytest.raises(model.ModelError):
        model.model_step_decision(params, 0.003, tmp_path)
    with pytest.raises(model.ModelError):
        model.model_step_decision({"ff_clk_q_ps": 9.0}, 0.00625, tmp_path)
    if not shutil.which("verilator"):
        pytest.fail("Verilator is not installed")
    sources = [str(model.MODEL / name) for name in ("tyrvik_model_pkg.sv", "ff_retime.sv",
                                                     model.STEP_BENCH)]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-BLKSEQ", "-I.",
                             "--top-module", "ff_retime_step_tb"] + sources,
                            cwd=tmp_path / "model_step", capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_model_follows_taps(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    bits = prbs7(48)
    values = model.model_parameters(linear_params(), 0.04)
    wave, decisions, words, late = model.run_model(tmp_path, "linear", values, bits, 64)
    taps = model.read_taps()
    expected = model.nrz_waveform(bits, 0.04, taps)
    pad, preamp = wave[:, 1], wave[:, 2]
    count = len(bits) * 16
    # the channel's output register delays the pad one step, rx_term and the preamp one more each
    assert np.allclose(pad[1:count], expected[:count - 1], atol=1e-9)
    assert np.allclose(preamp[3:count], 2.0 * expected[:count - 3], atol=1e-8)
    # the first bits meet an empty channel, so only the count of decisions is checked
    assert len(decisions) == len(bits) - 2


def test_model_rejects_out_of_range_offset_phase(tmp_path):
    values = model.model_parameters(linear_params(), 0.04)
    values["APERTURE_S"] = UI
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, "bad_phase", values, prbs7(8), 16)


def test_model_asserts_input_range(tmp_path):
    values = model.model_parameters(linear_params(), 0.5)
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, "too_large", values, prbs7(16), 16)


def test_models_lint():
    if not shutil.which("verilator"):
        pytest.fail("Verilator is not installed")
    sources = [str(model.MODEL / name) for name in model.MODEL_FILES if name != "lane_model_tb.sv"]
    # Models keep their internal state in blocking assignments on purpose.
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-BLKSEQ", "--top-module",
                             "lane_model"] + sources, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_lane_calls_fail_as_model_errors(tmp_path):
    assert issubclass(model.ModelError, RuntimeError)
    with pytest.raises(model.ModelError):
        model.block_runs({"SIGNOFF_CORNER": "tt"}, tmp_path)
    with pytest.raises(model.ModelError):
        model.preamp_eye_mv({}, tmp_path)
    with pytest.raises(model.ModelError):
        model.run_trim({}, tmp_path)


def test_dc_halves_join_in_rising_input(tmp_path):
    header = "v-sweep v(inp,inn) v(la3_p,la3_n)\n"
    (tmp_path / "dc38_up.dat").write_text(header + "0 0 -0.1\n0.004 0.002 0.1\n0.008 0.004 0.2\n")
    (tmp_path / "dc38_down.dat").write_text(header + "0 0 -0.1\n-0.004 -0.002 -0.2\n"
                                            "-0.008 -0.004 -0.3\n")
    data = model.read_dc(tmp_path, 38)
    assert list(data["v(inp,inn)"]) == [-0.004, -0.002, 0.0, 0.002, 0.004]
    assert list(data["v(la3_p,la3_n)"]) == [-0.3, -0.2, -0.1, 0.1, 0.2]


def test_dc_halves_with_other_vectors_fail(tmp_path):
    (tmp_path / "dc1_up.dat").write_text("v-sweep v(la3_p,la3_n)\n0 0\n0.004 0.1\n")
    (tmp_path / "dc1_down.dat").write_text("v-sweep v(pre_p,pre_n)\n0 0\n-0.004 -0.1\n")
    with pytest.raises(model.ModelError, match="other vectors"):
        model.read_dc(tmp_path, 1)


def seeded_setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=2.5\n")
    netlist.write_text("XQ1 c b e 0 npn13G2 nx=1\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
            "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_LV": "1.2", "SIGNOFF_TEMP": "27"}


def fake_ramp(ramps, monkeypatch):
    def ramp(setting, folder, circuit, what):
        ramps.append(circuit)
        (Path(folder) / "seed.ic").write_text(".ic v(vcc) = 2.5\n.ic v(xfe.xq1.t) = 0\n")
        return 1.5

    monkeypatch.setattr(model.spice_run, "cold_start", ramp)


def test_seeded_deck_sets_every_node_thermal_ones_too(tmp_path, monkeypatch):
    setting = seeded_setting(tmp_path)
    ramps = []
    fake_ramp(ramps, monkeypatch)
    deck, seconds = model.spice_run.seeded(setting, tmp_path, "ac", model.ac_deck(setting, code=63), "case")
    lines = deck.splitlines()
    start = lines.index(".control")
    assert seconds == 1.5
    assert lines[start - 2:start] == [".nodeset v(vcc)=2.5", ".nodeset v(xfe.xq1.t)=0"]
    assert ramps[0][-1] == ".option rshunt=1e9" and "vd5 d5 0 1.2" in ramps[0]
    assert not any(line.startswith(".include") for line in ramps[0])
    assert "selft=0" in (tmp_path / "ac_seed" / "cells_no_heating.spice").read_text()
    assert "[off]=1" not in deck
    hot, _ = model.spice_run.seeded(dict(setting, SIGNOFF_TEMP="100"), tmp_path, "ac",
                          model.ac_deck(setting, code=63), "case")
    assert "[off]=1" in hot


def test_the_demux_ramp_brings_its_clock_and_data_up_with_vcc(tmp_path, monkeypatch):
    setting = seeded_setting(tmp_path)
    ramps = []
    fake_ramp(ramps, monkeypatch)
    deck, _ = model.spice_run.seeded(setting, tmp_path, "demux", model.demux_deck(setting), "case",
                           model.demux_drive(setting))
    assert [line for line in ramps[0] if line.startswith(("ehold", "vck", "vdp", "vdn"))] == [
        "ehold_ckp_src ckp_src 0 vcc 0 0.62", "ehold_ckn_src ckn_src 0 vcc 0 0.62",
        "ehold_dsp dsp 0 vcc 0 0.88", "ehold_dsn dsn 0 vcc 0 1"]
    assert "vckp ckp_src 0 sin({vdd-0.95} 0.125 2g 0 0 0)" in deck.splitlines()
    assert "ehold" not in deck


def test_the_demux_drive_is_the_deck_at_time_zero():
    setting = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
               "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_LV": "1.2"}
    starts = {}
    for line in model.demux_deck(setting).splitlines():
        found = re.match(r"(v\w+) \S+ 0 (?:sin\(|pwl\(0 )\{vdd(-[\d.]+)?\}", line)
        if found:
            starts[found.group(1)] = 2.5 + float(found.group(2) or 0)
    assert starts == pytest.approx(model.demux_drive(setting))


def test_dc_halves_keep_the_sweeps_grid():
    path = model.dc_path((0, 63), model.DC_SPAN)
    rows = [point["row"] for point in path.points if point["row"]]
    up = [source for name, code, source in rows if name == "dc0_up"]
    down = [source for name, code, source in rows if name == "dc63_down"]
    assert up == [round(0.004 * number, 12) for number in range(81)] and up[-1] == 0.32
    assert down == [-value for value in up]
    assert len(path.starts) == 4 and {point["code"] for point in path.points[path.starts[2]:]} == {63}
    fine = model.dc_path((19,), (0.00746, 0.0001))
    assert max(point["sweep"] for point in fine.points) == 0.0148
    with pytest.raises(model.ModelError, match="outside"):
        model.dc_path((64,), model.DC_SPAN)


def test_dc_deck_runs_one_analysis_per_half_from_a_ramp(tmp_path):
    setting = dict(seeded_setting(tmp_path), SIGNOFF_DIR=str(tmp_path))
    lines = model.dc_deck(setting, codes=(32,), control=["rusage time"]).splitlines()
    sweeps = [line for line in lines if line.startswith("dc ")]
    assert len(sweeps) == 2 and sweeps[0].startswith("dc vpath 0 ")
    assert lines[lines.index(".endc") - 1] == "rusage time"
    assert any(line.endswith("[off]=1") for line in lines)
    assert "bvcc vcc 0 v = {vdd} * v(rail)" in lines
    assert [line for line in lines if line.startswith("wrdata")][1].startswith("wrdata dc32_down_path.dat ")


def test_dc_files_are_read_as_one_rising_sweep(tmp_path):
    path = model.dc_path((38,), (0.004, 0.002))
    names = ["v-sweep"] + [f"v({node})" for node in path.driven] + ["v(inp,inn)"] + model.STAGE_NODES
    for number, (first, last) in enumerate(path.analyses()):
        rows = [[index] + [path.points[index][node] for node in path.driven]
                + [path.points[index]["sweep"] / 2] + [0.0] * len(model.STAGE_NODES)
                for index in range(first, last + 1)]
        (tmp_path / f"{model.dc_names((38,))[number]}_path.dat").write_text(
            " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    model.dc_files(tmp_path, (38,), (0.004, 0.002))
    assert (tmp_path / "dc38_up.dat").read_text().splitlines()[0].split() == ["v-sweep", "v(inp,inn)"] \
        + model.STAGE_NODES
    data = model.read_dc(tmp_path, 38)
    assert list(data["v-sweep"]) == [-0.008, -0.004, 0.0, 0.004, 0.008]
    assert list(data["v(inp,inn)"]) == [-0.004, -0.002, 0.0, 0.002, 0.004]
