"""OpenROAD flow of the SAR logic"""

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("sar_flow", ROOT / "flow" / "flow.py")
sar_flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sar_flow)
FlowError = sar_flow.FlowError

ROUTER_COUNT = r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$"


def read(name):
    return (CASES / name).read_text()


# Routing and antennas
def test_router_report_is_counted():
    assert sar_flow.drc_violations(read("flow_route_drc.rpt")) == 20


def test_empty_router_report_is_clean():
    assert sar_flow.drc_violations("") == 0


def test_garbled_router_report_fails():
    with pytest.raises(FlowError, match="unreadable line"):
        sar_flow.drc_violations(read("flow_route_drc_garbled.rpt"))


def test_last_router_pass_counts_in_either_order():
    assert sar_flow.last_count(read("flow_route_clean.log"), ROUTER_COUNT, "count") == 0
    assert sar_flow.last_count(read("flow_route_violations.log"), ROUTER_COUNT, "count") == 10


def test_router_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        sar_flow.last_count("[INFO DRT-0194] Start detail routing.\n", ROUTER_COUNT, "count")


def test_antenna_count():
    assert sar_flow.antenna_violations("[INFO ANT-0002] Found 3 net violations.\nantenna nets 3\n") == 3


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError, match="antenna count"):
        sar_flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# Timing
def test_liberty_of_each_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    config = (ROOT / "flow" / "config.mk").read_text()
    assert sar_flow.liberty(config, "slow").name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert sar_flow.liberty(config, "fast").name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert str(sar_flow.liberty(config, "slow")).startswith("/kit/sky130A/libs.ref/")


def test_config_without_a_corner_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        sar_flow.liberty("export SLOW_LIB_FILES = $(PDK_ROOT)/a.lib\n", "fast")


def test_slacks_of_a_corner():
    text = read("flow_sta_slow.log")
    assert sar_flow.worst_slack(text, "max") == pytest.approx(299.5139)
    assert sar_flow.worst_slack(text, "min") == pytest.approx(0.36)
    assert sar_flow.unconstrained(text) == []


def test_negative_slack_keeps_its_sign():
    assert sar_flow.worst_slack(read("flow_sta_negative.log"), "min") == pytest.approx(-0.042)


def test_unconstrained_design_fails():
    text = read("flow_sta_unconstrained.log")
    assert sar_flow.unconstrained(text) == ["Warning: There are 11 unconstrained endpoints."]
    with pytest.raises(FlowError, match="no constrained path"):
        sar_flow.worst_slack(text, "max")


def test_missing_slack_fails():
    with pytest.raises(FlowError, match="0 worst min slack"):
        sar_flow.worst_slack("worst slack max 12.0\n", "min")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable"):
        sar_flow.worst_slack("worst slack max 12.0.1\n", "max")


def test_worst_over_corners_in_either_order():
    assert sar_flow.worst({"slow": (299.5, 0.36), "fast": (299.7, 0.17)}) == (299.5, 0.17)
    assert sar_flow.worst({"slow": (299.7, 0.17), "fast": (299.5, 0.36)}) == (299.5, 0.17)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="not of"):
        sar_flow.worst({"slow": (299.5, 0.36)})


# Leakage
LIBERTY = """library ("sky130_fd_sc_hd__ff_n40C_1v95") {
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.9500000000;
"""


def test_leakage_of_a_report():
    assert sar_flow.leakage_watts(read("flow_power_fast.log")) == pytest.approx(2.25e-9)


def test_leakage_in_nanowatts_and_nanoamperes():
    power_nw, current_na = sar_flow.leakage_figures(read("flow_power_fast.log"), LIBERTY)
    assert power_nw == pytest.approx(2.25)
    assert current_na == pytest.approx(2.25 / 1.95)


def test_garbled_power_report_fails():
    with pytest.raises(FlowError, match="unreadable total line"):
        sar_flow.leakage_watts(read("flow_power_garbled.log"))


def test_missing_power_report_fails():
    with pytest.raises(FlowError, match="0 power reports"):
        sar_flow.leakage_watts(read("flow_sta_slow.log"))


def test_power_report_without_total_fails():
    text = "\n".join(line for line in read("flow_power_fast.log").splitlines() if not line.startswith("Total"))
    with pytest.raises(FlowError, match="0 total lines"):
        sar_flow.leakage_watts(text)


def test_power_report_with_other_columns_fails():
    text = read("flow_power_fast.log").replace("Switching      Leakage", "Leakage      Switching")
    with pytest.raises(FlowError, match="header"):
        sar_flow.leakage_watts(text)


def test_liberty_without_a_supply_fails():
    with pytest.raises(FlowError, match="0 nom_voltage"):
        sar_flow.nominal_voltage(LIBERTY.replace("nom_voltage", "nom_volts"))
    with pytest.raises(FlowError, match="unreadable nom_voltage"):
        sar_flow.nominal_voltage(LIBERTY.replace("1.9500000000", "1.95V"))


# Whole script
def test_missing_reports_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--reports-only", "--work", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "5_route_drc.rpt is missing" in result.stderr
    assert "violations =" not in result.stdout


def test_missing_tool_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--reports-only", "--work", str(tmp_path)],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not installed" in result.stderr
