import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias  # noqa: E402
import ck_input  # noqa: E402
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


# offset DAC step bench

def test_the_dac_step_deck_prints_every_figure_and_holds_the_ramp_aid_line():
    text = dac_step.DECK.read_text()
    assert dac_step.AID in text.splitlines()
    assert "foreach step " + " ".join(dac_step.STEPS) in text
    for name in dac_step.FIGURES:
        each = name.replace(next((step for step in dac_step.STEPS if step in name), "-"), "{$step}")
        assert f'echo "{name} = ' in text or f'echo "{each} = ' in text
