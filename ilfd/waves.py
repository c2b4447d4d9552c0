"""Waveform reading and edges."""

import math
from pathlib import Path

import numpy as np


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_row(text, line_number, path):
    try:
        return [float(token) for token in text.split()]
    except ValueError:
        raise ValueError(f"{path}:{line_number}: non-numeric value in {text.strip()!r}") from None


def load_wrdata(path, names):
    """Read an ngspice wrdata file and return (time, {name: values}).

    Both layouts are accepted: a time/value pair of columns for every vector
    (the default), or one time column followed by one column a vector
    (set wr_singlescale). An optional first line of vector names
    (set wr_vecnames) is skipped.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("load_wrdata needs at least one vector name")
    if len(set(names)) != len(names):
        raise ValueError(f"duplicate vector names: {names}")
    if not path.is_file():
        raise ValueError(f"wrdata file not found: {path}")

    # Collect numeric rows
    rows = []
    width = None
    with path.open() as handle:
        for line_number, text in enumerate(handle, start=1):
            if not text.strip():
                continue
            tokens = text.split()
            if not rows and width is None and not any(_is_number(token) for token in tokens):
                width = len(tokens)
                continue
            row = _parse_row(text, line_number, path)
            if width is None:
                width = len(row)
            if len(row) != width:
                raise ValueError(f"{path}:{line_number}: {len(row)} columns where {width} were expected")
            rows.append(row)
    if not rows:
        raise ValueError(f"wrdata file has no data rows: {path}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}: NaN or infinite value in data row {bad + 1}")

    # Split by layout
    count = len(names)
    if width == 2 * count:
        time = data[:, 0]
        for index in range(1, count):
            other = data[:, 2 * index]
            if not np.allclose(other, time, rtol=1e-12, atol=0.0):
                raise ValueError(f"{path}: time column of '{names[index]}' differs from that of '{names[0]}'")
        values = {name: data[:, 2 * index + 1].copy() for index, name in enumerate(names)}
    elif width == count + 1:
        time = data[:, 0]
        values = {name: data[:, index + 1].copy() for index, name in enumerate(names)}
    else:
        raise ValueError(f"{path}: {width} columns fit neither {2 * count} (time/value pairs) "
                         f"nor {count + 1} (single scale) for {count} vectors")

    # Check the time axis
    if time.size < 2:
        raise ValueError(f"{path}: only {time.size} time point")
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise ValueError(f"{path}: time does not increase after {time[bad]:.6e} s (data row {bad + 1})")
    return time.copy(), values


def _check_samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and value must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("waveform time does not increase strictly")
    return t, v


def rising_edges(t, v, threshold, hysteresis=None, min_edges=2):
    """Return the times at which v rises through threshold.

    An edge is counted only after v has been at or below
    threshold - hysteresis, and its time is interpolated linearly between the
    two samples that straddle the threshold. The hysteresis defaults to 5% of
    the peak-to-peak value.
    """
    t, v = _check_samples(t, v)
    if not math.isfinite(threshold):
        raise ValueError(f"threshold must be finite, got {threshold}")
    if hysteresis is None:
        hysteresis = 0.05 * float(np.ptp(v))
    if not (math.isfinite(hysteresis) and hysteresis >= 0):
        raise ValueError(f"hysteresis must be finite and not negative, got {hysteresis}")

    # Arm below the low level, fire at the threshold
    low = threshold - hysteresis
    edges = []
    armed = False
    for index in range(v.size):
        if armed and v[index] >= threshold and index > 0:
            before, after = v[index - 1], v[index]
            fraction = (threshold - before) / (after - before) if after != before else 0.0
            edges.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
            armed = False
        if v[index] <= low and (hysteresis > 0 or v[index] < threshold):
            armed = True

    if len(edges) < min_edges:
        raise ValueError(f"found {len(edges)} rising edges through {threshold:.4g}, need at least {min_edges}")
    return np.array(edges)


def edge_frequency(edges, start, end=math.inf, min_edges=5):
    """Return the mean frequency of the edges in [start, end] and the relative change between its halves."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges do not increase strictly")
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < min_edges:
        raise ValueError(f"{inside.size} edges between {start * 1e9:.3f} and {end * 1e9:.3f} ns, "
                         f"need at least {min_edges}")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    middle = inside.size // 2
    first = middle / (inside[middle] - inside[0])
    second = (inside.size - 1 - middle) / (inside[-1] - inside[middle])
    return float(frequency), float(second / first - 1.0)


def duty_cycle(t, v, threshold, start):
    """Return the high time of v over its period in percent, from the rising edges after start."""
    t, v = _check_samples(t, v)
    rise = rising_edges(t, v, threshold)
    fall = rising_edges(t, -v, -threshold)
    rise = rise[rise > start]
    fall = fall[fall > start]
    if rise.size < 4 or fall.size < 4:
        raise ValueError(f"{rise.size} rising and {fall.size} falling edges after {start * 1e9:.3f} ns, "
                         f"need at least 4 of each")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    highs = [after[0] - edge for edge in rise[:-1] for after in [fall[fall > edge]] if after.size]
    return float(100.0 * np.mean(highs) / period)


def mean_power_mw(t, current, vdd, start):
    """Return the mean power (mW) drawn from a supply over [start, end], time-weighted.

    ngspice reports the current into a source's positive node, so a supply
    that delivers power shows a negative current.
    """
    t, current = _check_samples(t, current)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples after {start * 1e9:.3f} ns")
    span = t[keep][-1] - t[keep][0]
    times, values = t[keep], current[keep]
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2.0
    return float(-charge / span * vdd * 1e3)
