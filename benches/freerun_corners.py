#!/usr/bin/env python3
"""ILFD23 band ends over corners and crossings"""
import os
import subprocess
import sys
import tempfile

import numpy as np
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
from lockbench import TOP  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# name, process, vdd, temperature, resistor and capacitor corner
CORNERS = [
    ("tt", "tt", 1.80, 27, "nom"),
    ("ss_cold", "ss", 1.71, -40, "high"),
    ("ss_hot", "ss", 1.71, 105, "high"),
    ("ff_cold", "ff", 1.89, -40, "low"),
    ("ss_passive_low", "ss", 1.71, 105, "low"),
    ("ss_passive_low_cold", "ss", 1.71, -40, "low"),
    ("ff_passive_high", "ff", 1.89, -40, "high"),
    ("ff_hot_low_supply", "ff", 1.71, 105, "low"),
]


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
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


DECK = """ILFD23 free-running band end
{header}
.include {cells}
{ip}
{top}
.control
set num_threads=1
set wr_singlescale
save out_p
tran 20p 70n
wrdata {wave} out_p
.endc
.end
"""


CORE = ROOT / "build" / "extracted" / "ilfd_core.spice"


def run(job):
    work, name, process, vdd, temp, passive, ratio, band, code = job
    ip = "\n".join([f".include {CORE}"] + [f".include {ROOT / 'ip' / f}.spice" for f in
                                           ("ilfd_bias", "ilfd_buf", "ilfd_analog")])
    tag = f"{name}_{ratio}_{band}_{code}"
    wave = work / f"{tag}.txt"
    top = TOP.format(code=code, band=band, target="1.8e9", div3_level="{vdd}" if ratio == 3 else "0")
    deck = DECK.format(header=header(process, vdd, temp, passive), cells=CELLS, ip=ip, top=top, wave=wave)
    path = work / f"{tag}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not wave.exists():
        raise RuntimeError(f"ngspice failed on {path}")
    time, waves = load_wrdata(wave, ["out_p"])
    try:
        edges = rising_edges(time, waves["out_p"], vdd / 2)
    except ValueError:
        edges = np.array([])
    late = edges[edges > 40e-9]
    if len(late) < 10:
        print(f"freerun_corners: {tag}: no output", flush=True)
        return (name, ratio, band, code), float("nan")
    frequency = (len(late) - 1) / (late[-1] - late[0])
    print(f"freerun_corners: {tag}: {frequency / 1e6:.1f} MHz", flush=True)
    return (name, ratio, band, code), frequency


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    if not CORE.is_file():
        raise SystemExit(f"freerun_corners: no extracted core at {CORE}; run make layout and signoff extract first")
    work = Path(tempfile.mkdtemp(prefix="freerun_"))
    print(f"freerun_corners: extracted core, LO present, injection off, work in {work}", flush=True)
    todo = [(work, *corner, ratio, band, code) for corner in CORNERS for ratio in (2, 3)
            for band, code in ((0, 63), (0, 0), (1, 63), (1, 0))]
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(run, todo))

    # check each ratio's band ends against its targets with 3% margin
    print("| corner | ratio | band 0, code 0 to 63, MHz | band 1, code 0 to 63, MHz | top margin | bottom margin |")
    print("|---|---|---|---|---|---|")
    for name, *_ in CORNERS:
        for ratio in (2, 3):
            f = {key[2:]: value / 1e6 for key, value in results.items() if key[:2] == (name, ratio)}
            top = f[(0, 63)] / (1900 / ratio) - 1
            bottom = 1 - f[(1, 0)] / (1700 / ratio)
            print(f"| {name} | {ratio} | {f[(0, 0)]:.1f} to {f[(0, 63)]:.1f} | {f[(1, 0)]:.1f} to {f[(1, 63)]:.1f} "
                  f"| {100 * top:+.1f}% | {100 * bottom:+.1f}% |")


if __name__ == "__main__":
    main()
