import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import plot_bathtub  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_read_and_opening():
    title, phases, rates = plot_bathtub.read_bathtub(CASES / "bathtub_good.csv")
    assert "rj 0.3 ps rms" in title
    assert phases[0] == -0.5 and rates[3] == 1e-40
    # -0.2 to 0.2 UI meet 1e-12, -0.3 and 0.3 do not
    assert plot_bathtub.opening_ui(phases, rates) == pytest.approx(0.4)


def test_opening_shut():
    assert plot_bathtub.opening_ui([-0.1, 0.0, 0.1], [1e-3, 1e-9, 1e-3]) == 0.0


@pytest.mark.parametrize("case, message", [("bathtub_garbled.csv", "could not convert"),
                                           ("bathtub_no_comment.csv", "no comment line")])
def test_bad_input_fails(case, message):
    with pytest.raises(plot_bathtub.BathtubError, match=message):
        plot_bathtub.read_bathtub(CASES / case)


def test_plot_writes_png(tmp_path):
    output = tmp_path / "bathtub.png"
    assert plot_bathtub.plot(CASES / "bathtub_good.csv", output) == pytest.approx(0.4)
    assert 0 < output.stat().st_size < 100_000


def test_binary_file_fails(tmp_path):
    path = tmp_path / "bathtub.csv"
    path.write_bytes(b"\xff\xfe\x00phase")
    with pytest.raises(plot_bathtub.BathtubError, match="not a text file"):
        plot_bathtub.read_bathtub(path)


def test_unwritable_plot_fails_in_one_line(tmp_path, capsys):
    assert plot_bathtub.main([str(CASES / "bathtub_good.csv"), str(tmp_path / "none" / "b.png")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("plot_bathtub: ") and error.count("\n") == 1
