import json
import re
import sys


def route_drc_errors(metrics_text):
    metrics = json.loads(metrics_text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"routing metrics lack {key}")
    return int(metrics[key])


def report_figures(report_text):
    patterns = {
        "unrouted": r"^unrouted_nets = (\d+)$",
        "antenna": r"^antenna_violations = (\d+)$",
        "setup": r"^worst slack max (-?[0-9.]+(?:e-?\d+)?)$",
        "hold": r"^worst slack min (-?[0-9.]+(?:e-?\d+)?)$",
    }
    figures = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, report_text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"timing report holds {len(found)} lines for {name}")
        figures[name] = float(found[0])
    return figures


def flow_figures(metrics_text, report_text):
    report = report_figures(report_text)
    violations = route_drc_errors(metrics_text) + int(report["unrouted"]) + int(report["antenna"])
    return {"violations": violations, "setup_slack_ns": report["setup"], "hold_slack_ns": report["hold"]}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: flow_figures.py ROUTE_METRICS_JSON REPORT_LOG")
    with open(argv[1]) as metrics, open(argv[2]) as report:
        figures = flow_figures(metrics.read(), report.read())
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
