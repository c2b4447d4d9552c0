"""Acquisition figure of the lock bench, on stand-in runs."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lockbench  # noqa: E402

RECORD_NS = 118.4


class StandIn:
    """Answers acquisition runs from a law of the LO phase, and keeps the phases it was asked for."""

    def __init__(self, law, tag="n2_t1p80"):
        self.law = law
        self.tag = tag
        self.phases = []
        self.session = SimpleNamespace(cpu_now=lambda: 0.0)

    def acquisition_run(self, fin, phase=0.0):
        self.phases.append(phase)
        return phase

    def acquisition(self, phase, fin):
        return self.law(phase), RECORD_NS


def outer(bench, fin, acquire_ns, offset=0.02):
    return {"bench": bench, "fin": fin, "offset": offset, "only_wide": False, "outer": True,
            "acquire_ns": acquire_ns, "record_ns": RECORD_NS}


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = (part.strip() for part in line.split("="))
        printed[name] = float(value)
    return printed


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_outer_point_is_sampled(capsys, order):
    slow = StandIn(lambda phase: 4.0 + phase / 45.0)
    fast = StandIn(lambda phase: 1.0)
    points = [outer(fast, 1.764e9, 3.0, -0.02), outer(slow, 1.938e9, 9.0)][::order]
    centre = {"bench": fast, "fin": 1.8e9, "offset": 0.0, "only_wide": False, "outer": False}
    lockbench.acquire_figure(points + [centre])
    printed = figures(capsys)
    print(printed)
    assert fast.phases == []
    assert slow.phases == [45.0 * index for index in range(1, 8)]
    assert printed["acquire_fin_ghz"] == 1.938
    assert printed["acquire_offset_pct"] == 2.0
    assert printed["phase_000p000_ns"] == 9.0
    assert printed["phase_315p000_ns"] == 11.0
    assert printed["acquire_worst_phase_deg"] == 315.0
    assert printed["acquire_runs"] == 8
    assert printed["acquire_bisected"] == 0
    assert printed["acquire_ns"] == 11.0


def test_own_run_is_phase_zero(capsys):
    bench = StandIn(lambda phase: 3.0)
    lockbench.acquire_figure([outer(bench, 1.938e9, 12.0)])
    printed = figures(capsys)
    assert 0.0 not in bench.phases
    assert printed["acquire_ns"] == 12.0
    assert printed["acquire_worst_phase_deg"] == 0.0


def test_slow_phase_is_bisected(capsys):
    # A peak at 100 deg, 25 ns in its gap: over the guard, so its neighbours are halved until they agree
    def law(phase):
        return 5.0 + 20.0 * math.exp(-((phase - 100.0) / 40.0) ** 2)
    bench = StandIn(law)
    lockbench.acquire_figure([outer(bench, 1.938e9, law(0.0))])
    printed = figures(capsys)
    print(printed)
    assert printed["acquire_bisected"] == 1
    assert 8 < printed["acquire_runs"] <= lockbench.PHASE_CAP
    assert printed["acquire_ns"] == pytest.approx(25.0, abs=0.5)
    assert abs(printed["acquire_worst_phase_deg"] - 100.0) < 6.0


def test_unlocked_phase_prints_its_record(capsys):
    bench = StandIn(lambda phase: math.inf if phase == 90.0 else 6.0)
    lockbench.acquire_figure([outer(bench, 1.938e9, 6.0)])
    printed = figures(capsys)
    print(printed)
    assert bench.phases == [45.0, 90.0]
    assert printed["phases_unlocked"] == 1
    assert printed["phase_090p000_ns"] == RECORD_NS
    assert printed["acquire_ns"] == RECORD_NS


def test_unlocked_outer_point_needs_no_phase_runs(capsys):
    bench = StandIn(lambda phase: 6.0)
    lockbench.acquire_figure([outer(bench, 1.938e9, math.inf), outer(StandIn(lambda phase: 1.0), 1.7e9, 40.0)])
    printed = figures(capsys)
    assert bench.phases == []
    assert printed["acquire_ns"] == RECORD_NS


def test_run_cap_prints_no_figure(capsys):
    # A spike that grows with every halving never lets its neighbours agree
    def law(phase):
        return 20.0 + 200.0 / (1.0 + abs(phase - 101.3))
    bench = StandIn(law)
    lockbench.acquire_figure([outer(bench, 1.938e9, law(0.0))])
    printed = figures(capsys)
    print(printed)
    assert printed["acquire_runs"] == lockbench.PHASE_CAP
    assert len(bench.phases) == lockbench.PHASE_CAP - 1
    assert "acquire_ns" not in printed


def test_garbled_acquisition_fails():
    bench = StandIn(lambda phase: math.nan)
    with pytest.raises(ValueError, match="acquisition"):
        lockbench.acquire_figure([outer(bench, 1.938e9, 5.0)])


def test_no_outer_point_fails():
    centre = {"bench": StandIn(lambda phase: 1.0), "fin": 1.8e9, "offset": 0.0, "only_wide": False, "outer": False}
    with pytest.raises(RuntimeError, match="outer"):
        lockbench.acquire_figure([centre])
