#!/usr/bin/env python3
"""ILFD23 model report: temperature drift after trim and the locked phase-noise estimate"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd import model  # noqa: E402

# Temperatures of the two corners that differ only in temperature
COLD = ("ss_cold", -40.0)
HOT = ("ss_hot", 105.0)
FIXED_CODE = 32

# Input phase noise for the estimate, dBc/Hz at 1 MHz offset, as a stated example
INPUT_NOISE = -120.0


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"model_report: {log} prints no {name}")
    return float(match[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trim_run", help="signoff sim output folder of the trim bench at ss_cold and ss_hot")
    parser.add_argument("agree_run", help="signoff sim output folder of the agree bench at tt")
    args = parser.parse_args()
    spec = Path(args.trim_run) / "spec"

    # Read the laws and the lock band
    laws = {}
    for corner, _ in (COLD, HOT):
        path = spec / "trim" / corner / "law.json"
        if not path.exists():
            raise SystemExit(f"model_report: {path} is missing; run the trim bench at {corner}")
        laws[corner] = model.law_from_json(path.read_text())
    agree = Path(args.agree_run) / "spec" / "agree" / "tt" / "command.log"
    if not agree.exists():
        raise SystemExit(f"model_report: {agree} is missing; run the agree bench at tt")
    half_model = figure(agree, "width_model_pct") / 2
    edges = (figure(agree, "edge_low_pct"), figure(agree, "edge_high_pct"))
    half_transistor = min(abs(edge) for edge in edges)
    residual = max(figure(spec / "trim" / corner / "command.log", "residual_pct") for corner, _ in (COLD, HOT))
    print(f"model_report: lock half-width {half_model:.2f}% (model), nearer edge {half_transistor:.2f}% "
          f"(transistors, tt), search residual {residual:.3f}% (worst of {COLD[0]} and {HOT[0]})")

    # Drift at a fixed code, and the temperature change that the lock range leaves
    for ratio in model.RATIOS:
        drift = model.drift_ppm_per_k(laws[COLD[0]], laws[HOT[0]], COLD[1], HOT[1], ratio, 0, FIXED_CODE)
        print(f"n{ratio}_drift_ppm_per_k = {drift:.1f}")
        for name, half in (("model", half_model), ("transistors", half_transistor)):
            headroom = model.temperature_headroom(half, residual, drift)
            print(f"n{ratio}_headroom_k_{name} = {headroom:.1f}")

    # Locked phase noise, an estimate
    for ratio in model.RATIOS:
        estimate = model.locked_phase_noise_estimate(INPUT_NOISE, ratio)
        print(f"n{ratio}_phase_noise_estimate_dbc_hz = {estimate:.1f}")
    print(f"model_report: phase noise is an estimate from {INPUT_NOISE:g} dBc/Hz at the input less 20 log N; "
          "ngspice has no periodic noise analysis")


if __name__ == "__main__":
    main()
