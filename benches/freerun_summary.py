#!/usr/bin/env python3
"""ILFD23 free-running frequency of the core's schematic against its extraction

Reads the two runs of the freerun bench (benches/freerun.toml) that make
freerun leaves in RUN/schematic and RUN/extracted, and prints each ratio's
free-running frequency at band 0, code 32, tt, with the LO at 0 V and
injection off, on both netlists, and their ratio.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfd.figures import read_figures  # noqa: E402

BENCH = "freerun"
CORNER = "tt"
RATIOS = (2, 3)

# Each run and the netlist of ilfd_core that signoff must have simulated in it
NETLISTS = {"schematic": "ilfd_core.schematic.spice", "extracted": "ilfd_core.spice"}


def read_run(run, netlist):
    """Figures of one run, after checking which ilfd_core netlist it simulated."""
    folder = Path(run, netlist)
    used = {path.name for path in Path(folder, "netlists").glob("ilfd_core*.spice")}
    if used != {NETLISTS[netlist]}:
        raise SystemExit(f"freerun_summary: {folder} simulated {sorted(used) or 'no ilfd_core'}, "
                         f"not {NETLISTS[netlist]}")
    log = folder / "spec" / BENCH / CORNER / "command.log"
    if not log.exists():
        raise SystemExit(f"freerun_summary: {log} is missing")
    figures = read_figures(log, "freerun_summary")
    missing = [f"f_free{ratio}_mhz" for ratio in RATIOS if f"f_free{ratio}_mhz" not in figures]
    if missing or "cpu_s" not in figures:
        raise SystemExit(f"freerun_summary: {log} has no {', '.join(missing or ['cpu_s'])}: the run did not finish")
    return figures


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: freerun_summary.py RUN")
    run = sys.argv[1]
    runs = {netlist: read_run(run, netlist) for netlist in NETLISTS}
    print("freerun: ilfd_core free-running, band 0, code 32, tt, LO 0 V, injection off")
    for ratio in RATIOS:
        key = f"f_free{ratio}_mhz"
        schematic, extracted = runs["schematic"][key], runs["extracted"][key]
        print(f"freerun{ratio} schematic = {schematic:.1f} MHz")
        print(f"freerun{ratio} extracted = {extracted:.1f} MHz")
        # (f_schematic / f_extracted)^2 is how much the wiring multiplies the tank's LC product
        print(f"freerun{ratio} extracted/schematic = {extracted / schematic:.4f} "
              f"(LC product x{(schematic / extracted) ** 2:.3f})")
    cpu = {netlist: figures["cpu_s"] for netlist, figures in runs.items()}
    print(f"freerun: ngspice {cpu['schematic']:.1f} CPU-s on the schematic, {cpu['extracted']:.1f} on the extraction")


if __name__ == "__main__":
    main()
