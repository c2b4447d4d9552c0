#!/usr/bin/env python3
"""ILFD23 core lock sweep at typical"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd.lockdet import detect_lock  # noqa: E402
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402

DECK = """ILFD23 core with ideal bias, buffer load
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/ip/ilfd_inj.spice
.include {root}/ip/ilfd_gyrator.spice
.include {root}/ip/ilfd_negm.spice
.include {root}/ip/ilfd_core.spice
.include {root}/ip/ilfd_buf.spice
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
vdd vdd 0 {{vdd}}

* ideal bias lines, as the bias block makes them
iidac vdd i_dac {idac}
iineg vdd i_neg 11u
iibuf vdd i_buf 20u
iinj vdd v_inj 20u
vtar v_tar 0 {vtar}
{diodes}

* LO behind 50 ohm, injection enabled at {tinj}
vlop lo_p 0 sin(0 {alo} {fin})
vlon lo_n 0 sin(0 {nalo} {fin})
rlop lo_p inj_p 50
rlon lo_n inj_n 50
vdiv div3_q 0 {div3v}
vinj inj_en 0 pwl(0 0 {tinj} 0 {tinj_r} 1.8)
ven osc_en 0 1.8

xcore inj_p inj_n outp outn div3_q 0 inj_en v_inj v_tar i_dac i_neg vdd 0 ilfd_core
xbuf outp outn i_buf osc_en out_p out_n clk_out clk_half vdd 0 ilfd_buf
xlp out_p 0 0 vdd vdd lo_load_p sky130_fd_sc_hd__inv_4
xln out_n 0 0 vdd vdd lo_load_n sky130_fd_sc_hd__inv_4
cwlp out_p 0 20f
cwln out_n 0 20f
.ic v(outp)=1.3 v(outn)=1.1

.control
set num_threads=1
set wr_singlescale
save lo_p out_p outp outn xcore.cs
tran 10p {tstop} 0 10p
wrdata {wave} lo_p out_p outp outn xcore.cs
.endc
.end
"""

UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
DIODES = "\n".join(
    [f"xdd{i} i_dac i_dac 0 0 {UNIT}" for i in range(4)]
    + [f"xdn{i} i_neg i_neg 0 0 {UNIT}" for i in range(2)]
    + [f"xdb{i} i_buf i_buf 0 0 {UNIT}" for i in range(2)])


def simulate(work, idac, fin, ratio, alo, tinj, tstop, vtar=1.3):
    tag = f"i{idac * 1e6:.2f}_f{fin / 1e6:.1f}_a{alo}_t{tinj * 1e9:.0f}_v{vtar}"
    wave = work / f"{tag}.txt"
    deck = DECK.format(pdk=os.environ["PDK_ROOT"], root=ROOT, idac=idac, diodes=DIODES,
                       alo=alo, nalo=-alo, fin=fin, div3v=1.8 if ratio == 3 else 0,
                       tinj=tinj, tinj_r=tinj + 50e-12, tstop=tstop, wave=wave, vtar=vtar)
    path = work / f"{tag}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not wave.exists():
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}")
    time, waves = load_wrdata(wave, ["lo_p", "out_p", "tank_p", "tank_n", "cs"])
    return time, waves


def free_running(work, idac, ratio, fin=1.8e9, tinj=1.0, vtar=1.3, tstop=150e-9):
    time, waves = simulate(work, idac, fin, ratio, 0.3, tinj, tstop, vtar)
    edges = rising_edges(time, waves["out_p"], 0.9)
    late = edges[edges > tstop - 100e-9]
    if len(late) < 10:
        raise RuntimeError(f"no oscillation at i_dac = {idac * 1e6:.1f} uA")
    return (len(late) - 1) / (late[-1] - late[0])


def locked(work, idac, fin, ratio, tinj=100e-9, tstop=320e-9):
    time, waves = simulate(work, idac, fin, ratio, 0.3, tinj, tstop)
    lo = rising_edges(time, waves["lo_p"], 0.0)
    out = rising_edges(time, waves["out_p"], 0.9)
    result = detect_lock(lo, out, ratio, tinj, t_end=time[-1])
    result.waves = (time, waves)
    return result


def swings(time, waves, f_out):
    late = time > time[-1] - 100e-9
    t = time[late]
    tank = waves["tank_p"][late] - waves["tank_n"][late]
    cs = waves["cs"][late]
    second = 2 * abs(np.trapezoid(cs * np.exp(-4j * np.pi * f_out * t), t)) / (t[-1] - t[0])
    return (tank.max() - tank.min()) / 2, second


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, default=2)
    parser.add_argument("--fin", type=float, default=1.8e9)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--steps", default="-10,-8,-6,-4.5,-3,-2,0,2,3,4.5,6,8,10", help="LO offsets in %%")
    args = parser.parse_args()
    target = args.fin / args.ratio
    work = Path(tempfile.mkdtemp(prefix="core_sweep_", dir=ROOT / "build" if (ROOT / "build").exists() else None))
    print(f"core_sweep: divide-by-{args.ratio}, LO {args.fin / 1e9:.3f} GHz, work in {work}", flush=True)

    # trim i_dac to the target by bisection on the log of the current
    low, high = 40e-6, 80e-6
    for step in range(7):
        idac = (low * high) ** 0.5
        frequency = free_running(work, idac, args.ratio)
        print(f"core_sweep: trim step {step}, i_dac {idac * 1e6:.2f} uA, free-running {frequency / 1e6:.1f} MHz", flush=True)
        if frequency < target:
            low = idac
        else:
            high = idac
    idac = (low * high) ** 0.5
    frequency = free_running(work, idac, args.ratio)
    offset = frequency / target - 1
    print(f"free_mhz = {frequency / 1e6:.2f}")
    print(f"idac_ua = {idac * 1e6:.2f}")

    # TAR's own share of the ratio shift, and the shift at hand-over with the LO far off lock
    if args.ratio == 3:
        div2 = free_running(work, idac, 2)
        no_tar = free_running(work, idac, 3, vtar=1.8)
        print(f"div2_free_mhz = {div2 / 1e6:.2f}")
        print(f"div3_tar_shorted_mhz = {no_tar / 1e6:.2f}")
        print(f"tar_share_pct = {100 * (no_tar - frequency) / (div2 - frequency):.1f}")
    far = args.fin * 1.35
    before = free_running(work, idac, args.ratio, fin=far)
    after = free_running(work, idac, args.ratio, fin=far, tinj=100e-9, tstop=300e-9)
    print(f"handover_shift_pct = {100 * (after / before - 1):.2f}")

    # sweep the LO about the target
    steps = [float(x) / 100 for x in args.steps.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda s: (s, locked(work, idac, args.fin * (1 + s), args.ratio)), steps))
    for step, result in results:
        state = "locked" if result.locked else "not locked"
        extra = f", acquired in {result.acquire_ns:.1f} ns" if result.locked else ""
        print(f"core_sweep: LO {args.fin * (1 + step) / 1e9:.4f} GHz ({step * 100:+.1f}%): {state}{extra}", flush=True)
    for step, result in results:
        if step == 0 and result.locked:
            tank, second = swings(*result.waves, args.fin / args.ratio)
            print(f"tank_peak_diff_mv = {tank * 1e3:.1f}")
            print(f"cs_2f_mv = {second * 1e3:.2f}")
    below = [s for s, r in results if s <= 0 and r.locked]
    above = [s for s, r in results if s >= 0 and r.locked]
    low_edge = min(below) if below and all(r.locked for s, r in results if min(below) <= s <= 0) else 0.0
    high_edge = max(above) if above and all(r.locked for s, r in results if 0 <= s <= max(above)) else 0.0
    print(f"offset_pct = {offset * 100:.2f}")
    print(f"lock_low_pct = {low_edge * 100:.1f}")
    print(f"lock_high_pct = {high_edge * 100:.1f}")
    print(f"half_width_pct = {min(-low_edge, high_edge) * 100:.1f}")


if __name__ == "__main__":
    main()
