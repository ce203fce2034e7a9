# ----------------------------------------------------------------------------
# phase_noise.py: phase-noise estimate from impulse sensitivity
# ----------------------------------------------------------------------------
"""Phase noise from an impulse sensitivity function and .noise spectra.

The impulse sensitivity is measured by injecting known charges into XA and
comparing the phase of that transient with an undisturbed one. The white
noise current at the node comes from .noise. The two combine by the
white-noise form of "A General Theory of Phase Noise in Electrical
Oscillators" (Hajimiri and Lee, section IV):

    L(df) = 10 log10( (Gamma_rms / q_max)^2 * i_n^2 / (2 (2 pi df)^2) )

Only Gamma / q_max is needed, which a charge step gives directly as
delta_phi / delta_q. ngspice has no periodic noise analysis, so this is an
estimate: the node noise is taken at the DC operating point, not averaged
over the cycle.
"""

from __future__ import annotations

import math

import numpy as np

from llapso.measure import MeasureError, check_cycles, crossings

HARMONICS = 2
GUARD_AFTER = 2e-9
GUARD_BEFORE = 0.2e-9
LEAD = 5e-9
MAX_CONDITION = 100.0


def impulse_times(time: np.ndarray, shape: np.ndarray, threshold: float = 0.5) -> np.ndarray:
    """Peak times of the injected triangles."""
    above = shape > threshold
    starts = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    stops = np.flatnonzero(~above[1:] & above[:-1]) + 1
    if starts.size == 0 or stops.size != starts.size:
        raise MeasureError("no complete impulse in the record")
    peaks = [start + int(np.argmax(shape[start:stop])) for start, stop in zip(starts, stops)]
    return time[peaks]


def _mean_delay(reference: np.ndarray, disturbed: np.ndarray, start: float, stop: float) -> float:
    chosen = reference[(reference >= start) & (reference <= stop)]
    if chosen.size < 2:
        raise MeasureError(f"fewer than two crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    nearest = disturbed[np.searchsorted(disturbed, chosen).clip(1, disturbed.size - 1) - 1]
    later = disturbed[np.searchsorted(disturbed, chosen).clip(0, disturbed.size - 1)]
    paired = np.where(np.abs(later - chosen) < np.abs(nearest - chosen), later, nearest)
    return float(np.mean(paired - chosen))


def sensitivity(time_a, signal_a, time_b, signal_b, injections, charge, *, min_swing):
    """Phase of the carrier at each impulse, and delta_phi / delta_q there.

    Both signals are differential (XA - XB), crossing zero. A delay of the
    disturbed record is a negative phase step. Every cycle from LEAD before
    the first impulse to the end must pass the floors of check_cycles.
    """
    rising_a = crossings(time_a, signal_a, 0.0, "rising")
    rising_b = crossings(time_b, signal_b, 0.0, "rising")
    for label, time, signal, rising in (("undisturbed", time_a, signal_a, rising_a),
                                        ("disturbed", time_b, signal_b, rising_b)):
        try:
            check_cycles(np.asarray(time, dtype=float), np.asarray(signal, dtype=float),
                         rising[rising >= injections[0] - LEAD], 0.0, min_swing)
        except MeasureError as error:
            raise MeasureError(f"{label} record: {error}") from None
    period = float(np.median(np.diff(rising_a[-20:])))

    phases = []
    steps = []
    bounds = np.concatenate(([injections[0] - LEAD], injections, [min(rising_a[-1], rising_b[-1])]))
    delays = [_mean_delay(rising_a, rising_b, bounds[index] + (GUARD_AFTER if index else 0.0),
                          bounds[index + 1] - GUARD_BEFORE)
              for index in range(bounds.size - 1)]

    # Every impulse has a crossing before it, because the first interval holds two.
    for index, moment in enumerate(injections):
        before = rising_a[rising_a <= moment]
        phases.append(2 * math.pi * ((moment - before[-1]) / period % 1.0))
        steps.append(-2 * math.pi * (delays[index + 1] - delays[index]) / period / charge)
    return np.array(phases), np.array(steps), period


def rms_of_fit(phases: np.ndarray, values: np.ndarray, harmonics: int = HARMONICS) -> float:
    """RMS over the cycle of a Fourier series fitted to scattered samples."""
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    matrix = np.column_stack(columns)
    if phases.size < matrix.shape[1] + 2:
        raise MeasureError(f"{phases.size} impulses cannot fit {harmonics} harmonics")
    # Impulses bunched at a few phases leave the series undetermined, and
    # the fit then returns a large, meaningless RMS.
    if np.linalg.cond(matrix) > MAX_CONDITION:
        raise MeasureError("impulse phases do not cover the cycle")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return float(math.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


# ============================================================================
# Noise of each stage node
# ============================================================================

def device_totals(plot) -> dict[str, np.ndarray]:
    """Each device's output noise density, without its parts.

    ngspice lists a device's total as onoise_<device> and each part of it
    as onoise_<device>_<part>, so a total is a name that extends no other.
    """
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    listed = set(names)
    totals = {}
    for name in names:
        stem = name
        while "_" in stem[len("onoise_"):]:
            stem = stem.rsplit("_", 1)[0]
            if stem in listed:
                break
        else:
            totals[name[len("onoise_"):]] = np.real(plot[name])
    if not totals:
        raise MeasureError(f"{plot.source}: the noise plot lists no device contributions")
    return totals


def own_node_currents(at_a: dict, at_b: dict, impedance_a: float, impedance_b: float) -> tuple[float, float, int, int]:
    """Noise current densities squared at nodes A and B, each from its own devices.

    at_a and at_b map each device to its output noise density (V/rtHz) at
    the carrier, seen at A and at B. Divided by the node's own impedance it
    is an equivalent current there, and a device belongs to the node where
    that current is the larger.
    """
    if set(at_a) != set(at_b):
        raise MeasureError("the two noise runs list different devices")
    if not impedance_a > 0 or not impedance_b > 0:
        raise MeasureError("node impedances must be positive")
    square_a = square_b = 0.0
    count_a = count_b = 0
    for device in at_a:
        current_a = at_a[device] / impedance_a
        current_b = at_b[device] / impedance_b
        if current_a >= current_b:
            square_a += current_a ** 2
            count_a += 1
        else:
            square_b += current_b ** 2
            count_b += 1
    return square_a, square_b, count_a, count_b


def white_phase_noise_dbc(gamma_over_q: float, current_squares, offset: float) -> float:
    """Single-sideband phase noise from uncorrelated node currents of one ISF."""
    total = float(sum(current_squares))
    if gamma_over_q <= 0 or total <= 0 or offset <= 0:
        raise MeasureError("phase-noise inputs must be positive")
    return 10 * math.log10(gamma_over_q ** 2 * total / (2 * (2 * math.pi * offset) ** 2))


# ============================================================================
# Frequency modulation by the bias lines
# ============================================================================

def line_sensitivities(steps: np.ndarray, shifts: np.ndarray) -> np.ndarray:
    """df/dV of each line from line steps and the frequency shifts they gave.

    steps[k, j] is the change of line j while line k was pushed, and
    shifts[k] the change of frequency then.
    """
    steps = np.asarray(steps, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if steps.ndim != 2 or steps.shape[0] != steps.shape[1] or shifts.shape != (steps.shape[0],):
        raise MeasureError("line steps must be square, with one frequency shift for each push")
    if np.linalg.cond(steps) > MAX_CONDITION:
        raise MeasureError("the line pushes do not separate the lines")
    return np.linalg.solve(steps, shifts)


def line_covariance(own: np.ndarray, differences: dict[tuple[int, int], float]) -> np.ndarray:
    """Cross-spectral matrix (real part) of the lines from the noise of each
    line and of each difference of two: S(a - b) = S(a) + S(b) - 2 Re S(a, b)."""
    own = np.asarray(own, dtype=float)
    if np.any(own < 0):
        raise MeasureError("noise densities squared must not be negative")
    matrix = np.diag(own)
    for (first, second), square in differences.items():
        cross = (own[first] + own[second] - square) / 2
        if abs(cross) > math.sqrt(own[first] * own[second]) * (1 + 1e-6):
            raise MeasureError(f"lines {first} and {second} are more than fully correlated")
        matrix[first, second] = matrix[second, first] = cross
    missing = [(a, b) for a in range(own.size) for b in range(a + 1, own.size) if (a, b) not in differences]
    if missing:
        raise MeasureError(f"no difference spectrum for lines {missing[0]}")
    return matrix


def fm_phase_noise_dbc(sensitivities: np.ndarray, covariance: np.ndarray, offset: float) -> float:
    """Single-sideband phase noise of narrow-band FM, S_f / (2 f_m^2)."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    frequency_noise = float(sensitivities @ covariance @ sensitivities)
    if frequency_noise <= 0 or offset <= 0:
        raise MeasureError("frequency noise and offset must be positive")
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


def sum_dbc(*levels: float) -> float:
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))
