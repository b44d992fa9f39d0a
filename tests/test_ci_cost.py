import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ci_cost  # noqa: E402


def test_children_line_of_times():
    assert ci_cost.cpu_minutes("183m30.250s 16m29.750s") == pytest.approx(200.0)
    assert ci_cost.cpu_minutes("0m0.006s 0m0.000s") == pytest.approx(0.0001)


@pytest.mark.parametrize("line", ["", "12m3.5s", "12m3.5s 1m0.2s 2m0s", "12:03 1:00", "3.5s 1m0s"])
def test_unreadable_line_fails(line):
    with pytest.raises(ValueError):
        ci_cost.cpu_minutes(line)


def test_prints_wall_and_cpu(capsys):
    assert ci_cost.main(["--cpu", "100m0s 20m0s", "--wall", "1800", "--cores", "2"]) == 0
    assert capsys.readouterr().out.strip() == (
        "ci: wall time 30.0 minutes on 2 cores, CPU total 120.0 minutes (aim at most 200)")


def test_unreadable_cpu_exits_one(capsys):
    assert ci_cost.main(["--cpu", "garbled", "--wall", "60", "--cores", "8"]) == 1
    assert "CPU total unknown" in capsys.readouterr().err
