"""Python trim search against ilfd_trim in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ilfd.count_tables import WINDOW_SETTINGS, missed_edge_dip, smooth, ss_cold_chain, write_table
from ilfd.search import search

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "ilfd_trim.sv", ROOT / "benches" / "logic" / "ilfd_osc_model.sv",
           ROOT / "benches" / "logic" / "tb_ilfd_trim.sv"]
WINDOW = 256
F_REF = 32e6
LOCK_WIDTH = 0.045
RESULT = re.compile(r"^TABLE target=(\d+) window=(\d+) lock=(\d+) finished=([01]) band=([01]) "
                    r"code=(\d+) ready=([01]) error=([01]) windows=(.*)$")

TABLES = {
    # f as i_dac to the 0.83, 700 MHz at code 0; two targets out of range
    "smooth": (lambda: smooth(700e6, 0.83, 1.38, WINDOW, F_REF),
               [850e6, 900e6, 950e6, 1000e6, 1100e6, 600e6, 520e6, 1300e6, 400e6]),
    # the chain of the failing case at ss_cold
    "ss_cold": (lambda: ss_cold_chain(WINDOW, F_REF),
                [880e6, 900e6, 950e6, 1000e6, 1040e6, 1060e6, 1100e6, 750e6, 640e6]),
    # a flip-flop that divides by 4 above 1 GHz, around and beyond that limit
    "dip": (lambda: missed_edge_dip(640e6, 0.9, 1.36, 1000e6, WINDOW, F_REF),
            [900e6, 960e6, 985e6, 995e6, 1005e6, 1030e6, 600e6]),
}


def target_of(f_out):
    return round(f_out / 2 * WINDOW / F_REF)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")
    image = tmp_path_factory.mktemp("icarus") / "tb_ilfd_trim.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-Wno-timescale", "-o", str(image),
                               *map(str, SOURCES)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return vvp, image


def python_result(read, true, target, lock):
    """Band, code, ready, error and windows of the Python rule on the same counts."""
    trim = search(lambda band, code: read[band, code], target)

    # The table oscillator locks where the true count lies within lock of the target
    def verify_count(code):
        return target if abs(true[trim.band, code] - target) <= lock else read[trim.band, code]

    ready, error = trim.verify(*map(verify_count, trim.verify_codes()))
    windows = [(band, code, count) for band, code, count, _ in trim.trials]
    return trim.band, trim.code, ready, error, windows


@pytest.mark.parametrize("name", sorted(TABLES))
def test_python_and_rtl_agree(name, testbench, tmp_path):
    vvp, image = testbench
    build, outputs = TABLES[name]
    read, true = build()
    cases = [(target_of(f_out), WINDOW_SETTINGS[WINDOW], round(LOCK_WIDTH * target_of(f_out)))
             for f_out in outputs]
    path = tmp_path / f"{name}.txt"
    write_table(path, cases, read, true)

    # Run every case of the table in one simulation
    print(f"{name}: {len(cases)} targets in {path}")
    run = subprocess.run([vvp, "-n", str(image), f"+table={path}", "+table_only"],
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    found = [RESULT.match(line.strip()) for line in run.stdout.splitlines()]
    found = [match for match in found if match]
    assert len(found) == len(cases), run.stdout

    for (target, _, lock), match in zip(cases, found):
        assert int(match.group(1)) == target and match.group(4) == "1", match.group(0)
        windows = [tuple(map(int, entry.split(":"))) for entry in match.group(9).split()]
        rtl = (int(match.group(5)), int(match.group(6)), match.group(7) == "1",
               match.group(8) == "1", windows)
        python = python_result(read, true, target, lock)
        print(f"{name} target {target}: band {rtl[0]} code {rtl[1]} ready {int(rtl[2])} "
              f"error {int(rtl[3])} after {len(windows)} windows")
        assert rtl == python, f"target {target}: Icarus {rtl}, Python {python}"
