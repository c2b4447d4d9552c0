#!/usr/bin/env python3
"""ILFD23 band ends and fixed-code frequency under mismatch"""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd import macro  # noqa: E402
from ilfd.spice import Session  # noqa: E402
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402

SETTLE = 40e-9
WINDOW = 20e-9
STEP = "30p"

# Each case: name, ratio, band, code, LO frequency, and the LO's peak per side
# where the case fixes it (None: --alo). The LO stays on at the end's own
# target, as during the search. "fixed" is the mid code at 1.80 GHz; "free" is
# the same code with the LO at 0 V, the tank running free.
CASES = {
    "top2": (2, 0, 63, 1.90e9, None),
    "bottom2": (2, 1, 0, 1.70e9, None),
    "top3": (3, 0, 63, 1.90e9, None),
    "bottom3": (3, 1, 0, 1.70e9, None),
    "fixed2": (2, 0, 32, 1.80e9, None),
    "fixed3": (3, 0, 32, 1.80e9, None),
    "floor2": (2, 0, 0, 1.70e9, None),
    "floor3": (3, 0, 0, 1.70e9, None),
    "free2": (2, 0, 32, 1.80e9, 0.0),
    "free3": (3, 0, 32, 1.80e9, 0.0),
}

TOP = """.param code=0 band=0 div3=0 fin=1.8e9 alo=0.3
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vdd vdd 0 {vdd}

* LO, 300 mV peak per side behind 50 ohm
vlop lo_p 0 sin(0 {alo} {fin})
vlon lo_n 0 sin(0 {-alo} {fin})
rlop lo_p inj_p 50
rlon lo_n inj_n 50

* control pins behind 10 kohm and 10 fF
vosc osc_s 0 {vdd}
vinj inj_s 0 0
vdiv div_s 0 {div3*vdd}
vband band_s 0 {band*vdd}
vc0 c0_s 0 {b0*vdd}
vc1 c1_s 0 {b1*vdd}
vc2 c2_s 0 {b2*vdd}
vc3 c3_s 0 {b3*vdd}
vc4 c4_s 0 {b4*vdd}
vc5 c5_s 0 {b5*vdd}
"""

# The tightest ends: the tops at ss_hot, the bottoms at ff_cold
DEFAULT_CASES = {"tt": ["fixed2", "fixed3"], "ss_hot": ["top2", "top3"], "ff_cold": ["bottom2", "bottom3"]}

PINS = {"osc": "osc_en", "inj": "inj_en", "div": "div3_q", "band": "band",
        "c0": "code0", "c1": "code1", "c2": "code2", "c3": "code3", "c4": "code4", "c5": "code5"}

BLOCKS = "\n".join(["", macro.BLOCKS, "", macro.LOADS, ""])


def log(text):
    print(f"ends: {text}", file=sys.stderr, flush=True)


def deck_text():
    edges = "\n".join(f"r{name} {name}_s {pin} 10k\nc{name} {pin} 0 10f" for name, pin in PINS.items())
    return (f"ILFD23 band ends under mismatch\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{TOP}{edges}\n{BLOCKS}\n.end\n")


# i_dac and i_neg are the mirror gate lines, so each seed's bias shows as their voltages
VECTORS = ["outp", "outn", "i_dac", "i_neg"]


def tank_frequency(wave, start):
    """Frequency of outp - outn from its rising zero crossings after start."""
    time, waves = load_wrdata(wave, VECTORS)
    edges = rising_edges(time, waves["outp"] - waves["outn"], 0.0)
    edges = edges[edges >= start]
    if edges.size < 5:
        raise RuntimeError(f"{wave.name}: {edges.size} tank cycles after {start * 1e9:.0f} ns, the tank is stopped")
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_level(wave, name, start):
    time, waves = load_wrdata(wave, VECTORS)
    keep = time >= start
    return float(np.trapezoid(waves[name][keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", default="", help="comma-separated case names; default by corner")
    parser.add_argument("--alo", type=float, default=0.3, help="LO peak per side, V; 0 runs the tank free")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    names = args.cases.split(",") if args.cases else DEFAULT_CASES.get(corner, list(CASES))
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise SystemExit(f"ends: unknown cases {unknown}")

    work = Path(os.environ["SIGNOFF_DIR"])
    deck = work / "ends.sp"
    deck.write_text(deck_text())
    session = Session(deck, work, log=work / "ends.log")
    session.command(["set num_threads=1", "set wr_singlescale", "save outp outn i_dac i_neg"])
    log(f"{corner}, {os.environ.get('SIGNOFF_VDD', '?')} V, seed {os.environ.get('SIGNOFF_SEED', '?')}, cases {names}, "
        f"LO {args.alo:g} V peak per side unless the case fixes it")

    # Run each case from its own operating point
    figures = {}
    for name in names:
        ratio, band, code, fin, alo = CASES[name]
        alo = args.alo if alo is None else alo
        session.command([f"alterparam code={code}", f"alterparam band={band}", f"alterparam div3={int(ratio == 3)}",
                         f"alterparam fin={fin:.6e}", f"alterparam alo={alo:g}", "reset",
                         f"tran {STEP} {SETTLE + WINDOW:.4e} 0 {STEP}",
                         f"wrdata {name}.txt outp outn i_dac i_neg"])
        wave = work / f"{name}.txt"
        f_tank = tank_frequency(wave, SETTLE)
        figures[f"f_{name}_mhz"] = f_tank / 1e6
        figures[f"v_idac_{name}_mv"] = mean_level(wave, "i_dac", SETTLE) * 1e3
        figures[f"v_ineg_{name}_mv"] = mean_level(wave, "i_neg", SETTLE) * 1e3

        # Margin of a band end against its target, positive where it covers
        target = fin / ratio
        if name.startswith("top"):
            figures[f"margin_{name}_pct"] = (f_tank / target - 1) * 100
        elif name.startswith("bottom"):
            figures[f"margin_{name}_pct"] = (1 - f_tank / target) * 100
        log(f"{name}: divide-by-{ratio}, band {band}, code {code}, LO {alo:g} V: {f_tank / 1e6:.2f} MHz, "
            f"i_dac line at {figures[f'v_idac_{name}_mv']:.1f} mV")

    cpu = session.close()
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    margins = [value for key, value in figures.items() if key.startswith("margin_")]
    if margins:
        print(f"margin_min_pct = {min(margins):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    log(f"{cpu:.1f} CPU-s")


if __name__ == "__main__":
    main()
