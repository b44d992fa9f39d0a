import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias  # noqa: E402
import ck_input  # noqa: E402
import cml2cmos  # noqa: E402
import dac_step  # noqa: E402
import deser  # noqa: E402
import input as input_bench  # noqa: E402
import lane  # noqa: E402
import spice_run  # noqa: E402

SETTING = {"SIGNOFF_VDD": "2.375", "SIGNOFF_VDD_LV": "1.14", "SIGNOFF_CORNER": "ss_hot"}


# bias start-up bench

def test_the_bias_sweep_and_transient_start_from_zero_supply():
    control = [".control", "op", "let vbn_ref = v(vbn)", "* sweep", "dc vcc 0 $full_v $step_v",
               "tran 0.1n 3.11u 0 2n", ".endc"]
    assert bias.zero_supply_start(control, ["q.xa.qnpn13g2", "q.xb.qnpn13g2"]) == [
        ".control", "op", "let vbn_ref = v(vbn)", "* sweep", "alterparam seed_scale=0", "reset",
        "alter @q.xa.qnpn13g2[off]=1", "alter @q.xb.qnpn13g2[off]=1", spice_run.FACTOR_SOLVER,
        "dc vcc 0 $full_v $step_v", "tran 0.1n 3.11u 0 2n", ".endc"]


def test_the_bias_deck_runs_one_sweep_after_its_operating_point():
    _, control = spice_run.split_deck(bias.DECK)
    lines = bias.zero_supply_start(control, ["q.xa.qnpn13g2"])
    analyses = [line.split()[0] for line in lines if line.split() and line.split()[0] in ("op", "dc", "tran")]
    assert analyses == ["op", "dc", "tran"]
    assert lines.index("reset") < lines.index(spice_run.FACTOR_SOLVER) < lines.index(
        next(line for line in lines if line.startswith("dc ")))
    with pytest.raises(spice_run.BenchError, match="one DC sweep, not 0"):
        bias.zero_supply_start([".control", "op", ".endc"], [])


def test_every_figure_of_the_bias_deck_is_printed_by_its_bench():
    text = bias.DECK.read_text()
    for name in bias.FIGURES:
        assert f'echo "{name} = ' in text or f"meas tran {name} " in text


# ac benches

@pytest.mark.parametrize("bench, deck", [(input_bench, "input.spice"), (ck_input, "ck_input.spice")])
def test_every_figure_of_an_ac_deck_is_printed_by_its_bench(bench, deck):
    text = (ROOT / "benches" / deck).read_text()
    for name in bench.FIGURES:
        assert f'echo "{name} = ' in text or f"meas ac {name} " in text


# deserialiser bench

def test_the_deser_ramp_brings_the_converters_supplies_up():
    assert deser.converter_supplies(SETTING) == {"Vccd": 2.375, "Vddd": 1.14, "Vccc": 2.375, "Vddc": 1.14}


def test_the_lane_starts_the_deser_deck_as_its_bench_does(tmp_path, monkeypatch):
    calls = []

    def held(setting, deck, what, control=None, folder=None, following=None, logic=()):
        calls.append((deck, what, folder, following, logic))
        return "* deser\n.control\nrun\n.endc\n.end\n"

    class Started:
        def __init__(self, folder, name, text, what):
            self.args = (folder, name, text, what)

    monkeypatch.setattr(spice_run, "held_deck", held)
    monkeypatch.setattr(spice_run, "Run", Started)
    started = lane.start_deser(SETTING, tmp_path)
    assert calls == [(deser.DECK, deser.WHAT, tmp_path, deser.converter_supplies(SETTING), ("deser8", "div8"))]
    assert started.args == (tmp_path, "run", "* deser\n.control\nrun\n.endc\n.end\n",
                            "the deserialiser bench")


# converter bench

def test_each_converter_analysis_runs_alone_with_the_deck_s_head_and_tail():
    _, control = spice_run.split_deck(cml2cmos.DECK)
    runs = cml2cmos.controls(control)
    assert len(runs) == 3
    for lines, kind in zip(runs, cml2cmos.ANALYSES):
        analyses = [line.split()[0] for line in lines if cml2cmos.ANALYSIS.match(line)]
        assert analyses == [kind]
        assert lines[0] == ".control" and lines[-1] == ".endc"
        stripped = [line.strip() for line in lines]
        assert 'echo "vdd_lv_v = $&vdd_lv_value"' in stripped and 'echo "$figures[$&n] = $&pair_max"' in stripped
    assert "alter vdd dc = 0" in runs[1] and "alter vdd dc = 0" not in runs[0] + runs[2]


def test_converter_sections_split_at_analyses_and_the_plot_loop():
    control = [".control", "let half = 1", "", "* up", "tran 1p 1n", "meas tran a avg v(x)", "",
               "echo a", "", "* ramp", "dc vdd 0 1 0.1", "", "setplot const", "echo done", "", ".endc"]
    head, sections, tail = cml2cmos.analysis_sections(control)
    assert head == [".control", "let half = 1", ""]
    assert sections == [["* up", "tran 1p 1n", "meas tran a avg v(x)", "", "echo a"], ["* ramp", "dc vdd 0 1 0.1"]]
    assert tail == ["setplot const", "echo done", ".endc"]
    with pytest.raises(spice_run.BenchError, match="no analysis"):
        cml2cmos.analysis_sections([".control", "op", ".endc"])


def test_a_converter_deck_with_other_analyses_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(cml2cmos, "DECK", tmp_path / "other.spice")
    control = [".control", "tran 1p 1n", "", "setplot const", ".endc", ".end"]
    with pytest.raises(spice_run.BenchError, match="runs tran, not tran tran dc"):
        cml2cmos.controls(control)


def test_the_solver_goes_ahead_of_the_one_sweep():
    assert cml2cmos.ahead_of_sweep(["tran 1p 1n", "dc vdd 0 1 0.1", "echo"], "option klu") == [
        "tran 1p 1n", "option klu", "dc vdd 0 1 0.1", "echo"]
    with pytest.raises(spice_run.BenchError, match="2 DC sweeps"):
        cml2cmos.ahead_of_sweep(["dc a 0 1 1", "dc b 0 1 1"], "option klu")


def test_measured_windows_are_cut_so_that_the_values_read_as_figures():
    body = ("cm_p                =  8.173651e-01 from=  5.000000e-09 to=  9.000200e-09\n"
            "rise_a              =  5.298285e-09\nduty_pct = 48.2716\n")
    assert spice_run.printed(cml2cmos.without_ranges(body), ["cm_p", "rise_a", "duty_pct"], "log") == {
        "cm_p": 0.8173651, "rise_a": 5.298285e-09, "duty_pct": 48.2716}


def test_every_figure_of_the_converter_deck_is_printed_by_its_bench():
    text = cml2cmos.DECK.read_text()
    for name in [name for names in cml2cmos.FIGURES for name in names]:
        assert (f'echo "{name} = ' in text or f"meas tran {name} " in text
                or f"set figures = ( $figures {name} )" in text)


# offset DAC step bench

def test_the_dac_step_deck_prints_every_figure_and_holds_the_ramp_aid_line():
    text = dac_step.DECK.read_text()
    assert dac_step.AID in text.splitlines()
    assert "foreach step " + " ".join(dac_step.STEPS) in text
    for name in dac_step.FIGURES:
        each = name.replace(next((step for step in dac_step.STEPS if step in name), "-"), "{$step}")
        assert f'echo "{name} = ' in text or f'echo "{each} = ' in text
