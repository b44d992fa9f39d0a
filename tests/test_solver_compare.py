import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import solver_compare  # noqa: E402
from scripts.solver_compare import Waves  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def small_demux(monkeypatch):
    """The demux bench's waveform file cut down to the clock and one output, as in the cases."""
    monkeypatch.setitem(solver_compare.WAVEFORMS, "demux",
                        {"demux.txt": Waves(0.2e-9, ("ck2", "d0"), "ck2", ("d0",))})


def run_folder(root, name, wave="solver_demux_before.txt", log="solver_before.log", corner="tt"):
    """A signoff run folder holding one demux run made of case files."""
    folder = root / name / "spec" / "demux" / corner
    folder.mkdir(parents=True)
    if wave:
        shutil.copy(CASES / wave, folder / "demux.txt")
    if log:
        shutil.copy(CASES / log, folder / "command.log")
    return root / name


def compared(tmp_path, capsys, **after):
    before = run_folder(tmp_path, "before")
    status = solver_compare.main([str(before), str(run_folder(tmp_path, "after", **after))])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# bits and crossings

def test_a_run_against_itself_is_the_same(tmp_path, capsys):
    status, out, _ = compared(tmp_path, capsys, log="solver_before.log")
    assert status == 0
    assert "demux at tt" in out
    assert "bits equal: yes (1 x 7 = 7 bits, 0 differ)" in out
    assert "largest crossing shift 0.000 ps" in out
    assert out.rstrip().endswith("same bits, crossings within 1 ps and stepped figures within their step")


def test_a_small_shift_keeps_the_bits_and_is_measured(tmp_path, capsys):
    status, out, _ = compared(tmp_path, capsys, wave="solver_demux_after.txt", log="solver_after.log")
    assert status == 0
    assert "bits equal: yes" in out
    assert re.search(r"largest crossing shift 0\.400 ps \((ck2|d0)\)", out)


def test_a_shift_of_a_picosecond_or_more_differs(tmp_path, capsys):
    status, out, _ = compared(tmp_path, capsys, wave="solver_demux_late.txt")
    assert status == 1
    assert "largest crossing shift 1.500 ps" in out
    assert out.rstrip().endswith("the runs differ")


def test_a_flipped_bit_differs(tmp_path, capsys):
    status, out, _ = compared(tmp_path, capsys, wave="solver_demux_flipped.txt")
    assert status == 1
    assert "bits equal: no (1 x 7 = 7 bits, 1 differ)" in out
    # the flipped bit adds no edges, it moves two of them by a unit interval
    assert "largest crossing shift 500.000 ps (d0)" in out


def test_a_lost_crossing_differs(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(solver_compare.WAVEFORMS, "demux",
                        {"demux.txt": Waves(0.2e-9, ("d0",), "ck2", ("d0",))})
    before = run_folder(tmp_path, "before")
    after = run_folder(tmp_path, "after")
    lines = (after / "spec/demux/tt/demux.txt").read_text().splitlines()
    # d0 held at its last level from 3 ns on
    held = [line.split() for line in lines]
    last = None
    for fields in held[1:]:
        if float(fields[0]) >= 3e-9:
            last = last or fields[2]
            fields[2] = last
    (after / "spec/demux/tt/demux.txt").write_text("\n".join(" " + " ".join(f) for f in held) + "\n")
    assert solver_compare.main([str(before), str(after)]) == 1
    assert "crossing counts differ: d0" in capsys.readouterr().out


# printed figures

def test_figures_are_listed_with_their_difference_and_step(tmp_path, capsys):
    _, out, _ = compared(tmp_path, capsys, log="solver_after.log")
    assert "aperture_ps: 2.0509 -> 2.0513, difference +0.0004  (step 0.244141: holds)" in out
    assert "early_margin_ps: 10.25 -> 10.5, difference +0.25  (step 0.25: holds)" in out
    assert "errors: 0 -> 0, difference +0  (step 0: holds)" in out
    assert "eye_la3_mv: 250.123 -> 250.2, difference +0.077\n" in out


def test_a_stepped_figure_beyond_its_step_differs(tmp_path, capsys):
    status, out, _ = compared(tmp_path, capsys, log="solver_after_moved.log")
    assert status == 1
    assert "aperture_ps: 2.0509 -> 2.4, difference +0.3491  (step 0.244141: moved)" in out
    assert "errors: 0 -> 1, difference +1  (step 0: moved)" in out


def test_a_figure_printed_once_differs(tmp_path, capsys):
    before = run_folder(tmp_path, "before")
    after = run_folder(tmp_path, "after")
    log = after / "spec/demux/tt/command.log"
    log.write_text(log.read_text().replace("eye_la3_mv = 250.123\n", ""))
    assert solver_compare.main([str(before), str(after)]) == 1
    assert "eye_la3_mv: printed in one run only" in capsys.readouterr().out


def test_a_deck_bench_takes_its_deck_log_and_its_post_script_log(tmp_path, capsys):
    for name in ("before", "after"):
        folder = run_folder(tmp_path, name, log=None)
        shutil.copy(CASES / "solver_no_figures.log", folder / "spec/demux/tt/run.log")
        (folder / "spec/demux/tt/post.log").write_text("errors = 0\nduty_pct = 50.1\n")
    assert solver_compare.main([str(tmp_path / "before"), str(tmp_path / "after")]) == 0
    out = capsys.readouterr().out
    assert "errors: 0 -> 0" in out and "duty_pct: 50.1 -> 50.1" in out


# what fails the comparison

def test_a_missing_waveform_file_fails(tmp_path, capsys):
    status, out, err = compared(tmp_path, capsys, wave=None)
    assert status == 2 and out == ""
    assert re.search(r"solver_compare: no waveform file at .*after/spec/demux/tt/demux.txt", err)


def test_a_garbled_waveform_file_fails(tmp_path, capsys):
    status, _, err = compared(tmp_path, capsys, wave="solver_demux_garbled.txt")
    assert status == 2
    assert "NaN or infinite values" in err


def test_a_missing_or_empty_log_fails(tmp_path, capsys):
    status, _, err = compared(tmp_path, capsys, log=None)
    assert status == 2
    assert "holds no command.log or run.log" in err
    shutil.rmtree(tmp_path / "after")
    status, _, err = compared(tmp_path / "second", capsys, log="solver_no_figures.log")
    assert status == 2
    assert "prints no figures" in err


def test_a_bench_run_in_one_folder_only_fails(tmp_path, capsys):
    before = run_folder(tmp_path, "before")
    run_folder(tmp_path, "before", corner="ff_cold")
    after = run_folder(tmp_path, "after")
    assert solver_compare.main([str(before), str(after)]) == 2
    assert "bench runs in one folder only: demux at ff_cold" in capsys.readouterr().err


def test_a_folder_that_is_no_signoff_run_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert solver_compare.main([str(tmp_path / "empty"), str(tmp_path / "empty")]) == 2
    assert "holds no spec folder" in capsys.readouterr().err


# the waveform table against the decks

@pytest.mark.parametrize("bench", ["demux", "divider"])
def test_the_compared_vectors_are_written_by_the_deck(bench, monkeypatch):
    monkeypatch.undo()
    text = (ROOT / "benches" / f"{bench}.spice").read_text().replace("\n+", " ")
    written = set(re.search(r"^wrdata \S+ (.*)$", text, re.MULTILINE).group(1).split())
    for waves in solver_compare.WAVEFORMS[bench].values():
        names = set(waves.crossing) | set(waves.data) | ({waves.clock} - {""})
        assert names <= written
