#!/usr/bin/env python3
"""Runs flow/run.sh on vref_tac and prints its routed slack and routing violations."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
ROUTE_METRICS = "orfs/logs/ihp-sg13g2/vref_tac/base/5_2_route.json"
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def worst_slacks(text):
    """Worst setup and hold slack in ns over both corners, from 'slack CHECK CORNER VALUE' lines."""
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"slack (setup|hold) (\w+) (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise FlowError(f"slack not a number: {line.strip()}") from None
            # OpenSTA gives a huge or infinite slack when no path is timed.
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"no timed path: {line.strip()}")
            slacks[match.group(1), match.group(2)] = value
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return tuple(min(slacks[check, corner] for corner in CORNERS) for check in ("setup", "hold"))


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read the routing metrics: {error}") from None
    value = metrics.get(ROUTE_ERRORS)
    if not isinstance(value, int):
        raise FlowError(f"{path} has no integer {ROUTE_ERRORS}")
    return value


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                            capture_output=True, text=True, timeout=1800)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")

    setup, hold = worst_slacks(result.stdout)
    violations = route_violations(work / ROUTE_METRICS)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"tac_flow: {error}", file=sys.stderr)
        sys.exit(1)
