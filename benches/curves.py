#!/usr/bin/env python3
"""ILFD23 lock edges for the datasheet's curves"""
import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
from lockbench import FIRST_SETTLE, HOLD_CYCLES, WINDOW_CYCLES, Target  # noqa: E402
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402

WINDOW = 256
F_REF = 32e6
NOMINAL_ALO = 0.3

# Far ends of the bisection at the nominal LO. Divide-by-3 at tt locks from about -11% to +11% of
# 1.70 GHz, beyond agree's divide-by-2 ends, which would cost a step outward at every target.
FAR = {2: agree.FAR, 3: {-1: 0.14, 1: 0.14}}
COLUMNS = ["ratio", "target_ghz", "alo_v", "band", "code", "count", "target_count", "centre_locked",
           "free_running_mhz", "low_pct", "high_pct", "runs", "cpu_s"]


def log(text):
    print(f"curves: {text}", file=sys.stderr, flush=True)


def bisection(ratio, alo):
    """Start, far ends, outward step and resolution of the edge bisection at an LO amplitude.

    At and above the nominal amplitude the bisection starts from agree's +/-2%, which lock2 and lock3
    hold at every target. Below it the band narrows about in proportion, so it starts from the
    locked centre and every span shrinks with the amplitude, which keeps the runs an edge the same.
    """
    scale = alo / NOMINAL_ALO
    far = {sign: value * scale for sign, value in FAR[ratio].items()}
    if alo >= NOMINAL_ALO:
        return agree.KNOWN, far, agree.STEP_OUT * scale, agree.RESOLUTION
    return 0.0, far, agree.STEP_OUT * scale, agree.RESOLUTION * scale


class EdgeTarget(Target):
    """The lock bench's target, with a slow output judged as not locked.

    A lock run's record holds the two hold windows that the lock detector needs only for an output
    at f_in / N. Beyond an upper edge the output runs slower, by up to the far end's offset, and
    the detector would refuse the record. Such a record is counted as not locked, because the
    output has not followed the LO over it; a point that slips two cycles before locking at the
    end of the lock window in divide-by-3 would read the same, which moves an edge inward.
    """

    def judge(self, wave, fin):
        time, waves = load_wrdata(wave, ["lo_p", "out_p", "out_n", "inj_en", "idd"])
        t_inj = rising_edges(time, waves["inj_en"], 0.5 * self.vdd, min_edges=1)[-1]
        lo = rising_edges(time, waves["lo_p"], 0.0)
        out = rising_edges(time, waves["out_p"], 0.5 * self.vdd, min_edges=0)
        cycles = int(np.count_nonzero((out >= max(t_inj, lo[0])) & (out <= lo[-1])))
        if cycles < 2 * HOLD_CYCLES:
            log(f"{self.tag}: {cycles} output cycles after injection at {fin / 1e9:.4f} GHz, fewer than the "
                f"{2 * HOLD_CYCLES} of a locked output, so not locked")
            return None, time, waves, t_inj
        return super().judge(wave, fin)


def free_running(bench):
    """Output frequency with the LO off at the searched code, from a fresh start."""
    span = WINDOW_CYCLES * 2 / bench.fout
    bench.start(FIRST_SETTLE + span, bench.code, bench.band, bench.target, alo=0.0)
    wave = bench.write(f"{bench.tag}_a{bench.alo:.2f}_free.txt", ["clk_half"])
    f_half, _ = bench.count(wave, FIRST_SETTLE, FIRST_SETTLE + span)
    return 2 * f_half


def run_case(work, ratio, target, alo):
    bench = EdgeTarget(work, target, ratio, WINDOW, F_REF, alo=alo)
    label = f"divide-by-{ratio} at {target / 1e9:.2f} GHz, LO {alo:g} V"
    row = {"ratio": ratio, "target_ghz": f"{target / 1e9:.2f}", "alo_v": f"{alo:g}"}
    try:
        # Search with the LO at this amplitude, then hand over at the target
        rule, visited = bench.search()
        counts = {(band, code): count for band, code, count in visited}
        row.update(band=rule.band, code=rule.code, count=counts[(rule.band, rule.code)], target_count=rule.target)
        result, *_ = bench.judge(bench.hand_over(target), target)
        centre = bool(result and result.locked)
        row["centre_locked"] = int(centre)
        log(f"{label}: band {rule.band}, code {rule.code}, centre " + ("locked" if centre else "not locked"))

        # Free-running frequency at that code
        free = free_running(bench)
        row["free_running_mhz"] = f"{free / 1e6:.3f}"
        log(f"{label}: {free / 1e6:.3f} MHz with the LO off, {(free / bench.fout - 1) * 100:+.2f}% from the target")

        # Both edges, unless the centre itself does not lock
        if centre:
            known, far, step_out, resolution = bisection(ratio, alo)
            low = agree.lock_edge(bench, -1, known, far, step_out, resolution)
            high = agree.lock_edge(bench, +1, known, far, step_out, resolution)
            row.update(low_pct=f"{low * 100:.3f}", high_pct=f"{high * 100:.3f}")
            log(f"{label}: locked from {low * 100:+.2f}% to {high * 100:+.2f}%")
    finally:
        row["runs"] = bench.runs
        row["cpu_s"] = f"{bench.close():.1f}"
    log(f"{label}: {row['runs']} records, {row['cpu_s']} CPU-s")
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, choices=(2, 3), required=True)
    parser.add_argument("--targets", default="1.70,1.80,1.90", help="LO targets in GHz at the nominal amplitude")
    parser.add_argument("--amplitudes", default="0.1,0.2,0.45", help="other LO amplitudes, V peak per side")
    parser.add_argument("--at", type=float, default=1.80, help="LO target in GHz of the other amplitudes")
    args = parser.parse_args()
    work = Path(os.environ["SIGNOFF_DIR"])
    cases = [(float(text) * 1e9, NOMINAL_ALO) for text in args.targets.split(",") if text]
    cases += [(args.at * 1e9, float(text)) for text in args.amplitudes.split(",") if text]
    log(f"{os.environ.get('SIGNOFF_CORNER', '?')}, divide-by-{args.ratio}, {len(cases)} cases")

    # Run each case in its own ngspice process, one after another
    rows = [run_case(work, args.ratio, target, alo) for target, alo in cases]
    with open(work / "lock_edges.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    for row in rows:
        name = f"n{row['ratio']}_{row['target_ghz']}_a{row['alo_v']}".replace(".", "p")
        print(f"code_{name} = {row['code']}")
        print(f"centre_locked_{name} = {row['centre_locked']}")
        if row.get("low_pct") is not None:
            print(f"low_pct_{name} = {row['low_pct']}")
            print(f"high_pct_{name} = {row['high_pct']}")
    print(f"cases_unlocked = {sum(row['centre_locked'] == 0 for row in rows)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
