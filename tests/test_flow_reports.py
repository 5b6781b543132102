import shutil
from pathlib import Path

import pytest

from tools import flow_reports as reports

CASES = Path(__file__).parent / "cases" / "flow"


def make_work(root, drc="route_drc.rpt", log="route.log", slack="corner_slack.rpt", metrics="report.json"):
    report_dir = root / "reports" / reports.RUN_FOLDER
    log_dir = root / "logs" / reports.RUN_FOLDER
    report_dir.mkdir(parents=True)
    log_dir.mkdir(parents=True)
    for source, target in ((slack, report_dir / "6_corner_slack.rpt"), (drc, report_dir / "5_route_drc.rpt"),
                           (log, log_dir / "5_2_route.log"), (metrics, log_dir / "6_report.json")):
        if source is not None:
            shutil.copy(CASES / source, target)
    return root


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


# KNOWN REPORTS
def test_known_reports_give_their_figures(tmp_path):
    found = figures(reports.figures(make_work(tmp_path)))
    assert found["setup_slack_ps"] == "12.4"
    assert found["hold_slack_ps"] == "-1.5"
    assert found["route_violations"] == "3"
    assert found["cells"] == "18650"
    assert found["area_um2"] == "2712.55"
    assert found["setup_slack_slow_ps"] == "12.4"
    assert found["hold_slack_fast_ps"] == "-1.5"


def test_clean_route_counts_zero():
    log = (CASES / "route.log").read_text().replace("= 3.", "= 0.")
    assert reports.route_violations("", log) == 0


# WORST OF THE CORNERS
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_taken_in_either_order(order):
    values = {"slow": ("-20.5", "40.0"), "fast": ("35.0", "-7.25")}
    text = "".join(f"corner {corner}\nworst slack max {values[corner][0]}\nworst slack min {values[corner][1]}\n"
                   for corner in order)
    slack = reports.corner_slack(text)
    assert reports.worst(slack, "setup") == (-20.5, "slow")
    assert reports.worst(slack, "hold") == (-7.25, "fast")


def test_setup_and_hold_are_not_swapped():
    slack = reports.corner_slack((CASES / "corner_slack.rpt").read_text())
    assert slack["slow"] == {"setup": 12.4, "hold": 3.05}
    assert slack["fast"] == {"setup": 96.71, "hold": -1.5}


# GARBLED AND MISSING REPORTS
@pytest.mark.parametrize("text", [
    "corner slow\nworst slack max 12.40\nworst slack min 3.05\n",
    "corner slow\nworst slack max 12.40x\nworst slack min 3.05\ncorner fast\nworst slack max 1\nworst slack min 1\n",
    "corner slow\nworst slack max 12.40\ncorner fast\nworst slack max 1\nworst slack min 1\n",
    "worst slack max 12.40\ncorner slow\nworst slack min 3.05\ncorner fast\nworst slack max 1\nworst slack min 1\n",
    "corner slow\nworst slack max 1\nworst slack min 1\ncorner slow\nworst slack max 1\nworst slack min 1\n",
    "corner slow\nworst slack max 1000000000000000019884624838656.00\nworst slack min 1\ncorner fast\nworst slack max 1\nworst slack min 1\n",
    "",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(reports.ReportError):
        reports.corner_slack(text)


def test_garbled_router_report_fails():
    text = (CASES / "route_drc.rpt").read_text().replace("violation type: Short", "violation: Short")
    with pytest.raises(reports.ReportError):
        reports.route_violations(text, (CASES / "route.log").read_text())


def test_router_report_against_its_log_fails():
    log = (CASES / "route.log").read_text().replace("= 3.", "= 4.")
    with pytest.raises(reports.ReportError):
        reports.route_violations((CASES / "route_drc.rpt").read_text(), log)


def test_unfinished_route_fails():
    log = (CASES / "route.log").read_text().replace("Complete detail routing.", "")
    with pytest.raises(reports.ReportError):
        reports.route_violations((CASES / "route_drc.rpt").read_text(), log)


@pytest.mark.parametrize("missing", ["drc", "log", "slack", "metrics"])
def test_missing_report_fails(tmp_path, missing):
    work = make_work(tmp_path, **{missing: None})
    with pytest.raises(reports.ReportError):
        reports.figures(work)
    assert reports.main([str(work)]) == 1


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.area('{"finish__design__instance__count__stdcell": 18650}')
    with pytest.raises(reports.ReportError):
        reports.area("{finish")
