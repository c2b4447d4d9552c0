"""Summary of the outer lock points over mismatch seeds, on written logs."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "lock_mismatch_summary.py"

POINTS = {"outer2": ("n2_1p90", "n2_t1p90", ("m2p0", "p0p0", "p2p0")),
          "outer3": ("n3_1p80", "n3_t1p80", ("m0p8", "p0p0", "p0p8"))}


def write_log(run, bench, seed, code=15, lost=(), edges=True, end=True):
    target, tag, points = POINTS[bench]
    lines = ["lockbench: tt, ratios [2]"]
    lines += [f"lock_{tag}_{point} = {int(point not in lost)}" for point in points]
    if edges:
        lines += [f"edge_{tag}_{point}_locked_pct = 1.2500\nedge_{tag}_{point}_lost_pct = 1.3125"
                  for point in lost if point != "p0p0"]
    lines += [f"points_locked = {len(points) - len(lost)}", f"code_{target} = {code}", f"band_{target} = 0"]
    if end:
        lines.append("cpu_s = 120.0")
    folder = run / "spec" / bench / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def summarise(run, seeds):
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), str(seeds)], capture_output=True, text=True)
    return done.returncode, done.stdout


def test_clean_run(tmp_path):
    for seed in (1, 2, 3):
        write_log(tmp_path, "outer2", seed, code=10 + seed)
        write_log(tmp_path, "outer3", seed, code=20 - seed)
    status, out = summarise(tmp_path, 3)
    print(out)
    assert status == 0
    assert "divide-by-2 at 1.90 GHz: codes 11 to 13 over 3 seeds" in out
    assert "divide-by-3 at 1.80 GHz: codes 17 to 19 over 3 seeds" in out
    assert "seeds that lost a point: 0 (3 of 3" in out
    assert "720 CPU-s in all" in out


def test_lost_point_prints_its_edge(tmp_path):
    write_log(tmp_path, "outer2", 1, lost=("p2p0",))
    write_log(tmp_path, "outer3", 1, lost=("p0p0", "m0p8"))
    status, out = summarise(tmp_path, 1)
    print(out)
    assert status == 0
    assert "seed  1: divide-by-2 at 1.90 GHz band 0 code 15, 2 of 3 locked" in out
    assert "+2.0% (code 15): lock edge between +1.250% (locked) and +1.312% (lost)" in out
    assert "-0.8% (code 15): lost with the centre" in out
    assert "centre (code 15): the centre is lost" in out
    assert "seeds that lost a point: 1" in out


def test_failures_are_printed(tmp_path):
    write_log(tmp_path, "outer2", 1, end=False)
    write_log(tmp_path, "outer3", 1, lost=("p0p8",), edges=False)
    write_log(tmp_path, "outer2", 2)
    crashed = tmp_path / "spec" / "outer3" / "tt_sample_2"
    crashed.mkdir(parents=True)
    (crashed / "command.log").write_text("Traceback (most recent call last):\nSimulationError: ngspice ended\n")
    status, out = summarise(tmp_path, 3)
    print(out)
    assert status == 1
    assert "FAILED: 5 of 6 runs" in out
    assert "seed 1, divide-by-2 at 1.90 GHz: no cpu_s" in out
    assert "seed 1, divide-by-3 at 1.80 GHz: the +0.8% point is lost but its edge was not bisected" in out
    assert "seed 2, divide-by-3 at 1.80 GHz: the bench crashed (SimulationError: ngspice ended)" in out
    assert "seed 3, divide-by-2 at 1.90 GHz:" in out and "did not run" in out
    assert "seeds that lost a point: 0 (0 of 3" in out


def test_unreadable_figure_fails(tmp_path):
    write_log(tmp_path, "outer2", 1)
    write_log(tmp_path, "outer3", 1)
    log = tmp_path / "spec" / "outer2" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("code_n2_1p90 = 15", "code_n2_1p90 = nan?"))
    status, out = summarise(tmp_path, 1)
    assert status == 1
    assert "unreadable figure 'code_n2_1p90 = nan?'" in out
