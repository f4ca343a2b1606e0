import json
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"-?[0-9.]+(?:e-?\d+)?"


def route_drc_errors(metrics_text):
    metrics = json.loads(metrics_text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"routing metrics lack {key}")
    return int(metrics[key])


def single(pattern, report_text, what):
    found = re.findall(pattern, report_text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"timing report holds {len(found)} lines for {what}")
    return float(found[0])


def corner_slacks(report_text):
    """Worst slack of each check at each corner, from the lines 'worst slack max|min CORNER VALUE'."""
    slacks = {"max": {}, "min": {}}
    for line in re.findall(r"^worst slack.*$", report_text, re.MULTILINE):
        match = re.fullmatch(rf"worst slack (max|min) (\w+) ({NUMBER})", line.strip())
        if not match or match[2] not in CORNERS:
            raise ValueError(f"unreadable slack line: {line!r}")
        if match[2] in slacks[match[1]]:
            raise ValueError(f"timing report repeats the {match[1]} slack at the {match[2]} corner")
        slacks[match[1]][match[2]] = float(match[3])
    for min_max, by_corner in slacks.items():
        for corner in CORNERS:
            if corner not in by_corner:
                raise ValueError(f"timing report lacks the {min_max} slack at the {corner} corner")
    return slacks


def flow_figures(metrics_text, report_text):
    unrouted = single(r"^unrouted_nets = (\d+)$", report_text, "unrouted")
    antenna = single(r"^antenna_violations = (\d+)$", report_text, "antenna")
    slacks = corner_slacks(report_text)
    violations = route_drc_errors(metrics_text) + int(unrouted) + int(antenna)
    cell_area = single(rf"^cell_area_um2 = ({NUMBER})$", report_text, "the cell area")
    die_area = single(rf"^die_area_um2 = ({NUMBER})$", report_text, "the die area")
    return {
        "violations": violations,
        "setup_slack_ns": slacks["max"],
        "hold_slack_ns": slacks["min"],
        "cell_area_um2": cell_area,
        "die_area_um2": die_area,
    }


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: flow_figures.py ROUTE_METRICS_JSON REPORT_LOG")
    with open(argv[1]) as metrics, open(argv[2]) as report:
        figures = flow_figures(metrics.read(), report.read())
    print(f"violations = {figures['violations']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")

    # one value a corner under each name, slow first
    for corner in CORNERS:
        print(f"{corner} corner")
        print(f"setup_slack_ns = {figures['setup_slack_ns'][corner]:.4f}")
        print(f"hold_slack_ns = {figures['hold_slack_ns'][corner]:.4f}")


if __name__ == "__main__":
    main(sys.argv)
