import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("kr_logic_flow", ROOT / "flow" / "kr_logic_flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# CORNER REPORT
def test_corner_slacks_known():
    slack, open_nets = flow.corner_figures(case("flow_corners_good.rpt"))
    assert slack["setup_slack", "slow"] == pytest.approx(0.0931)
    assert slack["hold_slack", "fast"] == pytest.approx(0.2314)
    assert open_nets == 0


def test_worst_is_slow_setup_and_fast_hold():
    slack, _ = flow.corner_figures(case("flow_corners_good.rpt"))
    assert flow.worst(slack, "setup_slack") == pytest.approx(0.0931)
    assert flow.worst(slack, "hold_slack") == pytest.approx(0.2314)


def test_worst_is_fast_setup_and_slow_hold():
    slack, open_nets = flow.corner_figures(case("flow_corners_reversed.rpt"))
    assert flow.worst(slack, "setup_slack") == pytest.approx(-0.31)
    assert flow.worst(slack, "hold_slack") == pytest.approx(-0.04)
    assert open_nets == 2


@pytest.mark.parametrize("name", ["flow_corners_missing.rpt", "flow_corners_garbled.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.corner_figures(case(name))


def test_corner_report_without_open_count_fails():
    text = case("flow_corners_good.rpt").replace("open_nets 0\n", "")
    with pytest.raises(flow.ReportError):
        flow.corner_figures(text)


# ROUTER REPORTS
def test_drc_markers_counted():
    assert flow.drc_markers(case("flow_route_drc.rpt")) == 2


def test_empty_drc_report_is_clean():
    assert flow.drc_markers("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_markers(case("flow_route_drc_garbled.rpt"))


def test_last_antenna_check_counts():
    assert flow.antenna_violations(case("flow_route.log")) == 0
    assert flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n"
                                   "[INFO ANT-0002] Found 4 net violations.\n") == 4


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# WHOLE WORK FOLDER
def work_folder(tmp_path, drc="flow_route_drc.rpt", corners="flow_corners_reversed.rpt"):
    reports = tmp_path / "reports/sky130hd/kr_logic/base"
    logs = tmp_path / "logs/sky130hd/kr_logic/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copyfile(CASES / corners, reports / "kr_corners.rpt")
    shutil.copyfile(CASES / drc, reports / "5_route_drc.rpt")
    (logs / "5_2_route.log").write_text("[INFO ANT-0002] Found 3 net violations.\n")
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 139}))
    return tmp_path


def test_violations_add_up(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    assert (result["drc_markers"], result["open_nets"], result["antenna_violations"]) == (2, 2, 3)
    assert result["violations"] == 7
    assert result["setup_slack_ns"] == pytest.approx(-0.31)
    assert result["instances"] == 139


def test_missing_drc_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports/sky130hd/kr_logic/base/5_route_drc.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(work)


def test_garbled_metrics_fail(tmp_path):
    work = work_folder(tmp_path)
    (work / "logs/sky130hd/kr_logic/base/6_report.json").write_text("{\"finish__design__instance__count\": ")
    with pytest.raises(flow.ReportError):
        flow.figures(work)


def test_placed_decap_stops_the_netlist(tmp_path):
    results = tmp_path / "results/sky130hd/kr_logic/base"
    results.mkdir(parents=True)
    (results / "6_final.def").write_text("COMPONENTS 2 ;\n- FILLER_0_1 sky130_fd_sc_hd__fill_1 ;\n"
                                         "- DECAP_3 sky130_fd_sc_hd__decap_3 ;\nEND COMPONENTS\n")
    with pytest.raises(flow.ReportError):
        flow.check_physical_cells(tmp_path)


def test_untimed_corner_fails():
    text = case("flow_corners_good.rpt").replace("hold_slack fast 0.2314", "hold_slack fast 1.0000e+30")
    with pytest.raises(flow.ReportError, match="no path"):
        flow.corner_figures(text)


# FLOW CONFIG
def test_corner_libraries_from_config(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    libraries = flow.corner_libraries((ROOT / "flow/config.mk").read_text())
    assert libraries["SLOW_LIB_FILES"].startswith("/kit/") and "__ss_" in libraries["SLOW_LIB_FILES"]
    assert "__ff_" in libraries["FAST_LIB_FILES"]


def test_config_without_fast_liberty_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(flow.ReportError):
        flow.corner_libraries("export SLOW_LIB_FILES = $(PDK_ROOT)/ss.lib\n")
