#!/usr/bin/env python3
"""ILFD23 lock range: edges of the locked band after a trim, and the hand-over shift

For each ratio and target the search sets band and code as in the lock bench,
then the lower and upper edges of the locked band of f_in are found by
bisection of the offset, to a resolution of RESOLUTION. A point counts as
locked when the lock detector holds within the lock window (the
specification's 80 ns here, against the lock bench's stricter 40 ns), so the
edges are those of lock within that limit. Printed per target:

    free_mhz     the trimmed free-running output, injection off
    shift_pct    centre of the locked band over the trimmed frequency, less 1
    half_pct     half the locked band's width, in % of its centre
    lo_pct hi_pct  the edges as offsets of f_in from the target; an edge
                 not reached by FAR is printed as the last locked offset with
                 lo_beyond or hi_beyond = 1, and shift and half-width are then
                 bounds

Run by signoff as a command bench, or by hand with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockbench  # noqa: E402

RESOLUTION = 0.002
SCAN = [0.0, 0.01, -0.01, 0.02, -0.02, 0.035, -0.035, 0.05, -0.05]
FAR = 0.12


def locked(bench, target, offset):
    fin = target * (1 + offset)
    result, *_ = bench.judge(bench.lock_run(fin), fin)
    state = bool(result and result.locked)
    lockbench.log(f"{bench.tag}: {offset * 100:+.2f}% {'locked' if state else 'not locked'}"
                  + (f" in {result.acquire_ns:.1f} ns" if state else ""))
    return state


def edge(bench, target, inside, outside):
    """Bisect between a locked offset and an unlocked one."""
    while abs(outside - inside) > RESOLUTION:
        middle = 0.5 * (inside + outside)
        if locked(bench, target, middle):
            inside = middle
        else:
            outside = middle
    return 0.5 * (inside + outside)


def outward(bench, target, start, step):
    """From a locked offset, step outward until lock is lost: (edge, False), or (last locked offset, True) at FAR."""
    inside = start
    while abs(inside + step) <= FAR + 1e-9:
        if not locked(bench, target, inside + step):
            return edge(bench, target, inside, inside + step), False
        inside += step
    return inside, True


def lock_range(bench, target):
    seed = next((offset for offset in SCAN if locked(bench, target, offset)), None)
    if seed is None:
        return None
    return outward(bench, target, seed, -0.02), outward(bench, target, seed, 0.02)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratios", default="2,3")
    parser.add_argument("--targets", default="1.80", help="LO targets in GHz")
    parser.add_argument("--lock-window", type=float, default=80.0, help="ns from injection within which a point must lock")
    parser.add_argument("--window", type=int, default=256, help="search window in reference cycles")
    parser.add_argument("--fref", type=float, default=32e6, help="reference clock, Hz")
    args = parser.parse_args()
    lockbench.LOCK_WINDOW = args.lock_window * 1e-9
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    for ratio in [int(x) for x in args.ratios.split(",")]:
        for target in [float(x) * 1e9 for x in args.targets.split(",")]:
            bench = lockbench.Target(work, target, ratio, args.window, args.fref)
            rule, visited = bench.search()
            counts = {(band, code): count for band, code, count in visited}
            trimmed = 2 * counts[(rule.band, rule.code)] * args.fref / args.window
            name = f"n{ratio}_{target / 1e9:.2f}".replace(".", "p")
            print(f"free_mhz_{name} = {trimmed / 1e6:.3f}")
            edges = lock_range(bench, target)
            if edges is None:
                lockbench.log(f"{bench.tag}: no locked point found within {FAR * 100:.0f}%")
                print(f"locked_{name} = 0")
            else:
                # an edge not reached by FAR is printed as the last locked offset and flagged,
                # and shift and half-width are then bounds
                (lo, lo_beyond), (hi, hi_beyond) = edges
                print(f"lo_beyond_{name} = {int(lo_beyond)}")
                print(f"hi_beyond_{name} = {int(hi_beyond)}")
                f_lo, f_hi = target * (1 + lo) / ratio, target * (1 + hi) / ratio
                centre = 0.5 * (f_lo + f_hi)
                print(f"locked_{name} = 1")
                print(f"lo_pct_{name} = {lo * 100:.2f}")
                print(f"hi_pct_{name} = {hi * 100:.2f}")
                print(f"shift_pct_{name} = {(centre / trimmed - 1) * 100:.2f}")
                print(f"half_pct_{name} = {(f_hi - f_lo) / (2 * centre) * 100:.2f}")
            lockbench.log(f"{bench.tag}: {bench.runs} runs, {bench.close():.1f} CPU-s")


if __name__ == "__main__":
    main()
