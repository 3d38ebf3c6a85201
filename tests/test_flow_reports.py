# ----------------------------------------------------------------------------
# test_flow_reports.py  figures read from the flow's own reports
# ----------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CORNERS = ("slow", "fast")


def case(name):
    return run_flow.read_text(os.path.join(CASES, name))


def work_folder(root, finish="flow_finish.rpt", final="flow_final.json",
                route="flow_route.json", drc="flow_drc.lyrdb", sdc="flow_final.sdc"):
    folders = {name: root / name / "sky130hd" / "sar_cal" / "base"
               for name in ("logs", "reports", "results")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    logs, reports, results = folders["logs"], folders["reports"], folders["results"]
    copies = [(finish, reports / "6_finish.rpt"), (final, logs / "6_report.json"),
              (route, logs / "5_2_route.json"), (drc, reports / "6_drc.lyrdb"),
              (sdc, results / "6_final.sdc")]
    for source, target in copies:
        if source is not None:
            shutil.copy(os.path.join(CASES, source), target)
    return str(root)


# ---------------------------------------------------------------- known answers

def test_route_violations_add_drc_and_antenna_counts():
    metrics = run_flow.read_metrics(case("flow_route.json"))
    assert run_flow.route_violations(metrics) == 6


def test_drc_markers_count_items():
    assert run_flow.drc_markers(case("flow_drc.lyrdb")) == 2


def test_clean_drc_database_counts_zero():
    text = '<?xml version="1.0"?><report-database><items></items></report-database>'
    assert run_flow.drc_markers(text) == 0


def test_derates_read_from_the_final_sdc():
    assert run_flow.timing_derates(case("flow_final.sdc")) == {"early": 0.95, "late": 1.05}


def test_violated_path_keeps_its_sign():
    slack, corner = run_flow.worst_path(case("flow_finish.rpt"), "min", CORNERS)
    assert slack == -0.06
    assert corner == "fast"


def test_figures_of_a_work_folder(tmp_path):
    result = run_flow.figures(work_folder(tmp_path))
    assert result["drc_violations"] == 8
    assert result["setup"] == (12.3462, "slow")
    assert result["hold"] == (-0.0583, "fast")


# ---------------------------------------------------------------- worst of several

@pytest.mark.parametrize("name", ["flow_finish.rpt", "flow_finish_reversed.rpt"])
def test_worst_setup_in_either_order(name):
    assert run_flow.worst_path(case(name), "max", CORNERS) == (12.35, "slow")


@pytest.mark.parametrize("name", ["flow_finish.rpt", "flow_finish_reversed.rpt"])
def test_worst_hold_in_either_order(name):
    assert run_flow.worst_path(case(name), "min", CORNERS) == (-0.06, "fast")


def test_both_corners_listed():
    assert run_flow.report_corners(case("flow_finish.rpt")) == ["slow", "fast"]


# ---------------------------------------------------------------- failures

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.figures(work_folder(tmp_path, drc=None))


@pytest.mark.parametrize("name", ["flow_final_no_derate.sdc", "flow_final_cell_derate.sdc"])
def test_flow_without_both_derates_fails(tmp_path, name):
    with pytest.raises(FlowError):
        run_flow.figures(work_folder(tmp_path, sdc=name))


def test_cut_path_fails():
    with pytest.raises(FlowError):
        run_flow.worst_path(case("flow_finish_garbled.rpt"), "max", CORNERS)


def test_cut_report_fails_in_full(tmp_path):
    with pytest.raises(FlowError):
        run_flow.figures(work_folder(tmp_path, finish="flow_finish_garbled.rpt"))


def test_section_missing_fails():
    with pytest.raises(FlowError):
        run_flow.worst_path("worst slack max 12.35\n", "max", CORNERS)


def test_count_that_is_not_a_number_fails():
    metrics = run_flow.read_metrics(case("flow_route_garbled.json"))
    with pytest.raises(FlowError):
        run_flow.route_violations(metrics)


def test_metrics_that_are_not_json_fail():
    with pytest.raises(FlowError):
        run_flow.read_metrics(case("flow_finish.rpt"))


def test_cut_drc_database_fails():
    with pytest.raises(FlowError):
        run_flow.drc_markers(case("flow_drc_garbled.lyrdb"))


def test_unknown_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst_path(case("flow_finish.rpt"), "max", ("slow",))


def test_metrics_against_another_path_fail():
    metrics = {"finish__timing__setup__ws": 12.3462 * 2, "finish__timing__hold__ws": 0.0583}
    report = case("flow_finish.rpt")
    with pytest.raises(FlowError):
        run_flow.worst_slack(metrics, report, "max", CORNERS)
    with pytest.raises(FlowError):
        run_flow.worst_slack(metrics, report, "min", CORNERS)
