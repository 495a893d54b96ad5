# ----------------------------------------------------------------------------
# figures.py  routing and timing figures from the flow's reports
# ----------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

SETUP_CORNER = "slow"
HOLD_CORNER = "fast"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def section_paths(report, title):
    """Corner and slack of every path listed under one section of 6_finish.rpt."""
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$)", report, re.M | re.S)
    if not match:
        fail(f"no section '{title}' in 6_finish.rpt")
    paths = []
    for block in re.split(r"^Startpoint:", match.group(1), flags=re.M)[1:]:
        corner = re.search(r"^Corner: (\S+)", block, re.M)
        slack = re.search(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)", block, re.M)
        if not corner or not slack:
            fail(f"a path under '{title}' in 6_finish.rpt has no corner or slack")
        paths.append((float(slack.group(1)), corner.group(1)))
    if not paths:
        fail(f"no path under '{title}' in 6_finish.rpt")
    return paths


def worst_slack(metrics, key, report, title, corner):
    # The metric is the worst over both corners. The path that sets it must
    # come from the intended corner, or the figure belongs to the other one.
    if key not in metrics:
        fail(f"no {key} in 6_report.json")
    slack = float(metrics[key])
    worst, worst_corner = min(section_paths(report, title))
    if abs(worst - slack) > 0.01:
        fail(f"{key} = {slack} differs from the worst path in 6_finish.rpt ({worst})")
    if worst_corner != corner:
        fail(f"worst path for {key} is at corner {worst_corner}, not {corner}")
    return slack


def main(work):
    work = Path(work)
    base = "sky130hd/ldo_ctrl/base"
    reports = work / "reports" / base
    logs = work / "logs" / base

    # routing
    drc = read(reports / "5_route_drc.rpt")
    violations = len(re.findall(r"^violation type:", drc, re.M))
    route = json.loads(read(logs / "5_2_route.json"))
    if route.get("detailedroute__route__drc_errors") != violations:
        fail("5_route_drc.rpt and 5_2_route.json disagree on the violation count")

    # timing
    metrics = json.loads(read(logs / "6_report.json"))
    finish = read(reports / "6_finish.rpt")
    setup = worst_slack(metrics, "finish__timing__setup__ws", finish,
                        "report_checks -path_delay max", SETUP_CORNER)
    hold = worst_slack(metrics, "finish__timing__hold__ws", finish,
                       "report_checks -path_delay min", HOLD_CORNER)

    # size
    for key in ("finish__design__instance__count__stdcell",
                "finish__design__instance__count__class:tap_cell",
                "finish__design__core__area"):
        if key not in metrics:
            fail(f"no {key} in 6_report.json")
    cells = metrics["finish__design__instance__count__stdcell"] - metrics["finish__design__instance__count__class:tap_cell"]

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {metrics['finish__design__core__area']:.1f}")


if __name__ == "__main__":
    main(sys.argv[1])
