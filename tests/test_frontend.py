import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import frontend  # noqa: E402
import sweep_path  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ["v-sweep", "v(index)", "v(padp,padn)", "v(la3_p,la3_n)", "v(xfe.pre_p,xfe.pre_n)",
         "v(xfe.la1_p,xfe.la1_n)", "i(vcc)"]


def write_sweeps(path, zeros, sign=1.0):
    """A nested sweep whose la3 output crosses zero at the given pad voltages, one per code index."""
    rows = []
    for index, zero in enumerate(zeros):
        for source in np.arange(-0.016, 0.0161, 0.002):
            pad = source / 2
            output = sign * 0.3 * np.tanh((pad - zero) / 5e-3)
            rows.append([source, index, pad, output, 2 * pad, 3.4 * pad, -0.025])
    text = " ".join(NAMES) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows)
    path.write_text(text + "\n")
    return path


# zero crossings

def test_zero_at_known_offset(tmp_path):
    groups = frontend.read_sweeps(write_sweeps(tmp_path / "sweep.txt", [3e-3, -2e-3]))
    zero, gain = frontend.zero_input(groups[0], "case")
    assert zero == pytest.approx(3e-3, abs=2e-6)
    assert gain == pytest.approx(1.7, rel=1e-6)
    assert frontend.zero_input(groups[1], "case")[0] == pytest.approx(-2e-3, abs=2e-6)


def test_zero_of_a_falling_output(tmp_path):
    groups = frontend.read_sweeps(write_sweeps(tmp_path / "sweep.txt", [-4e-3], sign=-1.0))
    assert frontend.zero_input(groups[0], "case")[0] == pytest.approx(-4e-3, abs=2e-6)


def test_no_crossing_fails(tmp_path):
    groups = frontend.read_sweeps(write_sweeps(tmp_path / "sweep.txt", [20e-3]))
    with pytest.raises(frontend.BenchError, match="0 times"):
        frontend.zero_input(groups[0], "case")


def test_zeros_by_code_needs_every_index(tmp_path):
    path = write_sweeps(tmp_path / "sweep.txt", [1e-3, 2e-3])
    zeros = frontend.zeros_by_code(path, 2)
    assert zeros[frontend.CODES[1]][0] == pytest.approx(2e-3, abs=2e-6)
    with pytest.raises(frontend.BenchError, match="code indices"):
        frontend.zeros_by_code(path, 3)


@pytest.mark.parametrize("name, error", [
    ("missing.txt", FileNotFoundError),
    ("frontend_garbled.txt", frontend.BenchError),
    ("frontend_no_header.txt", frontend.BenchError),
])
def test_bad_sweep_files_fail(name, error):
    with pytest.raises(error):
        frontend.read_sweeps(CASES / name)


# code table

def test_code_table_from_bit_weights():
    weights = [1.0e-3, 2.1e-3, 3.9e-3, 8.2e-3, 15.8e-3, 32.5e-3]
    zeros = {32: 4e-3}
    for bit in range(5):
        zeros[32 + (1 << bit)] = 4e-3 - weights[bit]
    zeros[0] = 4e-3 + weights[5]
    table = frontend.code_table(zeros)
    assert table[32] == 0
    assert table[33] == pytest.approx(1.0e-3)
    assert table[63] == pytest.approx(sum(weights[:5]))
    assert table[0] == pytest.approx(-32.5e-3)
    assert table[31] == pytest.approx(sum(weights[:5]) - 32.5e-3)
    assert np.all(np.diff(table) > 0)


# netlist reading

def test_subcircuits_reads_devices_and_continuations():
    table = frontend.subcircuits((CASES / "frontend_cells.spice").read_text())
    assert table["la_stage"]["ports"][:2] == ["inp", "inn"]
    assert table["la_stage"]["npn"]["xq15"] == ["vcc", "cp", "outp"]
    assert table["la_stage"]["lv"]["xm7"] == ["pg", "pg", "vcc", "vcc"]
    assert table["bias_gen"]["npn"]["xq14"] == ["vcc", "r", "vbn"]


def cells_netlist():
    return (CASES / "frontend_cells.spice").read_text() + (CASES / "frontend_other_cells.spice").read_text()


def test_front_end_file_lists_its_cells_in_order():
    ports, cells = frontend.front_end_cells(frontend.FRONT_END.read_text())
    assert ports == ["padp", "padn", "mute", "dac0", "dac1", "dac2", "dac3", "dac4", "dac5",
                     "la3_p", "la3_n", "vbn", "vcc", "vss"]
    assert list(cells) == ["xbias", "xrx", "xpre", "xla1", "xdac", "xla2", "xla3"]
    assert cells["xdac"] == ("offset_dac", ["la1_ep", "la1_en", "dac0", "dac1", "dac2", "dac3", "dac4", "dac5",
                                            "vbn", "vbp", "vcc_dac", "vss"])


def test_each_cell_takes_vcc_through_a_branch_of_its_own():
    _, cells = frontend.front_end_cells(frontend.FRONT_END.read_text())
    supplies = [nodes[-2] for _, nodes in cells.values()]
    assert all(supply.startswith("vcc_") for supply in supplies)
    assert len(set(supplies)) == len(supplies)


FRONT_END_WITH_BRANCH = """.subckt front_end padp padn vbn vcc vss
{branch}
xbias vbn vbp vcc_bias vss bias_gen
xrx padp padn ctap vcc vss rx_term
.ends front_end
"""


@pytest.mark.parametrize("branch", [
    "vsup_bias vcc vcc_bias 1m",
    "vsup_bias vss vcc_bias 0",
    "vsup_bias vcc vbn 0",
    "vsup_bias vcc vcc_bias",
    "vsup_bias vcc vcc_bias 0\nvsup_two vcc vcc_bias 0",
    "vsup_bias vcc vcc_bias 0\nvsup_idle vcc vcc_idle 0",
])
def test_a_supply_branch_that_is_not_one_fails(branch):
    with pytest.raises(frontend.BenchError):
        frontend.front_end_cells(FRONT_END_WITH_BRANCH.format(branch=branch))


def test_a_supply_branch_is_read():
    _, cells = frontend.front_end_cells(FRONT_END_WITH_BRANCH.format(branch="vsup_bias vcc vcc_bias 0"))
    assert cells["xbias"] == ("bias_gen", ["vbn", "vbp", "vcc_bias", "vss"])


def test_front_end_is_the_first_instance_of_the_circuit():
    first = next(words for _, words in frontend.statements(frontend.circuit_text())
                 if not words[0].startswith("."))
    assert first[0] == "xfe" and first[-1] == "front_end"


def test_garbled_front_end_fails():
    with pytest.raises(frontend.BenchError, match="line 8 "):
        frontend.front_end_cells((CASES / "frontend_front_end_garbled.spice").read_text())


def test_cells_map_through_the_front_end():
    placed = frontend.placed_cells(cells_netlist(), frontend.FRONT_END.read_text(), frontend.circuit_text())
    assert placed["xfe.xdac"][1]["d3"] == "d3"
    assert placed["xfe.xdac"][1]["tp"] == "xfe.la1_ep"
    assert placed["xfe.xpre"][1]["ctap"] == "xfe.ctap"
    assert placed["xfe.xla3"][1]["outp"] == "la3_p"
    assert placed["xfe.xpre"][1]["vcc"] == "xfe.vcc_pre"
    sources = frontend.current_sources(cells_netlist(), placed)
    assert sources["xfe.xla2.xq17"] == ["xfe.la2_p", "vbn", "xfe.xla2.fp1"]
    assert sources["xfe.xbias.xq14"] == ["xfe.vcc_bias", "xfe.xbias.r", "vbn"]
    assert "xfe.xbias.xq13" in sources and "xfe.xbias.xq1" not in sources
    sinks = frontend.current_sinks(cells_netlist(), placed)
    assert sinks["xfe.xla1.xm1"] == ["xfe.la1_ep", "xfe.xla1.vbt"]
    assert sinks["xfe.xla2.xm1"] == ["xfe.la2_e", "xfe.xla2.vbt"]
    low_voltage = frontend.low_voltage_devices(cells_netlist(), placed)
    assert low_voltage["xfe.xla3.xm7"] == ["xfe.xla3.pg", "xfe.xla3.pg", "xfe.vcc_la3", "xfe.vcc_la3"]
    assert low_voltage["xfe.xla1.xm1"][3] == "0"


def test_missing_cell_fails():
    netlist = (CASES / "frontend_cells.spice").read_text()
    with pytest.raises(frontend.BenchError, match="no subcircuit rx_term"):
        frontend.placed_cells(netlist, frontend.FRONT_END.read_text(), frontend.circuit_text())


def test_port_count_mismatch_fails():
    netlist = cells_netlist().replace("vbn vbp vcc vss\n.ends", "vbn vcc vss\n.ends")
    with pytest.raises(frontend.BenchError, match="offset_dac has 11 ports, front_end connects 12"):
        frontend.placed_cells(netlist, frontend.FRONT_END.read_text(), frontend.circuit_text())
    circuit = frontend.circuit_text().replace(" vbn vcc 0 front_end", " vcc 0 front_end")
    with pytest.raises(frontend.BenchError, match="front_end has 14 ports, the circuit connects 13"):
        frontend.placed_cells(cells_netlist(), frontend.FRONT_END.read_text(), circuit)


def test_no_tail_units_fails():
    netlist = cells_netlist().replace("XQ17 outp vbn fp1", "XQ17 outp cp fp1")
    placed = frontend.placed_cells(netlist, frontend.FRONT_END.read_text(), frontend.circuit_text())
    with pytest.raises(frontend.BenchError, match="no tail units"):
        frontend.current_sources(netlist, placed)


def test_mismatch_fingerprints():
    assert frontend.same_mismatch((0.011904, 0.020668), (0.011904, 0.020668))
    assert not frontend.same_mismatch((0.011904, 0.020668), (0.006717, 0.012664))
    assert not frontend.same_mismatch((0.006717, 0.012664), (0.011904, 0.020668))


def test_a_path_ramps_then_moves_in_bounded_steps():
    path = frontend.SweepPath()
    path.start(40, 32, -0.1)
    assert len(path.points) == sweep_path.RAMP_POINTS + 1
    assert [point["rail"] for point in path.points[:2]] == [0.0, 1 / sweep_path.RAMP_POINTS]
    assert path.points[-1]["rail"] == 1.0 and path.points[-1]["code"] == 40
    path.measure("raw", 0, [-0.1, 0.0])
    path.move(centring=1.0)
    steps = list(zip(path.points, path.points[1:]))
    assert all(abs(b["sweep"] - a["sweep"]) <= sweep_path.SWEEP_MOVE_V + 1e-12 for a, b in steps)
    assert [point["row"] for point in path.points if point["row"]] == [("raw", 0, -0.1), ("raw", 0, 0.0)]
    assert path.points[-1]["centring"] == 1.0 and path.points[-1]["rail"] == 1.0
    with pytest.raises(frontend.BenchError, match="only the sweep"):
        path.move(code=0)
    path.start(0, 32, 0.0)
    assert path.analyses() == [(0, path.starts[1] - 1), (path.starts[1], len(path.points) - 1)]


def test_grid_is_the_pad_grid_in_source_volts():
    assert frontend.grid(0.04, 0.04) == [-0.08, 0.0, 0.08]
    values = frontend.grid(0.05, 0.002)
    assert len(values) == 51 and values[25] == 0.0 and values[-1] == 0.1
    assert frontend.grid(0.014, 0.001, descending=True)[0] == 0.028


def test_path_rows_sort_and_check_the_path(tmp_path):
    path = frontend.SweepPath()
    path.start(32, 32, 0.02)
    path.measure("raw", 0, [0.02, -0.02])
    columns = frontend.COLUMNS
    names = ["v-sweep"] + [f"v({node})" for node in path.driven] + columns
    rows = [[number] + [point[node] for node in path.driven] + [0.0] * len(columns)
            for number, point in enumerate(path.points)]
    (tmp_path / "run.dat").write_text(" ".join(names) + "\n"
                                      + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    written = frontend.path_rows(tmp_path, path, ["run"], columns)
    assert [row[0] for row in written["raw"]] == [-0.02, 0.02]
    groups = frontend.read_sweeps(tmp_path / "raw.dat")
    assert list(groups) == [0] and list(groups[0]["v-sweep"]) == [-0.02, 0.02]
    rows[-1][names.index("v(sweep)")] += 1e-6
    (tmp_path / "run.dat").write_text(" ".join(names) + "\n"
                                      + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    with pytest.raises(frontend.BenchError, match="not the path"):
        frontend.path_rows(tmp_path, path, ["run"], columns)
