#!/usr/bin/env python3
"""ILFD23 OpenROAD flow bench."""

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "sky130hd" / "ilfd_trim" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "ilfd_trim" / "base"
RUN_TIMEOUT = 1800
CORNERS = ("slow", "fast")

# Lines of the flow's output worth echoing while it runs
PROGRESS = re.compile(r"^(flow: |Running \S+, stage )")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.MULTILINE)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.MULTILINE)


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow():
    if not FLOW_SCRIPT.is_file():
        raise BenchError(f"missing {FLOW_SCRIPT}")
    WORK.mkdir(parents=True, exist_ok=True)
    log_path = WORK / "flow.log"
    command = ["bash", str(FLOW_SCRIPT)]
    print(f"flow: run {' '.join(command)}, log in {log_path}", flush=True)

    # Run, keeping the whole log and echoing the stage lines
    with open(log_path, "w") as log, subprocess.Popen(
            command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True) as process:
        timer = threading.Timer(RUN_TIMEOUT, process.kill)
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                if PROGRESS.match(line):
                    print(f"  {line.rstrip()}", flush=True)
            process.wait()
        finally:
            expired = not timer.is_alive()
            timer.cancel()
    if expired:
        raise BenchError(f"flow timed out after {RUN_TIMEOUT} s")
    if process.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        print("\n".join(f"  {line}" for line in tail), flush=True)
        raise BenchError(f"flow exited with {process.returncode}")


def read_metrics(name):
    path = LOGS / f"{name}.json"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise BenchError(f"cannot parse {path}: {problem}")


def metric(metrics, key, source):
    if key not in metrics:
        raise BenchError(f"{source} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source} gives {key} = {value!r}")
    return value


def route_violations():
    metrics = read_metrics("5_2_route")
    drc = metric(metrics, "detailedroute__route__drc_errors", "5_2_route.json")
    nets = metric(metrics, "detailedroute__antenna__violating__nets", "5_2_route.json")

    # The router's own report must list as many as its metrics count
    report = REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise BenchError(f"missing {report}")
    listed = sum(1 for line in report.read_text().splitlines()
                 if line.startswith("violation type:"))
    if listed != drc:
        raise BenchError(f"{report.name} lists {listed} violations, the metrics {drc}")
    antennas = REPORTS / "drt_antennas.log"
    if not antennas.is_file():
        raise BenchError(f"missing {antennas}")

    print(f"flow: {drc} routing DRC violations after detailed route, "
          f"{nets} nets with antenna violations", flush=True)
    return int(drc + nets)


def block_size():
    metrics = read_metrics("6_report")
    cells = metric(metrics, "finish__design__instance__count__stdcell", "6_report.json")
    taps = metric(metrics, "finish__design__instance__count__class:tap_cell", "6_report.json")
    area = metric(metrics, "finish__design__instance__area__stdcell", "6_report.json")
    core = metric(metrics, "finish__design__core__area", "6_report.json")
    utilisation = metric(metrics, "finish__design__instance__utilization", "6_report.json")
    print(f"flow: {cells} cells ({taps} taps), {area:.0f} um2 in a core of {core:.0f} um2, "
          f"{100 * utilisation:.1f}% utilisation", flush=True)


def first_path(section):
    start = STARTPOINT.search(section)
    end = ENDPOINT.search(section)
    if start is None or end is None:
        return "no path reported"
    return f"{start.group(1)} to {end.group(1)}"


def corner_slack(corner):
    report = REPORTS / f"timing_{corner}.rpt"
    if not report.is_file():
        raise BenchError(f"missing {report}")
    text = report.read_text()

    # Split the report at its section marks
    sections = {}
    for block in re.split(r"^== ", text, flags=re.MULTILINE)[1:]:
        title, _, body = block.partition("\n")
        sections[title.strip()] = body
    for title in ("check_setup", "setup paths", "hold paths", "worst slack"):
        if title not in sections:
            raise BenchError(f"{report.name} has no section '{title}'")

    # Constraints that check_setup finds wrong make any slack meaningless
    warnings = [line for line in sections["check_setup"].splitlines() if line.strip()]
    if warnings:
        print("\n".join(f"  {line}" for line in warnings), flush=True)
        raise BenchError(f"check_setup at the {corner} corner is not clean")

    slack = {}
    for line in sections["worst slack"].splitlines():
        match = WORST_SLACK.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"{report.name}: unreadable slack '{match.group(2)}'")
            slack[match.group(1)] = value
    for kind in ("max", "min"):
        if kind not in slack:
            raise BenchError(f"{report.name} gives no worst {kind} slack")

    print(f"flow: {corner} setup slack {slack['max']:.4f} ns, "
          f"{first_path(sections['setup paths'])}", flush=True)
    print(f"flow: {corner} hold slack {slack['min']:.4f} ns, "
          f"{first_path(sections['hold paths'])}", flush=True)
    return min(slack.values())


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()

    start = cpu_seconds()
    try:
        run_flow()
        violations = route_violations()
        block_size()
        slack = {corner: corner_slack(corner) for corner in CORNERS}
    except BenchError as problem:
        print(f"flow: ERROR {problem}", flush=True)
        return 2
    cpu = cpu_seconds() - start

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
