"""Command bench `flow`: routing violations and worst slack of the test logic after the ORFS run."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from meas.table import MeasError, finite_float

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
RUN_PATH = Path("ihp-sg13g2") / "selftest" / "base"


def route_violations(path):
    """Detailed-routing DRC errors plus nets that break the antenna rule, from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no routing metrics (missing file)")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasError(f"{path}: unreadable routing metrics ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasError(f"{path}: routing metrics are not a table")

    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def corner_slacks(path):
    """{(corner, check): worst slack in ns over the path groups} from the flow's per-corner report."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no per-corner slack report (missing file)")

    slacks = {}
    section = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or re.fullmatch(r"-+", line.strip()) or fields == ["Group", "Slack"]:
            continue

        if fields[0] == "corner":
            if len(fields) != 3 or fields[2] not in CHECKS:
                raise MeasError(f"{path}:{number}: unreadable section line {line!r}")
            section = (fields[1], fields[2])
            if section in slacks:
                raise MeasError(f"{path}:{number}: {fields[1]} {fields[2]} given twice")
            slacks[section] = []
            continue

        if section is None or len(fields) != 2:
            raise MeasError(f"{path}:{number}: unreadable line {line!r}")
        slacks[section].append(finite_float(fields[1], f"{path}:{number}: slack"))

    empty = [f"{corner} {check}" for (corner, check), values in slacks.items() if not values]
    if empty:
        raise MeasError(f"{path}: no timed paths for {', '.join(empty)}")
    return {key: min(values) for key, values in slacks.items()}


def worst(slacks, corners=CORNERS):
    """{check: worst slack over the corners}; every corner must be reported for every check."""
    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasError(f"no slack reported for {', '.join(missing)}")
    return {check: min(slacks[corner, check] for corner in corners) for check in CHECKS}


def run_flow():
    result = subprocess.run([str(ROOT / "flow" / "orfs.sh")], cwd=ROOT)
    if result.returncode != 0:
        raise MeasError(f"flow/orfs.sh failed with exit code {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "flow"), help="the flow's WORK_HOME")
    parser.add_argument("--run", action="store_true", help="run flow/orfs.sh first")
    args = parser.parse_args(argv)

    try:
        if args.run:
            run_flow()
        work = Path(args.work)
        violations = route_violations(work / "logs" / RUN_PATH / "5_2_route.json")
        slack = worst(corner_slacks(work / "reports" / RUN_PATH / "6_corners.rpt"))
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
