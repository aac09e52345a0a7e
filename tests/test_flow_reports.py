"""Report parsers of the flow bench"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load():
    spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load()


def corner_text(first, second):
    lines = []
    for corner, setup, hold in (first, second):
        lines += [f"Corner: {corner}", f"worst slack max {setup}", f"worst slack min {hold}"]
    return "\n".join(lines) + "\n"


def work_tree(tmp_path):
    base = ("ihp-sg13g2", "ctrl", "base")
    logs = tmp_path.joinpath("logs", *base)
    reports = tmp_path.joinpath("reports", *base)
    results = tmp_path.joinpath("results", *base)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_final.sdc", results / "6_1_fill.sdc")
    return logs, reports, results


# Known answers

def test_corner_report_known_answer():
    slacks = flow.parse_corner_slack((CASES / "flow_corner_slack.rpt").read_text())
    assert slacks == {"slow": {"max": -0.042, "min": 0.2144}, "fast": {"max": 0.6083, "min": 0.0794}}
    setup, hold = flow.worst_slacks(slacks)
    assert setup == pytest.approx(-0.042)
    assert hold == pytest.approx(0.0794)


def test_route_violations_known_answer():
    metrics = flow.parse_metrics((CASES / "flow_route.json").read_text(), "route")
    assert flow.route_violations(metrics) == 3


def test_derate_known_answer():
    assert flow.parse_derate((CASES / "flow_final.sdc").read_text()) == pytest.approx(5.0)


def test_figures_of_a_finished_run(tmp_path):
    work_tree(tmp_path)
    figures = flow.figures(tmp_path)
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(-0.042)
    assert figures["hold_slack_ns"] == pytest.approx(0.0794)
    assert figures["derate_pct"] == pytest.approx(5.0)


# Worst corner in either order

@pytest.mark.parametrize("swap", [False, True])
def test_worst_setup_and_hold_in_either_order(swap):
    slow = ("slow", "0.1500", "0.3000")
    fast = ("fast", "0.4000", "0.0200")
    text = corner_text(fast, slow) if swap else corner_text(slow, fast)
    assert flow.worst_slacks(flow.parse_corner_slack(text)) == pytest.approx((0.15, 0.02))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_corner_follows_the_values(swap):
    slow = ("slow", "-0.0300", "0.0900")
    fast = ("fast", "0.2500", "-0.0100")
    if swap:
        slow, fast = ("slow", "0.2500", "-0.0100"), ("fast", "-0.0300", "0.0900")
    setup, hold = flow.worst_slacks(flow.parse_corner_slack(corner_text(slow, fast)))
    assert setup == pytest.approx(-0.03)
    assert hold == pytest.approx(-0.01)


def test_smallest_derate_margin_is_taken():
    text = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n"
    assert flow.parse_derate(text) == pytest.approx(3.0)


# Missing and garbled reports

def test_missing_report_fails(tmp_path):
    logs, reports, results = work_tree(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "Corner: slow\nworst slack max 0.1\nworst slack min 0.2\n",
    "Corner: slow\nworst slack max 0.1\nCorner: fast\nworst slack max 0.1\nworst slack min 0.2\n",
    "Corner: slow\nworst slack max abc\nworst slack min 0.2\n",
    "Corner: slow\nworst slack max nan\nworst slack min 0.2\n",
    "Corner: slow\nworst slack max 1e+30\nworst slack min 0.2\nCorner: fast\nworst slack max 0.1\nworst slack min 0.2\n",
    "Corner: slow\nworst slack max 0.1\nworst slack min 0.2\nwns 0.0\n",
    "worst slack max 0.1\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(flow.parse_corner_slack(text))


@pytest.mark.parametrize("text", [
    "{ not json",
    "[3]",
    '{"detailedroute__route__wirelength": 3021}',
    '{"detailedroute__route__drc_errors": "n/a"}',
    '{"detailedroute__route__drc_errors": 2.5}',
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.ReportError):
        flow.route_violations(flow.parse_metrics(text, "route"))


@pytest.mark.parametrize("text", [
    "create_clock -name test_clk -period 20.0000 [get_ports {test_clk}]\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n",
    "set_timing_derate -early 0.9500 [get_cells {u1}]\nset_timing_derate -late 1.0500\n",
    "set_timing_derate 0.9500\n",
])
def test_incomplete_derate_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_derate(text)


def test_metrics_that_disagree_fail(tmp_path):
    logs, reports, results = work_tree(tmp_path)
    text = (logs / "6_report.json").read_text().replace("0.0793988", "0.0293988")
    (logs / "6_report.json").write_text(text)
    with pytest.raises(flow.ReportError, match="hold"):
        flow.figures(tmp_path)
