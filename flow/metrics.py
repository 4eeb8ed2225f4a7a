"""Figures of the logic's ORFS run, from its metrics JSON and our own timing reports"""

import json
import math
import pathlib
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
CELL_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


def read_json(path):
    path = pathlib.Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None


def metric(metrics, key, where):
    if key not in metrics:
        raise ReportError(f"{where}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: {key} is {value!r}")
    return number(str(value), where)


def worst_slacks(text, where):
    """Least setup and hold slack over the lines 'setup|hold ENDPOINT SLACK'"""
    worst = {}
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("setup", "hold"):
            raise ReportError(f"{where}:{index}: unread line '{line}'")
        slack = number(fields[2], f"{where}:{index}")
        worst[fields[0]] = min(slack, worst.get(fields[0], slack))
    for kind in ("setup", "hold"):
        if kind not in worst:
            raise ReportError(f"{where}: no {kind} path")
    return worst


def figures(route_json, final_json, timing_reports):
    """Figures by name; timing_reports maps each corner to its report's path"""
    route = read_json(route_json)
    final = read_json(final_json)
    result = {
        "route_violations": metric(route, ROUTE_KEY, route_json),
        "cell_count": metric(final, CELL_KEY, final_json),
        "area_um2": metric(final, AREA_KEY, final_json),
    }
    for corner, path in timing_reports.items():
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            raise ReportError(f"{path}: {error}") from None
        worst = worst_slacks(text, path)
        result[f"setup_slack_{corner}_ns"] = worst["setup"]
        result[f"hold_slack_{corner}_ns"] = worst["hold"]
    return result


def main(argv):
    if len(argv) != 5:
        print("usage: metrics.py ROUTE_JSON FINAL_JSON SLOW_REPORT FAST_REPORT", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2], {"slow": argv[3], "fast": argv[4]})
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
