#!/usr/bin/env python3
# ==============================================================================
# health_flow.py  Stock flow of the health test and its figures
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from texalo.health_flow import figures   # noqa: E402
from texalo.records import DataError     # noqa: E402

CPU_LINE = re.compile(r"flow_cpu_s = (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)")


def cpu_seconds(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    match = CPU_LINE.fullmatch(lines[-1]) if lines else None
    if not match:
        raise DataError(f"{path}: no CPU time line")
    return float(match.group(1)) + float(match.group(2))


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build/health_flow"
    env = dict(os.environ, HEALTH_FLOW_WORK=str(work))

    try:
        result = subprocess.run(["bash", str(ROOT / "flow/run.sh")], env=env)
        if result.returncode != 0:
            raise DataError(f"flow/run.sh exited with {result.returncode}")
        values = figures(work)
        cpu = cpu_seconds(work / "time.txt")
    except (DataError, OSError) as error:
        sys.exit(f"health_flow.py: {error}")

    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns", "instances",
                 "die_area_um2"):
        print(f"{name} = {values[name]:.6g}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
