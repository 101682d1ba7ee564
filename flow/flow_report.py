#!/usr/bin/env python3
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("sky130hd/bidstep_logic/base")

# the flow writes its metrics with six significant digits
AGREEMENT_NS = 0.002

# OpenSTA's slack where no path is constrained
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not a number ({value!r})")
    return float(value)


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is not a count ({value})")
    return int(value)


def corner_slacks(metrics, check, path):
    slacks = {}
    for corner in CORNERS:
        key = f"finish__timing__{check}__ws__corner:{corner}"
        slack = number(metrics, key, path)
        if abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}: {key} is {slack:g}, so no {check} path is constrained")
        slacks[corner] = slack
    worst = min(slacks.values())

    # the flow's own figure covers both corners and must agree
    overall = number(metrics, f"finish__timing__{check}__ws", path)
    if abs(overall - worst) > AGREEMENT_NS:
        raise ReportError(f"{path}: worst {check} slack {overall} differs from the corners' {worst}")
    return worst, slacks


def read_run(work):
    logs = work / "logs" / RUN
    final_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    final = read_metrics(final_path)
    route = read_metrics(route_path)

    setup, setup_corners = corner_slacks(final, "setup", final_path)
    hold, hold_corners = corner_slacks(final, "hold", final_path)

    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup_corners[corner]
        figures[f"hold_slack_{corner}_ns"] = hold_corners[corner]
    figures["route_violations"] = count(route, "detailedroute__route__drc_errors", route_path)
    figures["antenna_nets"] = count(route, "detailedroute__antenna__violating__nets", route_path)

    # cell area counts every placed cell but the fill
    figures["cell_area_um2"] = number(final, "finish__design__instance__area__stdcell", final_path)
    figures["core_area_um2"] = number(final, "finish__design__core__area", final_path)
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_report.py WORK", file=sys.stderr)
        return 2
    try:
        figures = read_run(Path(arguments[0]))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
