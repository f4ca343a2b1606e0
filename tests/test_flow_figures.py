import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_figures", Path(__file__).parents[1] / "logic" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

REPORT = """[INFO ANT-0002] Found 0 net violations.
unrouted_nets = 2
antenna_violations = 1
worst slack max 3.9189
worst slack min -0.0951
"""


def metrics(errors):
    return json.dumps({"detailedroute__route__drc_errors": errors, "detailedroute__route__net": 233})


def test_known_report():
    figures = flow_figures.flow_figures(metrics(4), REPORT)
    assert figures == {"violations": 7, "setup_slack_ns": 3.9189, "hold_slack_ns": -0.0951}


def test_setup_and_hold_not_swapped():
    report = REPORT.replace("max 3.9189", "max 0.5").replace("min -0.0951", "min 2.0")
    figures = flow_figures.flow_figures(metrics(0), report)
    assert figures["setup_slack_ns"] == 0.5 and figures["hold_slack_ns"] == 2.0


@pytest.mark.parametrize("line", ["unrouted_nets", "antenna_violations", "worst slack max", "worst slack min"])
def test_missing_line_fails(line):
    report = "\n".join(row for row in REPORT.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        flow_figures.flow_figures(metrics(0), report)


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        flow_figures.flow_figures(metrics(0), REPORT.replace("max 3.9189", "max INF"))


def test_missing_drc_count_fails():
    with pytest.raises(ValueError):
        flow_figures.flow_figures(json.dumps({"detailedroute__route__net": 233}), REPORT)
