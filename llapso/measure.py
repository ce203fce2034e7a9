# ----------------------------------------------------------------------------
# measure.py: waveform measurements on oscillator records
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping, Sequence
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


# ============================================================================
# Settings
# ============================================================================

# Fewer whole cycles than MIN_CYCLES cannot show whether the amplitude holds.
# A cycle of fewer than MIN_CYCLE_POINTS samples leaves its edges
# unresolved, so crossings interpolated across it are guesses. A running
# loop holds its cycle swing to well under 1 % in the carrier window, so a
# fall below DECAY_LIMIT of the first cycles is a loop that is dying.
# A glitch across the level splits a cycle in two, so every cycle must lie
# within PERIOD_TOLERANCE of the window's median period. A settling figure
# is refused while its final window still grows by more than GROWTH_LIMIT,
# because its final amplitude would then lie short of the asymptote.
MIN_CYCLES         = 5
MIN_CYCLE_POINTS   = 20
DECAY_LIMIT        = 0.8
PERIOD_TOLERANCE   = 0.2
GROWTH_LIMIT       = 0.01
POINTS_PER_PERIOD  = 1024
CONTROL_TOLERANCE  = 0.01
MIN_SEGMENT        = 2e-9
FINAL_WINDOW       = 20e-9
EDGES              = ("rising", "falling", "both")


# ============================================================================
# Input checks
# ============================================================================

def _trace(t, v, label: str = "signal") -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{label}: time and values must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError(f"{label}: needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{label}: holds NaN or infinite values")
    if (np.diff(t) < 0).any() or t[-1] <= t[0]:
        raise MeasureError(f"{label}: time is not monotonic")
    return t, v


def _window(t: np.ndarray, t_start, t_stop) -> tuple[float, float]:
    start = t[0] if t_start is None else float(t_start)
    stop = t[-1] if t_stop is None else float(t_stop)
    slack = 1e-6 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record "
            f"({t[0]:.4g} to {t[-1]:.4g} s)")
    if stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    return max(start, t[0]), min(stop, t[-1])


def _clip(t: np.ndarray, v: np.ndarray, start: float, stop: float):
    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, v)
    return (np.concatenate(([start], t[inside], [stop])),
            np.concatenate(([ends[0]], v[inside], [ends[1]])))


def _wrap_degrees(angle: float) -> float:
    return (angle + 180.0) % 360.0 - 180.0


def _labelled(label: str, error: MeasureError) -> MeasureError:
    return MeasureError(f"{label}: {error}")


# ============================================================================
# Cycle checks
# ============================================================================

def cycle_swings(t, v, rising, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Peak-to-peak swing and sample count of each cycle between rising crossings."""
    rising = np.asarray(rising, dtype=float)
    first = np.searchsorted(t, rising[:-1], side="right")
    last = np.searchsorted(t, rising[1:], side="left")

    # The crossings sit at the level, so it bounds each cycle's extremes.
    swings = np.empty(first.size)
    for k, (i, j) in enumerate(zip(first, last)):
        inside = v[i:j]
        swings[k] = inside.max(initial=level) - inside.min(initial=level)
    return swings, last - first


def check_cycles(t, v, rising, level: float, min_swing: float, window=None) -> np.ndarray:
    """Swings of the cycles between rising crossings, once they pass every floor.

    With a window (start, stop), the first and last crossing must also lie
    within a tolerated period of its ends, so an output that starts late or
    stops early in the window is refused.
    """
    if not min_swing > 0:
        raise MeasureError(f"the swing floor must be positive, not {min_swing}")
    cycles = max(len(rising) - 1, 0)
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{cycles} whole cycles, at least {MIN_CYCLES} are needed")
    swings, points = cycle_swings(t, v, rising, level)

    if points.min() < MIN_CYCLE_POINTS:
        raise MeasureError(
            f"a cycle holds {points.min()} points, at least {MIN_CYCLE_POINTS} are needed")
    if swings.min() < min_swing:
        raise MeasureError(
            f"the smallest cycle swings {swings.min() * 1e3:.4g} mV peak to peak, "
            f"below the floor of {min_swing * 1e3:.4g} mV")

    # each period against the median
    periods = np.diff(rising)
    median = float(np.median(periods))
    deviation = periods / median - 1.0
    worst = int(np.argmax(np.abs(deviation)))
    if abs(deviation[worst]) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"the cycle from {rising[worst] * 1e9:.4g} ns lasts {periods[worst] * 1e12:.4g} ps, "
            f"{deviation[worst] * 100:+.0f} % from the median period of {median * 1e12:.4g} ps "
            f"(at most {PERIOD_TOLERANCE * 100:g} %)")

    # edges up to both ends of the window
    if window is not None:
        longest = (1.0 + PERIOD_TOLERANCE) * median
        start, stop = window
        if rising[0] - start > longest:
            raise MeasureError(
                f"no rising edge for the first {(rising[0] - start) * 1e9:.4g} ns, "
                f"over {PERIOD_TOLERANCE * 100 + 100:g} % of the median period of {median * 1e12:.4g} ps")
        if stop - rising[-1] > longest:
            raise MeasureError(
                f"no rising edge for the last {(stop - rising[-1]) * 1e9:.4g} ns, "
                f"over {PERIOD_TOLERANCE * 100 + 100:g} % of the median period of {median * 1e12:.4g} ps")

    quarter = max(1, cycles // 4)
    first, last = swings[:quarter].mean(), swings[-quarter:].mean()
    if last < DECAY_LIMIT * first:
        raise MeasureError(
            f"the swing decays from {first * 1e3:.4g} to {last * 1e3:.4g} mV "
            f"peak to peak over the window")
    return swings


# ============================================================================
# Crossings, frequency, duty cycle, swing
# ============================================================================

def crossings(t, v, level: float, edge: str = "rising") -> np.ndarray:
    t, v = _trace(t, v)
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")

    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rising":
        index = index[above[index + 1]]
    elif edge == "falling":
        index = index[~above[index + 1]]
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _cycles_in_window(t, v, level, t_start, t_stop, min_swing):
    t, v = _trace(t, v)
    start, stop = _window(t, t_start, t_stop)
    rising = crossings(t, v, level, "rising")
    rising = rising[(rising >= start) & (rising <= stop)]
    try:
        check_cycles(t, v, rising, level, min_swing, window=(start, stop))
    except MeasureError as error:
        raise _labelled(f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns", error) from None
    return t, v, rising


def frequency(t, v, level: float, t_start=None, t_stop=None, *, min_swing: float) -> float:
    _, _, rising = _cycles_in_window(t, v, level, t_start, t_stop, min_swing)
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty_cycle(t, v, level: float, t_start=None, t_stop=None, *, min_swing: float) -> float:
    t, v, rising = _cycles_in_window(t, v, level, t_start, t_stop, min_swing)
    falling = crossings(t, v, level, "falling")

    # Crossings alternate, so each whole period holds exactly one falling edge.
    after = np.searchsorted(falling, rising[:-1], side="right")
    high = falling[after] - rising[:-1]
    period = np.diff(rising)
    return float(np.mean(high / period) * 100.0)


def swing(t, v, t_start=None, t_stop=None) -> float:
    t, v = _trace(t, v)
    start, stop = _window(t, t_start, t_stop)
    _, values = _clip(t, v, start, stop)
    return float(values.max() - values.min())


def average(t, v, t_start=None, t_stop=None) -> float:
    t, v = _trace(t, v)
    start, stop = _window(t, t_start, t_stop)

    # Weight by time, because ngspice packs its steps around the edges.
    times, values = _clip(t, v, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2.0
    return float(area / (stop - start))


def rail_excursion(t, nodes: Sequence, supply, t_start=None, t_stop=None) -> float:
    """Farthest that any node goes above the supply or below ground, 0 when none does."""
    t, supply = _trace(t, supply, "supply")
    start, stop = _window(t, t_start, t_stop)
    if len(nodes) == 0:
        raise MeasureError("no nodes given")
    worst = 0.0
    for index, node in enumerate(nodes):
        _, v = _trace(t, node, f"node {index}")
        _, values = _clip(t, v, start, stop)
        _, rail = _clip(t, supply, start, stop)
        worst = max(worst, float(np.max(values - rail)), float(np.max(-values)))
    return worst


# ============================================================================
# Antiphase error
# ============================================================================

class PhaseError(NamedTuple):
    dft_deg:     float
    centres_deg: float


def phase_error(t, v_p, v_n, frequency: float, t_start=None, t_stop=None, *,
                min_swing: float) -> PhaseError:
    t, v_p = _trace(t, v_p, "v_p")
    _, v_n = _trace(t, v_n, "v_n")
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, not {frequency}")
    start, stop = _window(t, t_start, t_stop)

    # cycles of each output at its own mid level
    levels = []
    for label, v in (("v_p", v_p), ("v_n", v_n)):
        _, values = _clip(t, v, start, stop)
        level = (values.max() + values.min()) / 2.0
        try:
            _cycles_in_window(t, v, level, start, stop, min_swing)
        except MeasureError as error:
            raise _labelled(label, error) from None
        levels.append(level)

    # whole periods, ending at the window stop
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < MIN_CYCLES:
        raise MeasureError(
            f"{periods} whole periods in the window, at least {MIN_CYCLES} are needed")
    samples = periods * POINTS_PER_PERIOD
    span = periods / frequency
    grid = (stop - span) + np.arange(samples) * (span / samples)
    rotor = np.exp(-2j * np.pi * frequency * grid)

    # fundamental of each output
    angles = []
    for label, v in (("v_p", v_p), ("v_n", v_n)):
        uniform = np.interp(grid, t, v)
        component = np.dot(uniform, rotor)
        if 2.0 * abs(component) / samples <= 0.01 * np.ptp(uniform):
            raise MeasureError(f"{label} has no fundamental at {frequency:.6g} Hz")
        angles.append(np.angle(component, deg=True))

    # positive when v_n lags by more than 180 deg
    dft = _wrap_degrees(angles[0] - angles[1] - 180.0)

    # pulse centres, at least MIN_CYCLES of each after the cycle check
    phases = []
    for v, level in ((v_p, levels[0]), (v_n, levels[1])):
        centres = _pulse_centres(t, v, level, start, stop)
        phases.append(np.angle(np.sum(np.exp(2j * np.pi * frequency * centres)), deg=True))
    centre = _wrap_degrees(phases[1] - phases[0] - 180.0)

    return PhaseError(float(dft), float(centre))


def _pulse_centres(t, v, level, start, stop) -> np.ndarray:
    rising = crossings(t, v, level, "rising")
    falling = crossings(t, v, level, "falling")

    rising = rising[rising >= start]
    after = np.searchsorted(falling, rising, side="right")
    whole = after < falling.size
    rising, after = rising[whole], after[whole]
    ends = falling[after]
    keep = ends <= stop
    return (rising[keep] + ends[keep]) / 2.0


# ============================================================================
# Start-up
# ============================================================================

def settle_time(t, v_p, v_n, t_enable: float, *, min_swing: float, min_output_swing: float,
                frequency_tolerance: float = 0.01, amplitude_fraction: float = 0.9,
                final_window: float = FINAL_WINDOW) -> float:
    t, v_p = _trace(t, v_p, "v_p")
    _, v_n = _trace(t, v_n, "v_n")
    if not t[0] <= t_enable < t[-1] - final_window:
        raise MeasureError(
            f"enable at {t_enable:.4g} s leaves no final {final_window:.4g} s in the record")
    difference = v_p - v_n
    final_start = t[-1] - final_window
    where = f"in the final {final_window * 1e9:g} ns"

    # cycles of the differential signal
    try:
        rising = crossings(t, difference, 0.0, "rising")
    except MeasureError:
        raise MeasureError("the output pair does not oscillate after enable") from None
    rising = rising[rising > t_enable]
    if rising.size < 2:
        raise MeasureError("the output pair does not oscillate after enable")
    starts, stops = rising[:-1], rising[1:]
    cycle_frequency = 1.0 / (stops - starts)
    amplitude, _ = cycle_swings(t, difference, rising, 0.0)

    # final window of the pair, which must have stopped growing
    try:
        swings = check_cycles(t, difference, rising[rising >= final_start], 0.0, min_swing,
                              window=(final_start, t[-1]))
    except MeasureError as error:
        raise _labelled(f"the output pair {where}", error) from None
    quarter = max(1, swings.size // 4)
    first, last = swings[:quarter].mean(), swings[-quarter:].mean()
    if last > (1.0 + GROWTH_LIMIT) * first:
        raise MeasureError(
            f"the output pair {where}: the swing still grows from {first * 1e3:.4g} to "
            f"{last * 1e3:.4g} mV peak to peak, more than {GROWTH_LIMIT * 100:g} %")

    # each output at its own mid level
    for label, v in (("v_p", v_p), ("v_n", v_n)):
        _, values = _clip(t, v, final_start, t[-1])
        level = (values.max() + values.min()) / 2.0
        try:
            output_rising = crossings(t, v, level, "rising")
            check_cycles(t, v, output_rising[output_rising >= final_start], level,
                         min_output_swing, window=(final_start, t[-1]))
        except MeasureError as error:
            raise _labelled(f"{label} {where}", error) from None

    # final values
    final = starts >= final_start
    final_frequency = cycle_frequency[final].mean()
    final_amplitude = amplitude[final].mean()

    # earliest cycle after which every cycle is within both bounds
    within = ((np.abs(cycle_frequency - final_frequency)
               <= frequency_tolerance * final_frequency)
              & (amplitude >= amplitude_fraction * final_amplitude))
    outside = np.nonzero(~within)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    if settled >= starts.size or starts[settled] > final_start:
        raise MeasureError("the output pair does not settle before the final window")
    return float((starts[settled] - t_enable) * 1e9)


# ============================================================================
# Control segments
# ============================================================================

class Segment(NamedTuple):
    start:   float
    stop:    float
    settled: float
    values:  tuple[float, ...]


def segments(t, controls: Sequence, settle_fraction: float,
             tolerance: float = CONTROL_TOLERANCE,
             min_duration: float = MIN_SEGMENT) -> list[Segment]:
    if not 0.0 <= settle_fraction < 1.0:
        raise MeasureError(f"settle fraction must lie in [0, 1), not {settle_fraction}")
    if len(controls) == 0:
        raise MeasureError("no control vectors given")
    t = np.asarray(t, dtype=float)
    table = np.vstack([_trace(t, control, "control")[1] for control in controls])

    # Each interval runs while every control stays within tolerance of its
    # first point. Ramps between settings split into short pieces, which the
    # minimum duration drops.
    found = []
    first = 0
    while first < t.size:
        drift = np.abs(table[:, first:] - table[:, first:first + 1]).max(axis=0)
        beyond = np.nonzero(drift > tolerance)[0]
        end = first + (beyond[0] if beyond.size else drift.size)
        start, stop = t[first], t[end - 1]
        if stop - start >= min_duration:
            settled = start + settle_fraction * (stop - start)
            values = tuple(average(t, row, settled, stop) for row in table)
            found.append(Segment(float(start), float(stop), float(settled), values))
        first = end

    if not found:
        raise MeasureError("the controls are never constant for a whole segment")
    return found


# ============================================================================
# Range and overlap picks
# ============================================================================

class RangeExtremes(NamedTuple):
    f_low:  float
    f_high: float
    slopes: dict[int, int]


class Overlap(NamedTuple):
    overlap: float
    slopes:  dict[int, int]


def _table(measurements) -> dict[int, dict[float, float]]:
    items = measurements.items() if isinstance(measurements, Mapping) else (
        ((code, vcnt), f) for code, vcnt, f in measurements)
    table: dict[int, dict[float, float]] = {}
    for (code, vcnt), f in items:
        row = table.setdefault(int(code), {})
        if float(vcnt) in row:
            raise MeasureError(f"code {code} at Vcnt {vcnt} V is given twice")
        if not np.isfinite(f) or f <= 0:
            raise MeasureError(f"code {code} at Vcnt {vcnt} V has no valid frequency ({f})")
        row[float(vcnt)] = float(f)
    return table


def _ends(table, code: int) -> tuple[float, float, int]:
    row = table.get(code, {})
    if len(row) != 2:
        raise MeasureError(f"code {code} needs figures at exactly two Vcnt ends, has {len(row)}")
    (_, f_lower_vcnt), (_, f_upper_vcnt) = sorted(row.items())
    slope = int(np.sign(f_upper_vcnt - f_lower_vcnt))
    return min(row.values()), max(row.values()), slope


def range_extremes(measurements: Mapping | Iterable, slow_code: int = 7,
                   fast_code: int = 0) -> RangeExtremes:
    table = _table(measurements)
    f_low, _, slow_slope = _ends(table, slow_code)
    _, f_high, fast_slope = _ends(table, fast_code)
    return RangeExtremes(f_low, f_high, {slow_code: slow_slope, fast_code: fast_slope})


def overlap(measurements: Mapping | Iterable, k: int) -> Overlap:
    table = _table(measurements)
    lowest_fast, _, fast_slope = _ends(table, k)
    _, highest_slow, slow_slope = _ends(table, k + 1)
    return Overlap(highest_slow - lowest_fast, {k: fast_slope, k + 1: slow_slope})
