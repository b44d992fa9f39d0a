import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BINARY = b"\xff\xfe\x00\x81garbled\x00\x9c\n"


def run(script, *arguments, environment=None, command=None):
    """Run a script as a person would, without signoff's variables."""
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment or {})
    command = command or [sys.executable, str(ROOT / script)]
    return subprocess.run(command + [str(argument) for argument in arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def refused(result, words, code=None):
    """One line on stderr holding words, no traceback, and a non-zero exit."""
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0, result.stdout
    if code is not None:
        assert result.returncode == code
    assert "Traceback" not in result.stderr
    assert len(lines) == 1, result.stderr
    assert words in lines[0]


@pytest.fixture
def empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    return path


@pytest.fixture
def binary(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(BINARY)
    return path


# Benches outside signoff

@pytest.mark.parametrize("script", ["benches/flow.py", "benches/logic.py", "benches/power.py",
                                    "benches/deser_post.py", "benches/deser.py", "benches/bias.py",
                                    "benches/input.py", "benches/ck_input.py"])
def test_bench_without_signoff_refuses(script):
    refused(run(script), "SIGNOFF_DIR")


def test_flow_script_without_signoff_refuses():
    refused(run(None, command=["bash", str(ROOT / "flow" / "run.sh")]), "make flow", code=1)


def test_flow_script_without_flow_home_refuses(tmp_path):
    result = run(None, command=["bash", str(ROOT / "flow" / "run.sh")],
                 environment={"SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path)})
    refused(result, "FLOW_HOME", code=1)


# Deserialiser post script

def deser_run(tmp_path, case=None, data=None):
    if case:
        shutil.copy(CASES / case, tmp_path / "deser.txt")
    if data is not None:
        (tmp_path / "deser.txt").write_bytes(data)
    return run("benches/deser_post.py", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"})


def test_deser_post_missing_file(tmp_path):
    refused(deser_run(tmp_path), "no wrdata file")


@pytest.mark.parametrize("case, words", [("wrdata_garbled.txt", "not a number"),
                                         ("wrdata_tran.txt", "has no vector v(vcc)"),
                                         ("cli_deser_no_words.txt", "fewer than two words")])
def test_deser_post_bad_file(tmp_path, case, words):
    refused(deser_run(tmp_path, case), words)


@pytest.mark.parametrize("data, words", [(b"", "empty file"), (BINARY, "decode")])
def test_deser_post_empty_or_binary(tmp_path, data, words):
    refused(deser_run(tmp_path, data=data), words)


# Eye plot

def eye(path, tmp_path, *options):
    return run("scripts/plot_eye.py", path, "--out", tmp_path / "eye.png", *options)


def test_eye_missing_file(tmp_path):
    refused(eye(tmp_path / "lane.dat", tmp_path), "no wrdata file")


def test_eye_empty_file(tmp_path, empty):
    refused(eye(empty, tmp_path), "empty file")


def test_eye_garbled_file(tmp_path):
    refused(eye(CASES / "wrdata_garbled.txt", tmp_path), "not a number")


def test_eye_binary_file(tmp_path, binary):
    refused(eye(binary, tmp_path), "not a text file")


def test_eye_wrong_vector(tmp_path):
    refused(eye(CASES / "wrdata_tran.txt", tmp_path, "--vector", "pre_p"), "found 0: none")


def test_eye_transient_needed(tmp_path):
    refused(eye(CASES / "wrdata_ac.txt", tmp_path), "no time vector")


@pytest.mark.parametrize("after, words, code", [("soon", "invalid float value", 2),
                                                ("nan", "finite", 1),
                                                ("1", "before the 1 s skipped", 1)])
def test_eye_bad_start(tmp_path, after, words, code):
    refused(eye(CASES / "wrdata_tran.txt", tmp_path, "--vector", "v(out)", "--after", after),
            words, code)


def test_eye_without_eye(tmp_path):
    refused(eye(CASES / "wrdata_tran.txt", tmp_path, "--vector", "v(out)", "--after", "0"),
            "no phase has both")
    assert not (tmp_path / "eye.png").exists()


# Bathtub and trace plots

@pytest.mark.parametrize("script, good", [("scripts/plot_bathtub.py", "bathtub_good.csv"),
                                          ("scripts/plot_trace.py", "cli_trace_good.csv")])
def test_plot_missing_empty_binary(tmp_path, empty, binary, script, good):
    output = tmp_path / "plot.png"
    refused(run(script, tmp_path / "none.csv", output), "cannot read")
    refused(run(script, empty, output), "plot_")
    refused(run(script, binary, output), "not a text file")
    refused(run(script, CASES / good, tmp_path / "folder" / "plot.png"), "No such file or directory")
    refused(run(script, CASES / good), "the following arguments are required", code=2)
    assert not output.exists()


def test_bathtub_garbled(tmp_path):
    refused(run("scripts/plot_bathtub.py", CASES / "bathtub_garbled.csv", tmp_path / "plot.png"),
            "could not convert")


@pytest.mark.parametrize("case, words", [("cli_trace_garbled.csv", "invalid literal"),
                                         ("cli_trace_out_of_range.csv", ":3: code or ones count")])
def test_trace_bad_file(tmp_path, case, words):
    refused(run("scripts/plot_trace.py", CASES / case, tmp_path / "plot.png"), words)


def test_trace_good_file(tmp_path):
    result = run("scripts/plot_trace.py", CASES / "cli_trace_good.csv", tmp_path / "plot.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "plot.png").stat().st_size > 0


# Layout plot, inside KLayout

def layout(gds, png):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    return run(None, command=[klayout, "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}", "-r",
                              str(ROOT / "scripts" / "plot_layout.py")])


def test_layout_bad_gds(tmp_path, empty, binary):
    png = tmp_path / "layout.png"
    refused(layout(tmp_path / "none.gds", png), "no GDS at")
    refused(layout(empty, png), "is empty")
    refused(layout(binary, png), "cannot read")
    refused(layout(binary, tmp_path / "folder" / "layout.png"), "no folder for")
    assert not png.exists()


# Budget, datasheet and channel fit

def test_budget_channel_file(tmp_path, empty, binary):
    refused(run("scripts/budget.py", "--channel", tmp_path / "fit.txt"), "no channel fit output")
    refused(run("scripts/budget.py", "--channel", empty), "holds no ladder_loss_8g_db")
    refused(run("scripts/budget.py", "--channel", binary), "holds no ladder_loss_8g_db")
    refused(run("scripts/budget.py", "--channel", CASES / "budget_channel_fit_no_peak.txt"),
            "pulse peak")


@pytest.mark.parametrize("corners, words", [("tt,slow", "unknown corner 'slow'"), ("", "unknown corner ''")])
def test_budget_bad_corner(corners, words):
    refused(run("scripts/budget.py", "--corners", corners), words, code=2)


def test_datasheet_without_reports(tmp_path):
    refused(run("scripts/datasheet.py", "--signoff", tmp_path, "--output", tmp_path / "sheet.md"),
            "no report of signoff/tyrvik.toml")
    assert not (tmp_path / "sheet.md").exists()


@pytest.mark.parametrize("text, words", [(None, "Expecting"), ("[1, 2]", "no report object"),
                                         ('{"name": "tyrvik", "verdict": "PASS", "checks": []}',
                                          "checks is not an object"),
                                         ('{"name": "tyrvik", "verdict": "PASS", "checks": '
                                          '{"spec": {"status": "pass", "items": [3]}}}',
                                          "an item of check spec")])
def test_datasheet_garbled_report(tmp_path, text, words):
    (tmp_path / "tyrvik").mkdir()
    report = tmp_path / "tyrvik" / "report.json"
    if text is None:
        shutil.copy(CASES / "datasheet_report_garbled.json", report)
    else:
        report.write_text(text)
    refused(run("scripts/datasheet.py", "--signoff", tmp_path, "--output", tmp_path / "sheet.md"), words)


def test_datasheet_unknown_option():
    refused(run("scripts/datasheet.py", "--pages", "2"), "unrecognized arguments", code=2)


def test_channel_fit_arguments_and_ngspice(tmp_path):
    refused(run("channel/fit.py", "--loss", "6"), "unrecognized arguments", code=2)
    refused(run("channel/fit.py", environment={"PATH": str(tmp_path)}), "ngspice not found on PATH")


# Trim harness

def trim(tmp_path, *arguments):
    return run("scripts/trim.py", "--folder", tmp_path / "trim", *arguments)


@pytest.mark.parametrize("arguments, words, code", [
    (["--offset-mv", "ten"], "trim: argument --offset-mv: invalid float value: 'ten'", 2),
    (["--offset-mv", "1", "--seed", "1.5"], "argument --seed: invalid int value", 2),
    (["--offset-mv", "1", "--traffic", "loud"], "argument --traffic: invalid choice", 2),
    (["--offset-mv", "nan", "--dac-step-mv", "1.2"], "offset_mv must be finite", 1),
    (["--offset-mv", "1", "--dac-step-mv", "-1.2"], "dac_step_mv must be positive", 1),
    (["--offset-mv", "1", "--dac-step-mv", "1.2", "--seed", "0"], "seed must be an integer", 1),
    (["--offset-mv", "1"], "give exactly one of dac_step_mv and dac_table_mv", 1),
])
def test_trim_bad_setting(tmp_path, arguments, words, code):
    refused(trim(tmp_path, *arguments), words, code)


def test_trim_bad_table(tmp_path, empty, binary):
    refused(trim(tmp_path, "--offset-mv", "1", "--dac-table", tmp_path / "none.txt"), "cannot read DAC table")
    refused(trim(tmp_path, "--offset-mv", "1", "--dac-table", CASES / "cli_dac_table_garbled.txt"),
            "could not convert string to float: 'x34.7'")
    refused(trim(tmp_path, "--offset-mv", "1", "--dac-table", empty), "needs 64 values")
    refused(trim(tmp_path, "--offset-mv", "1", "--dac-table", binary), "cannot read DAC table")


def test_trim_folder_is_a_file(tmp_path, empty):
    refused(run("scripts/trim.py", "--folder", empty, "--offset-mv", "1", "--dac-step-mv", "1.2"),
            "File exists")
