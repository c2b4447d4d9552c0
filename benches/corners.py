#!/usr/bin/env python3
"""ILFD23 corners and crossings of the extracted core

For the four corners and the four crossings, in both ratios, prints:
  - both bands' ends, code 0 and code 63, free-running with the LO present
    and injection off, and the margins against 1.70 and 1.90 GHz;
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
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
from lockbench import TOP  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE = ROOT / "build" / "extracted" / "ilfd_core.spice"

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
save out_p xdut.outp xdut.outn xdut.xcore.cs {gds}
tran 20p {stop}
wrdata {wave} out_p xdut.outp xdut.outn xdut.xcore.cs {gds}
.endc
.end
"""


def run(job):
    work, name, vdd, ratio, band, code, detail = job
    tag = f"{name}_{ratio}_{band}_{code}"
    wave = work / f"{tag}.txt"
    gds = f"@m.xdut.xcore.{tar_device()}.msky130_fd_pr__nfet_01v8[gds]"
    top = TOP.format(code=code, band=band, target="1.8e9", div3_level="{vdd}" if ratio == 3 else "0")
    deck = DECK.format(header=work / f"{name}.header.spice", netlist=work / "netlist.spice", root=ROOT, top=top,
                       wave=wave, gds=gds, stop="90n" if detail else "70n")
    path = work / f"{tag}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    if done.returncode != 0 or not wave.exists():
        raise RuntimeError(f"ngspice failed on {path}")
    time, waves = load_wrdata(wave, ["out_p", "outp", "outn", "cs", "gds"])
    try:
        edges = rising_edges(time, waves["out_p"], vdd / 2)
    except ValueError:
        edges = np.array([])
    late = edges[edges > 40e-9]
    if len(late) < 10:
        print(f"corners: {tag}: no output", flush=True)
        return (name, ratio, band, code), {"f": float("nan")}
    frequency = (len(late) - 1) / (late[-1] - late[0])
    result = {"f": frequency}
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
    print(f"corners: {tag}: {frequency / 1e6:.1f} MHz", flush=True)
    return (name, ratio, band, code), result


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
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(run, todo))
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


if __name__ == "__main__":
    main()
