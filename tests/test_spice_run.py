import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402


# corner

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A run's variables as signoff sets them, with its header, netlist and folder made."""
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
              "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
              "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_LV": "1.2", "SIGNOFF_SEED": "", "SIGNOFF_PROCESS": "tt"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path


def test_corner_gives_every_signoff_variable(signoff):
    setting = spice_run.corner()
    assert setting["SIGNOFF_DIR"] == str(signoff)
    assert setting["SIGNOFF_PROCESS"] == "tt" and setting["SIGNOFF_SEED"] == ""


@pytest.mark.parametrize("name", spice_run.REQUIRED)
def test_corner_refuses_a_missing_variable(signoff, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=f"{name} not set"):
        spice_run.corner()


@pytest.mark.parametrize("name", spice_run.FILES)
def test_corner_refuses_a_missing_file(signoff, monkeypatch, name):
    monkeypatch.setenv(name, str(signoff / "none.spice"))
    with pytest.raises(BenchError, match=f"{name} names no file"):
        spice_run.corner()


def test_corner_refuses_a_missing_folder(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff / "none"))
    with pytest.raises(BenchError, match="SIGNOFF_DIR names no folder"):
        spice_run.corner()
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff / "header.spice"))
    with pytest.raises(BenchError, match="SIGNOFF_DIR names no folder"):
        spice_run.corner()


@pytest.mark.parametrize("value", ["abc", "nan", "2.5V"])
def test_corner_refuses_a_supply_that_is_no_number(signoff, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDD_LV", value)
    with pytest.raises(BenchError, match="SIGNOFF_VDD_LV is not a number"):
        spice_run.corner()


def test_a_setting_without_files_fails():
    with pytest.raises(BenchError, match="not set"):
        spice_run.check_setting({"SIGNOFF_CORNER": "tt"})


def test_prelude_includes_header_netlist_and_levels():
    setting = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_HEADER": "/run/header.spice",
               "SIGNOFF_NETLIST": "/run/cells.spice"}
    assert spice_run.prelude(setting, "Lane run", ["/levels/a.spice"]) == [
        "* Lane run at ss_hot", ".include /run/header.spice", ".include /run/cells.spice",
        ".include /levels/a.spice"]
    assert spice_run.prelude(setting, "Seed", netlist="cells_no_heating.spice")[2] == \
        ".include cells_no_heating.spice"


# failure patterns

CLEAN_LOG = """Note: No compatibility mode selected!
Circuit: * Lane run at tt
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Total analysis time (seconds) = 12.5
"""


def test_a_clean_log_has_no_failures():
    assert spice_run.failures(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "  error on line 12",
    "Fatal: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "DC sweep: no convergence at vid = 0.1",
    "foo: no such command available in ngspice",
])
def test_each_failure_is_found(line):
    assert spice_run.failures(CLEAN_LOG + line + "\n") == [line.strip()]


def test_stall_names_the_node():
    log = CLEAN_LOG + "trouble with node \"xlane.ckf\"\nTimestep too small\n"
    assert spice_run.stall(log) == "trouble with node \"xlane.ckf\""
    assert spice_run.stall(CLEAN_LOG + "tran: Timestep too small\n") == "tran: Timestep too small"
    assert spice_run.stall(CLEAN_LOG) == "no stall line in the log"


def test_stall_prefers_the_device_in_trouble():
    # as the power bench's cold start logged it at tt
    log = CLEAN_LOG + ("Error: Transient op failed, timestep too small\n"
                       "doAnalyses: DC:  Timestep too small;  vcc = 1.975: trouble with "
                       "xbias.xq1:npn13g2_nx_vbic-instance q.xbias.xq1.qnpn13g2\n")
    assert spice_run.stall(log).endswith("vcc = 1.975: trouble with xbias.xq1:npn13g2_nx_vbic-instance "
                                         "q.xbias.xq1.qnpn13g2")


def test_analysis_seconds_takes_the_last_total():
    log = CLEAN_LOG + "Total analysis time (seconds) = 20.25\n"
    assert spice_run.analysis_seconds(log, "case") == 20.25
    with pytest.raises(BenchError, match="no analysis time"):
        spice_run.analysis_seconds("Circuit: x\n", "case")


# one thread

def test_one_thread_is_added_to_the_control_block():
    text = "* deck\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert spice_run.one_thread(text) == "* deck\nr1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"


def test_a_deck_with_one_thread_is_kept():
    text = "* deck\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    assert spice_run.one_thread(text) == text


def test_more_threads_or_no_control_block_fail():
    with pytest.raises(BenchError, match="more than one thread"):
        spice_run.one_thread("* deck\n.control\nset num_threads=4\nop\n.endc\n")
    with pytest.raises(BenchError, match="no control block"):
        spice_run.one_thread("* deck\nr1 a 0 1\n.op\n.end\n")


# transient solver

def test_the_solver_goes_ahead_of_every_tran():
    control = [".control", "save q", "tran 1p 1n 0 2p", "meas tran t_q when v(q)=0.5 cross=1",
               "repeat 2", "  alterparam tedge = 1n", "  reset", "  tran 1p 1n", "end", ".endc"]
    lines = spice_run.transient_solver(control)
    assert lines == [".control", "save q", spice_run.TRANSIENT_SOLVER, "tran 1p 1n 0 2p",
                     "meas tran t_q when v(q)=0.5 cross=1", "repeat 2", "  alterparam tedge = 1n",
                     "  reset", "  " + spice_run.TRANSIENT_SOLVER, "  tran 1p 1n", "end", ".endc"]


def test_another_solver_goes_ahead_of_every_tran():
    lines = spice_run.transient_solver([".control", "tran 1p 1n", "reset", "tran 1p 2n", ".endc"],
                                       spice_run.FACTOR_SOLVER)
    assert lines == [".control", spice_run.FACTOR_SOLVER, "tran 1p 1n", "reset",
                     spice_run.FACTOR_SOLVER, "tran 1p 2n", ".endc"]


def test_a_control_block_without_a_transient_fails():
    with pytest.raises(BenchError, match="runs no transient"):
        spice_run.transient_solver([".control", "op", "meas tran x find v(a) at=1n", ".endc"])


def test_transient_control_ends_at_endc(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("Title\n.include $ROOT/cells.spice\n.control\ntran 1p 1n\n.endc\n.end\n")
    assert spice_run.transient_control(deck) == [".control", spice_run.TRANSIENT_SOLVER, "tran 1p 1n",
                                                 ".endc"]
    deck.write_text("Title\n.control\ntran 1p 1n\n.end\n")
    with pytest.raises(BenchError, match="has no .endc line"):
        spice_run.transient_control(deck)


def test_saved_takes_the_nodes_and_currents_of_written_vectors():
    assert (spice_run.saved("v(d0) v(xcore.la3_p,xcore.la3_n) i(vcc) v(d0) V(rxp,rxn)")
            == "save d0 xcore.la3_p xcore.la3_n vcc#branch rxp rxn")
    with pytest.raises(BenchError, match="no node or current to save in 'ck2g'"):
        spice_run.saved("v(d0) ck2g")


def test_the_bias_deck_carries_the_solver_line_ahead_of_its_transient():
    lines = [line.strip() for line in (ROOT / "benches" / "bias.spice").read_text().splitlines()]
    analyses = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(analyses) == 1
    assert lines[analyses[0] - 1] == spice_run.TRANSIENT_SOLVER


def test_the_solver_holds_through_a_reset_and_leaves_the_operating_point_on_sparse(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    control = [".control", "op", "save b", "tran 1p 100p", "alterparam load = 2k", "reset",
               "tran 1p 100p", "option", ".endc"]
    text = "\n".join(["* divider", ".param load=1k", "v1 a 0 pulse(0 1 10p 10p)", "r1 a b {load}",
                      "c1 b 0 10f"] + spice_run.transient_solver(control) + [".end", ""])
    body = spice_run.run(tmp_path, "solver", text, "the solver deck").body
    solvers = re.findall(r"Using (KLU|SPARSE)", body)
    assert solvers == ["SPARSE", "KLU", "KLU"]
    assert re.search(r"Integration Method = TRAPEZOIDAL", body)
    assert re.search(r"abstol\s+\(current\) = 1e-10", body)


# runs, with a stand-in for ngspice that prints a given log

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that copies LOG to its output, writes OUTPUT and exits with STATUS."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat \"$FAKE_LOG\"\nprintf '%s' \"$FAKE_ERR\" >&2\n"
                      "[ -n \"$FAKE_OUTPUT\" ] && touch \"$FAKE_OUTPUT\"\n"
                      "exit \"${FAKE_STATUS:-0}\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_OUTPUT", raising=False)
    monkeypatch.delenv("FAKE_STATUS", raising=False)

    def run(log, status=0, output=None, outputs=(), errors=""):
        (tmp_path / "fake.log").write_text(log)
        monkeypatch.setenv("FAKE_ERR", errors)
        monkeypatch.setenv("FAKE_LOG", str(tmp_path / "fake.log"))
        if output:
            monkeypatch.setenv("FAKE_OUTPUT", output)
        monkeypatch.setenv("FAKE_STATUS", str(status))
        work = tmp_path / "work"
        work.mkdir(exist_ok=True)
        return spice_run.run(work, "deck", "* deck\n.control\nop\n.endc\n.end\n", "the test deck",
                             outputs=outputs)
    return run


def test_a_clean_run_returns_its_log(fake_ngspice, tmp_path):
    done = fake_ngspice(CLEAN_LOG)
    assert done.body == CLEAN_LOG
    assert done.log == tmp_path / "work" / "deck.log"
    assert done.cpu_s >= 0
    assert "set num_threads=1" in (tmp_path / "work" / "deck.sp").read_text()


def test_a_failure_line_fails_the_run(fake_ngspice):
    with pytest.raises(BenchError, match="ngspice failed on the test deck, see .*deck.log: Error: unknown"):
        fake_ngspice(CLEAN_LOG + "Error: unknown subckt\n")


def test_an_exit_status_fails_the_run(fake_ngspice):
    with pytest.raises(BenchError, match="exit 1"):
        fake_ngspice(CLEAN_LOG, status=1)


def test_a_stall_names_its_node(fake_ngspice):
    log = CLEAN_LOG + "trouble with node \"xff.qp\"\ntran: Timestep too small\n"
    with pytest.raises(BenchError, match="the test deck stalled, see .*: trouble with node \"xff.qp\""):
        fake_ngspice(log)


def test_an_output_is_required_and_an_old_one_never_passes(fake_ngspice, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    (work / "run.dat").write_text("old\n")
    with pytest.raises(BenchError, match="wrote no run.dat"):
        fake_ngspice(CLEAN_LOG, outputs=["run.dat"])
    done = fake_ngspice(CLEAN_LOG, output=str(work / "run.dat"), outputs=["run.dat"])
    assert (work / "run.dat").read_text() == ""
    assert done.body == CLEAN_LOG


def test_ngspice_runs_a_deck(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    text = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrnodev op.ic\n.endc\n.end\n"
    spice_run.run(tmp_path, "divider", text, "the divider deck", outputs=["op.ic"])
    assert spice_run.read_nodes(tmp_path / "op.ic") == pytest.approx({"a": 2.0, "b": 1.0})
    with pytest.raises(BenchError, match="Error: unknown subckt"):
        spice_run.run(tmp_path, "broken", text.replace("r2 b 0 1k", "x2 b 0 nosuch"), "the broken deck")


# held start

def test_self_heating_is_switched_off_on_every_hbt():
    cells = (".subckt pair a b vss\nXQ1 a b e vss npn13G2 Nx=1\nxq2 b a e vss npn13G2 Nx=1\n"
             "R1 e vss 1k\n.ends\n")
    text = spice_run.without_self_heating(cells, "case")
    assert text.count("selft=0") == 2 and "R1 e vss 1k\n" in text
    with pytest.raises(BenchError, match="no npn13G2 instance found in case"):
        spice_run.without_self_heating("R1 a 0 1k\n", "case")


def test_read_nodes_leaves_out_thermal_nodes_and_refuses_nan(tmp_path):
    path = tmp_path / "seed.ic"
    path.write_text(".ic v(a) = 1.5\n.ic v(xq1.t) = 0.01\n.ic v(xff.qp) = 2.3\n")
    assert spice_run.read_nodes(path) == {"a": 1.5, "xff.qp": 2.3}
    assert spice_run.read_nodes(path, thermal=True) == {"a": 1.5, "xq1.t": 0.01, "xff.qp": 2.3}
    assert spice_run.initial({"a": 1.5}, ["q.xq1.qnpn13g2"]) == (
        ".ic v(a)=1.5\n.control\nalter @q.xq1.qnpn13g2[off]=1\n.endc\n")
    path.write_text(".ic v(a) = 1.5\n.ic v(b) = nan\n")
    with pytest.raises(BenchError, match="1 nodes not finite"):
        spice_run.read_nodes(path)
    path.write_text("")
    with pytest.raises(BenchError, match="no usable operating point"):
        spice_run.read_nodes(path)


def test_a_deck_without_control_block_cannot_be_split(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text("* plain\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(BenchError, match="has no .control line"):
        spice_run.split_deck(path)


def test_printed_figures_are_required_and_finite():
    body = "decide_ps = 9.4298\nother = 1\nicc_ma = 8.14997\n"
    assert spice_run.printed(body, ["decide_ps", "icc_ma"], "case") == {"decide_ps": 9.4298, "icc_ma": 8.14997}
    with pytest.raises(BenchError, match="printed no icc_ma"):
        spice_run.printed(body.replace("icc_ma", "icc"), ["decide_ps", "icc_ma"], "case")
    with pytest.raises(BenchError, match="not a finite number"):
        spice_run.printed(body.replace("8.14997", "nan"), ["icc_ma"], "case")
    with pytest.raises(BenchError, match="printed as"):
        spice_run.printed(body.replace("8.14997", "8.1x"), ["icc_ma"], "case")


def test_standard_error_is_kept_apart_and_checked(fake_ngspice, tmp_path):
    done = fake_ngspice("Circuit: * deck\nfingerprint measure 0.1 0.2\n",
                        errors="Note: Starting dynamic gmin stepping\n")
    assert "fingerprint measure 0.1 0.2\n" in (tmp_path / "work" / "deck.log").read_text()
    assert done.body == "Circuit: * deck\nfingerprint measure 0.1 0.2\nNote: Starting dynamic gmin stepping\n"
    with pytest.raises(BenchError, match="Error: unknown subckt"):
        fake_ngspice(CLEAN_LOG, errors="Error: unknown subckt\n")


# operating point methods

NEWTON_LOG = "Note: No compatibility mode selected!\nCircuit: * Divider bench at tt\nTotal analysis time (seconds) = 3\n"


def test_a_run_without_stepping_ended_by_newton():
    assert spice_run.operating_point_method(NEWTON_LOG, "case") == "Newton"


def test_every_stepping_note_is_counted():
    log = (CLEAN_LOG + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Transient op started\n")
    assert spice_run.operating_point_method(log, "case") == (
        "dynamic gmin stepping 2, true gmin stepping, source stepping, transient op")


def test_a_log_without_its_circuit_line_is_no_zero():
    with pytest.raises(BenchError, match="holds no circuit line"):
        spice_run.operating_point_method("Total analysis time (seconds) = 3\n", "case")


def test_a_stepped_run_is_counted_and_named(fake_ngspice, tmp_path, capsys):
    before = spice_run.stepped_runs()
    fake_ngspice(NEWTON_LOG)
    assert spice_run.stepped_runs() == before
    assert "the test deck: operating point by Newton" in capsys.readouterr().err
    fake_ngspice(CLEAN_LOG)
    assert spice_run.stepped_runs() == before + 1
    assert "operating point by dynamic gmin stepping, true gmin stepping" in capsys.readouterr().err
    assert "spice_run: the test deck: operating point by dynamic gmin stepping" in (
        tmp_path / "work" / "deck.log").read_text()


# HBT junctions

def test_every_npn13g2_is_found_down_the_hierarchy(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt pair a b vss\nXQ1 a b e vss npn13G2 Nx=1\nxq2 b a e vss\n+ npn13G2 Nx = 2\n"
        "xr1 e vss rppd w=1u l=2u\n.ends\n"
        ".subckt stage in out vss params: gain=1\nxp1 in out vss pair\nxp2 out in vss pair\n.ends\n")
    text = (".include cells.spice\n* xignored a b npn13G2\nxtop a b 0 stage gain={2 * 3}\n"
            "xlone c d e 0 npn13G2\n.control\nop\n.endc\n")
    assert sorted(spice_run.hbt_devices(text, tmp_path)) == sorted([
        "q.xtop.xp1.xq1.qnpn13g2", "q.xtop.xp1.xq2.qnpn13g2", "q.xtop.xp2.xq1.qnpn13g2",
        "q.xtop.xp2.xq2.qnpn13g2", "q.xlone.qnpn13g2"])
    with pytest.raises(BenchError, match="no npn13G2 instance found"):
        spice_run.hbt_devices("r1 a 0 1k\n", tmp_path)


def test_the_junction_start_is_set_again_after_every_reset():
    control = [".control", "alterparam amp = 1", "reset", "tran 1p 1n", "reset", ".endc"]
    assert spice_run.after_resets(control, ["q.x1.qnpn13g2"]) == [
        ".control", "alterparam amp = 1", "reset", "alter @q.x1.qnpn13g2[off]=1", "tran 1p 1n", "reset",
        "alter @q.x1.qnpn13g2[off]=1", ".endc"]


def test_nodes_that_sources_alone_hold(tmp_path):
    text = """
.subckt block vcc vdd vss
vsup vcc vcc_own 0
vsup_lv vdd vdd_own 0
r1 vcc_own vss 1k
m1 vdd_own vcc_own vss vss nmos
.ends block
vcc vcc 0 2.5
vdd vdd 0 1.2
vsense vcc vcc_block 0
xblock vcc_block vdd 0 block
rload vcc out 1k
"""
    assert spice_run.sourced_nodes(text, tmp_path) == {
        "vcc", "vdd", "vcc_block", "xblock.vcc_own", "xblock.vdd_own"}
    assert spice_run.initial({"vdd": 1.2, "out": 2.0}, [], {"vdd"}) == (
        ".ic v(out)=2\n.control\n.endc\n")


def test_held_values_follow_the_supply():
    assert spice_run.supply_following({"q_p": 2.3, "vbn": 0.9}, {"SIGNOFF_VDD": "2.5"}) == [
        "ehold_q_p q_p 0 vcc 0 0.92", "ehold_vbn vbn 0 vcc 0 0.36"]


def test_following_sources_come_up_with_vcc():
    lines = ["vcc vcc 0 {vdd}", "vdd vdd 0 {vdd_lv}", "r1 vdd 0 1k"]
    assert spice_run.following_sources(lines, {"vdd": 1.2}, {"SIGNOFF_VDD": "2.5"}) == [
        "vcc vcc 0 {vdd}", "ehold_vdd vdd 0 vcc 0 0.48", "r1 vdd 0 1k"]


def recorded_ramps(monkeypatch, seed):
    """The circuits that seed_nodes hands to cold_start, which writes seed as its seed.ic."""
    ramps = []

    def ramp(setting, folder, circuit, what):
        ramps.append(circuit)
        (Path(folder) / "seed.ic").write_text(seed)
        return 1.0

    monkeypatch.setattr(spice_run, "cold_start", ramp)
    return ramps


def test_a_held_start_ramp_with_following_supplies_has_a_shunt(tmp_path, monkeypatch):
    setting = seeded_setting(tmp_path)
    ramps = recorded_ramps(monkeypatch, ".ic v(vdd) = 1.2\n.ic v(xq1.t) = 0\n")
    circuit = ["vcc vcc 0 {vdd}", "vdd vdd 0 {vdd_lv}"]
    assert spice_run.seed_nodes(setting, tmp_path / "seed", circuit, "case", {"vdd": 1.2}) == {"vdd": 1.2}
    assert ramps[0] == ["vcc vcc 0 {vdd}", "ehold_vdd vdd 0 vcc 0 0.48", ".option rshunt=1e9"]
    spice_run.seed_nodes(setting, tmp_path / "plain", circuit, "case")
    assert ramps[1] == circuit


def test_a_held_deck_holds_its_seed_and_keeps_its_own_control(tmp_path, monkeypatch):
    setting = seeded_setting(tmp_path)
    deck = tmp_path / "deck.spice"
    deck.write_text("Case deck\nvcc vcc 0 {vdd}\nxq c b e 0 npn13G2\n.control\nrun\n.endc\n.end\n")
    calls = []

    def seed(setting, folder, circuit, what, following=None, logic=()):
        calls.append((circuit, following, logic))
        return {"b": 0.9, "vcc": 2.5}

    monkeypatch.setattr(spice_run, "seed_nodes", seed)
    text = spice_run.held_deck(setting, deck, "case bench", folder=tmp_path / "run", following={"vdd": 1.2},
                               logic=("dff",))
    assert calls == [(["vcc vcc 0 {vdd}", "xq c b e 0 npn13G2"], {"vdd": 1.2}, ("dff",))]
    assert text.splitlines()[0] == "* Case bench at tt"
    assert ".include initial.spice\n.control\nrun\n.endc\n.end\n" in text
    assert (tmp_path / "run" / "initial.spice").read_text() == (
        ".ic v(b)=0.9\n.control\nalter @q.xq1.qnpn13g2[off]=1\nalter @q.xq.qnpn13g2[off]=1\n.endc\n")


# logic at power-up

FLIP_FLOP = """
.subckt dff d ck q vdd vss
XMC1 ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u
XMC2 ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMC3 ckp ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMC4 ckp ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMT1 m ckb d vss sg13_lv_nmos w=0.3u l=0.13u
XMT2 m ckp d vdd sg13_lv_pmos w=0.3u l=0.13u
XMI1 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI2 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMK1 k1p mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK2 m ckb k1p vdd sg13_lv_pmos w=0.3u l=0.13u
XMK3 m ckp k1n vss sg13_lv_nmos w=0.3u l=0.13u
XMK4 k1n mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT3 s ckp mb vss sg13_lv_nmos w=0.3u l=0.13u
XMT4 s ckb mb vdd sg13_lv_pmos w=0.3u l=0.13u
XMI3 sb s vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI4 sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMK5 k2p sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK6 s ckp k2p vdd sg13_lv_pmos w=0.3u l=0.13u
XMK7 s ckb k2n vss sg13_lv_nmos w=0.3u l=0.13u
XMK8 k2n sb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMQ1 q s vss vss sg13_lv_nmos w=0.5u l=0.13u
XMQ2 q s vdd vdd sg13_lv_pmos w=1u l=0.13u
Cq q vss 1f
.ends
Vdd vdd 0 1.2
Xin a b din vdd 0 converter
Xf din ck q vdd 0 dff
Xg q ck q2 vdd 0 dff
Cq2 q2 0 10f
"""


def flip_flops(tmp_path):
    return spice_run.logic_devices(FLIP_FLOP, tmp_path, ("dff",))


def test_the_logic_devices_are_named_as_ngspice_names_them(tmp_path):
    devices, inputs = flip_flops(tmp_path)
    assert len(devices) == 44
    assert devices[4] == ("n", "xf.m", "xf.ckb", "din", "0")
    assert devices[-1] == ("p", "q2", "xg.s", "vdd", "vdd")
    assert inputs == {"din", "vdd", "0"}
    with pytest.raises(spice_run.BenchError, match="XR1 in xf is not a MOS device"):
        spice_run.logic_devices(FLIP_FLOP.replace("Cq q vss 1f", "XR1 q vss rppd w=1u l=1u"), tmp_path, ("dff",))


def test_the_keepers_are_the_clocked_stacks_on_a_latchs_own_inverter(tmp_path):
    devices, _ = flip_flops(tmp_path)
    keepers = spice_run.keeper_devices(devices[:22], {"0": 0, "vdd": 1})
    assert sorted(keepers) == [8, 9, 10, 11, 16, 17, 18, 19]


def test_every_latch_that_holds_starts_with_its_stored_node_low(tmp_path):
    devices, _ = flip_flops(tmp_path)
    low = spice_run.logic_levels(devices, {"0": 0, "vdd": 1, "din": 0, "ck": 0})
    assert {node: low[node] for node in ("xf.m", "xf.mb", "xf.s", "xf.sb", "q", "xg.m", "xg.s", "q2")} == {
        "xf.m": 0, "xf.mb": 1, "xf.s": 0, "xf.sb": 1, "q": 1, "xg.m": 1, "xg.s": 0, "q2": 1}
    high = spice_run.logic_levels(devices, {"0": 0, "vdd": 1, "din": 1, "ck": 1})
    assert {node: high[node] for node in ("xf.m", "xf.mb", "xf.s", "q", "xg.m", "xg.s", "q2")} == {
        "xf.m": 0, "xf.mb": 1, "xf.s": 1, "q": 0, "xg.m": 0, "xg.s": 1, "q2": 0}


def test_logic_that_never_settles_or_shorts_its_rails_is_refused():
    ring = [("n", "b", "a", "0", "0"), ("p", "b", "a", "vdd", "vdd"), ("n", "c", "b", "0", "0"),
            ("p", "c", "b", "vdd", "vdd"), ("n", "a", "c", "0", "0"), ("p", "a", "c", "vdd", "vdd")]
    with pytest.raises(spice_run.BenchError, match="did not settle"):
        spice_run.logic_levels(ring, {"0": 0, "vdd": 1})
    with pytest.raises(spice_run.BenchError, match="ties b to both levels"):
        spice_run.logic_levels(ring[:2] + [("n", "b", "vdd", "0", "0")], {"0": 0, "vdd": 1})


def test_the_logic_nodesets_hold_its_inputs_at_zero(tmp_path):
    lines = spice_run.logic_nodesets(FLIP_FLOP, tmp_path, ("dff",), 1.2)
    assert len(lines) == len(set(lines)) == 23
    for line in (".nodeset v(ck)=0", ".nodeset v(q)=1.2", ".nodeset v(xf.s)=0", ".nodeset v(xf.sb)=1.2",
                 ".nodeset v(xg.m)=1.2", ".nodeset v(xg.k2n)=0", ".nodeset v(xg.k1p)=1.2"):
        assert line in lines
    assert not any(f"v({node})" in line for line in lines for node in ("din", "vdd", "0"))


def test_a_held_start_ramp_starts_its_logic_from_nodesets(tmp_path, monkeypatch):
    setting = seeded_setting(tmp_path)
    Path(setting["SIGNOFF_NETLIST"]).write_text(FLIP_FLOP.split("Vdd")[0] + "XQ1 c b e 0 npn13G2 nx=1\n")
    ramps = recorded_ramps(monkeypatch, ".ic v(q) = 1.2\n")
    circuit = ["vcc vcc 0 {vdd}", "vdd vdd 0 {vdd_lv}", "xf din ck q vdd 0 dff", "vck ck 0 0", "vd din 0 0"]
    spice_run.seed_nodes(setting, tmp_path / "seed", circuit, "case", logic=("dff",))
    assert ramps[0][:5] == circuit
    assert ".nodeset v(q)=1.2" in ramps[0] and ".nodeset v(xf.s)=0" in ramps[0]


def seeded_setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=2.5\n")
    netlist.write_text("XQ1 c b e 0 npn13G2 nx=1\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_LV": "1.2",
            "SIGNOFF_TEMP": "27"}


# seeded operating point

def test_the_ramp_circuit_takes_levels_and_drops_the_decks_own_guesses(tmp_path):
    setting = seeded_setting(tmp_path)
    lines = [f".include {setting['SIGNOFF_HEADER']}", f".include {setting['SIGNOFF_NETLIST']}",
             ".include /levels/load.spice", "vcc vcc 0 {vdd}", "vck ck 0 {vdd-1}",
             "xqbias vbn vbn e 0 npn13G2 Nx=1", ".nodeset v(vbn)=0.9", ".ic v(ck)=1", ".option warn=1"]
    circuit, levels = spice_run.ramp_circuit(setting, lines, {"vck": 1.5})
    assert levels == ["/levels/load.spice"]
    assert circuit == ["vcc vcc 0 {vdd}", "ehold_ck ck 0 vcc 0 0.6", "xqbias vbn vbn e 0 npn13G2 Nx=1 selft=0",
                       ".option warn=1"]


def fake_seed_ramp(ramps, monkeypatch):
    def ramp(setting, folder, circuit, what):
        ramps.append(circuit)
        (Path(folder) / "seed.ic").write_text(".ic v(vbn) = -0.5\n.ic v(xq1.t) = 0\n")
        return 2.0

    monkeypatch.setattr(spice_run, "cold_start", ramp)


def test_a_seeded_deck_replaces_its_own_nodeset_and_may_scale_the_seed(tmp_path, monkeypatch):
    setting = seeded_setting(tmp_path)
    level = tmp_path / "load.spice"
    level.write_text(".subckt load b\nxq b b 0 0 npn13G2\n.ends\n")
    deck = "\n".join(spice_run.prelude(setting, "Case") + [
        f".include {level}", "vcc vcc 0 {vdd}", "xl vbn load", ".nodeset v(vbn)=0.9",
        ".control", "op", ".endc", ".end", ""])
    ramps = []
    fake_seed_ramp(ramps, monkeypatch)
    text, seconds = spice_run.seeded(setting, tmp_path, "run", deck, "the case", scale="seed_scale")
    lines = text.splitlines()
    start = lines.index(".control")
    assert seconds == 2.0
    assert lines[start - 3:start] == [".param seed_scale=1", ".nodeset v(vbn)={seed_scale*(-0.5)}",
                                      ".nodeset v(xq1.t)={seed_scale*(0)}"]
    assert ".nodeset v(vbn)=0.9" not in lines and f".include {level}" in lines
    assert ramps[0] == ["vcc vcc 0 {vdd}", "xl vbn load", ".option rshunt=1e9"]
    cells = (tmp_path / "run_seed" / "cells_no_heating.spice").read_text()
    assert cells.count("selft=0") == 2
    plain, _ = spice_run.seeded(setting, tmp_path, "run", deck, "the case")
    assert ".nodeset v(vbn)=-0.5" in plain.splitlines() and "seed_scale" not in plain
    hot, _ = spice_run.seeded(dict(setting, SIGNOFF_TEMP="100"), tmp_path, "run", deck, "the case")
    assert "alter @q.xl.xq.qnpn13g2[off]=1" in hot.splitlines()


def test_a_seeded_deck_bench_finishes_its_operating_point_and_prints_its_figures(
        signoff, monkeypatch, capsys):
    deck = signoff / "case.spice"
    deck.write_text("Case deck\nvcc vcc 0 {vdd}\n.control\nac lin 3 1g 2g\necho \"gain_db = 3.5\"\n"
                    ".endc\n.end\n")
    texts = []

    def seeded(setting, folder, name, text, what, following=None, scale=None):
        texts.append(text)
        return text.replace(".control", ".nodeset v(vcc)=2.5\n.control"), 1.0

    class Done:
        body = "gain_db = 3.5\n"
        log = signoff / "run.log"

    runs = []
    monkeypatch.setattr(spice_run, "seeded", seeded)
    monkeypatch.setattr(spice_run, "run", lambda folder, name, text, what: runs.append(text) or Done())
    assert spice_run.seeded_deck_bench(deck, "case bench", ["gain_db"]) == 0
    assert texts[0].splitlines()[0] == "* Case bench at tt"
    assert ".option reltol=1e-5" in texts[0].splitlines()
    assert ".nodeset v(vcc)=2.5" in runs[0]
    assert capsys.readouterr().out.splitlines()[0] == "gain_db = 3.5"
    assert spice_run.seeded_deck_bench(deck, "case bench", ["loss_db"]) == 1
    assert "printed no loss_db" in capsys.readouterr().err


def test_a_path_source_keeps_only_the_bends():
    line = spice_run.path_source("rail", range(5), [0.0, 0.5, 1.0, 1.0, 1.0])
    assert line == "brail rail 0 v = pwl(v(path), 0, 0.0, 2, 1.0, 4, 1.0)"
    with pytest.raises(spice_run.BenchError, match="rising order"):
        spice_run.path_source("rail", [0, 0], [0.0, 1.0])


def test_a_bench_that_fails_exits_with_its_reason(capsys):
    def failing():
        raise BenchError("no operating point")

    assert spice_run.run_bench(lambda: 0, "case bench") == 0
    assert spice_run.run_bench(failing, "case bench") == 1
    assert capsys.readouterr().err == "case bench: BenchError: no operating point\n"
