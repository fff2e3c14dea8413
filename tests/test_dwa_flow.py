# ----------------------------------------------------------------------------
# test_dwa_flow.py  report readers of the DWA flow
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("dwa_flow", ROOT / "flow" / "dwa_flow.py")
dwa_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dwa_flow)


@pytest.fixture
def work(tmp_path):
    """A work folder laid out as the flow leaves it, holding the report snippets."""
    reports = tmp_path / "reports" / dwa_flow.DESIGN
    logs = tmp_path / "logs" / dwa_flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "6_report.json", logs)
    shutil.copy(CASES / "5_2_route.json", logs)
    shutil.copy(CASES / "6_corner_slack.rpt", reports)
    shutil.copy(CASES / "5_route_drc.rpt", reports)
    return tmp_path


# ============================================================================
# Known reports
# ============================================================================

def test_known_reports_give_known_figures(work):
    setup, hold, slacks = dwa_flow.timing(work)
    assert setup == pytest.approx(6.90534)
    assert hold == pytest.approx(0.246107)
    assert slacks["setup", "fast"] == pytest.approx(12.6029)
    assert slacks["hold", "slow"] == pytest.approx(0.7747)
    assert dwa_flow.route_violations(work) == 2
    assert dwa_flow.design_size(work) == (186, 30, 3600)


def test_clean_route_has_an_empty_report(work):
    route = work / "logs" / dwa_flow.DESIGN / "5_2_route.json"
    route.write_text('{"detailedroute__route__drc_errors": 0}\n')
    (work / "reports" / dwa_flow.DESIGN / "5_route_drc.rpt").write_text("")
    assert dwa_flow.route_violations(work) == 0


def test_bench_log_gives_counts():
    text = "checked = 4132\nfailures = 3\nunknown_outputs = 0\n"
    assert dwa_flow.read_bench_log(text, "bench_gl.log") == {"failures": 3, "unknown_outputs": 0}


# ============================================================================
# Missing and garbled reports
# ============================================================================

@pytest.mark.parametrize("name", ["6_report.json", "6_corner_slack.rpt"])
def test_missing_timing_report_fails_naming_it(work, name):
    for path in work.rglob(name):
        path.unlink()
    with pytest.raises(dwa_flow.FlowError, match=name):
        dwa_flow.timing(work)


def test_missing_route_report_fails_naming_it(work):
    (work / "reports" / dwa_flow.DESIGN / "5_route_drc.rpt").unlink()
    with pytest.raises(dwa_flow.FlowError, match="5_route_drc.rpt"):
        dwa_flow.route_violations(work)


def test_garbled_corner_report_fails_naming_it(work):
    shutil.copy(CASES / "6_corner_slack_garbled.rpt",
                work / "reports" / dwa_flow.DESIGN / "6_corner_slack.rpt")
    with pytest.raises(dwa_flow.FlowError, match=r"6_corner_slack.rpt:3"):
        dwa_flow.timing(work)


def test_truncated_metrics_fail_naming_them(work):
    path = work / "logs" / dwa_flow.DESIGN / "6_report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(dwa_flow.FlowError, match="6_report.json is not JSON"):
        dwa_flow.timing(work)


def test_metric_without_slack_fails(work):
    path = work / "logs" / dwa_flow.DESIGN / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 1e+39, "finish__timing__hold__ws": 0.2}\n')
    with pytest.raises(dwa_flow.FlowError, match="no path was timed"):
        dwa_flow.timing(work)


def test_corner_report_without_a_corner_fails(work):
    path = work / "reports" / dwa_flow.DESIGN / "6_corner_slack.rpt"
    path.write_text("setup  slow  6.9053\nhold   slow  0.7747\n")
    with pytest.raises(dwa_flow.FlowError, match="lacks setup fast, hold fast"):
        dwa_flow.timing(work)


def test_disagreeing_reports_fail(work):
    path = work / "reports" / dwa_flow.DESIGN / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("6.9053", "5.9053"))
    with pytest.raises(dwa_flow.FlowError, match="disagrees"):
        dwa_flow.timing(work)


def test_route_counts_that_differ_fail(work):
    path = work / "reports" / dwa_flow.DESIGN / "5_route_drc.rpt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:3]))
    with pytest.raises(dwa_flow.FlowError, match="lists 1"):
        dwa_flow.route_violations(work)


def test_bench_log_without_counts_fails():
    with pytest.raises(dwa_flow.FlowError, match="bench_gl.log gives failures 0 times"):
        dwa_flow.read_bench_log("checked = 4132\n", "bench_gl.log")
