#!/usr/bin/env python3
"""ILFD23 lock bench: trim search and lock points on the analog top"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd.lockdet import adler_worst_acquire, detect_lock  # noqa: E402
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402

TARGETS = (1.70e9, 1.80e9, 1.90e9)
T_INJ = 100e-9
T_LOCK = 340e-9
T_FREE = 80e-9

TOP = """.param code={code} band={band} fin={target} tinj=1 alo=0.3
.param b0={{code-2*floor(code/2)}} b1={{floor(code/2)-2*floor(code/4)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}} b4={{floor(code/16)-2*floor(code/32)}} b5={{floor(code/32)-2*floor(code/64)}}

vdd vdd 0 {{vdd}}

* LO, 300 mV peak per side behind 50 ohm
vlop lo_p 0 sin(0 {{alo}} {{fin}})
vlon lo_n 0 sin(0 {{-alo}} {{fin}})
rlop lo_p inj_p 50
rlon lo_n inj_n 50

* control pins through kit buffers with real edges
vosc osc_a 0 {{vdd}}
vinj inj_a 0 pwl(0 0 {{tinj}} 0 {{tinj+100p}} {{vdd}})
vdiv div_a 0 {div3_level}
vband band_a 0 {{band*vdd}}
vc0 c0_a 0 {{b0*vdd}}
vc1 c1_a 0 {{b1*vdd}}
vc2 c2_a 0 {{b2*vdd}}
vc3 c3_a 0 {{b3*vdd}}
vc4 c4_a 0 {{b4*vdd}}
vc5 c5_a 0 {{b5*vdd}}
xbo osc_a 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1
xbi inj_a 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_1
xbd div_a 0 0 vdd vdd div3_q sky130_fd_sc_hd__buf_1
xbb band_a 0 0 vdd vdd band sky130_fd_sc_hd__buf_1
xb0 c0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1 c1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2 c2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3 c3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb4 c4_a 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xb5 c5_a 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1

* the macro's own supply, measured apart from the bench cells
vdut vdd_dut 0 {{vdd}}
xdut inj_p inj_n out_p out_n clk_out clk_half osc_en inj_en div3_q band
+ code0 code1 code2 code3 code4 code5 vdd_dut 0 ilfd_analog

* LO loads and the counter clock
xlp out_p 0 0 vdd vdd lo_load_p sky130_fd_sc_hd__inv_4
xln out_n 0 0 vdd vdd lo_load_n sky130_fd_sc_hd__inv_4
cwlp out_p 0 20f
cwln out_n 0 20f
xcnt clk_half 0 0 vdd vdd cnt_y sky130_fd_sc_hd__inv_1
cwh clk_half 0 10f
"""

DECK = """ILFD23 lock bench, LO target {target_ghz} GHz, divide-by-{ratio}
.include {header}
.include {netlist}
.include {root}/ip/ilfd_core.spice
.include {root}/ip/ilfd_analog.spice
{top}

.control
set num_threads=1
set wr_singlescale
save out_p out_n lo_p inj_en vdd vdut#branch

* successive approximation, MSB first; state is kept in shell variables
* because each tran starts a new plot
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  alterparam code = $&trial
  reset
  tran 20p {t_free}
{measure}
  echo "search: code $&trial free-running $&f_trial Hz"
  if f_trial < {fout}
    set code = "$&trial"
  end
end

* nearer of code and code + 1
let trial = $code
alterparam code = $&trial
reset
tran 20p {t_free}
{measure}
set pick = "$code"
set f_pick = "$&f_trial"
let err_low = abs(f_trial - {fout})
echo "nearest: code $&trial free-running $&f_trial Hz"
set err_low = "$&err_low"
let trial = $code + 1
if trial < 64
  alterparam code = $&trial
  reset
  tran 20p {t_free}
{measure}
  echo "nearest: code $&trial free-running $&f_trial Hz"
  if abs(f_trial - {fout}) < $err_low
    set pick = "$&trial"
    set f_pick = "$&f_trial"
  end
end
echo "final: code $pick free-running $f_pick Hz"

* lock runs at the chosen code
alterparam code = $pick
alterparam tinj = {t_inj}
{lock_runs}
quit
.endc
.end
"""

MEASURE = """  let vh = 0.5 * v(vdd)[0]
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(out_p)=vh rise=2 td=40n
  meas tran t_b when v(out_p)=vh rise=22 td=40n
  let f_trial = 0
  if t_b > t_a
    let f_trial = 20 / (t_b - t_a)
  end"""

LOCK_RUN = """alterparam fin = {fin}
reset
tran 10p {t_lock} 0 10p
wrdata {wave} lo_p out_p out_n inj_en i(vdut)
echo "lock: {fin} Hz written"
"""


def parse_final(log):
    for line in log.splitlines():
        if line.startswith("final: code"):
            words = line.split()
            return int(float(words[2])), float(words[4])
    raise RuntimeError("the search did not finish (no 'final:' line in the ngspice log)")


def duty_cycle(time, wave, level, start):
    rise = rising_edges(time, wave, level)
    fall = rising_edges(time, -wave, -level)
    rise = rise[rise > start]
    fall = fall[fall > start]
    if len(rise) < 4 or len(fall) < 4:
        raise ValueError("too few edges to measure the duty cycle")
    period = (rise[-1] - rise[0]) / (len(rise) - 1)
    highs = [f - r for r in rise for f in fall[fall > r][:1]]
    return 100.0 * np.mean(highs) / period


def judge(wave, fin, ratio):
    time, waves = load_wrdata(wave, ["lo_p", "out_p", "out_n", "inj_en", "idd"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t_inj = rising_edges(time, waves["inj_en"], 0.5 * vdd, min_edges=1)[0]
    lo = rising_edges(time, waves["lo_p"], 0.0)
    try:
        out = rising_edges(time, waves["out_p"], 0.5 * vdd, min_edges=10)
    except ValueError:
        print(f"lockbench: no output at {fin / 1e9:.4f} GHz, the oscillator is stopped", file=sys.stderr)
        return None, {"worst": None}

    # a record that reaches its end while the output has stopped is a stopped oscillator
    if out[-1] < time[-1] - 20e-9:
        print(f"lockbench: output stops at {out[-1] * 1e9:.1f} ns at {fin / 1e9:.4f} GHz", file=sys.stderr)
        return None, {"worst": None}
    result = detect_lock(lo, out, ratio, t_inj, t_end=time[-1])
    extra = {"worst": None}
    if result.locked:
        try:
            extra["worst"] = adler_worst_acquire(result.phase_t, result.phase_rad, t_inj=t_inj).worst_acquire_ns
        except ValueError as error:
            print(f"lockbench: Adler fit failed at {fin / 1e9:.4f} GHz: {error}", file=sys.stderr)

        # power and duty over the last 100 ns
        late = time > time[-1] - 100e-9
        extra["power_mw"] = -np.mean(waves["idd"][late]) * vdd * 1e3
        start = time[-1] - 100e-9
        extra["duty"] = [duty_cycle(time, waves[name], 0.5 * vdd, start) for name in ("out_p", "out_n")]
    return result, extra


def run_target(work, target, ratio, runs):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    tag = f"n{ratio}_t{target / 1e9:.2f}"
    lock_runs = "".join(LOCK_RUN.format(fin=f"{fin:.6e}", t_lock=T_LOCK, wave=wave)
                        for _, _, fin, wave in runs)
    top = TOP.format(code=0, band=0, target=f"{target:.6e}", div3_level="{vdd}" if ratio == 3 else "0")
    deck = DECK.format(target_ghz=f"{target / 1e9:.2f}", ratio=ratio, header=header,
                       netlist=netlist, root=ROOT, top=top,
                       fout=f"{target / ratio:.6e}", t_free=T_FREE, measure=MEASURE, t_inj=T_INJ,
                       lock_runs=lock_runs)
    path = work / f"{tag}.sp"
    path.write_text(deck)
    print(f"lockbench: divide-by-{ratio}, target {target / 1e9:.2f} GHz, search and {len(runs)} lock runs",
          file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work)
    (work / f"{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode})")
    code, free = parse_final(done.stdout)
    print(f"lockbench: code {code}, free-running {free / 1e6:.1f} MHz against {target / ratio / 1e6:.1f}",
          file=sys.stderr, flush=True)
    return code


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratios", default="2", help="2, 3 or 2,3")
    parser.add_argument("--targets", default="1.70,1.80,1.90", help="LO targets in GHz")
    parser.add_argument("--offsets", required=True, help="comma-separated fractions, e.g. -0.02,0,0.02")
    parser.add_argument("--wide", default="", help="offsets counted separately as the wide points")
    parser.add_argument("--power", action="store_true", help="print the worst locked supply power")
    parser.add_argument("--duty", action="store_true", help="print the worst output duty cycle")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ratios = [int(x) for x in args.ratios.split(",")]
    targets = [float(x) * 1e9 for x in args.targets.split(",")]
    offsets = [float(x) for x in args.offsets.split(",")]
    wide = [float(x) for x in args.wide.split(",")] if args.wide else []
    print(f"lockbench: {corner}, ratios {ratios}, offsets {offsets}, wide {wide}", file=sys.stderr)

    locked_points = 0
    wide_points = 0
    acquire_fit = []
    acquire_seen = []
    codes = []
    powers = []
    duties = []
    for ratio in ratios:
        for target in targets:
            runs = []
            points = [(o, False) for o in offsets] + [(o, True) for o in wide if o not in offsets]
            for offset, only_wide in points:
                fin = target * (1 + offset)
                runs.append((offset, only_wide, fin, work / f"n{ratio}_t{target / 1e9:.2f}_{offset:+.4f}.txt"))
            codes.append(run_target(work, target, ratio, runs))
            for offset, only_wide, fin, wave in runs:
                result, extra = judge(wave, fin, ratio)
                if result is None:
                    continue
                worst = extra["worst"]
                state = "locked" if result.locked else "not locked"
                print(f"lockbench: {fin / 1e9:.4f} GHz ({offset * 100:+.1f}%): {state}"
                      + (f", acquired in {result.acquire_ns:.1f} ns, worst of 360 phases {worst:.1f} ns"
                         if result.locked and worst is not None else ""), file=sys.stderr, flush=True)
                if not result.locked:
                    continue
                if not only_wide:
                    locked_points += 1
                if offset in wide:
                    wide_points += 1
                acquire_seen.append(result.acquire_ns)
                if worst is not None:
                    acquire_fit.append(worst)
                if offset == 0:
                    powers.append(extra["power_mw"])
                    duties += extra["duty"]

    print(f"points_locked = {locked_points}")
    if wide:
        print(f"wide_points_locked = {wide_points}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    # The worst acquisition takes the Adler worst case over 360 starting phases
    # where the fit holds, and the measured time where a hand-over transient
    # makes the trace no Adler trajectory.
    if acquire_seen:
        print(f"acquire_ns = {max(acquire_fit + acquire_seen):.2f}")
        print(f"acquire_seen_ns = {max(acquire_seen):.2f}")
        print(f"adler_fits = {len(acquire_fit)}")
        print(f"adler_failed = {len(acquire_seen) - len(acquire_fit)}")
    if args.power:
        if len(powers) != len(ratios) * len(targets):
            raise RuntimeError("power needs every target locked at its centre")
        print(f"power_mw = {max(powers):.4f}")
    if args.duty:
        if len(duties) != 2 * len(ratios) * len(targets):
            raise RuntimeError("duty needs every target locked at its centre")
        print(f"duty_pct = {max(duties, key=lambda d: abs(d - 50)):.3f}")


if __name__ == "__main__":
    main()
