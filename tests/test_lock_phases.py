"""Acquisition from LO phases and from the hand-over fit."""

import math

import numpy as np
import pytest

from ilfd.lockdet import (LockResult, adler_acquire_ns, adler_after_handover, detect_lock,
                          phase_sampled_worst)
from test_lockdet import F_IN, adler_trace, input_edges, output_edges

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


def test_unlocked_phase_is_the_worst():
    sampled = phase_sampled_worst(lambda phase: math.inf if phase == 135.0 else 30.0)
    assert math.isinf(sampled.worst_ns)
    assert sampled.worst_phase_deg == 135.0
    assert sampled.runs == 8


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


# Hand-over fit

def injection_record(ratio, transient_ns=0.0, overshoot=False):
    """A divide-by-ratio record whose injection phase follows Adler's equation after a hand-over delay."""
    f_out = F_IN / ratio
    omega_lock = 2 * math.pi * f_out * 0.05
    delta_omega = 2 * math.pi * f_out * 0.03
    t_inj = 20e-9
    times, theta = adler_trace(delta_omega, omega_lock, 0.0, math.pi - math.asin(0.6) - 0.2, f_out, duration=230e-9)
    times = times + t_inj + transient_ns * 1e-9
    if overshoot:
        theta = theta + 1.5 * np.exp(-(times - times[0]) / 4e-9) * np.sin(2 * math.pi * (times - times[0]) / 8e-9)
    psi = theta / ratio
    early = np.arange(0.0, t_inj + transient_ns * 1e-9, 1 / f_out)
    phase = np.concatenate([np.full(early.size, psi[0]), psi])
    edge_times = np.concatenate([early, times])

    def phase_of(t):
        return -np.interp(t, edge_times, phase)
    out = output_edges(ratio, phase_of, t_end=edge_times[-1])
    result = detect_lock(input_edges(t_end=edge_times[-1] + 1e-9), out, ratio, t_inj)
    return result, t_inj, delta_omega, omega_lock


@pytest.mark.parametrize("ratio", [2, 3])
def test_handover_fit_on_injection_phase(ratio):
    result, t_inj, delta_omega, omega_lock = injection_record(ratio, transient_ns=3.0)
    fit = adler_after_handover(result, ratio, t_inj)
    reference = worst_of_360(delta_omega, omega_lock)
    print(f"divide-by-{ratio}: fit from {fit.start_ns:.1f} ns, worst {fit.worst_ns:.1f} ns, "
          f"Adler alone {fit.fit.worst_acquire_ns:.1f} ns against {reference:.1f} ns, measured {result.acquire_ns:.1f}")
    assert result.locked
    assert fit.fit.omega_lock == pytest.approx(omega_lock, rel=0.05)
    assert abs(fit.fit.delta_omega) == pytest.approx(delta_omega, rel=0.05)
    assert fit.fit.worst_acquire_ns == pytest.approx(reference, rel=0.05)
    assert fit.worst_ns == pytest.approx(fit.start_ns + fit.fit.worst_acquire_ns)
    assert fit.start_ns >= 2.0


def test_handover_fit_wrong_ratio_fails():
    result, t_inj, delta_omega, omega_lock = injection_record(3, transient_ns=3.0)
    reference = worst_of_360(delta_omega, omega_lock)
    try:
        wrong = adler_after_handover(result, 2, t_inj).fit
    except ValueError:
        wrong = None
    print(f"divide-by-3 record fitted as divide-by-2: {wrong}, 360 phases {reference:.1f} ns")
    assert wrong is None or abs(wrong.omega_lock / omega_lock - 1) > 0.25


def test_handover_fit_rejects_overshoot():
    result, t_inj, _, _ = injection_record(2, transient_ns=3.0, overshoot=True)
    assert result.locked
    with pytest.raises(ValueError, match="residual|shorter|lock range"):
        adler_after_handover(result, 2, t_inj)


def test_handover_fit_rejects_unlocked_and_bad_ratio():
    result, t_inj, _, _ = injection_record(2)
    unlocked = LockResult(**{**result.__dict__, "locked": False})
    with pytest.raises(ValueError, match="not locked"):
        adler_after_handover(unlocked, 2, t_inj)
    with pytest.raises(ValueError, match="ratio"):
        adler_after_handover(result, 4, t_inj)


def test_target_fit_carries_to_other_offsets():
    """A fit at one offset predicts the worst case at another offset of the same target."""
    from ilfd.lockdet import AdlerFit, adler_from_target
    ratio, f_centre = 2, 900e6
    omega_lock = 2 * math.pi * ratio * f_centre * 0.04
    fins = [ratio * f_centre * (1 + x) for x in (-0.02, 0.0, 0.02)]

    def fit_at(fin):
        delta = ratio * 2 * math.pi * f_centre - 2 * math.pi * fin
        return AdlerFit(delta_omega=delta, omega_lock=omega_lock, offset_rad=0.0, lock_phase_rad=0.0,
                        worst_acquire_ns=worst_of_360(delta, omega_lock), worst_start_rad=0.0, fit_rms=0.0)
    for source in fins:
        for point in fins:
            expected = 2.0 + worst_of_360(ratio * 2 * math.pi * f_centre - 2 * math.pi * point, omega_lock)
            assert adler_from_target([(source, fit_at(source))], point) == pytest.approx(expected, rel=1e-6)
    # two fits that disagree give the slower answer
    slow = AdlerFit(**{**fit_at(fins[0]).__dict__, "omega_lock": 0.8 * omega_lock})
    both = adler_from_target([(fins[0], fit_at(fins[0])), (fins[0], slow)], fins[1])
    assert both == pytest.approx(2.0 + worst_of_360(ratio * 2 * math.pi * f_centre - 2 * math.pi * fins[1],
                                                    0.8 * omega_lock), rel=1e-6)


def test_target_fit_on_a_record_agrees_with_itself():
    from ilfd.lockdet import adler_from_target
    result, t_inj, delta_omega, omega_lock = injection_record(2, transient_ns=3.0)
    fit = adler_after_handover(result, 2, t_inj)
    assert adler_from_target([(F_IN, fit.fit)], F_IN, settle_ns=0.0) == pytest.approx(
        fit.fit.worst_acquire_ns, rel=1e-6)


def test_target_fit_refuses_points_outside_the_range_and_no_fit():
    from ilfd.lockdet import AdlerFit, adler_from_target
    fit = AdlerFit(delta_omega=0.0, omega_lock=2 * math.pi * 30e6, offset_rad=0.0, lock_phase_rad=0.0,
                   worst_acquire_ns=1.0, worst_start_rad=0.0, fit_rms=0.0)
    with pytest.raises(ValueError, match="outside the lock range"):
        adler_from_target([(1.8e9, fit)], 1.8e9 + 40e6)
    with pytest.raises(ValueError, match="no Adler fit"):
        adler_from_target([], 1.8e9)
