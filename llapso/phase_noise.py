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


def phase_noise_dbc(gamma_over_q: float, noise_density: float, offset: float, nodes: int = 2) -> float:
    """Single-sideband phase noise in dBc/Hz from equal, uncorrelated nodes."""
    if gamma_over_q <= 0 or noise_density <= 0 or offset <= 0:
        raise MeasureError("phase-noise inputs must be positive")
    single = gamma_over_q ** 2 * noise_density ** 2 / (2 * (2 * math.pi * offset) ** 2)
    return 10 * math.log10(nodes * single)
