#!/usr/bin/env python3
"""ILFD23 corners and crossings of the extracted core

For the four corners and the four crossings, in both ratios, prints:
  - both bands' ends, code 0 and code 63, free-running with the LO present
    and injection off, and the margins against 1.70 and 1.90 GHz; every
    frequency is the tank's own (rising zero crossings of outp - outn);
  - in divide-by-2, band 0, the highest tank frequency up to which out_p and
    clk_half follow the tank at every code swept from code 0 (codes 0 to 63
    in steps of 8, then bisection to one code), against the 10% above the
    larger of the band-0 floor and 1.05 times the 950 MHz top target that the
    search asks for;
  - at band 0, code 32: the tank swing (peak differential), the 2f swing at
    cs (amplitude of its component at twice the output frequency) and R_TAR
    (1/gds of the TAR at its operating point, in divide-by-3 where it is
    biased from v_tar; divide-by-2 holds its gate at vdd);
  - with --lock, the locked band at 1.80 GHz after the search (lockrange.py):
    the hand-over shift and the half-width.

Usage: corners.py JOBS [--lock]. Needs build/extracted/ilfd_core.spice.
"""
import math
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
from ilfd import macro  # noqa: E402
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE = ROOT / "build" / "extracted" / "ilfd_core.spice"

# Follow sweep: settle, count window, tolerance, and the search's highest visit
SETTLE = 40e-9
FOLLOW_TOLERANCE = 0.01
FOLLOW_CODES = list(range(0, 64, 8)) + [63]
TOP_TARGET = 950e6
FOLLOW_MARGIN = 1.10

# The macro with the LO present and injection off, control pins through kit buffers
TOP = """.param code={code} band={band} fin={target} tinj=1 alo=0.3 lophase=0
{code_bits}

vdd vdd 0 {{vdd}}

{lo}

* control pins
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
{kit_buffers}

xdut inj_p inj_n out_p out_n clk_out clk_half osc_en inj_en div3_q band
+ code0 code1 code2 code3 code4 code5 vdd 0 ilfd_analog

{loads}
"""

# name, process, vdd, temperature, resistor and capacitor corner
CORNERS = [
    ("tt", "tt", 1.80, 27, "nom"),
    ("ss_cold", "ss", 1.71, -40, "high"),
    ("ss_hot", "ss", 1.71, 105, "high"),
    ("ff_cold", "ff", 1.89, -40, "low"),
    ("ss_lowpass_hot", "ss", 1.71, 105, "low"),
    ("ss_lowpass_cold", "ss", 1.71, -40, "low"),
    ("ff_highpass_cold", "ff", 1.89, -40, "high"),
    ("ff_lowpass_hot", "ff", 1.71, 105, "low"),
]

# ngspice start-up as signoff gives it for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def header(process, vdd, temp, passive):
    rescap = "res_typical__cap_typical" if passive == "nom" else f"res_{passive}__cap_{passive}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passive}.spice",
             f"continuous/parameters_cap_{passive}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / f}" for f in files]
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist():
    return "\n".join([f".include {CORE}", f".include {CELLS}"] +
                     [f".include {ROOT / 'ip' / f}.spice" for f in ("ilfd_bias", "ilfd_buf")]) + "\n"


def tar_device():
    """The extracted TAR: the device whose gate is the TAR gate net."""
    for line in CORE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5 and fields[2] == "xnegm_gtar" \
                and fields[5] == "sky130_fd_pr__nfet_01v8" and fields[1] == "cs":
            return fields[0].lower()
    raise SystemExit("corners: no TAR (drain cs, gate xnegm_gtar) in the extracted core")


DECK = """ILFD23 corner run
.include {header}
.include {netlist}
.include {root}/ip/ilfd_analog.spice
{top}
.control
save out_p clk_half xdut.outp xdut.outn xdut.xcore.cs {gds}
tran 20p {stop}
wrdata {wave} out_p clk_half xdut.outp xdut.outn xdut.xcore.cs {gds}
.endc
.end
"""


def late_frequency(time, wave, threshold):
    """Mean frequency of the rising edges after SETTLE, or 0 when fewer than three."""
    edges = rising_edges(time, wave, threshold, min_edges=0)
    late = edges[edges > SETTLE]
    if len(late) < 3:
        return 0.0, late
    return (len(late) - 1) / (late[-1] - late[0]), late


def run(job):
    work, name, vdd, ratio, band, code, detail = job
    tag = f"{name}_{ratio}_{band}_{code}"
    wave = work / f"{tag}.txt"
    gds = f"@m.xdut.xcore.{tar_device()}.msky130_fd_pr__nfet_01v8[gds]"
    top = TOP.format(code=code, band=band, target="1.8e9", div3_level="{vdd}" if ratio == 3 else "0",
                     code_bits=macro.CODE_BITS, lo=macro.LO, kit_buffers=macro.KIT_BUFFERS, loads=macro.LOADS)
    deck = DECK.format(header=work / f"{name}.header.spice", netlist=work / "netlist.spice", root=ROOT, top=top,
                       wave=wave, gds=gds, stop="90n" if detail else "70n")
    path = work / f"{tag}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    if done.returncode != 0 or not wave.exists():
        raise RuntimeError(f"ngspice failed on {path}")
    time, waves = load_wrdata(wave, ["out_p", "clk_half", "outp", "outn", "cs", "gds"])

    # the tank's own frequency, then the chain's against it
    frequency, late = late_frequency(time, waves["outp"] - waves["outn"], 0.0)
    if len(late) < 10:
        print(f"corners: {tag}: the tank does not oscillate", flush=True)
        return (name, ratio, band, code), {"f": float("nan"), "out_ok": False, "half_ok": False}
    f_out, _ = late_frequency(time, waves["out_p"], vdd / 2)
    f_half, _ = late_frequency(time, waves["clk_half"], vdd / 2)
    result = {"f": frequency, "f_out": f_out, "f_half": f_half,
              "out_ok": abs(f_out / frequency - 1) <= FOLLOW_TOLERANCE,
              "half_ok": abs(2 * f_half / frequency - 1) <= FOLLOW_TOLERANCE}
    if detail:
        # whole cycles at the end of the record
        start, end = late[0], late[-1]
        keep = (time >= start) & (time <= end)
        t = time[keep]
        diff = waves["outp"][keep] - waves["outn"][keep]
        result["swing_mv"] = 500 * (diff.max() - diff.min())
        cs = waves["cs"][keep]
        phase = 2 * math.pi * 2 * frequency * t
        weights = np.gradient(t)
        span = weights.sum()
        a = 2 * np.sum(cs * np.cos(phase) * weights) / span
        b = 2 * np.sum(cs * np.sin(phase) * weights) / span
        result["cs2f_mv"] = 1000 * math.hypot(a, b)
        result["r_tar"] = 1.0 / np.mean(waves["gds"][keep])
    print(f"corners: {tag}: tank {frequency / 1e6:.1f} MHz, out_p {f_out / 1e6:.1f} MHz, "
          f"2 x clk_half {2 * f_half / 1e6:.1f} MHz", flush=True)
    return (name, ratio, band, code), result


def follow_limits(results, name, work, vdd):
    """Highest band-0, divide-by-2 tank frequency that out_p and clk_half follow from code 0 up.

    Returns (name, {signal: (code, frequency, top)}), where top is True when the chain follows
    up to code 63. Between the last code that follows and the first that does not,
    codes are bisected until they are neighbours.
    """
    limits = {}
    for signal in ("out_ok", "half_ok"):
        def state(code):
            return results[(name, 2, 0, code)][signal]
        swept = sorted(code for key_name, ratio, band, code in results if (key_name, ratio, band) == (name, 2, 0))
        good, bad = None, None
        for code in swept:
            if state(code):
                good = code
            else:
                bad = code
                break
        while good is not None and bad is not None and bad - good > 1:
            middle = (good + bad) // 2
            if (name, 2, 0, middle) not in results:
                key, value = run((work, name, vdd, 2, 0, middle, False))
                results[key] = value
            if state(middle):
                good = middle
            else:
                bad = middle
        if good is None:
            limits[signal] = (None, 0.0, False)
        else:
            limits[signal] = (good, results[(name, 2, 0, good)]["f"], bad is None)
    return name, limits


def lock_range(job):
    work, name, vdd, temp, process, ratio = job
    folder = work / f"lock_{name}_{ratio}"
    folder.mkdir()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work), SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(work / f"{name}.header.spice"), SIGNOFF_NETLIST=str(work / "netlist.spice"),
               SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=name, SIGNOFF_TEMP=str(temp), SIGNOFF_PROCESS=process)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lockrange.py"), "--ratios", str(ratio)],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    (folder / "lockrange.log").write_text(done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"lockrange failed at {name}, divide-by-{ratio}; see {folder / 'lockrange.log'}")
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition("=")
        figures[re.sub(r"_n\d_1p80$", "", key.strip())] = float(value)
    print(f"corners: {name}, divide-by-{ratio}: lock range {figures}", flush=True)
    return (name, ratio), figures


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    with_lock = "--lock" in sys.argv[2:]
    if not CORE.is_file():
        raise SystemExit(f"corners: no extracted core at {CORE}; run make layout and signoff extract first")
    work = Path(tempfile.mkdtemp(prefix="corners_"))
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (work / "netlist.spice").write_text(netlist())
    for name, process, vdd, temp, passive in CORNERS:
        (work / f"{name}.header.spice").write_text(header(process, vdd, temp, passive))
    print(f"corners: extracted core, LO present, injection off, work in {work}", flush=True)
    todo = [(work, name, vdd, ratio, band, code, False) for name, _, vdd, _, _ in CORNERS for ratio in (2, 3)
            for band, code in ((0, 63), (0, 0), (1, 63), (1, 0))]
    todo += [(work, name, vdd, ratio, 0, 32, True) for name, _, vdd, _, _ in CORNERS for ratio in (2, 3)]
    todo += [(work, name, vdd, 2, 0, code, False) for name, _, vdd, _, _ in CORNERS for code in FOLLOW_CODES
             if code not in (0, 32, 63)]
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(run, todo))
        follow = dict(pool.map(lambda corner: follow_limits(results, corner[0], work, corner[2]), CORNERS))
        ranges = {}
        if with_lock:
            lock_jobs = [(work, name, vdd, temp, process, ratio) for name, process, vdd, temp, _ in CORNERS
                         for ratio in (2, 3)]
            ranges = dict(pool.map(lock_range, lock_jobs))

    # band ends against the targets with 3% margin, and the core's state at mid code
    print("| corner | ratio | band 0, code 0 to 63, MHz | band 1, code 0 to 63, MHz | top margin | bottom margin "
          "| swing, mV | 2f at cs, mV | R_TAR, ohm | shift at 1.80 GHz | half-width |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, *_ in CORNERS:
        for ratio in (2, 3):
            f = {key[2:]: value["f"] / 1e6 for key, value in results.items() if key[:2] == (name, ratio)}
            mid = results[(name, ratio, 0, 32)]
            top = f[(0, 63)] / (1900 / ratio) - 1
            bottom = 1 - f[(1, 0)] / (1700 / ratio)
            lock = ranges.get((name, ratio), {})
            bound = lock.get("lo_beyond") or lock.get("hi_beyond")
            if "shift_pct" in lock:
                edges = (f"{'<' if lock.get('lo_beyond') else ''}{lock['lo_pct']:+.1f}% to "
                         f"{'>' if lock.get('hi_beyond') else ''}{lock['hi_pct']:+.1f}%")
                shift = f"{lock['shift_pct']:+.2f}%{' (bound)' if bound else ''}, locked {edges}"
            else:
                shift = "no lock" if lock else "not run"
            half = (f"{'>' if bound else ''}{lock['half_pct']:.2f}%") if "half_pct" in lock else "-"
            detail = (f"{mid['swing_mv']:.0f} | {mid['cs2f_mv']:.1f} | "
                      + (f"{mid['r_tar']:.0f}" if ratio == 3 else "gate at vdd")) if "swing_mv" in mid else "- | - | -"
            print(f"| {name} | {ratio} | {f[(0, 0)]:.1f} to {f[(0, 63)]:.1f} | {f[(1, 0)]:.1f} to {f[(1, 63)]:.1f} "
                  f"| {100 * top:+.1f}% | {100 * bottom:+.1f}% | {detail} | {shift} | {half} |")


    # where the chain stops following the tank, against what the search visits
    # A chain that follows to code 63 follows every frequency the search can
    # visit in band 0, so its margin is left to the buf and tff benches.
    print()
    print("| corner | band-0 floor, MHz | needed, MHz | out_p follows to | clk_half follows to | margin |")
    print("|---|---|---|---|---|---|")
    for name, *_ in CORNERS:
        floor = results[(name, 2, 0, 0)]["f"]
        needed = FOLLOW_MARGIN * max(floor, 1.05 * TOP_TARGET)
        cells = []
        for signal in ("out_ok", "half_ok"):
            code, frequency, top = follow[name][signal]
            if code is None:
                cells.append("not at code 0")
            else:
                cells.append(f"{frequency / 1e6:.1f} MHz (code {code}{', band top' if top else ''})")
        if all(follow[name][signal][2] for signal in ("out_ok", "half_ok")):
            margin = "whole band"
        else:
            reach = min(follow[name][signal][1] for signal in ("out_ok", "half_ok"))
            margin = f"{100 * (reach / needed - 1):+.1f}%"
        print(f"| {name} | {floor / 1e6:.1f} | {needed / 1e6:.1f} | {cells[0]} | {cells[1]} | {margin} |")

if __name__ == "__main__":
    main()
