"""Trim search."""

import math
from dataclasses import dataclass, field

CODES = 64
BASE_UNITS = 83.0


@dataclass
class SearchResult:
    code: int
    band: int
    frequency: float
    runs: list = field(default_factory=list)


class Trial:
    """Frequencies measured in one band, with the logic's plausibility rule."""

    def __init__(self, measure, band, runs):
        self.measure = measure
        self.band = band
        self.runs = runs
        self.seen = {}

    def __call__(self, code):
        if code not in self.seen:
            value = float(self.measure(code, self.band))
            if math.isnan(value) or value < 0:
                raise ValueError(f"measured frequency {value} at code {code}, band {self.band}")
            self.seen[code] = value
            self.runs.append((self.band, code, value))
        return self.seen[code]


def _check_target(target):
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target must be a positive frequency, got {target}")


def _floor(measure, target, runs):
    """Count the floor at code 0, in band 1 as well when band 0 starts above the target."""
    trial = Trial(measure, 0, runs)
    if trial(0) > target:
        trial = Trial(measure, 1, runs)
        trial(0)
    return trial


def _nearer(trial, code, kept, target):
    """Keep code + 1 only if it is plausible and nearer the target, as the logic does."""
    if code == CODES - 1:
        return code
    floor = trial(0)
    above = trial(code + 1)
    plausible = above >= floor and above >= kept
    if plausible and abs(above - target) < abs(kept - target):
        return code + 1
    return code


def successive_approximation(measure, target):
    """Search MSB first, six trials and a neighbour, as ilfd_trim does.

    measure(code, band) returns the free-running output frequency (Hz); a
    stopped oscillator returns 0. A trial is kept when its frequency is below
    the target and not below the floor or the last kept frequency.
    """
    _check_target(target)
    runs = []
    trial = _floor(measure, target, runs)
    floor = trial(0)
    kept = floor
    code = 0
    for bit in range(5, -1, -1):
        candidate = code | (1 << bit)
        value = trial(candidate)
        if value < target and value >= floor and value >= kept:
            code = candidate
            kept = value
    code = _nearer(trial, code, kept, target)
    return SearchResult(code=code, band=trial.band, frequency=trial(code), runs=runs)


def bracketing(measure, target, base_units=BASE_UNITS, max_runs=16):
    """Find the logic's code in about four runs.

    The frequency is taken as nearly proportional to the DAC current
    base_units + code, so the floor predicts the crossing, each new run
    corrects it by secant, and the search stops once the largest code below
    the target (low) and the code above it (high) are both measured. The
    choice between them is the logic's nearest-neighbour rule.
    """
    _check_target(target)
    runs = []
    trial = _floor(measure, target, runs)
    floor = trial(0)

    # Bracket the crossing
    low = 0 if floor < target else None
    high = CODES
    if low is None:
        high = 0
    last_side = None
    same_side = 0
    while low is not None and high - low > 1:
        if len(runs) >= max_runs:
            raise RuntimeError(f"search did not bracket the target in {max_runs} runs: {runs}")

        # Predict the crossing from the nearest measured points
        below = [(code, value) for code, value in trial.seen.items() if code <= low]
        above = [(code, value) for code, value in trial.seen.items() if high <= code < CODES]
        if above:
            (c0, f0), (c1, f1) = max(below), min(above)
        else:
            points = sorted(trial.seen.items())
            (c0, f0), (c1, f1) = (points[-2], points[-1]) if len(points) > 1 else ((-base_units, 0.0), points[0])
        crossing = c0 + (target - f0) * (c1 - c0) / (f1 - f0) if f1 > f0 else (low + high) / 2

        # Bisect when the secant lands on one side three times running
        code = math.floor(crossing) if same_side < 3 else (low + high) // 2
        code = min(max(code, low + 1), high - 1)

        value = trial(code)
        side = value < target and value >= floor and value >= trial(low)
        same_side = same_side + 1 if side == last_side else 1
        last_side = side
        if side:
            low = code
        else:
            high = code

    if low is None:
        low = 0
    code = _nearer(trial, low, trial(low), target)
    return SearchResult(code=code, band=trial.band, frequency=trial(code), runs=runs)
