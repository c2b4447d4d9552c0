#!/usr/bin/env python3
"""ILFD23 logic bench."""

import argparse
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd.count_tables import WINDOW_SETTINGS, ss_cold_chain, write_table  # noqa: E402

BENCH_DIR = ROOT / "benches" / "logic"
RUN_TIMEOUT = 900

# ss_cold table at W = 256 and 32 MHz: targets from 900 to 1100 MHz in band 0
# and 750 MHz in band 1, each locking within 4.5%
TABLE_WINDOW = 256
TABLE_REFERENCE = 32e6
TABLE_OUTPUTS = (900e6, 950e6, 1000e6, 1100e6, 750e6)
LOCK_WIDTH = 0.045

BENCHES = {
    "search": ("tb_ilfd_trim", re.compile(r"^summary failures=(\d+) cases=(\d+)$")),
    "reset": ("tb_reset", re.compile(r"^summary reset_unknowns=(\d+) samples=(\d+)$")),
}


class BenchError(Exception):
    pass


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run(command, what):
    print(f"logic: {what}: {' '.join(str(part) for part in command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {RUN_TIMEOUT} s")
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        raise BenchError(f"{what} exited with {result.returncode}")
    return result


def simulate(bench, rtl_dir, build_dir, pattern, plusargs=()):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = build_dir / f"{bench}.vvp"
    sources = [rtl_dir / "ilfd_trim.sv", BENCH_DIR / "ilfd_osc_model.sv",
               BENCH_DIR / f"{bench}.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    # Compile
    compiled = run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", image, *sources],
                   f"compile {bench}")
    if compiled.stderr.strip():
        sys.stderr.write(compiled.stderr)

    # Simulate, echoing the bench's own log as it runs
    command = [vvp, "-n", image, *plusargs]
    print(f"logic: simulate {bench}: {' '.join(str(part) for part in command)}", flush=True)
    summary = None
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        timer = threading.Timer(RUN_TIMEOUT, process.kill)
        timer.start()
        try:
            for line in process.stdout:
                print(f"  {line.rstrip()}", flush=True)
                match = pattern.match(line.strip())
                if match:
                    summary = (int(match.group(1)), int(match.group(2)))
            process.wait()
        finally:
            expired = not timer.is_alive()
            timer.cancel()
    if expired:
        raise BenchError(f"simulate {bench} timed out after {RUN_TIMEOUT} s")
    if process.returncode != 0:
        raise BenchError(f"simulate {bench} exited with {process.returncode}")
    if summary is None:
        raise BenchError(f"{bench} printed no summary line")
    if summary[1] == 0:
        raise BenchError(f"{bench} checked nothing")
    return summary


def write_ss_cold_table(build_dir):
    read, true = ss_cold_chain(TABLE_WINDOW, TABLE_REFERENCE)
    cases = []
    for f_out in TABLE_OUTPUTS:
        target = round(f_out / 2 * TABLE_WINDOW / TABLE_REFERENCE)
        cases.append((target, WINDOW_SETTINGS[TABLE_WINDOW], round(LOCK_WIDTH * target)))
    path = build_dir / "ss_cold_table.txt"
    write_table(path, cases, read, true)
    print(f"logic: wrote {len(cases)} table cases to {path}", flush=True)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl",
                        help="folder holding ilfd_trim.sv")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic",
                        help="folder for compiled images")
    args = parser.parse_args()

    rtl_dir = args.rtl.resolve()
    build_dir = args.build.resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    print(f"logic: RTL from {rtl_dir}", flush=True)

    try:
        table = write_ss_cold_table(build_dir)
        bench, pattern = BENCHES["search"]
        failures, cases = simulate(bench, rtl_dir, build_dir, pattern, [f"+table={table}"])
        print(f"logic: search bench ran {cases} cases", flush=True)

        bench, pattern = BENCHES["reset"]
        unknowns, samples = simulate(bench, rtl_dir, build_dir, pattern)
        print(f"logic: reset test took {samples} samples", flush=True)
    except BenchError as problem:
        print(f"logic: ERROR {problem}", flush=True)
        return 2

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
