"""Pair wiring report tests."""

import subprocess
import sys

from tests.conftest import ROOT

SCRIPT = ROOT / "benches" / "pairs.py"
CASE = ROOT / "tests" / "cases" / "pairs_core.spice"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def figures(text):
    return {key.strip(): float(value) for key, value in (line.split("=") for line in text.splitlines())}


def test_each_pair_and_the_worst():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert abs(values["wire_outp_ff"] - 10.0) < 1e-6
    assert abs(values["apart_out_pct"] - 0.4988) < 1e-3
    assert abs(values["apart_x_pct"] - 4.878) < 1e-3
    assert abs(values["apart_g_pct"]) < 1e-9
    assert values["worst_pct"] == values["apart_x_pct"]


def test_capacitors_outside_the_core_are_not_counted():
    values = figures(run(CASE).stdout)
    assert values["wire_outp_ff"] < 11


def test_a_missing_net_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CASE.read_text().replace("Cw0 outp vss 10e-15\n", ""))
    done = run(path)
    assert done.returncode != 0
    assert "no capacitance on outp" in done.stderr


def test_a_netlist_without_capacitance_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("C")))
    done = run(path)
    assert done.returncode != 0
