"""Lock-range law."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilfd.waves import load_wrdata

LO_PHASES = (0.0, 90.0, 180.0, 270.0)
FIT_POINTS = 3


@dataclass
class Injection:
    eta: float
    injected: float
    oscillator: float
    forward: complex
    image: complex


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return float(value)


def half_width(eta, f0, q):
    """Half-width of the locked band at the output, in the unit of f0.

    This is Eq. 10 of A Dual-Modulus Injection-Locked Frequency Divider with
    Large Locking Range (Section 2), w_L = eta w_r / (2 Q).
    """
    eta = _positive("eta", eta)
    f0 = _positive("f0", f0)
    q = _positive("q", q)
    return eta * f0 / (2 * q)


def _sweep(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or impedance.ndim != 1 or frequency.size != impedance.size:
        raise ValueError(f"frequency and impedance must be 1-D arrays of one length, got {frequency.shape} "
                         f"and {impedance.shape}")
    if frequency.size < 2 * FIT_POINTS:
        raise ValueError(f"an impedance sweep needs at least {2 * FIT_POINTS} points, got {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the impedance sweep contains NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep's frequencies must be positive and strictly increasing")
    if np.any(impedance == 0):
        raise ValueError("the impedance is zero at some frequency")
    return frequency, impedance


def tank_resonance(frequency, impedance):
    """(f0, Q) of a tank from its impedance: f0 where the phase falls through zero, Q = (w0/2)|d phase / d w| there.

    Where the phase falls through zero more than once, the crossing with the
    largest magnitude is taken. The phase is fitted with a cubic over the
    points either side of the crossing.
    """
    frequency, impedance = _sweep(frequency, impedance)
    phase = np.unwrap(np.angle(impedance))
    falls = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if falls.size == 0:
        raise ValueError(f"the impedance's phase does not fall through zero between {frequency[0]:.4g} "
                         f"and {frequency[-1]:.4g} Hz")
    index = max(falls, key=lambda i: abs(impedance[i]) + abs(impedance[i + 1]))

    # Fit the phase near the crossing, in units of the local step
    low = max(index - FIT_POINTS + 1, 0)
    high = min(index + FIT_POINTS + 1, frequency.size)
    centre, step = frequency[index], frequency[index + 1] - frequency[index]
    x = (frequency[low:high] - centre) / step
    fit = np.polynomial.Polynomial.fit(x, phase[low:high], 3, domain=[-1, 1], window=[-1, 1])
    roots = [r.real for r in fit.roots() if abs(r.imag) < 1e-6 and -0.5 <= r.real <= 1.5]
    if not roots:
        raise ValueError(f"no phase zero near {frequency[index]:.6g} to {frequency[index + 1]:.6g} Hz")
    root = min(roots, key=lambda r: abs(r - 0.5))
    f0 = centre + root * step
    slope = fit.deriv()(root) / step
    q = 0.5 * f0 * abs(slope)
    if not (math.isfinite(q) and q > 0):
        raise ValueError(f"the phase slope at {f0:.6g} Hz gives no positive Q")
    return f0, q


def without_pair(impedance, gm):
    """Differential impedance with a cross-coupled pair's transconductance taken out.

    The pair adds -gm/2 to the differential admittance, where gm is that of
    one side's device.
    """
    gm = _positive("gm", gm)
    impedance = np.asarray(impedance, dtype=complex)
    if np.any(impedance == 0) or not np.all(np.isfinite(impedance)):
        raise ValueError("the impedance must be finite and nonzero")
    return 1 / (1 / impedance + gm / 2)


def tank_from_admittance(frequency, admittance):
    """(f0, Q) from a tank's admittance at a few frequencies: f0 where the susceptance crosses zero, Q = f0 B' / (2 G).

    G and B are fitted with polynomials of degree up to 2. At the
    susceptance's zero the phase slope of the impedance is -B'/G, so Q is the
    phase-slope Q of tank_resonance.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or admittance.ndim != 1 or frequency.size != admittance.size or frequency.size < 3:
        raise ValueError(f"three or more frequencies with one admittance each are needed, got {frequency.shape} "
                         f"and {admittance.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ValueError("the admittances contain NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must be positive and strictly increasing")

    # Fit on a scale centred on the points
    centre, span = frequency.mean(), np.ptp(frequency)
    x = (frequency - centre) / span
    degree = min(2, frequency.size - 1)
    conductance = np.polynomial.Polynomial.fit(x, admittance.real, degree, domain=[-1, 1], window=[-1, 1])
    susceptance = np.polynomial.Polynomial.fit(x, admittance.imag, degree, domain=[-1, 1], window=[-1, 1])
    step = np.min(np.diff(frequency)) / span
    low, high = x[0] - step, x[-1] + step
    roots = [r.real for r in susceptance.roots() if abs(r.imag) < 1e-9 and low <= r.real <= high
             and susceptance.deriv()(r.real) > 0]
    if len(roots) != 1:
        raise ValueError(f"the susceptance rises through zero {len(roots)} times between {frequency[0]:.6g} and "
                         f"{frequency[-1]:.6g} Hz, where once is needed")
    f0 = centre + roots[0] * span
    loss = conductance(roots[0])
    if not loss > 0:
        raise ValueError(f"the conductance at {f0:.6g} Hz is not positive")
    q = f0 * susceptance.deriv()(roots[0]) / span / (2 * loss)
    return f0, q


def read_impedance(path):
    """Frequency and complex impedance from an ngspice wrdata file of its real and imaginary parts."""
    frequency, columns = load_wrdata(Path(path), ["real", "imag"])
    return _sweep(frequency, columns["real"] + 1j * columns["imag"])


def phasor(time, values, frequency, start, cycles, points=64):
    """Complex amplitude of the component at frequency over whole cycles from start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1 or time.size != values.size or time.size < 2:
        raise ValueError(f"time and values must be 1-D arrays of one length, got {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform contains NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the waveform's time does not increase strictly")
    frequency = _positive("frequency", frequency)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    end = start + cycles / frequency
    if start < time[0] or end > time[-1] * (1 + 1e-12):
        raise ValueError(f"the record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover "
                         f"{start * 1e9:.3f} to {end * 1e9:.3f} ns")

    # Resample whole cycles evenly and project on the tone
    grid = np.linspace(start, end, int(cycles) * points, endpoint=False)
    samples = np.interp(grid, time, values)
    return complex(2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid)))


def _turned(runs, phases):
    """Each run's drawn and pair currents turned to the phase of its tank voltage, with the voltage's size."""
    if not isinstance(runs, dict):
        raise ValueError(f"runs must map LO phases to phasors, got {type(runs).__name__}")
    found = sorted(float(phase) for phase in runs)
    if phases is not None and found != list(phases):
        raise ValueError(f"runs at LO phases {list(phases)} are needed, got {found}")
    turned = {}
    for phase, values in runs.items():
        if len(values) != 3:
            raise ValueError(f"LO phase {phase}: three phasors are needed, got {len(values)}")
        voltage, drawn, pair = (complex(value) for value in values)
        if not all(math.isfinite(abs(value)) for value in (voltage, drawn, pair)):
            raise ValueError(f"LO phase {phase}: a phasor is not finite")
        if abs(voltage) == 0:
            raise ValueError(f"LO phase {phase}: the tank voltage is zero")
        turn = voltage / abs(voltage)
        turned[float(phase)] = (abs(voltage), drawn / turn, pair / turn)
    return turned


def tank_admittance(runs):
    """Tank admittance at the held amplitude: drawn current less the pair's in-phase current, over the voltage.

    runs is as for injection_strength, at LO phases in pairs half a turn
    apart, so that the LO-synchronous current cancels in the mean. The pair's
    current in quadrature with the voltage stays with the tank, as its
    capacitance does in an AC run.
    """
    turned = _turned(runs, None)
    missing = [phase for phase in turned if (phase + 180.0) % 360.0 not in turned]
    if missing:
        raise ValueError(f"LO phase {missing[0]} has no run half a turn away")
    return complex(np.mean([(drawn - pair.real) / size for size, drawn, pair in turned.values()]))


def injection_strength(runs):
    """eta from runs with the tank's fundamental held and the LO at phases 0, 90, 180 and 270 degrees.

    runs maps each LO phase in degrees to three phasors at the output
    frequency: the differential tank voltage, the differential current that
    holds it (drawn by the core), and the cross-coupled pair's own
    differential current. The LO-synchronous current is split into a part
    that turns with the LO phase and one that turns against it (forward and
    image). Only its component in quadrature with the tank voltage moves the
    frequency, and the largest such component over the LO phase is
    |forward - conj(image)|. eta is that over the pair's current in phase
    with the tank voltage, averaged over the four runs so that the LO's own
    share cancels.
    """
    turned = _turned(runs, LO_PHASES)
    current = {phase: drawn for phase, (_, drawn, _) in turned.items()}
    oscillator = {phase: pair for phase, (_, _, pair) in turned.items()}

    # Split the LO-synchronous current by its sense of rotation
    across = current[0.0] - current[180.0]
    along = current[90.0] - current[270.0]
    forward = (across - 1j * along) / 4
    image = (across + 1j * along) / 4
    injected = abs(forward - image.conjugate())
    own = abs(sum(oscillator.values()).real / 4)
    if own == 0:
        raise ValueError("the pair carries no current in phase with the tank voltage")
    return Injection(eta=injected / own, injected=injected, oscillator=own, forward=forward, image=image)
