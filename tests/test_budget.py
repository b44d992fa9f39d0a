import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import budget  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEPS = budget.model.STEPS_PER_UI


def cursor_taps(cursors, steps=STEPS):
    """Flat-topped pulse holding each cursor for one unit interval."""
    return np.repeat(np.asarray(cursors, dtype=float), steps)


def write_taps(path, taps):
    lines = [f"step_s {budget.model.STEP:.9e}", f"ui_s {budget.model.UI:.9e}", f"taps {taps.size}"]
    path.write_text("\n".join(lines + [f"{value:.9e}" for value in taps]) + "\n")


def model_run(tmp_path, case="budget_model.log", corner="tt"):
    folder = tmp_path / "model"
    (folder / corner).mkdir(parents=True)
    shutil.copy(CASES / case, folder / corner / "command.log")
    return folder


def frontend_run(tmp_path, case="budget_values.csv"):
    folder = tmp_path / case.split(".")[0]
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / case, folder / "values.csv")
    return folder


def row(table, start):
    found = [entry for entry in table.rows if entry[0].startswith(start)]
    assert len(found) == 1, start
    return found[0][1]


# Readers

def test_channel_fit():
    found = budget.parse_channel_fit((CASES / "budget_channel_fit.txt").read_text(), "case")
    assert found["loss_8g_db"] == pytest.approx(5.247)
    assert found["ladder_loss_8g_db"] == pytest.approx(5.0)
    assert found["pulse_peak"] == pytest.approx(0.3598)
    assert found["pulse_peak_ps"] == pytest.approx(470.9)


def test_channel_fit_without_peak_fails():
    with pytest.raises(budget.BudgetError, match="pulse peak"):
        budget.parse_channel_fit((CASES / "budget_channel_fit_no_peak.txt").read_text(), "case")


def test_figures_missing_and_repeated():
    with pytest.raises(budget.BudgetError, match="holds no b"):
        budget.parse_figures("a = 1\n", ["a", "b"], "case")
    with pytest.raises(budget.BudgetError, match="twice"):
        budget.parse_figures("a = 1\na = 2\n", ["a"], "case")
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.parse_figures("a = one\n", ["a"], "case")


def test_model_figures(tmp_path):
    found = budget.model_figures("tt", model_run(tmp_path))
    assert found["noise_mv_rms"] == 0.5
    assert found["trim_down_mv"] == 28


def test_model_figures_garbled_and_missing(tmp_path):
    with pytest.raises(budget.BudgetError, match="noise_mv_rms is nan"):
        budget.model_figures("tt", model_run(tmp_path, "budget_model_garbled.log"))
    with pytest.raises(budget.BudgetError, match="signoff sim signoff/tyrvik.toml model"):
        budget.model_figures("ss_hot", tmp_path / "model")


def test_frontend_offsets(tmp_path):
    # the worst of the residual samples, which is not the last
    assert budget.frontend_offsets("tt", frontend_run(tmp_path)) == (5.0, 1.2)
    assert budget.frontend_offsets("ss_hot", frontend_run(tmp_path)) == (6.5, None)


def test_frontend_offsets_garbled_and_missing(tmp_path):
    with pytest.raises(budget.BudgetError, match="expected 5 fields"):
        budget.frontend_offsets("tt", frontend_run(tmp_path, "budget_values_garbled.csv"))
    with pytest.raises(budget.BudgetError, match="--samples 10"):
        budget.frontend_offsets("tt", tmp_path / "nowhere")
    assert budget.frontend_offsets("ss_hot", tmp_path / "nowhere", required=False) == (None, None)
    assert budget.frontend_offsets("ff_cold", frontend_run(tmp_path), required=False) == (None, None)
    with pytest.raises(budget.BudgetError, match="0 offset_raw_sigma values at ff_cold"):
        budget.frontend_offsets("ff_cold", frontend_run(tmp_path))


# Arithmetic

def test_pad_eye_worst_pattern():
    # 40 mVppd: 2 x 0.04 x (0.4 - 0.1 - 0.05) = 20 mV
    eye, main, isi = budget.pad_eye(cursor_taps([0.0, 0.1, 0.4, -0.05]), 0.04)
    assert eye == pytest.approx(0.02)
    assert main == pytest.approx(0.4)
    assert isi == pytest.approx(0.15)


def test_pad_eye_takes_the_best_phase():
    taps = cursor_taps([0.0, 0.1, 0.4, -0.05])
    # a narrow spike at one phase: more ISI at that phase than the flat top gives
    taps[STEPS + 3] = 0.3
    eye, _, _ = budget.pad_eye(taps, 0.04)
    assert eye == pytest.approx(0.02)
    assert budget.pad_eye(-taps, 0.04)[0] < 0


def test_prbs7_eye_meets_worst_pattern():
    # PRBS7 holds every three-bit pattern, so its eye is the worst pattern's
    assert budget.prbs7_pad_eye(cursor_taps([0.0, 0.1, 0.4, -0.05]), 0.04) == \
        pytest.approx(0.02, rel=0.01)


def test_chain_gain():
    figures = {"preamp_gain": 2, "la1_gain": 5, "la2_gain": 5, "la3_gain": 4}
    assert budget.chain_gain_db(figures) == pytest.approx(20 * math.log10(200))


def test_sensitivity_terms(tmp_path):
    figures = budget.model_figures("tt", model_run(tmp_path))
    table = budget.sensitivity_budget("tt", figures, cursor_taps([0.0, 0.1, 0.4, -0.05]))
    # 2 x 7.034 x 0.5 + 2 x 0.5 + 2 x 0.05 mV
    assert row(table, "Eye needed at the pad") == pytest.approx(2 * 7.0345 * 0.5 + 1.1, rel=1e-3)
    assert row(table, "Source swing, main cursor") == pytest.approx((7.0345 + 1.1) / 0.8, rel=1e-3)
    assert row(table, "Source swing, worst") == pytest.approx((7.0345 + 1.1) / 0.5, rel=1e-3)


@pytest.mark.parametrize("up, down", [(30.0, 28.0), (28.0, 30.0)])
def test_offset_terms(up, down):
    figures = {"dac_step_mv": 1.0, "trim_up_mv": up, "trim_down_mv": down, "offset_mv": 0.2}
    table = budget.offset_budget("tt", figures, 5.0, 1.2)
    assert row(table, "Smallest trim reach") == 28.0
    assert row(table, "Trim reach in raw sigmas") == pytest.approx(5.6)
    assert row(table, "Raw offset at 4.5 sigma") == pytest.approx(22.5)
    assert row(table, "Residual after trim, step / 2") == pytest.approx(0.5)


def test_budget_text(tmp_path):
    taps = tmp_path / "taps.txt"
    write_taps(taps, cursor_taps([0.0, 0.1, 0.4, -0.05] + [0.0] * 12))
    text = budget.budget(["tt", "ss_hot"], (CASES / "budget_channel_fit.txt").read_text(), taps,
                         model_run(tmp_path), frontend_run(tmp_path), [tmp_path / "lane"])
    assert "Loss budget" in text and "Offset budget at tt" in text
    assert "ss_hot" not in text
    assert any(line.split()[:6] == ["Pad", "eye,", "simulated", "at", "tt", "not"]
               for line in text.splitlines())


def test_lane_eye_from_the_first_run_that_holds_it(tmp_path):
    for name, eye in (("run", 19.1), ("sim", 18.2)):
        (tmp_path / name / "tt").mkdir(parents=True)
        (tmp_path / name / "tt" / "command.log").write_text(f"eye_pad_mv = {eye}\n")
    assert budget.lane_figures("tt", [tmp_path / "run", tmp_path / "sim"])["eye_pad_mv"] == 19.1
    assert budget.lane_figures("tt", [tmp_path / "none", tmp_path / "sim"])["eye_pad_mv"] == 18.2
    assert budget.lane_figures("ss_hot", [tmp_path / "run", tmp_path / "sim"]) is None


def test_corner_names_on_the_command_line():
    assert budget.corner_list("tt, ss_hot") == ["tt", "ss_hot"]
    with pytest.raises(budget.argparse.ArgumentTypeError, match="unknown corner 'slow'"):
        budget.corner_list("tt,slow")
