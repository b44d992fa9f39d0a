import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sweep_path  # noqa: E402


def test_an_analysis_starts_from_every_node_it_drives():
    path = sweep_path.SweepPath(moved=["sweep"], held=["code"])
    assert path.driven == ["rail", "sweep", "code"]
    with pytest.raises(sweep_path.BenchError, match="starts from"):
        path.start(sweep=0.0)
    path.start(code=5, sweep=0.0)
    path.measure("up", 5, [0.004, 0.008])
    with pytest.raises(sweep_path.BenchError, match="only the sweep inside"):
        path.move(code=6)
    with pytest.raises(sweep_path.BenchError, match="moves the sweep"):
        sweep_path.SweepPath(moved=["centring"], held=["code"])
    assert path.analysis(0, "up_path", ["v(a)"]) == [
        f"dc vpath 0 {sweep_path.RAMP_POINTS + 2} 1", "wrdata up_path.dat v(rail) v(sweep) v(code) v(a)"]
    sources = path.sources()
    assert sources[0] == "vpath path 0 0"
    assert [line.split()[0] for line in sources[1:]] == ["brail", "bsweep", "bcode"]


def test_the_code_bits_are_the_code_at_full_rail_and_zero_at_none():
    lines = sweep_path.code_bits().splitlines()
    assert [line.split()[:3] for line in lines] == [[f"bd{bit}", f"d{bit}", "0"] for bit in range(6)]

    def level(line, code, rail):
        text = line.split(" v = ", 1)[1].replace("{vdd_lv}", "1.2")
        return eval(text.replace("v(rail)", str(rail)).replace("v(code)", str(code)), {"floor": math.floor})

    for code in (0, 19, 32, 37, 63):
        assert [level(line, code, 1.0) for line in lines] == [1.2 * (code >> bit & 1) for bit in range(6)]
        assert [level(line, code, 0.0) for line in lines] == [0.0] * 6


def test_the_ramp_aid_is_zero_from_its_end_on():
    lines = sweep_path.ramp_aid("xfe").splitlines()
    assert len(lines) == len(sweep_path.FLOATING) == 34
    assert lines[0] == "baid0 xfe.xbias.a 0 i = 1n * v(xfe.xbias.a) * max(0, 1 - v(rail) / 0.8)"
    assert all(line.split()[1].startswith(("xfe.xbias.", "xfe.xdac.")) for line in lines)


def test_measured_rows_are_checked_against_the_path(tmp_path):
    path = sweep_path.SweepPath(moved=["sweep"], held=["code"])
    path.start(row=("up", 7, 0.0), code=7, sweep=0.0)
    path.measure("up", 7, [0.004])
    names = ["v-sweep", "v(rail)", "v(sweep)", "v(code)", "v(out)"]
    rows = [[number, point["rail"], point["sweep"], point["code"], 10.0 * number]
            for number, point in enumerate(path.points)]

    def write():
        (tmp_path / "run.dat").write_text(" ".join(names) + "\n"
                                          + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")

    write()
    found = sweep_path.measured_rows(tmp_path, path, ["run"])
    assert [row for row, _ in found] == [("up", 7, 0.0), ("up", 7, 0.004)]
    assert [values["v(out)"] for _, values in found] == [10.0 * sweep_path.RAMP_POINTS,
                                                         10.0 * (sweep_path.RAMP_POINTS + 1)]
    rows[-1][3] = 8
    write()
    with pytest.raises(sweep_path.BenchError, match="not the path"):
        sweep_path.measured_rows(tmp_path, path, ["run"])
