"""Summary of the free-running frequency on the core's schematic and extraction, on written logs."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "freerun_summary.py"
NETLISTS = {"schematic": "ilfd_core.schematic.spice", "extracted": "ilfd_core.spice"}


def write_run(run, netlist, f2, f3, core=None, end=True):
    folder = run / netlist
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / (core or NETLISTS[netlist])).write_text("* ilfd_core\n")
    lines = ["ends: tt, 1.8 V, seed , cases ['free2', 'free3']", f"f_free2_mhz = {f2:.4f}", f"f_free3_mhz = {f3:.4f}"]
    if end:
        lines.append("cpu_s = 12.0")
    log = folder / "spec" / "freerun" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(lines) + "\n")


def summarise(run):
    done = subprocess.run([sys.executable, str(SCRIPT), str(run)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_both_netlists_and_ratio(tmp_path):
    write_run(tmp_path, "schematic", 1500.0, 900.0)
    write_run(tmp_path, "extracted", 1000.0, 600.0)
    status, out = summarise(tmp_path)
    print(out)
    assert status == 0
    assert "freerun2 schematic = 1500.0 MHz" in out
    assert "freerun2 extracted = 1000.0 MHz" in out
    assert "freerun2 extracted/schematic = 0.6667 (LC product x2.250)" in out
    assert "freerun3 extracted/schematic = 0.6667" in out
    assert "12.0 CPU-s on the schematic, 12.0 on the extraction" in out


def test_wrong_netlist_fails(tmp_path):
    write_run(tmp_path, "schematic", 1500.0, 900.0, core="ilfd_core.spice")
    write_run(tmp_path, "extracted", 1000.0, 600.0)
    status, out = summarise(tmp_path)
    assert status != 0
    assert "not ilfd_core.schematic.spice" in out


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path, "schematic", 1500.0, 900.0)
    write_run(tmp_path, "extracted", 1000.0, 600.0, end=False)
    status, out = summarise(tmp_path)
    assert status != 0
    assert "did not finish" in out
