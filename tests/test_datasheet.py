import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# Readers

def test_table():
    rows = datasheet.parse_table(case("datasheet_table.md"), "case")
    assert len(rows) == 2
    assert rows[1]["Worst"] == "22.1" and rows[1]["Where"] == "ss_hot"
    assert rows[1]["Status"].startswith("missed")


def test_table_garbled():
    with pytest.raises(datasheet.DatasheetError, match="expected 8 cells"):
        datasheet.parse_table(case("datasheet_table_garbled.md"), "case")
    with pytest.raises(datasheet.DatasheetError, match="no table"):
        datasheet.parse_table("", "case")


def test_report():
    report = datasheet.parse_report(case("datasheet_report.json"), "case")
    assert report["verdict"] == "OPEN"
    assert report["checks"]["faults"]["items"][0]["name"] == "dac_reference_length"


def test_report_garbled():
    with pytest.raises(datasheet.DatasheetError, match="case"):
        datasheet.parse_report(case("datasheet_report_garbled.json"), "case")
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.parse_report('{"name": "x", "checks": {}}', "case")


@pytest.mark.parametrize("text, message", [
    ("[]", "no report object"),
    ('{"name": "x", "verdict": "PASS", "checks": []}', "checks is not an object"),
    ('{"name": "x", "verdict": "PASS", "checks": {"spec": "pass"}}', "check spec has no status"),
    ('{"name": "x", "verdict": "PASS", "checks": {"spec": {"status": "pass", "items": [{"name": "a"}]}}}',
     "an item of check spec has no name or status"),
])
def test_report_of_the_wrong_shape(text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.parse_report(text, "case")


def test_pending():
    rows = datasheet.parse_pending(case("datasheet_pending.txt"), "case")
    assert rows == [("tyrvik:spec:trim_range", "the reach falls short at ss_hot"),
                    ("make_budget", "make budget: short Python budget")]
    with pytest.raises(datasheet.DatasheetError, match=":2: a row needs a key and a reason"):
        datasheet.parse_pending(case("datasheet_pending_garbled.txt"), "case")


def test_power(tmp_path):
    (tmp_path / "tt").mkdir()
    shutil.copy(CASES / "power.log", tmp_path / "tt" / "command.log")
    found = datasheet.power_figures("tt", tmp_path)
    assert found["demux_tree_mw"] == 100 and found["total_mw"] == 246.5
    (tmp_path / "tt" / "command.log").write_text(case("power.log").replace("la2_mw = 12\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="la2_mw"):
        datasheet.power_figures("tt", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="make power"):
        datasheet.power_figures("ss_hot", tmp_path)


# The project's own sources

def test_registers_of_the_rtl():
    registers = datasheet.parse_registers((ROOT / "rtl" / "regs.sv").read_text(), "regs.sv")
    by_name = {name: (address, reset) for address, name, reset in registers}
    assert by_name["CONTROL"] == (0x0, "0")
    assert by_name["OVERRIDE"] == (0x1, "32")
    assert by_name["LOCK_TIMEOUT"] == (0x8, "1000")
    assert by_name["CAL_TIME"][0] == 0xC
    assert [address for address, _, _ in registers] == sorted(address for address, _, _ in registers)


def test_ports_of_the_logic_and_lane():
    ports = datasheet.parse_module_ports((ROOT / "rtl" / "tyrvik_logic.sv").read_text(),
                                         "tyrvik_logic", "case")
    assert ("input", "[63:0]", "word") in ports and ("output", "[5:0]", "dac_code") in ports
    lane = datasheet.parse_subckt((ROOT / "spice" / "tyrvik_lane.spice").read_text(),
                                  "tyrvik_lane", "case")
    assert lane[:4] == ["rxp", "rxn", "ckp", "ckn"] and lane[-3:] == ["vcc", "vdd", "vss"]


def test_unreadable_port():
    with pytest.raises(datasheet.DatasheetError, match="unreadable port"):
        datasheet.parse_module_ports("module m (\n  input wire a\n);", "m", "case")


# Sections

def test_unmet_rows_take_their_reason():
    rows = datasheet.parse_table(case("datasheet_table.md"), "case")
    spec = {"cal_time": {"about": rows[0]["Row"], "figure": "model.cal_time_us"},
            "trim_range": {"about": rows[1]["Row"], "figure": "frontend.trim_range_mv"}}
    pending = datasheet.parse_pending(case("datasheet_pending.txt"), "case")
    report = datasheet.parse_report(case("datasheet_report.json"), "case")
    text = datasheet.unmet_section({"tyrvik": (rows, spec)}, {"tyrvik": report}, pending)
    assert ("| `tyrvik:trim_range` | Trim range, input-referred, every corner | 22.1 mV | ss_hot "
            "| 22.1 mV at ss_hot | the reach falls short at ss_hot |") in text
    assert "Offset calibration time" not in text.split("pending list")[0]


def test_failed_item_met_in_the_table_is_unmet():
    rows = datasheet.parse_table(case("datasheet_table.md"), "case")[:1]
    spec = {"cal_time": {"about": rows[0]["Row"], "figure": "model.cal_time_us"}}
    report = {"checks": {"spec": {"status": "fail", "items": [
        {"name": "cal_time", "status": "fail", "text": "no layout yet; met on the schematic"},
        {"name": "cal_time/schematic", "status": "pass", "text": "20.96 us"}]}}}
    text = datasheet.unmet_section({"tyrvik": (rows, spec)}, {"tyrvik": report},
                                   [("tyrvik:spec:cal*", "waits for the layout")])
    assert "| `tyrvik:cal_time` | Offset calibration time" in text
    assert "| 20.96 us | tt | no layout yet; met on the schematic | waits for the layout |" in text
    assert "cal_time/schematic" not in text


def test_electrical_corners_and_source():
    rows = datasheet.parse_table(case("datasheet_table.md"), "case")
    spec = {"cal_time": {"about": rows[0]["Row"], "figure": "model.cal_time_us"},
            "trim_range": {"about": rows[1]["Row"], "figure": "frontend.trim_range_mv"}}
    values = datasheet.parse_values(case("datasheet_values.csv"), "case")
    text = datasheet.electrical_section("tyrvik", rows, values, spec)
    assert "| 20.96 | 24.5 |  |  | us | model, parameters from block runs on the schematic" in text
    assert "| 30.2 | 22.1 |  |  | mV | schematic (frontend bench) |" in text
    assert datasheet.source_of({"figure": "flow.route_violations"}, {"configured"}) == \
        "logic placed and routed on the kit's cells (flow bench)"


def test_faults_name_the_check():
    report = datasheet.parse_report(case("datasheet_report.json"), "case")
    configuration = {"fault": [{"name": "dac_reference_length", "fails": "spec:cal_time"}]}
    text = datasheet.faults_section({"tyrvik": report}, {"tyrvik": configuration})
    assert "| tyrvik | `dac_reference_length` | spec:cal_time | spec | pass | caught by spec:cal_time: 48.2 us at tt |" in text
    assert datasheet.caught_by("no check failed") == ""
    with pytest.raises(datasheet.DatasheetError, match="no faults check"):
        datasheet.faults_section({"tyrvik": {"checks": {}}}, {"tyrvik": configuration})


def test_power_against_the_lane(tmp_path):
    (tmp_path / "run" / "spec" / "lane" / "tt").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "lane" / "tt" / "command.log").write_text(
        "lane_mw = 259.18\ndeser_mw = 4.27\nenergy_pj_per_bit = 16.466\n")
    lane, folder = datasheet.lane_power([tmp_path / "none", tmp_path / "run"])
    assert lane["lane_mw"] == 259.18 and folder.endswith("run")
    power = {"tt": datasheet.parse_figures((CASES / "power.log").read_text(), [], "case")}
    text = datasheet.power_section(power, lane, folder)
    # 246.5 against 259.18 mW
    assert "-4.9% against the lane run" in text
    assert "| **total** | 246.50 | not run | not run | not run |" in text
    assert datasheet.lane_power([tmp_path / "none"]) == (None, None)


def test_measured_stretch_rows_are_not_unmet():
    rows = [{"Row": "Raw offset", "Limit": "no limit", "Worst": "5.06", "Unit": "mV",
             "Where": "tt", "Least": "5.06", "Greatest": "5.06",
             "Status": "measured on the schematic (stretch)"}]
    text = datasheet.unmet_section({"tyrvik": (rows, {"raw": {"about": "Raw offset"}})},
                                   {"tyrvik": {"checks": {}}}, [])
    assert "Every row of the specification is met" in text


def test_area_has_no_corner():
    table = [{"Row": "Area of the drawn retiming flip-flop", "Limit": "no limit", "Worst": "3434.1",
              "Unit": "um2", "Where": "the bounding box of ff_retime", "Least": "3434.1",
              "Greatest": "3434.1", "Status": "measured (stretch)"}]
    spec = {"ff_retime_area": {"about": table[0]["Row"], "figure": "ff_retime.area_um2"}}
    values = datasheet.parse_values("row,where,value,unit,netlist\nff_retime_area,"
                                    "the bounding box of ff_retime,3434.05,um2,configured\n", "case")
    text = datasheet.electrical_section("tyrvik", table, values, spec)
    assert "| 3434 (the bounding box of ff_retime) |  |  |  | um2 | drawn layout (ff_retime.area_um2) |" in text


def test_run_is_named():
    report = datasheet.parse_report(case("datasheet_report.json"), "case")
    assert "come from CI on abc1234 (" in datasheet.run_section({"tyrvik": report}, "CI on abc1234")
    assert "come from the last sign-off run in build/signoff (" in datasheet.run_section({"tyrvik": report})


def test_power_that_did_not_complete_is_said(tmp_path):
    lane = {"lane_mw": 283.0, "deser_mw": 4.27, "energy_pj_per_bit": 17.98}
    text = datasheet.power_section({}, lane, "lane folder", {"tt": "the power bench stalled at 537 ps"})
    assert "did not complete at tt" in text and "stalled at 537 ps" in text and "283.00 mW" in text
    (tmp_path / "command.log").write_text("power bench: BenchError: the power bench stalled\n")
    assert "stalled" in datasheet.bench_failure(tmp_path / "command.log", "no figures")


def test_drawn_blocks_from_the_reports():
    reports = {"clk_buf": {"figures": {"clk_buf.area_um2": 5417.7, "clk_buf.wiring_fF": 222.4,
                                       "spec.clk_buf_swing": 0.7}},
               "ck_term": {"figures": {"clk_buf.area_um2": 5417.7, "ck_term.area_um2": 44688.0}}}
    text = datasheet.layout_section(reports)
    assert "| `clk_buf` | 5418 | 222.4 | ck_term, clk_buf |" in text
    assert "| `ck_term` | 44688 | not reported | ck_term |" in text
    reports["ck_term"]["figures"]["clk_buf.area_um2"] = 5000.0
    with pytest.raises(datasheet.DatasheetError, match="clk_buf.area_um2"):
        datasheet.layout_section(reports)


def test_power_of_the_corners_that_completed_is_shown():
    figures = datasheet.parse_figures((CASES / "power.log").read_text(), [], "case")
    text = datasheet.power_section({"ss_hot": figures}, None, None, {"tt": "stalled", "ss_cold": "stalled"})
    assert "did not complete at tt" in text and "| **total** | failed |" in text and "not run" in text
