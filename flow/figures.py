"""Figures of a finished flow run, read from the flow's metrics and the corner timing logs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
COMPLAINT = re.compile(r"^\s*(\[?(warning|error)\b.*)$", re.M | re.I)

# OpenSTA reports a slack this large when no path is constrained
NO_PATH = 1e3


class FlowError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict):
        raise FlowError(f"{path}: no metrics object")
    return data


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: no number for {key}")
    return value


def route_violations(path):
    count = metric(read_json(path), "detailedroute__route__drc_errors", path)
    if count < 0 or count != int(count):
        raise FlowError(f"{path}: violation count {count} is not a count")
    return int(count)


def block(path):
    metrics = read_json(path)
    area = metric(metrics, "finish__design__core__area", path)
    cells = metric(metrics, "finish__design__instance__count__stdcell", path)
    taps = metric(metrics, "finish__design__instance__count__class:tap_cell", path)
    utilisation = metric(metrics, "finish__design__instance__utilization", path)
    if area <= 0 or not 0 < utilisation <= 1 or not 0 < cells - taps:
        raise FlowError(f"{path}: area {area}, {cells} cells with {taps} taps, utilisation {utilisation}")
    return {
        "area_um2": area,
        "cell_count": int(cells - taps),
        "utilisation_pct": 100 * utilisation,
    }


def slacks(path):
    """Worst setup and hold slack of one Liberty corner's timing log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    complaint = COMPLAINT.search(text)
    if complaint:
        raise FlowError(f"{path}: {complaint.group(1).strip()}")
    found = {"max": [], "min": []}
    for kind, value in SLACK.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{path}: unreadable slack '{value}'") from None
        if not math.isfinite(number) or abs(number) >= NO_PATH:
            raise FlowError(f"{path}: slack {value} means no constrained path")
        found[kind].append(number)
    for kind, values in found.items():
        if len(values) != 1:
            raise FlowError(f"{path}: {len(values)} lines of worst slack {kind}, expected one")
    return found["max"][0], found["min"][0]


def corner_slacks(paths):
    """Worst setup and hold slack over the Liberty files of one corner."""
    if not paths:
        raise FlowError("a corner with no timing log")
    pairs = [slacks(path) for path in paths]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def figures(logs, slow, fast):
    logs = Path(logs)
    result = {"route_violations": route_violations(logs / "5_2_route.json")}
    for corner, paths in (("slow", slow), ("fast", fast)):
        setup, hold = corner_slacks(paths)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result.update(block(logs / "6_report.json"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a finished flow run.")
    parser.add_argument("logs", help="the flow's log folder")
    parser.add_argument("--slow", nargs="+", default=[], help="timing logs of the slow Liberty files")
    parser.add_argument("--fast", nargs="+", default=[], help="timing logs of the fast Liberty files")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.logs, arguments.slow, arguments.fast)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
