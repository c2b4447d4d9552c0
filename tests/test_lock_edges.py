"""Lost lock points of the lock bench and their edges, on stand-in runs."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lockbench  # noqa: E402


class StandIn:
    """Answers lock runs from a lock band given as offsets from the target."""

    def __init__(self, low, high, target=1.9e9, tag="n2_t1.90"):
        self.low, self.high = low, high
        self.target = target
        self.tag = tag
        self.offsets = []

    def lock_run(self, fin):
        self.offsets.append(fin / self.target - 1)
        return fin

    def judge(self, fin, _):
        offset = fin / self.target - 1
        inside = self.low <= offset <= self.high
        return SimpleNamespace(locked=inside, acquire_ns=5.0), None, None, None

    def lock_window(self, fin):
        return 40e-9


def outcome(bench, offset, locked):
    return {"bench": bench, "fin": bench.target * (1 + offset), "offset": offset, "only_wide": False,
            "outer": False, "locked": locked}


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    return figures


def test_point_names():
    bench = StandIn(-0.05, 0.05)
    assert lockbench.point_name(outcome(bench, -0.02, True)) == "n2_t1p90_m2p0"
    assert lockbench.point_name(outcome(bench, 0.0, True)) == "n2_t1p90_p0p0"
    assert lockbench.point_name(outcome(StandIn(0, 0, 1.8e9, "n3_t1.80"), 0.008, True)) == "n3_t1p80_p0p8"


@pytest.mark.parametrize("lost, edge", [(0.02, 0.0137), (-0.008, -0.0031)])
def test_bisection_brackets_the_edge(lost, edge):
    tried = []

    def locked_at(offset):
        tried.append(offset)
        return abs(offset) < abs(edge)
    inside, outside = lockbench.bisect_edge(locked_at, lost, 5)
    assert len(tried) == 5
    assert abs(inside) < abs(edge) < abs(outside)
    assert abs(outside - inside) == pytest.approx(abs(lost) / 32)


def test_lost_outer_point_is_bisected_at_its_bench(capsys):
    bench = StandIn(-0.05, 0.011)
    other = StandIn(-0.05, 0.05, 1.8e9, "n3_t1.80")
    points = [outcome(bench, offset, offset <= 0) for offset in (-0.02, 0.0, 0.02)]
    points += [outcome(other, offset, True) for offset in (-0.008, 0.0, 0.008)]
    lockbench.lost_edges(points, 4)
    figures = printed(capsys)
    assert len(bench.offsets) == 4 and other.offsets == []
    assert set(figures) == {"edge_n2_t1p90_p2p0_locked_pct", "edge_n2_t1p90_p2p0_lost_pct"}
    assert figures["edge_n2_t1p90_p2p0_locked_pct"] < 1.1 < figures["edge_n2_t1p90_p2p0_lost_pct"]
    assert figures["edge_n2_t1p90_p2p0_lost_pct"] - figures["edge_n2_t1p90_p2p0_locked_pct"] == pytest.approx(0.125)


def test_lost_centre_gives_no_edge(capsys):
    bench = StandIn(0.01, 0.05)
    points = [outcome(bench, offset, offset > 0) for offset in (-0.02, 0.0, 0.02)]
    lockbench.lost_edges(points, 5)
    assert bench.offsets == []
    assert printed(capsys) == {}
