#!/usr/bin/env python3
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT_DIR = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = PROJECT_DIR / "flow" / "config.mk"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
LOG_TAIL = 40  # lines of the flow log shown on failure
UNCONSTRAINED_NS = 1e3  # OpenSTA's slack with no path is near 1e30


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_metric(path, key):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{path.name} has no number under {key}")
    return value


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or PROJECT_DIR / "build" / "flow").resolve()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

    # FRESH RUN FOLDER
    # The flow's make rules don't follow config.mk, so an old stage would be kept.
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in STAGE_FOLDERS:
        shutil.rmtree(run_dir / name, ignore_errors=True)

    # STOCK FLOW
    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={run_dir}",
        "finish",
    ]
    log_path = run_dir / "flow.log"
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow stopped with status {status}; log in {log_path}")

    # FIGURES
    violations, worst = flow_figures(run_dir / "logs" / "sky130hd" / "lo_cal" / "base")
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {worst:.4f}")


def flow_figures(logs):
    """Routing and antenna violations, and the worse of setup and hold slack."""
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    drc = read_metric(route, "detailedroute__route__drc_errors")
    antenna = read_metric(route, "detailedroute__antenna__violating__nets")
    setup = read_metric(final, "finish__timing__setup__ws")
    hold = read_metric(final, "finish__timing__hold__ws")

    if drc < 0 or antenna < 0:
        fail("the route stage did not count its violations")
    worst = min(setup, hold)
    if abs(worst) > UNCONSTRAINED_NS:
        fail(f"worst slack of {worst} ns: no path was timed")
    return int(drc) + int(antenna), worst


if __name__ == "__main__":
    main()
