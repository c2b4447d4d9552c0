"""Lock-range law tests."""

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from ilfd.lock_range import (half_width, injection_strength, phasor, read_impedance, tank_admittance,
                              tank_from_admittance, tank_resonance, without_pair)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
from agree import lock_edge, pair_devices  # noqa: E402


def parallel_rlc(frequency, f0, q, resistance=4e3):
    omega, omega0 = 2 * math.pi * np.asarray(frequency), 2 * math.pi * f0
    capacitance = q / (omega0 * resistance)
    inductance = 1 / (omega0 ** 2 * capacitance)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def sweep(f0):
    return np.linspace(0.3 * f0, 3.3 * f0, 301)


def runs_for(forward, image, own, voltage=0.25, turn=0.7, self_current=2e-6 + 5e-6j):
    """Held-run phasors for a known LO-synchronous current and pair current, the tank voltage at angle turn."""
    rotation = cmath.exp(1j * turn)
    runs = {}
    for phase in (0, 90, 180, 270):
        spin = cmath.exp(1j * math.radians(phase))
        drawn = self_current + forward * spin + image / spin
        pair = -own + 3e-6j + 0.1j * (forward * spin + image / spin)
        runs[phase] = (voltage * rotation, drawn * rotation, pair * rotation)
    return runs


# Tank resonance and Q
@pytest.mark.parametrize("f0, q", [(1.2e9, 1.3), (0.9e9, 5.0), (1.0e9, 0.8)])
def test_rlc_gives_back_f0_and_q(f0, q):
    frequency = sweep(f0)
    found_f0, found_q = tank_resonance(frequency, parallel_rlc(frequency, f0, q))
    assert found_f0 == pytest.approx(f0, rel=0.01)
    assert found_q == pytest.approx(q, rel=0.01)


def test_q_off_by_two_is_caught():
    frequency = sweep(1e9)
    _, found = tank_resonance(frequency, parallel_rlc(frequency, 1e9, 2.0))
    assert found != pytest.approx(4.0, rel=0.2)
    assert found != pytest.approx(1.0, rel=0.2)


@pytest.mark.parametrize("low, high, larger", [(8e3, 1e3, 0.6e9), (1e3, 8e3, 2.4e9)])
def test_larger_resonance_is_taken_in_either_order(low, high, larger):
    frequency = np.linspace(0.2e9, 4e9, 400)
    impedance = parallel_rlc(frequency, 0.6e9, 3.0, low) + parallel_rlc(frequency, 2.4e9, 3.0, high)
    f0, _ = tank_resonance(frequency, impedance)
    assert f0 == pytest.approx(larger, rel=0.05)


@pytest.mark.parametrize("f0, q", [(840e6, 0.7), (1.2e9, 1.3), (900e6, 3.0)])
def test_admittance_at_three_points_gives_f0_and_q(f0, q):
    frequency = np.array([0.92, 0.96, 1.0]) * 900e6 * f0 / 840e6
    found_f0, found_q = tank_from_admittance(frequency, 1 / parallel_rlc(frequency, f0, q))
    assert found_f0 == pytest.approx(f0, rel=0.01)
    assert found_q == pytest.approx(q, rel=0.01)


def test_admittance_without_a_zero_fails():
    frequency = np.array([1.3e9, 1.4e9, 1.5e9])
    with pytest.raises(ValueError):
        tank_from_admittance(frequency, 1 / parallel_rlc(frequency, 0.9e9, 2.0))
    with pytest.raises(ValueError):
        tank_from_admittance(frequency[:2], 1 / parallel_rlc(frequency[:2], 1.4e9, 2.0))


def test_tank_admittance_leaves_out_the_lo_and_the_pair():
    runs = runs_for(3e-6 + 1e-6j, 1e-6, 60e-6, voltage=0.25, self_current=2e-6 + 5e-6j)
    # drawn less the pair's in-phase share (-60 uA) over 0.25 V
    assert tank_admittance(runs) == pytest.approx((2e-6 + 5e-6j + 60e-6) / 0.25, rel=1e-9)
    half = {phase: runs[phase] for phase in (0, 180)}
    assert tank_admittance(half) == pytest.approx((2e-6 + 5e-6j + 60e-6) / 0.25, rel=1e-9)
    with pytest.raises(ValueError):
        tank_admittance({phase: runs[phase] for phase in (0, 90)})


def test_pair_is_taken_out():
    frequency = sweep(1e9)
    tank = parallel_rlc(frequency, 1e9, 1.5)
    with_pair = 1 / (1 / tank - 1e-3 / 2)
    assert np.allclose(without_pair(with_pair, 1e-3), tank, rtol=1e-9)


# Law
def test_law_gives_known_width():
    assert half_width(0.2, 900e6, 1.5) == pytest.approx(60e6, rel=1e-12)
    assert half_width(0.13, 1.2e9, 1.3) == pytest.approx(60e6, rel=1e-12)


def test_eta_or_q_off_by_two_is_caught():
    width = half_width(0.1, 1e9, 2.0)
    assert half_width(0.2, 1e9, 2.0) == pytest.approx(2 * width)
    assert half_width(0.1, 1e9, 4.0) == pytest.approx(width / 2)
    assert width == pytest.approx(25e6, rel=1e-12)


# Injection strength
def test_forward_injection_gives_its_ratio():
    result = injection_strength(runs_for(3e-6, 0, 60e-6))
    assert result.eta == pytest.approx(0.05, rel=1e-9)
    assert result.oscillator == pytest.approx(60e-6, rel=1e-9)


@pytest.mark.parametrize("forward, image", [(3e-6 + 1e-6j, 1e-6 - 2e-6j), (1e-6 - 2e-6j, 3e-6 + 1e-6j)])
def test_largest_quadrature_over_lo_phase(forward, image):
    result = injection_strength(runs_for(forward, image, 50e-6))

    # Brute force over the LO phase
    quadrature = max(abs((forward * cmath.exp(1j * p) + image * cmath.exp(-1j * p)).imag)
                     for p in np.linspace(0, 2 * math.pi, 20001))
    assert result.injected == pytest.approx(quadrature, rel=1e-6)
    assert result.eta == pytest.approx(quadrature / 50e-6, rel=1e-6)
    assert result.forward == pytest.approx(forward, abs=1e-15)
    assert result.image == pytest.approx(image, abs=1e-15)


def test_eta_off_by_two_is_caught():
    result = injection_strength(runs_for(4e-6, 0, 40e-6))
    assert result.eta != pytest.approx(0.2, rel=0.2)
    assert result.eta == pytest.approx(0.1, rel=1e-9)


# Phasor
def test_phasor_of_known_tone():
    time = np.linspace(0, 20e-9, 4001)
    values = 0.5 + 0.12 * np.cos(2 * math.pi * 0.9e9 * time + 0.4) + 0.03 * np.cos(2 * math.pi * 1.8e9 * time)
    tone = phasor(time, values, 0.9e9, 5e-9, 8)
    assert abs(tone) == pytest.approx(0.12, rel=1e-3)
    assert cmath.phase(tone) == pytest.approx(0.4, abs=1e-3)


# Garbled or missing input
def test_garbled_input_fails(tmp_path):
    frequency = sweep(1e9)
    with pytest.raises(ValueError):
        tank_resonance(frequency[::-1], parallel_rlc(frequency, 1e9, 2.0))
    with pytest.raises(ValueError):
        tank_resonance(frequency, np.full(frequency.size, 1e3 + 0j))
    bad = parallel_rlc(frequency, 1e9, 2.0)
    bad[10] = np.nan
    with pytest.raises(ValueError):
        tank_resonance(frequency, bad)
    with pytest.raises(ValueError):
        half_width(-0.1, 1e9, 2.0)
    with pytest.raises(ValueError):
        half_width(0.1, 1e9, float("nan"))
    runs = runs_for(3e-6, 0, 60e-6)
    del runs[270]
    with pytest.raises(ValueError):
        injection_strength(runs)
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(ValueError):
        phasor(time, np.sin(time), 0.9e9, 1e-9, 8)

    # Files
    with pytest.raises(ValueError):
        read_impedance(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 100 20\n1.1e9 abc 30\n")
    with pytest.raises(ValueError):
        read_impedance(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e9 100\n1.1e9 90\n")
    with pytest.raises(ValueError):
        read_impedance(short)


def test_impedance_file_round_trip(tmp_path):
    frequency = sweep(1e9)
    impedance = parallel_rlc(frequency, 1e9, 2.0)
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{f:.9e} {z.real:.9e} {z.imag:.9e}\n" for f, z in zip(frequency, impedance)))
    f0, q = tank_resonance(*read_impedance(path))
    assert f0 == pytest.approx(1e9, rel=0.01)
    assert q == pytest.approx(2.0, rel=0.01)


# Pair devices in a netlist
def test_pair_devices_of_the_schematic(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("".join((ROOT / "ip" / name).read_text()
                               for name in ("ilfd_core.spice", "ilfd_inj.spice", "ilfd_gyrator.spice",
                                            "ilfd_negm.spice")))
    devices = pair_devices(netlist)
    assert devices == {"p": ["@m.xcore.xnegm.xnp.msky130_fd_pr__nfet_01v8_lvt"],
                       "n": ["@m.xcore.xnegm.xnn.msky130_fd_pr__nfet_01v8_lvt"]}


def test_pair_devices_missing_core_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text((ROOT / "ip" / "ilfd_negm.spice").read_text())
    with pytest.raises(ValueError):
        pair_devices(netlist)


# Lock edges by bisection
class Band:
    """Stands in for the lock bench: locked between two offsets of the target."""

    def __init__(self, low, high, target=agree.TARGET):
        self.low, self.high, self.target, self.runs = low, high, target, 0

    def lock_run(self, fin):
        self.runs += 1
        return fin

    def judge(self, fin, _):
        offset = fin / self.target - 1
        return (type("Result", (), {"locked": self.low < offset < self.high, "acquire_ns": 1.0})(),)


@pytest.mark.parametrize("low, high", [(-0.0989, 0.0505), (-0.0505, 0.0989), (-0.03, 0.11)])
def test_lock_edges_are_bisected(low, high):
    band = Band(low, high)
    assert lock_edge(band, -1) == pytest.approx(low, abs=agree.RESOLUTION / 2)
    assert lock_edge(band, +1) == pytest.approx(high, abs=agree.RESOLUTION / 2)
    assert band.runs <= 2 * agree.EDGE_RUNS


def test_band_inside_the_known_points_fails():
    with pytest.raises(RuntimeError):
        lock_edge(Band(-0.01, 0.01), +1)


def test_edge_out_of_reach_fails_at_the_run_cap():
    band = Band(-0.05, 0.40)
    with pytest.raises(RuntimeError):
        lock_edge(band, +1)
    assert band.runs == agree.EDGE_RUNS


@pytest.mark.parametrize("ratio, alo, low, high", [(2, 0.1, -0.031, 0.0157), (2, 0.2, -0.052, 0.0401),
                                                  (2, 0.45, -0.151, 0.0832), (3, 0.1, -0.0259, 0.0213),
                                                  (3, 0.3, -0.1059, 0.1112), (3, 0.45, -0.163, 0.178)])
def test_lock_edges_at_other_amplitudes(ratio, alo, low, high):
    import curves

    known, far, step_out, resolution = curves.bisection(ratio, alo)
    band = Band(low, high, target=1.70e9)
    assert lock_edge(band, -1, known, far, step_out, resolution) == pytest.approx(low, abs=resolution / 2)
    assert lock_edge(band, +1, known, far, step_out, resolution) == pytest.approx(high, abs=resolution / 2)
    print(f"divide-by-{ratio}, {alo} V: {band.runs} runs for both edges")
    assert band.runs <= 14
