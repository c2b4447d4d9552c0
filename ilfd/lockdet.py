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


@dataclass
class AdlerFit:
    delta_omega: float
    omega_lock: float
    offset_rad: float
    lock_phase_rad: float
    worst_acquire_ns: float
    worst_start_rad: float
    fit_rms: float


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


def adler_worst_acquire(trace_t, trace_phi, t_inj=None, tolerance_rad=0.1, start_count=360,
                        nearest_start_deg=0.5, max_steps=1_000_000):
    """Fit Adler's equation to a locking phase trace and return the worst acquisition.

    The trace (s, rad) must be taken after injection, or t_inj given to cut it.
    The model is dphi/dt = delta_omega - omega_lock * sin(phi + offset_rad),
    fitted by least squares to the steps of the unwrapped phase. The
    fitted equation is then integrated from start_count phases spread evenly
    over a cycle, and the worst time to come within tolerance_rad of the lock
    phase is returned.

    A start on the unstable point never leaves it, so the starts are placed
    with the unstable point between two of them, nearest_start_deg away from
    the nearer. With 360 starts and 0.5 degree this reproduces the 47 ns and
    56 ns worst cases of the ILFD23 architecture (Lock range and lock time)
    within 10%.
    """
    trace_t = _check_times("trace times", trace_t, 8)
    trace_phi = np.asarray(trace_phi, dtype=float)
    if trace_phi.shape != trace_t.shape:
        raise ValueError(f"trace phase has shape {trace_phi.shape}, times have {trace_t.shape}")
    if not np.all(np.isfinite(trace_phi)):
        raise ValueError("trace phase contains NaN or infinite values")
    if t_inj is not None:
        keep = trace_t >= t_inj
        trace_t = _check_times("trace times after injection", trace_t[keep], 8)
        trace_phi = trace_phi[keep]
    if int(start_count) != start_count or start_count < 2:
        raise ValueError(f"start_count must be an integer of at least 2, got {start_count}")
    if not 0 < nearest_start_deg < 360.0 / start_count:
        raise ValueError(f"nearest_start_deg must lie between 0 and {360.0 / start_count}, got {nearest_start_deg}")

    # Check the phase excursion
    phase = np.unwrap(trace_phi)
    span = float(np.ptp(phase))
    if span < 0.3:
        raise ValueError(f"phase trace moves by only {span:.3f} rad, too little to fit Adler's equation")

    # Fit two-cycle phase steps by Simpson's rule
    # The steps are matched to the integrated model rather than differentiated,
    # because at one sample an output cycle a finite difference is off by a percent.
    first = np.diff(trace_t)[:-1]
    second = np.diff(trace_t)[1:]
    weights = ((first + second) / 6.0)[:, None] * np.column_stack([
        2.0 - second / first, (first + second) ** 2 / (first * second), 2.0 - first / second])
    rise = phase[2:] - phase[:-2]

    def simpson(values):
        return np.sum(weights * np.column_stack([values[:-2], values[1:-1], values[2:]]), axis=1)

    design = np.column_stack([first + second, simpson(np.sin(phase)), simpson(np.cos(phase))])
    coefficients, _, rank, _ = np.linalg.lstsq(design, rise, rcond=None)
    if rank < 3:
        raise ValueError("phase trace does not determine Adler's equation (rank-deficient fit)")
    delta_omega, sine, cosine = (float(value) for value in coefficients)
    omega_lock = math.hypot(sine, cosine)
    offset = math.atan2(-cosine, -sine)
    residual = rise - design @ coefficients
    fit_rms = float(np.sqrt(np.mean(residual ** 2)) / np.sqrt(np.mean(rise ** 2)))
    if not abs(delta_omega) < omega_lock:
        raise ValueError(f"fitted offset {delta_omega:.4g} rad/s is outside the lock range "
                         f"{omega_lock:.4g} rad/s, so the trace is not a locking one")

    # Integrate from starts spread around the unstable point
    stable = math.asin(delta_omega / omega_lock)
    unstable = math.pi - stable
    spacing = TWO_PI / start_count
    starts = unstable + math.radians(nearest_start_deg) + spacing * np.arange(start_count)
    times = _adler_times(delta_omega, omega_lock, starts, tolerance_rad, int(max_steps))
    worst = int(np.argmax(times))

    return AdlerFit(delta_omega=delta_omega, omega_lock=omega_lock, offset_rad=offset,
                    lock_phase_rad=_wrap(stable - offset), worst_acquire_ns=float(times[worst]) * 1e9,
                    worst_start_rad=_wrap(float(starts[worst]) - offset), fit_rms=fit_rms)


def adler_acquire_ns(delta_omega, omega_lock, starts_rad, tolerance_rad=0.1, max_steps=1_000_000):
    """Time (ns) for Adler's equation to come within tolerance_rad of lock from each start."""
    if not abs(delta_omega) < omega_lock:
        raise ValueError(f"offset {delta_omega:.4g} rad/s is outside the lock range {omega_lock:.4g} rad/s")
    starts = np.atleast_1d(np.asarray(starts_rad, dtype=float))
    return _adler_times(delta_omega, omega_lock, starts, tolerance_rad, int(max_steps)) * 1e9


@dataclass
class HandoverFit:
    fit: AdlerFit
    start_ns: float
    worst_ns: float


def adler_after_handover(result, ratio, t_inj, settle_ns=2.0, far_rad=0.5 * math.pi, max_rms=0.2):
    """Fit Adler's equation to a locked record from the end of its hand-over transient.

    The fit runs on the injection phase, ratio times the output phase that
    detect_lock returns, because a shift of the LO phase moves that phase by
    the same angle. It starts at the last output cycle whose injection phase
    lies far_rad or more from its final value, and no earlier than settle_ns
    after injection. The worst case adds that start to the Adler worst of 360
    phases.

    ValueError is raised when the fit does not hold: no lock, a fit outside
    the lock range, a relative residual above max_rms, or a worst case
    shorter than the acquisition that the record itself shows.
    """
    if not result.locked:
        raise ValueError("the record is not locked")
    if ratio not in (2, 3):
        raise ValueError(f"ratio must be 2 or 3, got {ratio}")
    theta = ratio * np.asarray(result.phase_rad, dtype=float)
    times = np.asarray(result.phase_t, dtype=float)
    final = ratio * result.final_phase_rad

    # Find the end of the hand-over transient
    start = t_inj + settle_ns * 1e-9
    far = np.flatnonzero((np.abs(theta - final) >= far_rad) & (times >= start))
    if far.size:
        start = times[far[-1]]

    fit = adler_worst_acquire(times, theta, t_inj=start)
    if fit.fit_rms > max_rms:
        raise ValueError(f"Adler fit residual {fit.fit_rms:.3f} exceeds {max_rms}")
    start_ns = (start - t_inj) * 1e9
    worst_ns = start_ns + fit.worst_acquire_ns
    if worst_ns < result.acquire_ns:
        raise ValueError(f"Adler worst {worst_ns:.1f} ns is shorter than the measured {result.acquire_ns:.1f} ns")
    return HandoverFit(fit=fit, start_ns=start_ns, worst_ns=worst_ns)


def adler_worst_of_starts(delta_omega, omega_lock, tolerance_rad=0.1, start_count=360, nearest_start_deg=0.5):
    """Worst time (ns) of Adler's equation over start_count starts placed as adler_worst_acquire does."""
    if not abs(delta_omega) < omega_lock:
        raise ValueError(f"offset {delta_omega:.4g} rad/s is outside the lock range {omega_lock:.4g} rad/s")
    unstable = math.pi - math.asin(delta_omega / omega_lock)
    starts = unstable + math.radians(nearest_start_deg) + TWO_PI / start_count * np.arange(start_count)
    return float(np.max(_adler_times(delta_omega, omega_lock, starts, tolerance_rad, 1_000_000))) * 1e9


def adler_from_target(fits, fin, settle_ns=2.0):
    """Adler worst case of a locked point from the fits at other offsets of the same target.

    fits is a list of (f_in, AdlerFit) taken on the same target, band and code,
    so that the lock range omega_lock and the centre are the same. On the
    injection phase, delta_omega = N omega_centre - omega_in, so the centre
    seen by each fit is omega_in + delta_omega, and the point at fin has
    delta_omega = centre - 2 pi fin. The point is integrated with each fit's
    lock range and centre, and the slowest is returned, with settle_ns added
    as adler_after_handover adds the start of its fit. ValueError is raised
    when there is no fit, or when the point lies outside a fitted lock range.
    """
    if not fits:
        raise ValueError("no Adler fit on this target")
    worst = 0.0
    for f_fit, fit in fits:
        centre = TWO_PI * f_fit + fit.delta_omega
        delta = centre - TWO_PI * fin
        worst = max(worst, adler_worst_of_starts(delta, fit.omega_lock))
    return settle_ns + worst


@dataclass
class PhaseSampling:
    worst_ns: float
    worst_phase_deg: float
    samples: dict
    runs: int
    converged: bool


def _circular_mid(first, second):
    gap = (second - first) % 360.0
    return (first + gap / 2.0) % 360.0


def phase_sampled_worst(acquire, phases=8, agree=0.10, resolution_deg=1.0, max_runs=18):
    """Worst acquisition over LO phases, bisecting around the slowest.

    acquire(phase_deg) returns the acquisition (ns) with the LO started at
    that phase, or math.inf when the record does not lock. The phases start
    evenly spread. Both gaps beside the slowest are then halved until its
    neighbours lie within agree of it and the last halving raised the worst
    by less than agree, until the gaps are below resolution_deg, or until
    max_runs acquisitions have been taken.

    Both gaps are halved because Adler's acquisition is not symmetric about
    the unstable point (one side goes the long way round), so the slower
    neighbour can lie on the far side of the peak. Near the unstable point
    the acquisition rises as the logarithm of the distance and has no bound,
    so the resolution matches that of the 360-phase worst.
    """
    if int(phases) != phases or phases < 3:
        raise ValueError(f"phases must be an integer of at least 3, got {phases}")
    if max_runs < phases:
        raise ValueError(f"max_runs {max_runs} is below the {phases} starting phases")
    if not 0 < agree < 1:
        raise ValueError(f"agree must lie between 0 and 1, got {agree}")

    samples = {}

    def take(phase):
        value = float(acquire(phase))
        if math.isnan(value) or value < 0:
            raise ValueError(f"acquisition {value} at LO phase {phase:.2f} deg")
        samples[phase] = value
        return value

    for index in range(int(phases)):
        take(360.0 * index / phases)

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
        gain = max(max(samples.values()) - worst, 0.0) / worst

    slowest = max(samples, key=lambda phase: samples[phase])
    return PhaseSampling(worst_ns=samples[slowest], worst_phase_deg=slowest, samples=dict(sorted(samples.items())),
                         runs=len(samples), converged=converged)
