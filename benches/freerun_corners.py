#!/usr/bin/env python3
"""ILFD23 free-running frequency at code 32 over corners and crossings"""
import os
import subprocess
import sys
import tempfile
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


DECK = """ILFD23 free-running at code 32
{header}
.include {cells}
{ip}
{top}
.control
set num_threads=1
set wr_singlescale
save out_p
tran 20p 120n
wrdata {wave} out_p
.endc
.end
"""


def run(job):
    work, name, process, vdd, temp, passive, ratio = job
    ip = "\n".join(f".include {ROOT / 'ip' / f}.spice" for f in
                   ("ilfd_inj", "ilfd_gyrator", "ilfd_negm", "ilfd_bias", "ilfd_buf", "ilfd_core", "ilfd_analog"))
    wave = work / f"{name}_{ratio}.txt"
    top = TOP.format(code=32, band=0, target="1.8e9", div3_level="{vdd}" if ratio == 3 else "0")
    deck = DECK.format(header=header(process, vdd, temp, passive), cells=CELLS, ip=ip, top=top, wave=wave)
    path = work / f"{name}_{ratio}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not wave.exists():
        raise RuntimeError(f"ngspice failed on {path}")
    time, waves = load_wrdata(wave, ["out_p"])
    try:
        edges = rising_edges(time, waves["out_p"], vdd / 2)
    except ValueError:
        print(f"freerun_corners: {name}, divide-by-{ratio}: no output", flush=True)
        return name, ratio, float("nan")
    late = edges[edges > 60e-9]
    if len(late) < 10:
        print(f"freerun_corners: {name}, divide-by-{ratio}: output stops", flush=True)
        return name, ratio, float("nan")
    print(f"freerun_corners: {name}, divide-by-{ratio}: {(len(late) - 1) / (late[-1] - late[0]) / 1e6:.1f} MHz",
          flush=True)
    return name, ratio, (len(late) - 1) / (late[-1] - late[0])


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    work = Path(tempfile.mkdtemp(prefix="freerun_"))
    print(f"freerun_corners: code 32, LO present, injection off, work in {work}", flush=True)
    todo = [(work, *corner, ratio) for corner in CORNERS for ratio in (2, 3)]
    with ThreadPoolExecutor(jobs) as pool:
        results = {(name, ratio): f for name, ratio, f in pool.map(run, todo)}
    print("| corner | divide-by-2, MHz | ratio to tt | divide-by-3, MHz | ratio to tt |")
    print("|---|---|---|---|---|")
    for name, *_ in CORNERS:
        f2, f3 = results[(name, 2)], results[(name, 3)]
        t2, t3 = results[("tt", 2)], results[("tt", 3)]
        print(f"| {name} | {f2 / 1e6:.1f} | {f2 / t2:.3f} | {f3 / 1e6:.1f} | {f3 / t3:.3f} |")


if __name__ == "__main__":
    main()
