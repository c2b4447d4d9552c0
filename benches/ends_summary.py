#!/usr/bin/env python3
"""ILFD23 band-end margins over mismatch seeds"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfd.figures import read_figures  # noqa: E402


def read_sample(log):
    """Figures that one seed's run of benches/ends.py printed."""
    return read_figures(log, "ends_summary")


def sigma_pct(values):
    """Sample standard deviation of ln(value), in %."""
    logs = [math.log(value) for value in values]
    mean = sum(logs) / len(logs)
    return 100 * math.sqrt(sum((x - mean) ** 2 for x in logs) / (len(logs) - 1))


def summarise(run, corner):
    folders = sorted(Path(run, "spec", "ends").glob(f"{corner}_sample_*"))
    if not folders:
        raise SystemExit(f"ends_summary: no samples of {corner} in {run}")
    samples = []
    for folder in folders:
        log = folder / "command.log"
        if not log.exists():
            raise SystemExit(f"ends_summary: {log} is missing")
        samples.append(read_sample(log))
    cases = sorted({key[2:-4] for sample in samples for key in sample if key.startswith("f_")})
    print(f"{corner}: {len(samples)} seeds")
    worst = math.inf
    for case in cases:
        try:
            frequencies = [sample[f"f_{case}_mhz"] for sample in samples]
        except KeyError:
            raise SystemExit(f"ends_summary: a seed of {corner} has no frequency for {case}") from None
        sigma = sigma_pct(frequencies)
        mean = sum(frequencies) / len(frequencies)
        line = f"  {case:8s} mean {mean:8.1f} MHz, sigma {sigma:.2f}%"
        margins = [sample.get(f"margin_{case}_pct") for sample in samples]
        if all(margin is not None for margin in margins):
            mean_margin = sum(margins) / len(margins)
            reach = sum(margin > 0 for margin in margins)
            in_sigma = mean_margin / sigma
            worst = min(worst, in_sigma)
            line += (f", margin mean {mean_margin:.2f}% ({in_sigma:.2f} sigma), lowest {min(margins):.2f}%, "
                     f"{reach} of {len(margins)} seeds reach the target")
        print(line)
    return worst


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: ends_summary.py RUN_FOLDER")
    run = sys.argv[1]
    corners = sorted({folder.name.split("_sample_")[0] for folder in Path(run, "spec", "ends").glob("*_sample_*")})
    if not corners:
        raise SystemExit(f"ends_summary: no mismatch samples in {run}")
    worst = min(summarise(run, corner) for corner in corners)
    if math.isfinite(worst):
        print(f"tightest band end: {worst:.2f} sigma")


if __name__ == "__main__":
    main()
