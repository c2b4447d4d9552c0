"""ILFD23 logic bench tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic.py"
PLANTED = ROOT / "tests" / "faults" / "trim_no_fast_check.patch"


def run_logic(*arguments):
    result = subprocess.run([sys.executable, str(LOGIC), *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=1800)
    print(result.stdout)
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0, f"logic bench exited with {result.returncode}"
    figures = {}
    for name in ("failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        assert len(found) == 1, f"expected one '{name} = N' line"
        figures[name] = int(found[0])
    return figures


def test_logic_bench_passes(tmp_path):
    figures = run_logic("--build", str(tmp_path / "build"))
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0


def test_planted_bug_fails(tmp_path):
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch not found on PATH")

    # Break the copy, never rtl/ itself
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    applied = subprocess.run([patch, f"--directory={tmp_path}", "-p1", "--forward", "--batch",
                              "-i", str(PLANTED)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "ilfd_trim.sv").read_text() != (ROOT / "rtl" / "ilfd_trim.sv").read_text()

    figures = run_logic("--rtl", str(copy), "--build", str(tmp_path / "build"))
    assert figures["failures"] > 0


def test_synthesis_keeps_only_the_clock_gate_latch(tmp_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys not found on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    liberty = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert liberty.is_file(), f"missing {liberty}"

    # Map generically and count what is left
    script = tmp_path / "synth.ys"
    script.write_text(
        f"read_liberty -lib {liberty}\n"
        f"read_slang -D SYNTHESIS {ROOT / 'rtl' / 'ilfd_trim.sv'} --top ilfd_trim\n"
        "synth -top ilfd_trim -flatten\n"
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR_*\n"
        "select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1\n"
        "check -assert\n"
        "stat\n")
    result = subprocess.run([yosys, "-q", "-s", str(script), "-l", str(tmp_path / "synth.log")],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0, "yosys failed, found a latch other than the clock gate, or found a loop"
