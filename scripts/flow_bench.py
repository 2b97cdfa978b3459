#!/usr/bin/env python3
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}
LOGS = Path("logs/sky130hd/column_logic/base")
FINISH = "6_report.json"
ROUTE = "5_2_route.json"
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA gives a slack of 1e30 where no path is timed
NO_PATH = 1e29


class BenchError(Exception):
    pass


def read_metrics(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise BenchError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise BenchError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source}: {key} is not a number: {value!r}")
    if abs(value) >= NO_PATH:
        raise BenchError(f"{source}: {key} is {value}, so no path was timed")
    return value


def worst_slack(metrics, check, source):
    prefix = f"finish__timing__{check}__ws__corner:"
    unknown = sorted(key for key in metrics if key.startswith(prefix) and key[len(prefix):] not in CORNERS)
    if unknown:
        raise BenchError(f"{source}: unknown corner in " + ", ".join(unknown))
    worst = min(number(metrics, prefix + corner, source) for corner in CORNERS)

    # the flow's own worst over both corners must agree, to the digits that it prints
    overall = number(metrics, f"finish__timing__{check}__ws", source)
    if abs(worst - overall) > 1e-3 + 1e-5 * abs(overall):
        raise BenchError(f"{source}: worst {check} slack of the corners is {worst}, the flow's is {overall}")
    return worst


def route_violations(metrics, source):
    total = 0
    for key in ROUTE_COUNTS:
        value = number(metrics, key, source)
        if value != int(value) or value < 0:
            raise BenchError(f"{source}: {key} is no count: {value!r}")
        total += int(value)
    return total


def read_figures(work):
    logs = Path(work) / LOGS
    finish = read_metrics(logs / FINISH)
    route = read_metrics(logs / ROUTE)
    figures = {name: worst_slack(finish, check, FINISH) for check, name in CHECKS.items()}
    figures["route_violations"] = route_violations(route, ROUTE)
    return figures


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["sh", str(ROOT / "scripts" / "run_flow.sh"), str(work)]
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"the flow did not start: {error}") from error
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise BenchError(f"the flow exited with {result.returncode}, log in {log}:\n{tail}")
    return time.monotonic() - start


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    try:
        wall = run_flow(work)
        figures = read_figures(work)
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow finished in {wall:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
