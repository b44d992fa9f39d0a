import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Offsets in range: the code moves against the offset by offset / step
@pytest.mark.parametrize("offset_mv, expected", [(10.0, 22), (-10.0, 42)])
def test_offset_in_range(tmp_path, offset_mv, expected):
    result = trim.run(tmp_path, offset_mv, dac_step_mv=1.0)
    assert result["status"] == "done"
    assert result["stuck"] == 0
    assert abs(result["code"] - expected) <= 1
    assert 0.0 < result["cal_time_us"] < 40.0


def test_measured_table(tmp_path):
    table = [(code - 32) * 1.25 for code in range(64)]
    result = trim.run(tmp_path, 10.0, dac_table_mv=table)
    assert result["status"] == "done"
    assert abs(result["code"] - 24) <= 1


@pytest.mark.parametrize("offset_mv, status, code", [(40.0, "code_stuck_low", 0), (-40.0, "code_stuck_high", 63)])
def test_out_of_range_is_stuck(tmp_path, offset_mv, status, code):
    result = trim.run(tmp_path, offset_mv, dac_step_mv=1.0)
    assert result["stuck"] == 1
    assert result["status"] == status
    assert result["code"] == code


def test_trace_written(tmp_path):
    trace = tmp_path / "trace.csv"
    trim.run(tmp_path / "run", 5.0, dac_step_mv=1.0, trace=trace)
    lines = trace.read_text().splitlines()
    assert lines[0] == "time_us,code,ones"
    first = lines[1].split(",")
    assert first[1] == "32" and first[2] == "128"
    assert len(lines) > 100


# Host traffic while muted, and the decaying step of a host gone quiet
def test_traffic_during_trim(tmp_path):
    result = trim.run(tmp_path, 2.0, dac_step_mv=1.0, traffic="prbs31")
    assert result["status"] == "input_not_quiet"
    assert result["error_code"] == 5
    assert result["stuck"] == 0


def test_decaying_step(tmp_path):
    result = trim.run(tmp_path, 6.4, dac_step_mv=1.0, step_mv=5.7)
    assert result["status"] == "done"
    assert abs(result["code"] - 26) <= 1
    assert result["cal_time_us"] < 40.0


# Bad arguments
def test_both_step_and_table(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.run(tmp_path, 5.0, dac_step_mv=1.0, dac_table_mv=[float(code) for code in range(64)])


def test_neither_step_nor_table(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.run(tmp_path, 5.0)


def test_short_table(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.run(tmp_path, 5.0, dac_table_mv=[float(code) for code in range(63)])


def test_falling_table(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.run(tmp_path, 5.0, dac_table_mv=[32.0 - code for code in range(64)])


@pytest.mark.parametrize("arguments", [
    {"traffic": "pattern"},
    {"leak": 1.5},
    {"seed": 0},
    {"noise_mv": float("nan")},
])
def test_bad_setting(tmp_path, arguments):
    with pytest.raises(trim.TrimError):
        trim.run(tmp_path, 5.0, dac_step_mv=1.0, **arguments)


def test_no_iverilog(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.shutil, "which", lambda name: None)
    with pytest.raises(trim.TrimError):
        trim.run(tmp_path, 5.0, dac_step_mv=1.0)


# Result lines
def test_parse_good_log():
    values = trim.parse((CASES / "trim_good.log").read_text())
    assert values["code"] == 25
    assert values["cal_time_cycles"] == 904


@pytest.mark.parametrize("name", ["trim_garbled.log", "trim_missing_code.log"])
def test_parse_bad_log(name):
    with pytest.raises(trim.TrimError):
        trim.parse((CASES / name).read_text())


# Command line
def test_garbled_table_fails():
    with pytest.raises(trim.TrimError, match="x34.7"):
        trim.read_table(CASES / "cli_dac_table_garbled.txt")


def test_bad_number_on_the_command_line(capsys):
    with pytest.raises(SystemExit) as stopped:
        trim.main(["--offset-mv", "ten", "--dac-step-mv", "1.2"])
    assert stopped.value.code == 2
    assert capsys.readouterr().err == "trim: argument --offset-mv: invalid float value: 'ten'\n"
