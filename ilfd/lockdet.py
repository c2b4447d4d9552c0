"""Lock detector."""

import math
from dataclasses import dataclass

import numpy as np

TWO_PI = 2.0 * math.pi


@dataclass
class LockResult:
    locked: bool
    acquire_ns: float
    final_phase_rad: float
    phase_t: np.ndarray
    phase_rad: np.ndarray
    frequency_ratio: float
    window_drift_rad: float
    held_cycles: int


def _check_times(name, values, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array, got shape {values.shape}")
    if values.size < minimum:
        raise ValueError(f"{name} has {values.size} values, need at least {minimum}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contains NaN or infinite values")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def _wrap(phase):
    return math.remainder(phase, TWO_PI)


def detect_lock(in_edges, out_edges, ratio, t_inj, bound_rad=0.2, hold_cycles=30, t_end=None):
    """Judge lock from rising-edge times (s) of the input and the output.

    The phase difference is the output phase less the input phase divided by
    ratio, both counted as 2*pi an edge, taken at every output edge with the
    input phase interpolated linearly between input edges. Lock is called
    when, after injection at t_inj, the difference stays within bound_rad of
    its mean over the last hold_cycles output cycles for at least hold_cycles
    cycles up to the end of the record, and a straight-line fit over those
    last cycles walks by no more than bound_rad.

    The defaults (0.2 rad, 30 cycles) suit outputs of 0.5 to 1 GHz with 150 to
    250 ns recorded after injection. With them a steady beat of more than
    0.11% of the output frequency is never called lock.

    ValueError is raised on unusable edge lists, on a record with fewer than
    2 * hold_cycles output cycles after t_inj, and on a truncated record, in
    which one edge train stops more than two periods (of the slower train)
    before the other or before t_end.
    """
    in_edges = _check_times("input edges", in_edges, 4)
    out_edges = _check_times("output edges", out_edges, 4)
    if ratio not in (2, 3):
        raise ValueError(f"ratio must be 2 or 3, got {ratio}")
    if not (math.isfinite(bound_rad) and bound_rad > 0):
        raise ValueError(f"bound_rad must be positive, got {bound_rad}")
    if int(hold_cycles) != hold_cycles or hold_cycles < 2:
        raise ValueError(f"hold_cycles must be an integer of at least 2, got {hold_cycles}")
    hold_cycles = int(hold_cycles)
    if not math.isfinite(t_inj):
        raise ValueError(f"t_inj must be finite, got {t_inj}")

    # Reject truncated records
    out_period = float(np.median(np.diff(out_edges)))
    margin = 2.0 * max(out_period, float(np.median(np.diff(in_edges))))
    if in_edges[-1] - out_edges[-1] > margin:
        raise ValueError(f"output edges stop at {out_edges[-1] * 1e9:.3f} ns, "
                         f"{(in_edges[-1] - out_edges[-1]) * 1e9:.3f} ns before the input's: truncated waveform")
    if out_edges[-1] - in_edges[-1] > margin:
        raise ValueError(f"input edges stop at {in_edges[-1] * 1e9:.3f} ns, "
                         f"{(out_edges[-1] - in_edges[-1]) * 1e9:.3f} ns before the output's: truncated waveform")
    if t_end is not None:
        last = min(in_edges[-1], out_edges[-1])
        if t_end - last > margin:
            raise ValueError(f"edges stop at {last * 1e9:.3f} ns, {(t_end - last) * 1e9:.3f} ns "
                             f"before the end of the record: truncated waveform")

    # Sample the phase difference at output edges
    usable = (out_edges >= in_edges[0]) & (out_edges <= in_edges[-1])
    times = out_edges[usable]
    out_phase = TWO_PI * np.flatnonzero(usable)
    in_phase = TWO_PI * np.interp(times, in_edges, np.arange(in_edges.size, dtype=float))
    phase = out_phase - in_phase / ratio

    post = times >= t_inj
    post_count = int(np.count_nonzero(post))
    if post_count < 2 * hold_cycles:
        raise ValueError(f"{post_count} output cycles after injection at {t_inj * 1e9:.3f} ns, "
                         f"need at least {2 * hold_cycles} to judge lock")

    # Centre the trace on its final mean
    window = slice(phase.size - hold_cycles, phase.size)
    final_mean = float(np.mean(phase[window]))
    shift = final_mean - _wrap(final_mean)
    phase = phase - shift
    final_mean -= shift

    # Measure the frequency ratio and the walk over the last cycles
    window_t = times[window]
    in_cycles = (in_phase[window][-1] - in_phase[window][0]) / TWO_PI
    frequency_ratio = (hold_cycles - 1) / in_cycles
    slope = np.polyfit(window_t - window_t[0], phase[window], 1)[0]
    window_drift = float(abs(slope) * (window_t[-1] - window_t[0]))

    # Find the last excursion outside the bound
    outside = np.flatnonzero(np.abs(phase - final_mean) > bound_rad)
    if outside.size == 0:
        settled_index = 0
        settled_t = times[0]
    else:
        last_out = int(outside[-1])
        settled_index = last_out + 1
        if settled_index >= phase.size:
            settled_t = math.inf
        else:
            side = math.copysign(1.0, phase[last_out] - final_mean)
            target = final_mean + side * bound_rad
            fraction = (target - phase[last_out]) / (phase[settled_index] - phase[last_out])
            settled_t = times[last_out] + fraction * (times[settled_index] - times[last_out])
    held = int(np.count_nonzero(post[settled_index:]))

    locked = held >= hold_cycles and window_drift <= bound_rad
    acquire_ns = max(settled_t - t_inj, 0.0) * 1e9 if locked else math.nan
    return LockResult(locked=bool(locked), acquire_ns=acquire_ns, final_phase_rad=final_mean,
                      phase_t=times, phase_rad=phase, frequency_ratio=float(frequency_ratio),
                      window_drift_rad=window_drift, held_cycles=held)


def _adler_times(delta_omega, omega_lock, starts, tolerance_rad, max_steps):
    lock = math.asin(delta_omega / omega_lock)
    step = 0.05 / (abs(delta_omega) + omega_lock)
    phase = np.array(starts, dtype=float)
    done = np.full(phase.size, math.nan)

    def rate(value):
        return delta_omega - omega_lock * np.sin(value)

    def distance(value):
        return np.abs(np.remainder(value - lock + math.pi, TWO_PI) - math.pi)

    # Step RK4 until every start is inside the tolerance
    gap = distance(phase)
    done[gap <= tolerance_rad] = 0.0
    for count in range(max_steps):
        if not np.isnan(done).any():
            break
        k1 = rate(phase)
        k2 = rate(phase + 0.5 * step * k1)
        k3 = rate(phase + 0.5 * step * k2)
        k4 = rate(phase + step * k3)
        phase = phase + step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
        new_gap = distance(phase)
        arrived = np.isnan(done) & (new_gap <= tolerance_rad)
        fraction = (gap[arrived] - tolerance_rad) / (gap[arrived] - new_gap[arrived])
        done[arrived] = (count + fraction) * step
        gap = new_gap
    if np.isnan(done).any():
        raise ValueError(f"{int(np.isnan(done).sum())} starting phases did not settle in {max_steps} steps")
    return done


def adler_acquire_ns(delta_omega, omega_lock, starts_rad, tolerance_rad=0.1, max_steps=1_000_000):
    """Time (ns) for Adler's equation to come within tolerance_rad of lock from each start."""
    if not abs(delta_omega) < omega_lock:
        raise ValueError(f"offset {delta_omega:.4g} rad/s is outside the lock range {omega_lock:.4g} rad/s")
    starts = np.atleast_1d(np.asarray(starts_rad, dtype=float))
    return _adler_times(delta_omega, omega_lock, starts, tolerance_rad, int(max_steps)) * 1e9


def adler_worst_of_starts(delta_omega, omega_lock, tolerance_rad=0.1, start_count=360, nearest_start_deg=0.5):
    """Worst time (ns) of Adler's equation over start_count evenly spread starts.

    A start on the unstable point never leaves it, so the starts are placed
    with the unstable point between two of them, nearest_start_deg away from
    the nearer. With 360 starts, 0.5 degree and 0.1 rad this gives the 47 ns
    and 56 ns worst cases of the ILFD23 architecture (Lock range and lock
    time) within 10%.
    """
    if int(start_count) != start_count or start_count < 2:
        raise ValueError(f"start_count must be an integer of at least 2, got {start_count}")
    if not 0 < nearest_start_deg < 360.0 / start_count:
        raise ValueError(f"nearest_start_deg must lie between 0 and {360.0 / start_count}, got {nearest_start_deg}")
    if not abs(delta_omega) < omega_lock:
        raise ValueError(f"offset {delta_omega:.4g} rad/s is outside the lock range {omega_lock:.4g} rad/s")
    unstable = math.pi - math.asin(delta_omega / omega_lock)
    starts = unstable + math.radians(nearest_start_deg) + TWO_PI / start_count * np.arange(start_count)
    return float(np.max(_adler_times(delta_omega, omega_lock, starts, tolerance_rad, 1_000_000))) * 1e9


# Eight evenly spread LO phases read at least EIGHT_PHASE_FRACTION of the 360-phase worst on Adler
# traces up to 99% of the lock range, with acquisition as detect_lock takes it (0.2 rad of output
# phase, 0.2 N rad of injection phase). A worst of eight under GUARD_NS bounds every phase under 80 ns.
EIGHT_PHASE_FRACTION = 0.22
GUARD_NS = 17.0


@dataclass
class PhaseSampling:
    worst_ns: float
    worst_phase_deg: float
    samples: dict
    runs: int
    converged: bool
    bisected: bool


def _circular_mid(first, second):
    gap = (second - first) % 360.0
    return (first + gap / 2.0) % 360.0


def phase_sampled_worst(acquire, phases=8, agree=0.10, resolution_deg=1.0, max_runs=18, guard_ns=None):
    """Worst acquisition over LO phases, bisecting around the slowest.

    acquire(phase_deg) returns the acquisition (ns) with the LO started at
    that phase, or math.inf when the record does not lock, which ends the
    sampling. The phases start evenly spread, at 0, 360/phases and so on,
    in that order. Where guard_ns is given and
    their worst is below it, the sampling ends there. Otherwise both gaps
    beside the slowest are halved until its neighbours lie within agree of
    it and the last halving raised the worst by less than agree, until the
    gaps are below resolution_deg, or until max_runs acquisitions have been
    taken, which leaves the sampling unconverged.

    Both gaps are halved because Adler's acquisition is not symmetric about
    the unstable point (one side goes the long way round), so the slower
    neighbour can lie on the far side of the peak. Near the unstable point
    the acquisition rises as the logarithm of the distance and has no bound,
    so the resolution matches that of the 360-phase worst.
    """
    if int(phases) != phases or phases < 3:
        raise ValueError(f"phases must be an integer of at least 3, got {phases}")
    if int(max_runs) != max_runs or max_runs < phases:
        raise ValueError(f"max_runs {max_runs} is below the {phases} starting phases")
    if not 0 < agree < 1:
        raise ValueError(f"agree must lie between 0 and 1, got {agree}")
    if guard_ns is not None and not (math.isfinite(guard_ns) and guard_ns > 0):
        raise ValueError(f"guard_ns must be positive, got {guard_ns}")

    samples = {}

    def take(phase):
        value = float(acquire(phase))
        if math.isnan(value) or value < 0:
            raise ValueError(f"acquisition {value} at LO phase {phase:.2f} deg")
        samples[phase] = value
        return value

    # Take the even phases, stopping at one that does not lock
    for index in range(int(phases)):
        if math.isinf(take(360.0 * index / phases)):
            break

    # Stop below the guard
    bisected = False
    if guard_ns is not None and max(samples.values()) < guard_ns:
        slowest = max(samples, key=lambda phase: samples[phase])
        return PhaseSampling(worst_ns=samples[slowest], worst_phase_deg=slowest, samples=dict(sorted(samples.items())),
                             runs=len(samples), converged=True, bisected=False)

    # Halve both gaps beside the slowest
    converged = False
    gain = math.inf
    while True:
        order = sorted(samples)
        slowest = max(order, key=lambda phase: samples[phase])
        worst = samples[slowest]
        index = order.index(slowest)
        before, after = order[index - 1], order[(index + 1) % len(order)]
        agreed = min(samples[before], samples[after]) >= (1 - agree) * worst
        gap = max((slowest - before) % 360.0, (after - slowest) % 360.0)
        if math.isinf(worst) or (agreed and gain < agree) or gap <= resolution_deg:
            converged = True
            break
        if len(samples) >= max_runs:
            break
        sides = sorted([before, after], key=lambda phase: -samples[phase])
        for side in sides[:max_runs - len(samples)]:
            middle = _circular_mid(side, slowest) if side == before else _circular_mid(slowest, side)
            take(middle)
        bisected = True
        gain = max(max(samples.values()) - worst, 0.0) / worst

    slowest = max(samples, key=lambda phase: samples[phase])
    return PhaseSampling(worst_ns=samples[slowest], worst_phase_deg=slowest, samples=dict(sorted(samples.items())),
                         runs=len(samples), converged=converged, bisected=bisected)


def acquisition_figure(sampling, unlocked_ns, limit_ns):
    """The acquisition to print for a phase sampling, or None where it stopped at its run cap.

    A phase that did not lock is printed as unlocked_ns, the record after
    injection, which must exceed limit_ns so that the figure fails its row.
    """
    if not (math.isfinite(limit_ns) and limit_ns > 0):
        raise ValueError(f"limit_ns must be positive, got {limit_ns}")
    if math.isinf(sampling.worst_ns):
        if not unlocked_ns > limit_ns:
            raise ValueError(f"an unlocked phase would print {unlocked_ns} ns, which does not exceed {limit_ns} ns")
        return float(unlocked_ns)
    if not sampling.converged:
        return None
    return sampling.worst_ns
