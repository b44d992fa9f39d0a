import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_figures_of_a_log():
    figures = power.read_figures((CASES / "power.log").read_text(), "case")
    assert figures["clk_buf_mw"] == 30 and figures["total_mw"] == 246.5
    assert set(figures) == set(power.FIGURES)


def test_missing_or_garbled_figure_fails():
    text = (CASES / "power.log").read_text()
    with pytest.raises(power.spice_run.BenchError, match="printed no la2_mw"):
        power.read_figures(text.replace("la2_mw = 12\n", ""), "case")
    with pytest.raises(power.spice_run.BenchError, match="la2_mw printed as 'nan"):
        power.read_figures(text.replace("la2_mw = 12", "la2_mw = nan(0x1)"), "case")
    with pytest.raises(power.spice_run.BenchError, match="not a finite number: la2_mw"):
        power.read_figures(text.replace("la2_mw = 12", "la2_mw = nan"), "case")


def test_deck_splits_at_its_control_block():
    circuit, control = power.spice_run.split_deck(power.DECK)
    assert control[0] == ".control" and control[-1] == ".end"
    assert any(line.startswith("xdmx ") for line in circuit)
    assert not any("$ROOT" in line for line in circuit)


def test_refuses_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(power.spice_run.BenchError, match="SIGNOFF_DIR"):
        power.main()
