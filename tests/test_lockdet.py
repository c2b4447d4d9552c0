"""Lock detector tests."""

import math

import numpy as np
import pytest

from ilfd.lockdet import adler_acquire_ns, adler_worst_of_starts, detect_lock
from ilfd.waves import load_wrdata, rising_edges

F_IN = 1.8e9
T_INJ = 20e-9
T_END = 250e-9


def input_edges(f_in=F_IN, t_end=T_END):
    return np.arange(0.0, t_end, 1.0 / f_in)


def output_edges(divide, phase, f_in=F_IN, t_end=T_END):
    """Solve f_in*t/divide + phase(t)/(2*pi) = j for every whole j in the record."""
    first = math.ceil(phase(0.0) / (2 * math.pi) - 1)
    last = math.floor(f_in * t_end / divide + phase(t_end) / (2 * math.pi) + 1)
    counts = np.arange(first, last + 1, dtype=float)
    times = counts * divide / f_in
    for _ in range(60):
        times = (counts - phase(times) / (2 * math.pi)) * divide / f_in
    return times[(times >= 0.0) & (times <= t_end)]


def settling(final, step, tau):
    def phase(t):
        t = np.asarray(t, dtype=float)
        return final + step * np.exp(-np.clip(t - T_INJ, 0.0, None) / tau)
    return phase


def beating(fraction, divide=2):
    def phase(t):
        return 2 * math.pi * fraction * F_IN / divide * np.asarray(t, dtype=float)
    return phase


# Detector on synthetic tones

@pytest.mark.parametrize("step", [2.5, -2.5])
def test_settling_tone_locks(step):
    tau = 12e-9
    final = 0.7
    result = detect_lock(input_edges(), output_edges(2, settling(final, step, tau)), 2, T_INJ)
    expected_ns = tau * math.log(abs(step) / 0.2) * 1e9
    print(f"step {step:+.1f} rad: acquire {result.acquire_ns:.2f} ns against {expected_ns:.2f} ns, "
          f"final phase {result.final_phase_rad:.4f} rad, ratio {result.frequency_ratio:.6f}")
    assert result.locked
    assert result.acquire_ns == pytest.approx(expected_ns, rel=0.02)
    assert result.final_phase_rad == pytest.approx(final, abs=0.005)
    assert result.frequency_ratio == pytest.approx(0.5, rel=1e-5)
    assert result.phase_rad[0] == pytest.approx(final + step, abs=0.005)


def test_bound_sets_acquisition():
    tau = 12e-9
    edges = output_edges(2, settling(0.7, 2.5, tau))
    tight = detect_lock(input_edges(), edges, 2, T_INJ, bound_rad=0.1)
    loose = detect_lock(input_edges(), edges, 2, T_INJ, bound_rad=0.4)
    print(f"acquire at 0.1 rad {tight.acquire_ns:.2f} ns, at 0.4 rad {loose.acquire_ns:.2f} ns")
    assert tight.acquire_ns == pytest.approx(tau * math.log(25.0) * 1e9, rel=0.02)
    assert loose.acquire_ns == pytest.approx(tau * math.log(6.25) * 1e9, rel=0.02)


def test_beating_tone_does_not_lock():
    result = detect_lock(input_edges(), output_edges(2, beating(0.003)), 2, T_INJ)
    print(f"0.3% beat: held {result.held_cycles} cycles, drift {result.window_drift_rad:.3f} rad, "
          f"ratio {result.frequency_ratio:.6f}")
    assert not result.locked
    assert math.isnan(result.acquire_ns)
    assert result.frequency_ratio == pytest.approx(0.5 * 1.003, rel=1e-5)


def test_third_judged_as_half_does_not_lock():
    edges = output_edges(3, settling(0.4, 1.5, 10e-9))
    right = detect_lock(input_edges(), edges, 3, T_INJ)
    wrong = detect_lock(input_edges(), edges, 2, T_INJ)
    print(f"f_in/3 output: ratio 3 locked {right.locked}, ratio 2 locked {wrong.locked}")
    assert right.locked
    assert right.frequency_ratio == pytest.approx(1 / 3, rel=1e-5)
    assert not wrong.locked


def test_half_judged_as_third_does_not_lock():
    edges = output_edges(2, settling(0.4, 1.5, 10e-9))
    result = detect_lock(input_edges(), edges, 3, T_INJ)
    print(f"f_in/2 output judged with ratio 3: locked {result.locked}")
    assert not result.locked


def test_swapped_input_and_output_do_not_lock():
    edges = output_edges(2, settling(0.4, 1.5, 10e-9))
    result = detect_lock(edges, input_edges(), 2, T_INJ)
    print(f"swapped: locked {result.locked}, ratio {result.frequency_ratio:.4f}")
    assert not result.locked
    assert result.frequency_ratio == pytest.approx(2.0, rel=1e-4)


# Detector on bad records

def test_truncated_output_raises():
    edges = output_edges(2, settling(0.4, 1.5, 10e-9))
    with pytest.raises(ValueError, match="truncated"):
        detect_lock(input_edges(), edges[edges < T_END - 30e-9], 2, T_INJ)


def test_truncated_record_raises():
    edges = output_edges(2, settling(0.4, 1.5, 10e-9))
    with pytest.raises(ValueError, match="truncated"):
        detect_lock(input_edges(t_end=T_END - 30e-9), edges[edges < T_END - 30e-9], 2, T_INJ, t_end=T_END)


def test_garbled_edges_raise():
    good_in = input_edges()
    good_out = output_edges(2, settling(0.4, 1.5, 10e-9))
    with_nan = good_out.copy()
    with_nan[100] = math.nan
    unsorted = good_in.copy()
    unsorted[[50, 51]] = unsorted[[51, 50]]
    with pytest.raises(ValueError, match="NaN"):
        detect_lock(good_in, with_nan, 2, T_INJ)
    with pytest.raises(ValueError, match="increasing"):
        detect_lock(unsorted, good_out, 2, T_INJ)
    with pytest.raises(ValueError, match="at least"):
        detect_lock(good_in, np.array([]), 2, T_INJ)


def test_short_record_raises():
    edges = output_edges(2, settling(0.4, 1.5, 10e-9))
    with pytest.raises(ValueError, match="to judge lock"):
        detect_lock(input_edges(), edges, 2, T_END - 50e-9)


# Waveform files

def test_load_wrdata_pairs(tmp_path):
    path = tmp_path / "pairs.data"
    path.write_text(" 0.000000e+00  1.0  0.000000e+00 -1.0\n"
                    " 1.000000e-12  2.0  1.000000e-12 -2.0\n"
                    " 2.500000e-12  3.5  2.500000e-12 -3.5\n")
    time, values = load_wrdata(path, ["v(out_p)", "v(out_n)"])
    assert time.tolist() == [0.0, 1e-12, 2.5e-12]
    assert values["v(out_p)"].tolist() == [1.0, 2.0, 3.5]
    assert values["v(out_n)"].tolist() == [-1.0, -2.0, -3.5]


def test_load_wrdata_single_scale(tmp_path):
    path = tmp_path / "single.data"
    path.write_text("time v(a) v(b) v(c)\n"
                    "0.0 1.0 10.0 100.0\n"
                    "1e-12 2.0 20.0 200.0\n")
    time, values = load_wrdata(path, ["a", "b", "c"])
    assert time.tolist() == [0.0, 1e-12]
    assert values["c"].tolist() == [100.0, 200.0]
    assert values["a"].tolist() == [1.0, 2.0]


@pytest.mark.parametrize("text, message", [
    ("0 1 0 2\n1e-12 1 1e-12\n", "columns"),
    ("0 1 0 2\n1e-12 x 1e-12 3\n", "non-numeric"),
    ("0 1 0 2\n1e-12 nan 1e-12 3\n", "NaN"),
    ("0 1 0 2\n0 2 0 3\n", "does not increase"),
    ("0 1 0 2 5\n1e-12 1 1e-12 3 5\n", "fit neither"),
    ("0 1 0 2\n1e-12 1 2e-12 3\n", "differs"),
    ("", "no data"),
])
def test_load_wrdata_rejects(tmp_path, text, message):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        load_wrdata(path, ["a", "b"])


def test_load_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        load_wrdata(tmp_path / "absent.data", ["a"])


# Edges

def sampled_sine(frequency, noise=0.0):
    time = np.arange(0.0, 40e-9, 1e-12)
    value = 0.9 + 0.4 * np.sin(2 * math.pi * frequency * time)
    if noise:
        value = value + np.random.default_rng(23).normal(0.0, noise, time.size)
    return time, value


def test_rising_edges_of_sine():
    frequency = 0.9e9
    time, value = sampled_sine(frequency)
    edges = rising_edges(time, value, 0.9)
    spacing = np.diff(edges) * frequency
    print(f"{edges.size} edges, spacing {spacing.min():.6f} to {spacing.max():.6f} periods")
    assert edges.size == 35
    assert np.all(np.abs(spacing - 1.0) < 1e-3)
    assert edges[0] * frequency == pytest.approx(1.0, abs=1e-3)


def test_rising_edges_ignore_noise():
    frequency = 0.9e9
    time, value = sampled_sine(frequency, noise=0.004)
    edges = rising_edges(time, value, 0.9)
    spacing = np.diff(edges) * frequency
    print(f"noisy: {edges.size} edges, mean spacing {spacing.mean():.6f} periods")
    assert edges.size == 35
    assert np.all(np.abs(spacing - 1.0) < 0.01)
    assert spacing.mean() == pytest.approx(1.0, abs=1e-3)

    # Without hysteresis the same noise must give double edges
    assert rising_edges(time, value, 0.9, hysteresis=0.0).size > 35


def test_rising_edges_too_few_raise():
    time, value = sampled_sine(0.9e9)
    with pytest.raises(ValueError, match="need at least"):
        rising_edges(time, value, 0.9, min_edges=100)
    with pytest.raises(ValueError, match="NaN"):
        rising_edges(time, np.where(time > 5e-9, math.nan, value), 0.9)


# Adler worst acquisition

def brute_force_worst(delta_omega, omega_lock, tolerance=0.1):
    """Step 360 starts by forward Euler in 0.5 ps steps, the unstable point 0.5 degree from the nearest."""
    stable = math.asin(delta_omega / omega_lock)
    starts = math.pi - stable + np.radians(0.5 + np.arange(360.0))
    psi = starts.copy()
    settled = np.full(360, math.nan)
    step = 0.5e-12
    for count in range(1_000_000):
        distance = np.abs(np.remainder(psi - stable + math.pi, 2 * math.pi) - math.pi)
        settled[np.isnan(settled) & (distance <= tolerance)] = count * step
        if not np.isnan(settled).any():
            break
        psi += step * (delta_omega - omega_lock * np.sin(psi))
    assert not np.isnan(settled).any()
    return float(np.max(settled)) * 1e9


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("tolerance", [0.1, 0.4])
def test_adler_worst_matches_brute_force(sign, tolerance):
    omega_lock = 2 * math.pi * 900e6 * 0.05
    delta_omega = sign * 2 * math.pi * 900e6 * 0.03
    worst = adler_worst_of_starts(delta_omega, omega_lock, tolerance_rad=tolerance)
    reference = brute_force_worst(delta_omega, omega_lock, tolerance)
    print(f"sign {sign:+.0f}, {tolerance} rad: worst {worst:.2f} ns against {reference:.2f} ns by Euler steps")
    assert worst == pytest.approx(reference, rel=0.01)


def test_adler_start_times_by_side():
    # From just past the unstable point the long way round is slower than the short way
    omega_lock = 2 * math.pi * 900e6 * 0.05
    delta_omega = 2 * math.pi * 900e6 * 0.03
    unstable = math.pi - math.asin(0.6)
    near, far = adler_acquire_ns(delta_omega, omega_lock, [unstable - 0.05, unstable + 0.05])
    print(f"0.05 rad below the unstable point {near:.2f} ns, above {far:.2f} ns")
    assert far > near > 0
    assert adler_acquire_ns(delta_omega, omega_lock, [math.asin(0.6)])[0] == 0.0


@pytest.mark.parametrize("f_out, offset, budget_ns", [
    (833e6, 0.0285, 47.0),
    (562e6, 0.0165, 56.0),
])
def test_adler_reproduces_budget(f_out, offset, budget_ns):
    # A half-width h and an offset x at output frequency f give omega_lock = 2*pi*f*h and delta_omega = 2*pi*f*x
    worst = adler_worst_of_starts(2 * math.pi * f_out * offset, 2 * math.pi * f_out * 0.045)
    print(f"{f_out / 1e6:.0f} MHz, offset {offset:.2%}: worst {worst:.2f} ns against {budget_ns} ns")
    assert worst == pytest.approx(budget_ns, rel=0.10)


def test_adler_rejects_bad_settings():
    with pytest.raises(ValueError, match="outside the lock range"):
        adler_worst_of_starts(3e8, 2e8)
    with pytest.raises(ValueError, match="outside the lock range"):
        adler_acquire_ns(-3e8, 2e8, [0.0])
    with pytest.raises(ValueError, match="start_count"):
        adler_worst_of_starts(1e8, 2e8, start_count=1)
    with pytest.raises(ValueError, match="nearest_start_deg"):
        adler_worst_of_starts(1e8, 2e8, nearest_start_deg=1.5)
    with pytest.raises(ValueError, match="did not settle"):
        adler_acquire_ns(1e8, 2e8, [math.pi - math.asin(0.5)], max_steps=1000)
