# ==============================================================================
# health_flow.py  Figures from the stock flow's final reports
# ==============================================================================

import json
import math
import re
from pathlib import Path

from texalo.records import DataError

CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
TOLERANCE = 0.001      # ns, four printed digits against the metrics file

HEADING = re.compile(r"corner (\w+) (setup|hold)")
GROUP   = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")
RULE    = re.compile(r"-+")


def folders(work, design="health_test", platform="ihp-sg13g2", variant="base"):
    tail = Path(platform) / design / variant
    return {name: Path(work) / name / tail for name in ("logs", "reports", "results")}


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DataError(f"flow metrics {path} missing") from None
    except json.JSONDecodeError as error:
        raise DataError(f"flow metrics {path} unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise DataError(f"flow metrics {path} hold no table")
    return metrics


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"{path}: metric {name} missing or not a number ({value!r})")
    return value


# ------------------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------------------

def corner_slacks(text):
    """{(corner, check): worst slack} from the slack_only tables of each corner."""
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or RULE.fullmatch(line) or line.split() == ["Group", "Slack"]:
            continue
        heading = HEADING.fullmatch(line)
        if heading:
            key = heading.groups()
            if key in slacks:
                raise DataError(f"corner report line {number}: {line!r} repeated")
            slacks[key] = None
            continue
        group = GROUP.fullmatch(line)
        if not group or key is None:
            raise DataError(f"corner report line {number} unreadable: {line!r}")
        value = float(group.group(2))
        slacks[key] = value if slacks[key] is None else min(slacks[key], value)

    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    if set(slacks) != wanted:
        raise DataError(f"corner report holds {sorted(slacks)}, {sorted(wanted)} needed")
    empty = sorted(key for key, value in slacks.items() if value is None)
    if empty:
        raise DataError(f"corner report has no timed path for {empty}")
    return slacks


# ------------------------------------------------------------------------------
# Flow figures
# ------------------------------------------------------------------------------

def figures(work):
    places = folders(work)
    if not (places["results"] / "6_final.odb").is_file():
        raise DataError("flow left no 6_final.odb")

    route_path = places["logs"] / "5_2_route.json"
    route = read_metrics(route_path)
    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)

    drc_report = places["reports"] / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise DataError(f"route report {drc_report} missing")
    listed = sum(line.startswith("violation type") for line in
                 drc_report.read_text().splitlines())
    if listed != drc:
        raise DataError(f"route report lists {listed} violations, metrics {drc}")

    finish_path = places["logs"] / "6_report.json"
    finish = read_metrics(finish_path)
    errors = metric(finish, "finish__flow__errors__count", finish_path)
    if errors:
        raise DataError(f"flow reported {errors} errors")

    corner_path = places["reports"] / "6_corner_slack.rpt"
    if not corner_path.is_file():
        raise DataError(f"corner report {corner_path} missing")
    slacks = corner_slacks(corner_path.read_text())

    result = {"route_violations": int(drc + antenna), "drc_errors": int(drc),
              "antenna_nets": int(antenna)}
    for check in CHECKS:
        worst = min(slacks[corner, check] for corner in CORNERS)
        merged = metric(finish, f"finish__timing__{check}__ws", finish_path)
        if abs(worst - merged) > TOLERANCE:
            raise DataError(f"{check} slack {worst} of the corners differs from the "
                            f"flow's {merged}")
        result[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    result["instances"] = int(metric(finish, "finish__design__instance__count__stdcell",
                                     finish_path))
    result["die_area_um2"] = metric(finish, "finish__design__die__area", finish_path)
    return result
