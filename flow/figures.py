import json
import math
import re
import sys

COUNTED = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations", "setup_warnings")
UNCONSTRAINED_NS = 1e6
LINE = re.compile(r"^(\w+) (\S+)$")


def report_values(text, source):
    """Figures printed by flow/report.tcl as 'name value' lines; every one must be there and numeric."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match[1]] = match[2]

    values = {}
    for key in COUNTED + ("antenna_violations", "setup_slack_ns", "hold_slack_ns"):
        if key not in found:
            raise ValueError(f"{source}: no {key}")
        try:
            values[key] = float(found[key])
        except ValueError:
            raise ValueError(f"{source}: {key} reads {found[key]!r}") from None
        if not math.isfinite(values[key]):
            raise ValueError(f"{source}: {key} reads {found[key]!r}, not a finite number")

    # OpenSTA gives a huge slack when no path is timed, which would read as a pass
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[key]) > UNCONSTRAINED_NS:
            raise ValueError(f"{source}: {key} is {values[key]:g}, no path was timed")
    return values


def flow_figures(route_metrics, layout_count, reports):
    """route_metrics: the detailed router's metrics; layout_count: KLayout's DRC count; reports: corner to text."""
    if not reports:
        raise ValueError("no corner reports")
    if "detailedroute__route__drc_errors" not in route_metrics:
        raise ValueError("the routing metrics have no DRC count")
    routing = int(route_metrics["detailedroute__route__drc_errors"])
    if not re.fullmatch(r"\d+", layout_count.strip()):
        raise ValueError(f"layout DRC count reads {layout_count!r}")
    layout = int(layout_count)

    corners = {corner: report_values(text, corner) for corner, text in reports.items()}
    antennas = max(int(values["antenna_violations"]) for values in corners.values())
    electrical = sum(int(values[key]) for values in corners.values() for key in COUNTED)
    return {
        "routing": routing,
        "layout": layout,
        "antennas": antennas,
        "electrical": electrical,
        "violations": routing + layout + antennas + electrical,
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
    }


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: figures.py ROUTE_METRICS LAYOUT_DRC_COUNT CORNER=REPORT ...")
    with open(arguments[0]) as file:
        route_metrics = json.load(file)
    with open(arguments[1]) as file:
        layout_count = file.read()
    reports = {}
    for item in arguments[2:]:
        corner, _, path = item.partition("=")
        with open(path) as file:
            reports[corner] = file.read()

    figures = flow_figures(route_metrics, layout_count, reports)
    print(f"routing DRC {figures['routing']}, layout DRC {figures['layout']}, antennas {figures['antennas']}, "
          f"slew, capacitance, fanout and constraint warnings {figures['electrical']}")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
