# ============================================================================
# test_flow.py : parsing of the OpenROAD flow's reports
# ============================================================================
import json

import pytest

from elementring import flow
from elementring.flow import FlowError

CORNER_REPORT = """\
corner  check  worst_slack_ns
slow    setup  0.6542
slow    hold   0.3057
fast    setup  4.4217
fast    hold   0.1231
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

FINAL_SDC = """\
###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
create_clock -name ref_clk -period 10.0000 [get_ports {ref_clk}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

REPORT_LOG = """\
read_db /work/build/flow/results/sky130hd/pll_ctrl/base/6_1_fill.odb
read_sdc /work/build/flow/results/sky130hd/pll_ctrl/base/6_1_fill.sdc
source /opt/orfs/flow/platforms/sky130hd/setRC.tcl
"""

DRC_REPORT = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
    srcs: net7 PIN/VPWR
    bbox = ( 30.1, 40.2 ) - ( 30.3, 40.4) on Layer met2
"""


# ----------------------------------------------------------------------------
# single reports
# ----------------------------------------------------------------------------

def test_corner_slacks_read_each_corner():
    slacks = flow.corner_slacks(CORNER_REPORT)
    assert slacks == {"slow": (0.6542, 0.3057), "fast": (4.4217, 0.1231)}


def test_corner_slacks_negative_values():
    text = CORNER_REPORT.replace("0.3057", "-0.0210")
    assert flow.corner_slacks(text)["slow"] == (0.6542, -0.021)


def test_corner_slacks_missing_corner_raises():
    text = "\n".join(line for line in CORNER_REPORT.splitlines() if not line.startswith("fast"))
    with pytest.raises(FlowError, match="corner fast"):
        flow.corner_slacks(text)


def test_corner_slacks_missing_hold_raises():
    text = CORNER_REPORT.replace("slow    hold   0.3057\n", "")
    with pytest.raises(FlowError, match="hold"):
        flow.corner_slacks(text)


def test_antenna_count_is_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 0
    assert flow.antenna_violations(ROUTE_LOG.rsplit("[INFO ANT-0002]", 1)[0]) == 2


def test_antenna_count_missing_raises():
    with pytest.raises(FlowError):
        flow.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_entries():
    assert flow.drc_report_entries(DRC_REPORT) == 2
    assert flow.drc_report_entries("") == 0


def test_route_drc_errors_from_metrics():
    data = flow.metrics('{"detailedroute__route__drc_errors": 0}')
    assert flow.route_drc_errors(data) == 0


def test_route_drc_errors_missing_raises():
    data = flow.metrics('{"detailedroute__route__drc_errors__iter:0": 1677}')
    with pytest.raises(FlowError, match="drc_errors"):
        flow.route_drc_errors(data)


def test_metrics_not_json_raises():
    with pytest.raises(FlowError, match="not JSON"):
        flow.metrics("Elapsed time: 0:12.80")


def test_metric_not_a_number_raises():
    with pytest.raises(FlowError):
        flow.metric({"finish__timing__setup__ws": "N/A"}, "finish__timing__setup__ws")


def test_read_sdc_path_takes_the_last():
    path = flow.read_sdc_path(REPORT_LOG)
    assert path.endswith("6_1_fill.sdc")


def test_read_sdc_path_missing_raises():
    with pytest.raises(FlowError, match="read_sdc"):
        flow.read_sdc_path("read_db x.odb\n")


def test_derate_five_percent():
    assert flow.derate_pct(FINAL_SDC) == pytest.approx(5.0)


def test_derate_smaller_side_wins():
    text = FINAL_SDC.replace("-late 1.0500", "-late 1.0300")
    assert flow.derate_pct(text) == pytest.approx(3.0)


def test_derate_without_late_raises():
    text = FINAL_SDC.replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowError, match="late"):
        flow.derate_pct(text)


def test_derate_absent_raises():
    with pytest.raises(FlowError):
        flow.derate_pct("current_design pll_ctrl\n")


# ----------------------------------------------------------------------------
# whole run folder
# ----------------------------------------------------------------------------

def run_folder(tmp_path, corner_report=CORNER_REPORT):
    logs = flow.folder("logs", tmp_path)
    reports = flow.folder("reports", tmp_path)
    results = flow.folder("results", tmp_path)
    for path in (logs, reports, results):
        path.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": 0.654175,
        "finish__timing__hold__ws": 0.123128,
        "finish__design__instance__utilization": 0.41,
    }))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": 0,
        "detailedroute__antenna__violating__nets": 0,
    }))
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (logs / "6_report.log").write_text(f"read_sdc {results / '6_1_fill.sdc'}\n")
    (results / "6_1_fill.sdc").write_text(FINAL_SDC)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_corners.rpt").write_text(corner_report)
    return tmp_path


def test_figures_of_a_clean_run(tmp_path):
    found = flow.figures(run_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.654175)
    assert found["hold_slack_ns"] == pytest.approx(0.1231)
    assert found["route_violations"] == 0
    assert found["derate_pct"] == pytest.approx(5.0)


def test_figures_take_the_worse_of_metrics_and_corners(tmp_path):
    found = flow.figures(run_folder(tmp_path, CORNER_REPORT.replace("0.1231", "0.2000")))
    assert found["hold_slack_ns"] == pytest.approx(0.123128)


def test_figures_count_drc_report_entries(tmp_path):
    work = run_folder(tmp_path)
    (flow.folder("reports", work) / "5_route_drc.rpt").write_text(DRC_REPORT)
    assert flow.figures(work)["route_violations"] == 2


def test_figures_missing_corner_report_raises(tmp_path):
    work = run_folder(tmp_path)
    (flow.folder("reports", work) / "6_corners.rpt").unlink()
    with pytest.raises(FlowError, match="6_corners.rpt"):
        flow.figures(work)


def test_figures_missing_route_metrics_raises(tmp_path):
    work = run_folder(tmp_path)
    (flow.folder("logs", work) / "5_2_route.json").unlink()
    with pytest.raises(FlowError, match="5_2_route.json"):
        flow.figures(work)
