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
cell_area_um2 = 3373.2
die_area_um2 = 18385.0
worst slack max slow 3.9189
worst slack min slow 0.4120
worst slack max fast 11.2034
worst slack min fast -0.0951
"""


def metrics(errors):
    return json.dumps({"detailedroute__route__drc_errors": errors, "detailedroute__route__net": 233})


def test_known_report():
    figures = flow_figures.flow_figures(metrics(4), REPORT)
    assert figures == {"violations": 7,
                       "setup_slack_ns": {"slow": 3.9189, "fast": 11.2034},
                       "hold_slack_ns": {"slow": 0.412, "fast": -0.0951},
                       "cell_area_um2": 3373.2, "die_area_um2": 18385.0}


def test_setup_and_hold_not_swapped():
    report = REPORT.replace("max slow 3.9189", "max slow 0.5").replace("min slow 0.4120", "min slow 2.0")
    figures = flow_figures.flow_figures(metrics(0), report)
    assert figures["setup_slack_ns"]["slow"] == 0.5 and figures["hold_slack_ns"]["slow"] == 2.0


@pytest.mark.parametrize("line", ["unrouted_nets", "antenna_violations", "worst slack max", "worst slack min",
                                  "cell_area_um2", "die_area_um2"])
def test_missing_line_fails(line):
    report = "\n".join(row for row in REPORT.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        flow_figures.flow_figures(metrics(0), report)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_corner_fails(corner):
    report = "\n".join(row for row in REPORT.splitlines() if f" {corner} " not in row)
    with pytest.raises(ValueError, match=corner):
        flow_figures.flow_figures(metrics(0), report)


def test_repeated_corner_fails():
    with pytest.raises(ValueError):
        flow_figures.flow_figures(metrics(0), REPORT + "worst slack max slow 1.0\n")


@pytest.mark.parametrize("garbled", ["worst slack max slow INF", "worst slack max 3.9189", "worst slack max typical 3.9189",
                                     "worst slack max slow 3.91 ns"])
def test_garbled_slack_fails(garbled):
    report = REPORT.replace("worst slack max slow 3.9189", garbled)
    with pytest.raises(ValueError):
        flow_figures.flow_figures(metrics(0), report)


def test_missing_drc_count_fails():
    with pytest.raises(ValueError):
        flow_figures.flow_figures(json.dumps({"detailedroute__route__net": 233}), REPORT)
