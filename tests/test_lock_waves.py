"""Frequency, duty cycle and power from waveforms."""

import math

import numpy as np
import pytest

from ilfd.waves import duty_cycle, edge_frequency, mean_power_mw


def square(high_fraction, frequency=900e6, duration=40e-9, step=5e-12, delay=0.0):
    """A trapezoid wave between 0 and 1.8 V with 20 ps edges."""
    time = np.arange(0.0, duration, step)
    phase = np.remainder((time - delay) * frequency, 1.0)
    period = 1.0 / frequency
    edge = 20e-12 / period
    value = np.clip(np.minimum(phase / edge, (high_fraction - phase) / edge + 1.0), 0.0, 1.0)
    value[phase > high_fraction + edge] = 0.0
    return time, 1.8 * value


# Frequency of an edge train

def test_frequency_of_edges():
    edges = np.arange(0.0, 60e-9, 1 / 673.2e6)
    frequency, drift = edge_frequency(edges, 40e-9)
    print(f"{frequency / 1e6:.4f} MHz, halves differ by {drift:.2e}")
    assert frequency == pytest.approx(673.2e6, rel=1e-9)
    assert abs(drift) < 1e-9


def test_frequency_drift_sign():
    chirp = np.cumsum(np.linspace(1.5e-9, 1.4e-9, 60))
    _, rising = edge_frequency(chirp, 0.0)
    _, falling = edge_frequency(chirp[::-1] * -1 + chirp[-1] + chirp[0], 0.0)
    print(f"speeding up {rising:+.4f}, slowing down {falling:+.4f}")
    assert rising > 0.02
    assert falling < -0.02


def test_frequency_window():
    edges = np.concatenate([np.arange(0.0, 40e-9, 1 / 600e6), np.arange(40e-9, 60e-9, 1 / 700e6)])
    frequency, _ = edge_frequency(edges, 40e-9)
    assert frequency == pytest.approx(700e6, rel=1e-6)
    whole, _ = edge_frequency(edges, 0.0)
    assert whole < 680e6


def test_frequency_rejects_bad_edges():
    with pytest.raises(ValueError, match="need at least"):
        edge_frequency(np.arange(0.0, 60e-9, 1e-9), 58e-9)
    with pytest.raises(ValueError, match="increase"):
        edge_frequency(np.array([0.0, 2e-9, 1e-9, 3e-9, 4e-9, 5e-9]), 0.0)
    with pytest.raises(ValueError, match="finite"):
        edge_frequency(np.array([0.0, 1e-9, math.nan, 3e-9, 4e-9, 5e-9]), 0.0)


# Duty cycle

@pytest.mark.parametrize("fraction", [0.40, 0.50, 0.57])
def test_duty_of_known_wave(fraction):
    time, value = square(fraction)
    duty = duty_cycle(time, value, 0.9, 10e-9)
    print(f"high fraction {fraction}: duty {duty:.3f}%")
    assert duty == pytest.approx(100 * fraction, abs=0.1)


def test_duty_of_inverted_wave():
    time, value = square(0.43)
    assert duty_cycle(time, 1.8 - value, 0.9, 10e-9) == pytest.approx(57.0, abs=0.1)


def test_duty_rejects_bad_input():
    time, value = square(0.5)
    with pytest.raises(ValueError, match="need at least 4"):
        duty_cycle(time, value, 0.9, 38e-9)
    with pytest.raises(ValueError, match="NaN"):
        duty_cycle(time, np.where(time > 20e-9, math.nan, value), 0.9, 10e-9)
    with pytest.raises(ValueError, match="rising edges"):
        duty_cycle(time, np.full(time.size, 1.8), 0.9, 0.0)


# Supply power

def test_power_on_uneven_steps():
    time = np.concatenate([np.linspace(0.0, 10e-9, 11), np.linspace(10.1e-9, 20e-9, 1000)])
    current = np.where(time < 10e-9, -2e-3, -1e-3)
    power = mean_power_mw(time, current, 1.8, 0.0)
    print(f"2 mA then 1 mA at 1.8 V: {power:.4f} mW")
    assert power == pytest.approx(1.8 * 1.5, rel=0.03)
    assert -np.mean(current) * 1.8e3 < 1.9
    assert mean_power_mw(time, current, 1.8, 12e-9) == pytest.approx(1.8, rel=1e-9)


def test_power_sign():
    time = np.linspace(0.0, 10e-9, 101)
    assert mean_power_mw(time, np.full(101, -1e-3), 1.8, 0.0) == pytest.approx(1.8)
    assert mean_power_mw(time, np.full(101, 1e-3), 1.8, 0.0) == pytest.approx(-1.8)


def test_power_rejects_bad_input():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError, match="two samples"):
        mean_power_mw(time, np.full(101, -1e-3), 1.8, 20e-9)
    with pytest.raises(ValueError, match="vdd"):
        mean_power_mw(time, np.full(101, -1e-3), math.nan, 0.0)
    with pytest.raises(ValueError, match="NaN"):
        mean_power_mw(time, np.where(time > 5e-9, math.nan, -1e-3), 1.8, 0.0)
