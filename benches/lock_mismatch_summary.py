#!/usr/bin/env python3
"""ILFD23 outer lock points over mismatch seeds"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CORNER = "tt"


@dataclass
class Ratio:
    bench: str
    label: str
    target: str
    tag: str
    points: tuple


# Bench, figure names and lock points of each ratio
RATIOS = (
    Ratio("outer2", "divide-by-2 at 1.90 GHz", "n2_1p90", "n2_t1p90", (("m2p0", "-2.0%"), ("p0p0", "centre"),
                                                                       ("p2p0", "+2.0%"))),
    Ratio("outer3", "divide-by-3 at 1.80 GHz", "n3_1p80", "n3_t1p80", (("m0p8", "-0.8%"), ("p0p0", "centre"),
                                                                       ("p0p8", "+0.8%"))),
)


class RunFailure(Exception):
    pass


def read_figures(log):
    """Figures that one seed's lock bench printed; a crash or an unreadable figure is a failure."""
    if not log.exists():
        raise RunFailure(f"{log} is missing, so the seed did not run")
    text = log.read_text(errors="replace")
    if "Traceback" in text:
        last = [line for line in text.splitlines() if line.strip()][-1]
        raise RunFailure(f"the bench crashed ({last.strip()})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RunFailure(f"unreadable figure {line.strip()!r}")
            figures[match[1]] = value
    return figures


def read_seed(run, ratio, seed):
    """Band, code, points and edges of one seed in one ratio."""
    figures = read_figures(Path(run, "spec", ratio.bench, f"{CORNER}_sample_{seed}", "command.log"))

    # Check that the run printed every figure through to its end
    needed = [f"code_{ratio.target}", f"band_{ratio.target}", "points_locked", "cpu_s"]
    needed += [f"lock_{ratio.tag}_{point}" for point, _ in ratio.points]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise RunFailure(f"no {', '.join(missing)} in the output, so the run did not finish")
    locked = {point: figures[f"lock_{ratio.tag}_{point}"] == 1 for point, _ in ratio.points}
    if sum(locked.values()) != figures["points_locked"]:
        raise RunFailure(f"points_locked = {figures['points_locked']:g} disagrees with the points' own figures")

    # Find each lost outer point's edge
    edges = {}
    for point, label in ratio.points:
        if locked[point] or point == "p0p0":
            continue
        if not locked["p0p0"]:
            edges[point] = None
            continue
        names = [f"edge_{ratio.tag}_{point}_{side}_pct" for side in ("locked", "lost")]
        if not all(name in figures for name in names):
            raise RunFailure(f"the {label} point is lost but its edge was not bisected")
        edges[point] = tuple(figures[name] for name in names)
    return {"band": int(figures[f"band_{ratio.target}"]), "code": int(figures[f"code_{ratio.target}"]),
            "locked": locked, "edges": edges, "cpu_s": figures["cpu_s"]}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: lock_mismatch_summary.py RUN_FOLDER SEEDS")
    run, seeds = sys.argv[1], int(sys.argv[2])

    # Read every seed in both ratios
    results = {}
    failures = []
    for seed in range(1, seeds + 1):
        parts = []
        for ratio in RATIOS:
            try:
                result = read_seed(run, ratio, seed)
            except RunFailure as failure:
                failures.append(f"seed {seed}, {ratio.label}: {failure}")
                parts.append(f"{ratio.label} FAILED")
                continue
            results[(ratio.bench, seed)] = result
            parts.append(f"{ratio.label} band {result['band']} code {result['code']:2d}, "
                         f"{sum(result['locked'].values())} of {len(ratio.points)} locked")
        print(f"seed {seed:2d}: " + "; ".join(parts))

    # Print the spread of the codes
    print()
    for ratio in RATIOS:
        done = [results[(ratio.bench, seed)] for seed in range(1, seeds + 1) if (ratio.bench, seed) in results]
        if not done:
            print(f"{ratio.label}: no seed finished")
            continue
        codes = [result["code"] for result in done]
        bands = sorted({result["band"] for result in done})
        print(f"{ratio.label}: codes {min(codes)} to {max(codes)} over {len(done)} seeds, "
              f"band {' and '.join(str(band) for band in bands)}")

    # List the lost points and their edges
    lost = []
    for (bench, seed), result in sorted(results.items(), key=lambda item: (item[0][1], item[0][0])):
        ratio = next(ratio for ratio in RATIOS if ratio.bench == bench)
        for point, label in ratio.points:
            if result["locked"][point]:
                continue
            where = f"seed {seed}, {ratio.label} {label} (code {result['code']})"
            edge = result["edges"].get(point)
            if point == "p0p0":
                lost.append((seed, f"{where}: the centre is lost"))
            elif edge is None:
                lost.append((seed, f"{where}: lost with the centre, so no edge was bisected"))
            else:
                lost.append((seed, f"{where}: lock edge between {edge[0]:+.3f}% (locked) and {edge[1]:+.3f}% (lost)"))
    print()
    finished = sum(all((ratio.bench, seed) in results for ratio in RATIOS) for seed in range(1, seeds + 1))
    print(f"seeds that lost a point: {len({seed for seed, _ in lost})} ({finished} of {seeds} seeds ran in both ratios)")
    for _, line in lost:
        print(f"  {line}")

    # Report the CPU time and every failure
    cpu = {ratio.bench: sum(result["cpu_s"] for (bench, _), result in results.items() if bench == ratio.bench)
           for ratio in RATIOS}
    print(f"CPU time: {' and '.join(f'{cpu[ratio.bench]:.0f} s ({ratio.bench})' for ratio in RATIOS)}, "
          f"{sum(cpu.values()):.0f} CPU-s in all")
    if failures:
        print(f"FAILED: {len(failures)} of {seeds * len(RATIOS)} runs")
        for line in failures:
            print(f"  {line}")
        sys.exit(1)
    print(f"all {seeds * len(RATIOS)} runs finished")


if __name__ == "__main__":
    main()
