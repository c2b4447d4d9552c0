"""ILFD23 synthesis test of the search logic."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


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
