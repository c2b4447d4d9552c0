"""Acquisition from LO phases."""

import math

import numpy as np
import pytest

from ilfd.lockdet import (EIGHT_PHASE_FRACTION, GUARD_NS, acquisition_figure, adler_acquire_ns,
                          adler_worst_of_starts, detect_lock, phase_sampled_worst)
from test_lockdet import F_IN, input_edges, output_edges

# Half-width 4.5% and offset 3.5% at 562 MHz, the case where four phases were seen to under-report
F_OUT = 562e6
OMEGA_LOCK = 2 * math.pi * F_OUT * 0.045
DELTA_OMEGA = 2 * math.pi * F_OUT * 0.035


def worst_of_360(delta_omega=DELTA_OMEGA, omega_lock=OMEGA_LOCK):
    unstable = math.pi - math.asin(delta_omega / omega_lock)
    return float(np.max(adler_acquire_ns(delta_omega, omega_lock, unstable + np.radians(0.5 + np.arange(360.0)))))


def lo_phase_runs(grid_deg, delta_omega=DELTA_OMEGA, omega_lock=OMEGA_LOCK):
    """An LO phase shift moves the injection phase by the same angle."""
    def acquire(phase_deg):
        return float(adler_acquire_ns(delta_omega, omega_lock, [math.radians(grid_deg + phase_deg)],
                                      max_steps=3_000_000)[0])
    return acquire


def test_four_phases_under_report_and_eight_with_bisection_do_not():
    reference = worst_of_360()
    four = []
    eight = []
    for grid in np.arange(0.3, 45.0, 2.0):
        four.append(phase_sampled_worst(lo_phase_runs(grid), phases=4, max_runs=4).worst_ns)
        sampled = phase_sampled_worst(lo_phase_runs(grid))
        eight.append(sampled.worst_ns)
        assert sampled.runs <= 18
    print(f"360 phases {reference:.1f} ns; four phases {min(four):.1f} to {max(four):.1f} ns; "
          f"eight with bisection {min(eight):.1f} to {max(eight):.1f} ns")
    assert min(four) < 0.6 * reference
    assert min(eight) >= 0.9 * reference


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bisection_follows_the_slow_side(sign):
    reference = worst_of_360(sign * DELTA_OMEGA)
    sampled = phase_sampled_worst(lo_phase_runs(17.0, sign * DELTA_OMEGA))
    unstable = math.degrees(math.pi - math.asin(sign * DELTA_OMEGA / OMEGA_LOCK))
    error = math.remainder(sampled.worst_phase_deg + 17.0 - unstable, 360.0)
    print(f"sign {sign:+.0f}: worst {sampled.worst_ns:.1f} ns at {error:+.2f} deg from the unstable point, "
          f"360 phases {reference:.1f} ns, {sampled.runs} runs")
    assert abs(error) < 3.0
    assert sampled.worst_ns >= 0.9 * reference


def test_flat_acquisition_stops_early():
    sampled = phase_sampled_worst(lambda phase: 20.0 + 0.001 * phase)
    print(f"flat: {sampled.runs} runs, converged {sampled.converged}")
    assert sampled.converged
    assert sampled.runs <= 10
    assert sampled.worst_ns == pytest.approx(20.0 + 0.001 * sampled.worst_phase_deg)


def test_unlocked_phase_is_the_worst_and_ends_the_sampling():
    sampled = phase_sampled_worst(lambda phase: math.inf if phase == 135.0 else 30.0)
    assert math.isinf(sampled.worst_ns)
    assert sampled.worst_phase_deg == 135.0
    assert list(sampled.samples) == [0.0, 45.0, 90.0, 135.0]
    assert sampled.converged


def test_run_cap_holds():
    sampled = phase_sampled_worst(lo_phase_runs(5.0), max_runs=10)
    assert sampled.runs == 10
    assert not sampled.converged


@pytest.mark.parametrize("value", [math.nan, -1.0])
def test_garbled_acquisition_raises(value):
    with pytest.raises(ValueError, match="acquisition"):
        phase_sampled_worst(lambda phase: value)


def test_bad_settings_raise():
    with pytest.raises(ValueError, match="max_runs"):
        phase_sampled_worst(lambda phase: 1.0, max_runs=4)
    with pytest.raises(ValueError, match="phases"):
        phase_sampled_worst(lambda phase: 1.0, phases=2)
    with pytest.raises(ValueError, match="guard_ns"):
        phase_sampled_worst(lambda phase: 1.0, guard_ns=-17.0)
    with pytest.raises(ValueError, match="guard_ns"):
        phase_sampled_worst(lambda phase: 1.0, guard_ns=math.nan)


# Eight-phase guard

def step_law(slow_phase, slow_ns, rest_ns=5.0):
    def acquire(phase):
        return slow_ns if phase == slow_phase else rest_ns
    return acquire


@pytest.mark.parametrize("slow_phase", [45.0, 270.0])
def test_guard_ends_sampling_below_it(slow_phase):
    taken = []
    sampled = phase_sampled_worst(lambda phase: taken.append(phase) or step_law(slow_phase, 16.9)(phase),
                                  guard_ns=17.0)
    print(f"slowest at {slow_phase} deg: worst {sampled.worst_ns} ns at {sampled.worst_phase_deg} deg, "
          f"{sampled.runs} runs")
    assert taken == [45.0 * index for index in range(8)]
    assert sampled.worst_ns == 16.9
    assert sampled.worst_phase_deg == slow_phase
    assert sampled.converged and not sampled.bisected


@pytest.mark.parametrize("slow_phase", [45.0, 270.0])
def test_guard_bisects_above_it(slow_phase):
    sampled = phase_sampled_worst(step_law(slow_phase, 17.1), guard_ns=17.0)
    print(f"slowest at {slow_phase} deg: {sampled.runs} runs, phases {list(sampled.samples)}")
    assert sampled.bisected
    assert {slow_phase - 22.5, slow_phase + 22.5} <= set(sampled.samples)
    assert sampled.worst_phase_deg == slow_phase
    assert sampled.runs <= 18


def test_guard_and_fraction_bound_the_limit():
    bound = GUARD_NS / EIGHT_PHASE_FRACTION
    print(f"{GUARD_NS} ns / {EIGHT_PHASE_FRACTION} = {bound:.1f} ns")
    assert bound < 80.0


def eight_phase_fractions(tolerance, offsets, omega_lock=1e9):
    """Worst of eight evenly spread phases over the 360-phase worst, at its lowest over the phase grids."""
    grids = np.arange(0.0, 45.0, 0.25) + 0.01
    fractions = {}
    for fraction in offsets:
        delta_omega = fraction * omega_lock
        reference = adler_worst_of_starts(delta_omega, omega_lock, tolerance_rad=tolerance)
        starts = np.radians(grids[:, None] + 45.0 * np.arange(8)).ravel()
        times = adler_acquire_ns(delta_omega, omega_lock, starts, tolerance_rad=tolerance, max_steps=3_000_000)
        fractions[round(float(fraction), 3)] = float(np.min(np.max(times.reshape(-1, 8), axis=1))) / reference
    return fractions


# Offsets as fractions of the lock range, finest where the bound is lowest
OFFSETS = np.concatenate([np.arange(0.0, 0.9, 0.1), np.arange(0.9, 0.9899, 0.004), [0.99]])


@pytest.mark.parametrize("tolerance, lowest", [
    (0.4, 0.233),  # detect_lock in divide-by-2
    (0.6, 0.237),  # detect_lock in divide-by-3
    (0.1, 0.341),  # the 0.1 rad of the lock-time budget
])
def test_eight_phases_bound_the_worst(tolerance, lowest):
    fractions = eight_phase_fractions(tolerance, np.concatenate([OFFSETS, -OFFSETS[::3]]))
    offset = min(fractions, key=fractions.get)
    print(f"{tolerance} rad: lowest fraction {fractions[offset]:.4f} at {offset:+.3f} of the lock range, "
          f"{fractions[0.0]:.4f} at the centre")
    assert fractions[offset] == pytest.approx(lowest, abs=0.005)
    assert min(fractions.values()) >= EIGHT_PHASE_FRACTION
    assert fractions[0.0] > 0.4


def adler_edges(ratio, start, fraction=0.7, half_width=0.045, t_inj=20e-9, t_end=250e-9):
    """Output edges whose injection phase follows Adler's equation from start after t_inj."""
    f_out = F_IN / ratio
    omega_lock = 2 * math.pi * f_out * half_width
    delta_omega = fraction * omega_lock
    step = 2e-12
    times = np.arange(0.0, t_end - t_inj + step, step)
    theta = np.empty(times.size)
    psi = start
    for index in range(times.size):
        theta[index] = psi
        k1 = delta_omega - omega_lock * math.sin(psi)
        k2 = delta_omega - omega_lock * math.sin(psi + 0.5 * step * k1)
        k3 = delta_omega - omega_lock * math.sin(psi + 0.5 * step * k2)
        k4 = delta_omega - omega_lock * math.sin(psi + step * k3)
        psi += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

    def phase(t):
        return -np.interp(np.asarray(t, dtype=float) - t_inj, times, theta) / ratio
    return output_edges(ratio, phase, t_end=t_end), delta_omega, omega_lock


@pytest.mark.parametrize("ratio", [2, 3])
@pytest.mark.parametrize("start", [-1.0, 2.0, 3.0])
def test_detector_settles_at_its_bound_on_adler_traces(ratio, start):
    edges, delta_omega, omega_lock = adler_edges(ratio, start)
    result = detect_lock(input_edges(), edges, ratio, 20e-9)
    expected = adler_acquire_ns(delta_omega, omega_lock, [start], tolerance_rad=0.2 * ratio)[0]
    budget = adler_acquire_ns(delta_omega, omega_lock, [start], tolerance_rad=0.1)[0]
    print(f"divide-by-{ratio} from {start:+.1f} rad: detector {result.acquire_ns:.2f} ns, Adler to "
          f"{0.2 * ratio:.1f} rad {expected:.2f} ns, to 0.1 rad {budget:.2f} ns")
    assert result.locked
    assert result.acquire_ns == pytest.approx(expected, abs=0.15)
    assert budget > 1.3 * expected


# Printed figure

def sampling(worst_ns, converged=True):
    from ilfd.lockdet import PhaseSampling
    return PhaseSampling(worst_ns=worst_ns, worst_phase_deg=90.0, samples={90.0: worst_ns}, runs=8,
                         converged=converged, bisected=False)


def test_figure_of_a_converged_sampling():
    assert acquisition_figure(sampling(12.5), 118.4, 80.0) == 12.5
    assert acquisition_figure(sampling(95.0), 118.4, 80.0) == 95.0


def test_figure_of_an_unlocked_phase_fails_the_limit():
    assert acquisition_figure(sampling(math.inf), 118.4, 80.0) == 118.4
    with pytest.raises(ValueError, match="does not exceed"):
        acquisition_figure(sampling(math.inf), 78.4, 80.0)
    with pytest.raises(ValueError, match="does not exceed"):
        acquisition_figure(sampling(math.inf), math.nan, 80.0)


def test_no_figure_at_the_run_cap():
    assert acquisition_figure(sampling(30.0, converged=False), 118.4, 80.0) is None


def test_figure_rejects_a_bad_limit():
    with pytest.raises(ValueError, match="limit_ns"):
        acquisition_figure(sampling(12.5), 118.4, math.nan)
