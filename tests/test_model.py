"""Frequency model."""

import math

import numpy as np
import pytest

from ilfd import model
from ilfd.search import BASE_UNITS

CODES = [0, 1, 2, 4, 8, 16, 24, 32, 48, 63]
EXPONENTS = {(2, 0): 0.88, (2, 1): 0.88, (3, 0): 0.96, (3, 1): 0.96}
FLOORS = {(2, 0): 825e6, (2, 1): 600e6, (3, 0): 531e6, (3, 1): 383e6}


def law(weights=(1, 2, 4, 8, 16, 32), floors=FLOORS, curvature=-0.28, exponents=EXPONENTS):
    """A law whose code 0 in each ratio and band runs at the given floor."""
    scale = {group: 1.0 for group in floors}
    shape = model.Law(tuple(weights), scale, dict(exponents), curvature)
    return model.Law(tuple(weights), {group: floor / shape.frequency(*group, 0) for group, floor in floors.items()},
                     dict(exponents), curvature)


def sweep(truth, codes=CODES, wiring=lambda code: code):
    return {ratio: [(band, code, truth.frequency(ratio, band, wiring(code)))
                    for band in model.BANDS for code in codes] for ratio in model.RATIOS}


# Fit

def test_fit_recovers_known_law():
    truth = law(weights=(1.1, 1.9, 4.2, 7.7, 16.3, 31.8))
    fitted = model.fit(sweep(truth))
    print(f"weights {np.round(fitted.weights, 4)}, curvature {fitted.curvature:.4f}")
    assert fitted.weights == pytest.approx(truth.weights, abs=1e-6)
    assert fitted.curvature == pytest.approx(truth.curvature, abs=1e-7)
    for group in FLOORS:
        assert fitted.exponent[group] == pytest.approx(truth.exponent[group], abs=1e-7)
        assert fitted.scale[group] == pytest.approx(truth.scale[group], rel=1e-7)


def test_fit_recovers_each_bands_exponent():
    exponents = {(2, 0): 0.91, (2, 1): 0.86, (3, 0): 1.15, (3, 1): 1.04}
    truth = law(exponents=exponents)
    fitted = model.fit(sweep(truth))
    print("exponents " + ", ".join(f"{group}: {fitted.exponent[group]:.4f}" for group in exponents))
    for group, value in exponents.items():
        assert fitted.exponent[group] == pytest.approx(value, abs=1e-7)
    assert model.fit_error(fitted, sweep(truth))[0] < 1e-6


def test_fit_shows_bit5_wired_to_code4():
    def miswired(code):
        return (code & 31) | ((code >> 4) & 1) << 5

    fitted = model.fit(sweep(law(), wiring=miswired))
    print(f"weights {np.round(fitted.weights, 3)}")
    assert fitted.weights[4] == pytest.approx(48, abs=1e-4)
    assert fitted.weights[5] == pytest.approx(0, abs=1e-4)


def test_fit_with_the_bench_plan():
    codes = {(2, 0): [15, 16, 0, 63], (2, 1): [31, 32, 63], (3, 0): [0, 1, 2, 3, 4, 63], (3, 1): [7, 8]}
    truth = law()
    points = {}
    for (ratio, band), group_codes in codes.items():
        points.setdefault(ratio, []).extend((band, code, truth.frequency(ratio, band, code)) for code in group_codes)
    fitted = model.fit(points)
    assert fitted.weights == pytest.approx(truth.weights, abs=1e-5)


@pytest.mark.parametrize("bad, message", [
    ((0, 64, 800e6), "code"),
    ((0, 1.5, 800e6), "code"),
    ((2, 0, 800e6), "band"),
    ((0, 0, float("nan")), "finite positive"),
    ((0, 0, -800e6), "finite positive"),
    ((0, 0, "800e6"), "finite positive"),
    ((0, 0), "not \\(band, code, frequency\\)"),
])
def test_garbled_point_raises(bad, message):
    points = sweep(law())
    points[2] = points[2] + [bad]
    with pytest.raises(ValueError, match=message):
        model.fit(points)


def test_garbled_sweep_raises():
    with pytest.raises(ValueError, match="non-empty"):
        model.fit({})
    with pytest.raises(ValueError, match="non-empty"):
        model.fit([(0, 0, 800e6)])
    points = sweep(law())
    points[4] = points[2]
    with pytest.raises(ValueError, match="neither 2 nor 3"):
        model.fit(points)


def test_missing_points_raise():
    points = sweep(law())

    # a whole band missing
    no_band = {ratio: [point for point in sweep_points if not (ratio == 3 and point[0] == 1)]
               for ratio, sweep_points in points.items()}
    with pytest.raises(ValueError, match="divide-by-3, band 1: no sweep point"):
        model.fit(no_band)

    # a ratio missing
    with pytest.raises(ValueError, match="divide-by-3"):
        model.fit({2: points[2]})

    # a bit never set
    no_bit3 = {ratio: [point for point in sweep_points if not point[1] & 8] for ratio, sweep_points in points.items()}
    with pytest.raises(ValueError, match="bit 3 is never set"):
        model.fit(no_bit3)

    # too few points for the parameters
    few = {ratio: [point for point in sweep_points if point[1] in (0, 63, 1 << ratio)]
           for ratio, sweep_points in points.items()}
    with pytest.raises(ValueError, match="parameters"):
        model.fit(few)


# Search residual

def test_search_lands_on_known_code():
    truth = law(curvature=0.0)
    for ratio, band, code in [(2, 0, 5), (2, 0, 40), (2, 1, 10), (3, 0, 11), (3, 1, 20)]:
        lo = ratio * truth.frequency(ratio, band, code)
        chosen = model.trimmed(truth, ratio, lo)
        print(f"divide-by-{ratio} at {lo / 1e9:.4f} GHz: band/code {chosen}, wanted {band}/{code}")
        assert chosen == (band, code)
        residual, where = model.search_residual(truth, ratios=(ratio,), lo_targets=[lo])
        assert residual < 0.05
        assert where[2:] == (band, code)


def test_residual_doubles_with_the_step():
    # floors a little under the lowest target, so every target lies inside band 0
    floors = {(2, 0): 0.99 * 850e6, (2, 1): 0.99 * 850e6 / 1.4, (3, 0): 0.99 * 1.7e9 / 3,
              (3, 1): 0.99 * 1.7e9 / 3 / 1.4}
    single = model.search_residual(law(floors=floors, curvature=0.0))[0]
    double = model.search_residual(law(weights=(2, 4, 8, 16, 32, 64), floors=floors, curvature=0.0))[0]
    print(f"residual {single:.3f}% with unit steps, {double:.3f}% with double steps")
    assert 0.3 < single < 0.8
    assert 1.6 < double / single < 2.4


def test_residual_catches_bit5_wired_to_code4():
    # band 0 needs codes from about 29 up, as at ss_hot
    floors = {(2, 0): 650e6, (2, 1): 469e6, (3, 0): 407e6, (3, 1): 300e6}
    clean = model.search_residual(law(floors=floors))[0]
    faulty = model.search_residual(law(weights=(1, 2, 4, 8, 48, 0), floors=floors))[0]
    print(f"residual {clean:.3f}% clean, {faulty:.3f}% with bit 5 on code4")
    assert clean < 1.0
    assert faulty > 5.0


# Worst and least

@pytest.mark.parametrize("values", [[(0.4, "a"), (0.9, "b")], [(0.9, "b"), (0.4, "a")]])
def test_worst_either_order(values):
    assert model.worst(values) == (0.9, "b")
    assert model.least(values) == (0.4, "a")


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        model.worst([])
    with pytest.raises(ValueError):
        model.least([])


@pytest.mark.parametrize("top_first", [True, False])
def test_range_margin_picks_the_least_end(top_first):
    # divide-by-2 top 1 GHz against 950 MHz (+5.3%), bottom 800 MHz against 850 (+5.9%)
    floors = {(2, 0): 1e9, (2, 1): 800e6, (3, 0): 1e9, (3, 1): 400e6}
    exponents = {group: 0.0 for group in floors}
    flat = law(floors=floors, exponents=exponents, curvature=0.0)
    if not top_first:
        floors[2, 1] = 910e6
        flat = law(floors=floors, exponents=exponents, curvature=0.0)
    margin, where = model.range_margin(flat)
    print(f"least margin {margin:+.2f}% at {where}")
    assert where == ((2, "top") if top_first else (2, "bottom"))
    expected = (1e9 / 950e6 - 1) * 100 if top_first else (1 - 910e6 / 850e6) * 100
    assert margin == pytest.approx(expected, rel=1e-9)


def test_band_overlap_shows_a_gap():
    floors = {(2, 0): 1e9, (2, 1): 500e6, (3, 0): 700e6, (3, 1): 600e6}
    gap = law(floors=floors, curvature=0.0)
    print(f"overlap {model.band_overlap(gap, 2):+.2f}% in divide-by-2, {model.band_overlap(gap, 3):+.2f}% in divide-by-3")
    assert model.band_overlap(gap, 2) < 0
    assert model.band_overlap(gap, 3) > 0


def test_largest_step():
    step, code = model.largest_step(law())
    assert step == pytest.approx(100 / BASE_UNITS, rel=1e-9)
    assert code == 0
    # bit 5 on code4: code 31 carries I0 + 63 units and code 32 only I0
    step, code = model.largest_step(law(weights=(1, 2, 4, 8, 48, 0)))
    assert step == pytest.approx(63 / (BASE_UNITS + 63) * 100, rel=1e-9)
    assert code == 31


# Temperature and phase noise

def test_drift_and_headroom():
    cold = law()
    hot = law(floors={group: 0.9 * floor for group, floor in FLOORS.items()})
    drift = model.drift_ppm_per_k(cold, hot, -40, 105, 2, 0, 20)
    expected = -0.1 / 0.95 / 145 * 1e6
    print(f"drift {drift:.1f} ppm/K")
    assert drift == pytest.approx(expected, rel=1e-9)
    assert model.drift_ppm_per_k(hot, cold, 105, -40, 2, 0, 20) == pytest.approx(drift, rel=1e-12)
    kelvin = model.temperature_headroom(4.5, 0.5, drift)
    assert kelvin == pytest.approx(4.0 / (abs(drift) * 1e-4), rel=1e-9)
    assert model.temperature_headroom(0.5, 0.6, drift) == 0.0
    with pytest.raises(ValueError):
        model.drift_ppm_per_k(cold, hot, 27, 27, 2, 0, 20)


def test_phase_noise_estimate():
    assert model.locked_phase_noise_estimate(-120.0, 2) == pytest.approx(-126.0206, abs=1e-4)
    assert model.locked_phase_noise_estimate(-120.0, 3) == pytest.approx(-129.5424, abs=1e-4)


def test_law_round_trip_and_garbled_file():
    law = model.Law((1.0, 2.0, 4.0, 8.0, 16.0, 32.0), {(r, b): 9e8 + r + b for r in (2, 3) for b in (0, 1)},
                    {(r, b): 0.8 + 0.01 * r for r in (2, 3) for b in (0, 1)}, 0.02)
    again = model.law_from_json(model.law_to_json(law))
    assert again == law
    with pytest.raises(ValueError):
        model.law_from_json('{"weights": [1, 2, 4, 8, 16, 32], "curvature": 0}')
    with pytest.raises(ValueError):
        model.law_from_json("not json")


def test_law_with_no_current_at_a_code():
    # a fit that leaves codes 16 to 31 without DAC current (bit 4 at -80 units) has no tank there,
    # and the search still ends with a residual, the other band covering the gap
    broken = law(weights=(1, 2, 4, 8, -80, 128))
    assert broken.frequency(2, 0, 16) == 0.0
    residual, _ = model.search_residual(broken)
    assert math.isfinite(residual)
    assert math.isinf(model.largest_step(broken)[0])
