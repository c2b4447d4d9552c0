"""Trim search tests."""

import math

import pytest

from ilfd.search import CODES, bracketing, successive_approximation


def tuning(floor, base=83.0, power=1.04, band_ratio=1.38, stopped=()):
    """Free-running frequency against code and band, as the DAC current to a power."""
    def measure(code, band):
        assert 0 <= code < CODES and band in (0, 1), f"code {code}, band {band} out of range"
        if (code, band) in stopped:
            return 0.0
        value = floor * ((base + code) / base) ** power
        return value / band_ratio if band else value
    return measure


def counted(measure):
    calls = []

    def wrapped(code, band):
        calls.append((band, code))
        return measure(code, band)
    return wrapped, calls


@pytest.mark.parametrize("target", [452e6, 500e6, 612.3e6, 700e6, 777e6, 799e6, 330e6, 383e6])
def test_bracketing_matches_six_trials(target):
    measure = tuning(460e6)
    fast, fast_calls = counted(measure)
    slow, slow_calls = counted(measure)
    quick = bracketing(fast, target)
    reference = successive_approximation(slow, target)
    print(f"target {target / 1e6:.1f} MHz: band {quick.band} code {quick.code} in {len(fast_calls)} runs, "
          f"six trials band {reference.band} code {reference.code} in {len(slow_calls)} runs")
    assert (quick.band, quick.code) == (reference.band, reference.code)
    assert len(fast_calls) <= 5
    assert quick.frequency == measure(quick.code, quick.band)


def test_nearest_neighbour_both_orders():
    measure = tuning(460e6, power=1.0)
    step = 460e6 / 83.0
    below = measure(20, 0) + 0.3 * step
    above = measure(20, 0) + 0.7 * step
    assert bracketing(measure, below).code == 20
    assert bracketing(measure, above).code == 21
    assert successive_approximation(measure, below).code == 20
    assert successive_approximation(measure, above).code == 21


def test_band_one_when_floor_is_above_target():
    measure = tuning(460e6)
    result = bracketing(measure, 400e6)
    print(f"400 MHz: band {result.band}, code {result.code}, {result.frequency / 1e6:.2f} MHz")
    assert result.band == 1
    assert [run[:2] for run in result.runs[:2]] == [(0, 0), (1, 0)]
    assert abs(result.frequency - 400e6) < 0.01 * 400e6


def test_edges_of_the_code_range():
    measure = tuning(460e6)
    top = bracketing(measure, 2e9)
    bottom = bracketing(measure, 100e6)
    print(f"top: band {top.band} code {top.code}, {len(top.runs)} runs; "
          f"bottom: band {bottom.band} code {bottom.code}, {len(bottom.runs)} runs")
    assert (top.band, top.code) == (0, 63)
    assert (bottom.band, bottom.code) == (1, 0)
    assert successive_approximation(measure, 2e9).code == 63
    assert successive_approximation(measure, 100e6).code == 0


def test_stopped_code_is_too_fast():
    measure = tuning(460e6, stopped={(42, 0)})
    quick = bracketing(measure, 700e6)
    reference = successive_approximation(measure, 700e6)
    print(f"code 42 stopped: bracketing {quick.code} after {quick.runs}, six trials {reference.code}")
    assert (0, 42, 0.0) in quick.runs
    assert quick.code == reference.code == 41


def test_nonlinear_tuning_still_agrees():
    measure = tuning(460e6, power=1.25)
    for target in (480e6, 560e6, 640e6, 720e6, 800e6):
        quick = bracketing(measure, target)
        assert quick.code == successive_approximation(measure, target).code
        assert len(quick.runs) <= 6


@pytest.mark.parametrize("target", [math.nan, 0.0, -5e8])
def test_bad_target_raises(target):
    with pytest.raises(ValueError, match="target"):
        bracketing(tuning(460e6), target)


def test_garbled_measurement_raises():
    with pytest.raises(ValueError, match="measured frequency"):
        bracketing(lambda code, band: math.nan, 600e6)
    with pytest.raises(ValueError, match="measured frequency"):
        successive_approximation(lambda code, band: -1.0, 600e6)
