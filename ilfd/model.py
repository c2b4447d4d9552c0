"""Free-running frequency model."""

import json
import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ilfd.search import BASE_UNITS, CODES, search, target_count, window_count

BITS = 6
RATIOS = (2, 3)
BANDS = (0, 1)
LO_LOW = 1.70e9
LO_HIGH = 1.90e9
LO_STEP = 1e6
WINDOW = 256
F_REF = 32e6
FULL_SCALE = CODES - 1
I_MID = math.sqrt(BASE_UNITS * (BASE_UNITS + FULL_SCALE))


def bit(code, index):
    return (code >> index) & 1


@dataclass(frozen=True)
class Law:
    """Free-running tank frequency against band and code in each ratio.

    ln f = ln K[ratio, band] + alpha[ratio, band] * x + curvature * x**2, with
    x = ln(I / I_MID) and I = I0 + sum of w[b] * bit b of the code, in DAC
    unit devices (I0 = BASE_UNITS, 64 units). The weights and the curvature are shared by
    both bands and ratios, because one DAC feeds the gyrator tails in every
    mode and the tuning law's bend comes from the gyrator's own devices.
    """

    weights: tuple
    scale: dict
    exponent: dict
    curvature: float = 0.0

    def current(self, code):
        return BASE_UNITS + sum(weight * bit(code, index) for index, weight in enumerate(self.weights))

    def frequency(self, ratio, band, code):
        # A fitted law that leaves a code no DAC current has no tank there
        current = self.current(code)
        if current <= 0:
            return 0.0
        x = math.log(current / I_MID)
        return self.scale[ratio, band] * math.exp(self.exponent[ratio, band] * x + self.curvature * x * x)


def law_to_json(law):
    """The law's parameters as JSON, with the (ratio, band) keys written as "ratio,band"."""
    return json.dumps({"weights": list(law.weights), "curvature": law.curvature,
                       "scale": {f"{r},{b}": v for (r, b), v in law.scale.items()},
                       "exponent": {f"{r},{b}": v for (r, b), v in law.exponent.items()}})


def law_from_json(text):
    """A law written by law_to_json; a missing or garbled field raises ValueError."""
    try:
        data = json.loads(text)
        weights = tuple(float(value) for value in data["weights"])
        scale = {tuple(int(part) for part in key.split(",")): float(value) for key, value in data["scale"].items()}
        exponent = {tuple(int(part) for part in key.split(",")): float(value)
                    for key, value in data["exponent"].items()}
        curvature = float(data["curvature"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ValueError(f"not a law: {error}") from None
    missing = [(ratio, band) for ratio in RATIOS for band in BANDS if (ratio, band) not in scale or (ratio, band) not in exponent]
    if len(weights) != BITS or missing:
        raise ValueError(f"not a law: {len(weights)} weights, no scale or exponent for {missing}")
    return Law(weights, scale, exponent, curvature)


# Sweep data
def _checked(points):
    """Check sweep points {ratio: [(band, code, frequency), ...]} and return them as (ratio, band, code, f) rows."""
    if not isinstance(points, dict) or not points:
        raise ValueError("sweep points must be a non-empty mapping of ratio to (band, code, frequency) points")
    rows = []
    for ratio, sweep in points.items():
        if ratio not in RATIOS:
            raise ValueError(f"ratio {ratio!r} is neither 2 nor 3")
        for point in sweep:
            if not isinstance(point, (tuple, list)) or len(point) != 3:
                raise ValueError(f"divide-by-{ratio}: sweep point {point!r} is not (band, code, frequency)")
            band, code, frequency = point
            if band not in BANDS or isinstance(band, bool):
                raise ValueError(f"divide-by-{ratio}: band {band!r} is neither 0 nor 1")
            if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
                raise ValueError(f"divide-by-{ratio}: code {code!r} is not an integer from 0 to {CODES - 1}")
            if not isinstance(frequency, numbers.Real) or not math.isfinite(frequency) or frequency <= 0:
                raise ValueError(f"divide-by-{ratio}, band {band}, code {code}: frequency {frequency!r} "
                                 "is not a finite positive number")
            rows.append((ratio, band, int(code), float(frequency)))

    # Every ratio and band present, two codes in each ratio, and every bit both set and clear
    for ratio in RATIOS:
        for band in BANDS:
            if not any((r, b) == (ratio, band) for r, b, _, _ in rows):
                raise ValueError(f"divide-by-{ratio}, band {band}: no sweep point")
            codes = {code for r, b, code, _ in rows if (r, b) == (ratio, band)}
            if len(codes) < 2:
                raise ValueError(f"divide-by-{ratio}, band {band}: {len(codes)} distinct codes in the sweep, "
                                 "at least 2 are needed")
    for index in range(BITS):
        states = {bit(code, index) for _, _, code, _ in rows}
        if states != {0, 1}:
            raise ValueError(f"bit {index} is {'never set' if 1 not in states else 'never clear'} in the sweep, "
                             "so its weight cannot be fitted")
    unknowns = (BITS - 1) + 2 * len(RATIOS) * len(BANDS) + 1
    if len(rows) <= unknowns:
        raise ValueError(f"{len(rows)} sweep points for {unknowns} parameters, at least {unknowns + 1} are needed")
    return rows


# Fit in log frequency
def fit(points):
    """Fit the law to sweep points {ratio: [(band, code, frequency), ...]}.

    The weights are fitted with their sum held at the DAC's 63 units, because
    a common scale of the weights is the same law with another I0 and trades
    against the exponents. Each band has its own exponent, because the band
    capacitor changes how much of C_x follows the gyrator's current.
    """
    rows = _checked(points)
    groups = [(ratio, band) for ratio in RATIOS for band in BANDS]
    group = np.array([groups.index((ratio, band)) for ratio, band, _, _ in rows])
    bits = np.array([[bit(code, index) for index in range(BITS)] for _, _, code, _ in rows], dtype=float)
    log_f = np.log([frequency for *_, frequency in rows])

    def unpack(x):
        weights = np.append(x[:BITS - 1], FULL_SCALE - np.sum(x[:BITS - 1]))
        rest = x[BITS - 1:]
        return weights, rest[:len(groups)], rest[len(groups):2 * len(groups)], rest[-1]

    def residuals(x):
        weights, log_scale, exponent, curvature = unpack(x)
        current = BASE_UNITS + bits @ weights
        if np.any(current <= 0):
            return np.full(log_f.size, 1e3)
        position = np.log(current / I_MID)
        return log_scale[group] + exponent[group] * position + curvature * position ** 2 - log_f

    # Start from the nominal DAC and each band's slope between its lowest and highest codes
    nominal = 2.0 ** np.arange(BITS)
    position = np.log((BASE_UNITS + bits @ nominal) / I_MID)
    exponent = np.ones(len(groups))
    for index in range(len(groups)):
        mine = np.flatnonzero(group == index)
        low, high = mine[np.argmin(position[mine])], mine[np.argmax(position[mine])]
        if position[high] > position[low]:
            exponent[index] = (log_f[high] - log_f[low]) / (position[high] - position[low])
    log_scale = np.array([np.mean(log_f[group == index] - exponent[index] * position[group == index])
                          for index in range(len(groups))])
    start = np.concatenate([nominal[:BITS - 1], log_scale, exponent, [0.0]])
    result = least_squares(residuals, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=5000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ValueError(f"the fit of the law did not converge: {result.message}")
    if np.linalg.matrix_rank(result.jac) < start.size:
        raise ValueError("the sweep's codes do not separate the bits' weights from the exponents")
    weights, log_scale, exponent, curvature = unpack(result.x)
    return Law(tuple(float(w) for w in weights),
               {g: float(np.exp(s)) for g, s in zip(groups, log_scale)},
               {g: float(e) for g, e in zip(groups, exponent)},
               float(curvature))


def fit_error(law, points):
    """Largest |law / measured - 1| over the sweep points, in %, with its (ratio, band, code)."""
    rows = _checked(points)
    errors = [(abs(law.frequency(ratio, band, code) / frequency - 1) * 100, (ratio, band, code))
              for ratio, band, code, frequency in rows]
    return worst(errors)


def worst(values):
    """The largest of (value, where) pairs."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick the worst of")
    return max(values, key=lambda item: item[0])


def least(values):
    """The smallest of (value, where) pairs."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick the least of")
    return min(values, key=lambda item: item[0])


# Search residual
def targets(low=LO_LOW, high=LO_HIGH, step=LO_STEP):
    return [low + index * step for index in range(round((high - low) / step) + 1)]


def trimmed(law, ratio, lo, window=WINDOW, f_ref=F_REF):
    """Band and code that the product's search chooses for an LO on the law."""
    def counts(band, code):
        return window_count(law.frequency(ratio, band, code) / 2, window, f_ref)
    trim = search(counts, target_count(lo, ratio, window, f_ref))
    return trim.band, trim.code


def search_residual(law, ratios=RATIOS, window=WINDOW, f_ref=F_REF, lo_targets=None):
    """Worst |f(chosen) - f_lo / N| / (f_lo / N) in %, with (ratio, f_lo, band, code) where it happens."""
    errors = []
    for ratio in ratios:
        for lo in targets() if lo_targets is None else lo_targets:
            band, code = trimmed(law, ratio, lo, window, f_ref)
            wanted = lo / ratio
            errors.append((abs(law.frequency(ratio, band, code) - wanted) / wanted * 100, (ratio, lo, band, code)))
    return worst(errors)


# Code range
def range_margins(law, ratios=RATIOS):
    """Margins in % (positive covers) of band 0, code 63 over 1.90 GHz / N and of band 1, code 0 under 1.70 GHz / N."""
    margins = {}
    for ratio in ratios:
        margins[ratio, "top"] = (law.frequency(ratio, 0, CODES - 1) / (LO_HIGH / ratio) - 1) * 100
        margins[ratio, "bottom"] = (1 - law.frequency(ratio, 1, 0) / (LO_LOW / ratio)) * 100
    return margins


def range_margin(law, ratios=RATIOS):
    """The least range margin in %, with (ratio, end)."""
    return least((value, where) for where, value in range_margins(law, ratios).items())


def band_overlap(law, ratio):
    """Band 1 at code 63 over band 0 at code 0, less 1, in %: negative is a gap between the bands."""
    floor = law.frequency(ratio, 0, 0)
    return (law.frequency(ratio, 1, CODES - 1) / floor - 1) * 100 if floor > 0 else math.inf


def largest_step(law):
    """Largest change of DAC current from a code to the next, in % of that code's current, with the code."""
    return worst((abs(law.current(code + 1) / law.current(code) - 1) * 100 if law.current(code) > 0 else math.inf, code)
                 for code in range(CODES - 1))


# Temperature
def drift_ppm_per_k(cold, hot, temp_cold, temp_hot, ratio, band, code):
    """Frequency drift at a fixed code between two corners' laws, in ppm/K of their mean."""
    if temp_hot == temp_cold:
        raise ValueError("the two laws must come from different temperatures")
    f_cold = cold.frequency(ratio, band, code)
    f_hot = hot.frequency(ratio, band, code)
    return (f_hot - f_cold) / (0.5 * (f_hot + f_cold)) / (temp_hot - temp_cold) * 1e6


def temperature_headroom(half_width_pct, residual_pct, drift):
    """Temperature change (K) at a fixed code that uses up the lock half-width left after the residual."""
    left = half_width_pct - residual_pct
    if left <= 0:
        return 0.0
    if drift == 0:
        return math.inf
    return left / (abs(drift) * 1e-4)


# Phase noise
def locked_phase_noise_estimate(input_dbc_hz, ratio):
    """Locked output phase noise (dBc/Hz) as the input's less 20 log10 N.

    This is an estimate, not a simulation: ngspice has no periodic noise
    analysis, so the divider's own noise is not included.
    """
    return input_dbc_hz - 20 * math.log10(ratio)
