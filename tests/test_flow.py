import os
import shutil
from pathlib import Path

import pytest

from flow import leakage, netlist, report
from flow.netlist import NetlistError
from flow.report import ReportError

CASES = Path(__file__).parent / "cases"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# FLOW REPORTS

def case_paths(tmp_path, **replaced):
    paths = {
        "final": CASES / "flow_final.json",
        "route": CASES / "flow_route.json",
        "finish": CASES / "flow_finish.rpt",
        "sdc": CASES / "flow_final.sdc",
    }
    for key, text in replaced.items():
        paths[key] = tmp_path / f"{key}.txt"
        paths[key].write_text(text)
    return paths


def test_report_known_answer(tmp_path):
    results = report.figures(case_paths(tmp_path))
    assert results["setup_slack_ns"] == pytest.approx(0.0453824)
    assert results["hold_slack_ns"] == pytest.approx(0.106899)
    assert results["route_drc_errors"] == 3
    assert results["antenna_nets"] == 2
    assert results["violations"] == 5
    assert results["cells"] == 208


def test_report_negative_slack_kept(tmp_path):
    text = (CASES / "flow_final.json").read_text().replace("0.0453824", "-0.3036")
    assert report.figures(case_paths(tmp_path, final=text))["setup_slack_ns"] == pytest.approx(-0.3036)


def test_report_reads_flow_layout(tmp_path):
    paths = report.locate(tmp_path)
    for key, source in case_paths(tmp_path).items():
        paths[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, paths[key])
    assert report.main([str(tmp_path)]) == 0


def test_report_missing_fails(tmp_path):
    assert report.main([str(tmp_path)]) == 1
    paths = case_paths(tmp_path)
    paths["route"] = tmp_path / "none.json"
    with pytest.raises(ReportError):
        report.figures(paths)


def test_report_garbled_fails(tmp_path):
    paths = case_paths(tmp_path)
    paths["final"] = CASES / "flow_final_garbled.json"
    with pytest.raises(ReportError):
        report.figures(paths)


@pytest.mark.parametrize("value", ['"ERR"', "NaN", "null", "true"])
def test_report_slack_not_a_number_fails(tmp_path, value):
    text = (CASES / "flow_final.json").read_text().replace("0.106899", value)
    with pytest.raises(ReportError):
        report.figures(case_paths(tmp_path, final=text))


def test_report_missing_metric_fails(tmp_path):
    text = (CASES / "flow_route.json").read_text().replace("detailedroute__antenna__violating__nets", "other")
    with pytest.raises(ReportError):
        report.figures(case_paths(tmp_path, route=text))


def test_report_one_corner_fails(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text().replace("Corner: fast", "Corner: slow")
    with pytest.raises(ReportError, match="fast"):
        report.figures(case_paths(tmp_path, finish=text))


def test_report_without_derate_fails(tmp_path):
    text = (CASES / "flow_final.sdc").read_text().replace("-late 1.0500", "-late 1.0000")
    with pytest.raises(ReportError, match="late"):
        report.figures(case_paths(tmp_path, sdc=text))


# GATE-LEVEL NETLIST

def gates(verilog=None, spef=None, kit=None):
    return netlist.write(
        verilog if verilog is not None else (CASES / "flow_gates.v").read_text(),
        kit if kit is not None else (CASES / "flow_kit.spice").read_text(),
        (CASES / "flow_kit.lib").read_text(),
        spef if spef is not None else (CASES / "flow_gates.spef").read_text(),
        "flow_gates.v")


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_netlist_pins_in_kit_order():
    text, cells, count = gates()
    lines = instance_lines(text)
    assert count == 3
    assert cells == ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1"]
    assert lines["x_180_"] == ["rst_n", "wake", "vss", "vss", "vdd", "vdd", "core_async_n", "sky130_fd_sc_hd__and2_1"]
    assert lines["xreset_sync_0___DFF_PN0_"] == [
        "clk", "net", "core_async_n", "vss", "vss", "vdd", "vdd", "reset_sync_0_", "sky130_fd_sc_hd__dfrtp_1"]
    assert lines["xreset_sync_0___DFF_PN0__1"][4:6] == ["net", "open_reset_sync_0___DFF_PN0__1_LO"]
    assert text.splitlines()[2].split()[1:] == ["ps_seq_gates", *netlist.PORTS, "vdd", "vss"]


def test_netlist_against_kit_ports():
    text, _, _ = gates(kit=KIT_SPICE.read_text())
    assert instance_lines(text)["xreset_sync_0___DFF_PN0_"][:3] == ["clk", "net", "core_async_n"]


def test_netlist_wire_loads_in_farads():
    text, _, _ = gates()
    loads = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("cw_")}
    assert loads == pytest.approx({"core_async_n": 1.25e-15, "reset_sync_0_": 3.2e-15, "clk": 6.9e-15})
    femto = (CASES / "flow_gates.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    text, _, _ = gates(spef=femto)
    assert "cw_clk clk vss 6.9e-18" in text


def test_netlist_floating_input_fails():
    verilog = (CASES / "flow_gates.v").read_text().replace("    .B(wake),\n", "")
    with pytest.raises(NetlistError, match="input B"):
        gates(verilog=verilog)


def test_netlist_constant_fails():
    verilog = (CASES / "flow_gates.v").read_text().replace(".D(net)", ".D(1'b1)")
    with pytest.raises(NetlistError, match="constant"):
        gates(verilog=verilog)


def test_netlist_unknown_cell_fails():
    verilog = (CASES / "flow_gates.v").read_text().replace("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and2_8")
    with pytest.raises(NetlistError):
        gates(verilog=verilog)


def test_netlist_port_list_checked():
    verilog = (CASES / "flow_gates.v").read_text().replace("    wake_clear);", "    wake_clr);")
    with pytest.raises(NetlistError, match="ports"):
        gates(verilog=verilog)


def test_netlist_garbled_fails():
    verilog = (CASES / "flow_gates.v").read_text().replace("    .CLK(clk));\nendmodule", "    .CLK(clk)")
    with pytest.raises(NetlistError):
        gates(verilog=verilog)
    with pytest.raises(NetlistError):
        gates(spef="*SPEF garbled\n")


def test_netlist_spef_net_not_in_netlist_fails():
    spef = (CASES / "flow_gates.spef").read_text().replace("*1 core_async_n", "*1 lost_net")
    with pytest.raises(NetlistError, match="lost_net"):
        gates(spef=spef)


# LIBERTY LEAKAGE

LIBERTY = """library ("kit") {
    leakage_power_unit : "1nW";
    nom_voltage : 2.0;
    cell ("kit__inv_1") {
        leakage_power () { value : 9.0; when : "A"; }
        cell_leakage_power : 4.0;
    }
    cell ("kit__nand2_1") {
        cell_leakage_power : 10.0;
    }
}
"""

GATES = """.subckt seq a y vdd vss
x1 a vss vss vdd vdd n1 kit__inv_1
x2 n1 vss vss vdd vdd y kit__inv_1
x3 a n1 vss vss vdd vdd y kit__nand2_1
cload y vss 1f
.ends seq
"""


def test_liberty_leakage_known_answer():
    cells, power, current = leakage.total(LIBERTY, GATES)
    assert cells == 3
    assert power == pytest.approx(18.0)
    assert current == pytest.approx(0.009)


def test_liberty_leakage_needs_every_cell_and_its_unit():
    with pytest.raises(leakage.LeakageError):
        leakage.total(LIBERTY, GATES + "x4 a vss vss vdd vdd y kit__nor2_1\n")
    with pytest.raises(leakage.LeakageError):
        leakage.total(LIBERTY.replace('"1nW"', '"1pW"'), GATES)
    with pytest.raises(leakage.LeakageError):
        leakage.total(LIBERTY, "")
