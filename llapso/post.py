# ----------------------------------------------------------------------------
# post.py: bench figures from ngspice raw files
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from llapso.measure import (MeasureError, rail_excursion, average, crossings, duty_cycle, frequency, overlap,
                            phase_error, range_extremes, segments, settle_time, swing)
from llapso.phase_noise import (device_totals, fm_phase_noise_dbc, impulse_times, line_covariance,
                                line_sensitivities, own_node_currents, rms_of_fit, sensitivity, sum_dbc,
                                white_phase_noise_dbc)
from llapso.rawfile import Plot, RawFileError, read_raw


class PostError(Exception):
    pass


# ============================================================================
# Settings
# ============================================================================

CARRIER_WINDOW     = 40e-9
SEGMENT_WINDOW     = 15e-9
POWERDOWN_WINDOW   = 30e-9
SETTLE_FRACTION    = 0.6
VCNT_ENDS          = (0.3, 0.9)
VCNT_TOLERANCE     = 0.025
MIN_SUPPLY         = 0.5
SLEEP_WINDOW       = (50e-9, 25e-9)
IMPULSE_GAIN       = 100e-6
NOISE_OFFSET       = 1e6
LINE_NODES         = ("v(xdut.nbias)", "v(xdut.vgn)", "v(xdut.vgp)")
LINE_NAMES         = ("nbias", "vgn", "vgp")
LINE_WINDOW        = 18e-9
LINE_WINDOW_ENDS   = (92e-9, 118e-9, 141e-9, 164e-9)
STAGE_OP_ORDER     = ((0, 0.3), (7, 0.3), (0, 0.9), (7, 0.9))
STAGE_NODES        = ("v(xdut.xcore.ina)", "v(xdut.xcore.inb)", "v(xdut.xa)", "v(xdut.xb)")
CONTROLS           = ("v(vcnt_set)", "v(trim0_set)", "v(trim1_set)", "v(trim2_set)")
SHORT_SLEEPS       = (2e-9, 5e-9)
SLEEP_TOLERANCE    = 0.25e-9
BUFFER_NODES       = ("v(xdut.xbuf.ia)", "v(xdut.xbuf.ib)")

# Swing floors, peak to peak in every cycle, as shares of VDD. LO_P and LO_N
# are rail-to-rail buffer outputs that the swing rows hold to 90 %, so half
# of VDD refuses only a dead carrier, and their difference gets twice that.
# The pair floor alone passes one output at mid-rail, so every figure that
# reads the pair also holds each output to its own floor.
# XA - XB swings 1.9 V at tt (carrier run) and has no row of its own, so
# its floor of a quarter of VDD sits far below that and far above a ripple.
OUTPUT_FLOOR       = 0.5
PAIR_FLOOR         = 1.0
CORE_FLOOR         = 0.25

# An average over fewer steps than this is an interpolation between the
# ends of a record, not a measured current.
MIN_AVERAGE_POINTS = 20


# ============================================================================
# Common steps
# ============================================================================

@contextmanager
def _about(label: str):
    try:
        yield
    except (MeasureError, PostError) as error:
        raise type(error)(f"{label}: {error}") from None


def _transient_plots(plots: list[Plot], count: int) -> list[Plot]:
    transient = [plot for plot in plots if plot.names[0] == "time" and not plot.is_complex]
    if len(transient) != count:
        raise PostError(f"holds {len(transient)} transient plots, {count} expected")
    return transient


def _average(plot: Plot, name: str, start: float, stop: float) -> float:
    t = plot["time"]
    points = int(np.count_nonzero((t >= start) & (t <= stop)))
    if points < MIN_AVERAGE_POINTS:
        raise PostError(
            f"{name} has too few points for an average from {start * 1e9:.4g} to "
            f"{stop * 1e9:.4g} ns ({points}, at least {MIN_AVERAGE_POINTS})")
    return average(t, plot[name], start, stop)


def _supply(plot: Plot, start: float, stop: float) -> float:
    vdd = _average(plot, "v(vdd)", start, stop)
    if vdd < MIN_SUPPLY:
        raise PostError(f"v(vdd) averages {vdd:.3g} V, the supply is not up")
    return vdd


def enable_time(plot: Plot, vdd: float) -> float:
    try:
        rising = crossings(plot["time"], plot["v(en)"], vdd / 2.0, "rising")
    except MeasureError:
        raise PostError("v(en) never rises") from None
    if rising.size != 1:
        raise PostError(f"v(en) rises {rising.size} times, once expected")
    return float(rising[0])


def _final_window(plot: Plot, length: float) -> tuple[float, float]:
    stop = float(plot["time"][-1])
    start = stop - length
    if start < plot["time"][0]:
        raise PostError(f"record is shorter than {length * 1e9:g} ns")
    return start, stop


def _carrier_frequency(plot: Plot) -> tuple[float, float, float, float, float]:
    start, stop = _final_window(plot, CARRIER_WINDOW)
    vdd = _supply(plot, start, stop)
    enable = enable_time(plot, vdd)
    if enable >= start:
        raise PostError(f"v(en) rises inside the last {CARRIER_WINDOW * 1e9:g} ns")
    with _about("v(lo_p) frequency"):
        f = frequency(plot["time"], plot["v(lo_p)"], vdd / 2.0, start, stop,
                      min_swing=OUTPUT_FLOOR * vdd)
    return f, vdd, enable, start, stop


# ============================================================================
# Benches
# ============================================================================

def carrier_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    (plot,) = _transient_plots(plots, 1)
    t = plot["time"]
    outputs = {name: plot[name] for name in ("v(lo_p)", "v(lo_n)")}
    lo_p, lo_n = outputs.values()

    f, vdd, enable, start, stop = _carrier_frequency(plot)
    figures = [("freq_mhz", f / 1e6)]
    for output in outputs.values():
        figures.append(("swing_pct", swing(t, output, start, stop) / vdd * 100.0))
    for name, output in outputs.items():
        with _about(f"{name} duty cycle"):
            figures.append(("duty_pct", duty_cycle(t, output, vdd / 2.0, start, stop,
                                                   min_swing=OUTPUT_FLOOR * vdd)))

    with _about("settling time"):
        figures.append(("settle_ns", settle_time(t, lo_p, lo_n, enable,
                                                 min_swing=PAIR_FLOOR * vdd,
                                                 min_output_swing=OUTPUT_FLOOR * vdd)))
    with _about("antiphase error"):
        phase = phase_error(t, lo_p, lo_n, f, start, stop, min_swing=OUTPUT_FLOOR * vdd)
    figures.append(("phase_error_deg", abs(phase.dft_deg)))
    figures.append(("phase_centres_deg", abs(phase.centres_deg)))

    supply_current = -_average(plot, "i(vsup)", start, stop)
    figures.append(("idd_ma", supply_current * 1e3))

    # the carrier bench saves the stage nodes, the others need not
    saved = [name for name in STAGE_NODES if name in plot.names]
    if saved and len(saved) != len(STAGE_NODES):
        missing = ", ".join(name for name in STAGE_NODES if name not in saved)
        raise PostError(f"stage nodes are saved in part, {missing} missing")
    if saved:
        with _about("stage nodes"):
            excursion = rail_excursion(t, [plot[name] for name in saved], plot["v(vdd)"],
                                       enable, stop)
        figures.append(("stage_excursion_v", excursion))
    return figures


def _segment_frequencies(plot: Plot) -> dict[tuple[int, float], float]:
    t = plot["time"]
    controls = [plot[name] for name in CONTROLS]
    found = segments(t, controls, SETTLE_FRACTION)
    if len(found) != 4:
        raise PostError(f"holds {len(found)} control segments, 4 expected")

    table = {}
    for segment in found:
        vdd = _supply(plot, segment.settled, segment.stop)
        where = f"segment at {segment.start * 1e9:.1f} ns"

        if _average(plot, "v(en)", segment.settled, segment.stop) < vdd / 2.0:
            raise PostError(f"{where}: EN is low")

        vcnt, *trims = segment.values
        nearest = min(VCNT_ENDS, key=lambda end: abs(end - vcnt))
        if abs(nearest - vcnt) > VCNT_TOLERANCE:
            raise PostError(f"{where}: Vcnt {vcnt:.3f} V is at neither end of 0.3 to 0.9 V")

        code = 0
        for bit, level in enumerate(trims):
            if 0.25 * vdd < level < 0.75 * vdd:
                raise PostError(f"{where}: trim bit {bit} sits at {level:.3f} V, no logic level")
            code |= int(level > vdd / 2.0) << bit

        key = (code, nearest)
        if key in table:
            raise PostError(f"{where}: code {code} at Vcnt {nearest} V is set twice")

        # Each setting is read over the end of its segment only, so the range
        # and overlap decks must hold it long enough to settle before that
        # window.
        if segment.stop - segment.start < 1.5 * SEGMENT_WINDOW:
            raise PostError(f"{where}: segment of {(segment.stop - segment.start) * 1e9:.1f} ns "
                            f"leaves no time to settle before its {SEGMENT_WINDOW * 1e9:g} ns window")
        with _about(f"{where}, v(lo_p) frequency"):
            table[key] = frequency(t, plot["v(lo_p)"], vdd / 2.0, segment.stop - SEGMENT_WINDOW,
                                   segment.stop, min_swing=OUTPUT_FLOOR * vdd)
    return table


def _frequency_name(code: int, vcnt: float) -> str:
    return f"f_code{code}_vcnt{vcnt:.1f}_mhz".replace(".", "p")


def _listing(table, codes) -> list[tuple[str, float]]:
    missing = [(code, vcnt) for code in codes for vcnt in VCNT_ENDS if (code, vcnt) not in table]
    if missing:
        code, vcnt = missing[0]
        raise PostError(f"no segment at code {code} and Vcnt {vcnt} V")
    return [(_frequency_name(code, vcnt), table[code, vcnt] / 1e6)
            for code in codes for vcnt in VCNT_ENDS]


def range_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    (plot,) = _transient_plots(plots, 1)
    table = _segment_frequencies(plot)
    listing = _listing(table, (7, 0))
    extremes = range_extremes(table, slow_code=7, fast_code=0)
    return [
        ("f_low_mhz",   extremes.f_low / 1e6),
        ("f_high_mhz",  extremes.f_high / 1e6),
        ("slope_code7", extremes.slopes[7]),
        ("slope_code0", extremes.slopes[0]),
    ] + listing


def overlap_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    (plot,) = _transient_plots(plots, 1)
    table = _segment_frequencies(plot)
    codes = sorted({code for code, _ in table})
    if len(codes) != 2 or codes[1] != codes[0] + 1:
        raise PostError(f"codes {codes} are not one adjacent pair")
    k = codes[0]
    listing = _listing(table, (k, k + 1))
    result = overlap(table, k)
    return [
        ("overlap_mhz",     result.overlap / 1e6),
        ("slope_code_low",  result.slopes[k]),
        ("slope_code_high", result.slopes[k + 1]),
    ] + listing


def powerdown_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    (plot,) = _transient_plots(plots, 1)
    start, stop = _final_window(plot, POWERDOWN_WINDOW)
    _supply(plot, start, stop)
    supply_current = -_average(plot, "i(vsup)", start, stop)
    return [("idd_ua", supply_current * 1e6)]


def tempco_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    cold, hot = _transient_plots(plots, 2)
    with _about("0 C record"):
        f_cold = _carrier_frequency(cold)[0]
    with _about("70 C record"):
        f_hot = _carrier_frequency(hot)[0]

    # Drift is taken against the mean of the two frequencies, so neither end
    # of the temperature range is favoured as the reference.
    drift = 100.0 * abs(f_hot - f_cold) / ((f_hot + f_cold) / 2.0)
    return [
        ("f_0c_mhz",  f_cold / 1e6),
        ("f_70c_mhz", f_hot / 1e6),
        ("drift_pct", drift),
    ]


def restart_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    (plot,) = _transient_plots(plots, 1)
    t = plot["time"]
    start, stop = _final_window(plot, CARRIER_WINDOW)
    vdd = _supply(plot, start, stop)
    try:
        rising = crossings(t, plot["v(en)"], vdd / 2.0, "rising")
        falling = crossings(t, plot["v(en)"], vdd / 2.0, "falling")
    except MeasureError:
        raise PostError("v(en) must rise, fall and rise again") from None
    if rising.size != 2 or falling.size != 1 or not rising[0] < falling[0] < rising[1]:
        raise PostError("v(en) must rise, fall and rise again")
    second = float(rising[1])

    # Sleep current is read up to 25 ns before the second EN edge, so the
    # window closes 5 ns before the reference ramps back (20 ns before EN).
    sleep_start, sleep_stop = second - SLEEP_WINDOW[0], second - SLEEP_WINDOW[1]
    if sleep_start < falling[0]:
        raise PostError("sleep between the bursts is too short to measure")
    sleep_current = -_average(plot, "i(vsup)", sleep_start, sleep_stop)

    after = t >= second - 1e-9
    with _about("second start"):
        settle = settle_time(t[after], plot["v(lo_p)"][after], plot["v(lo_n)"][after], second,
                             min_swing=PAIR_FLOOR * vdd, min_output_swing=OUTPUT_FLOOR * vdd)
    with _about("v(lo_p) frequency"):
        f = frequency(t, plot["v(lo_p)"], vdd / 2.0, start, stop, min_swing=OUTPUT_FLOOR * vdd)
    return [
        ("idd_sleep_ua", sleep_current * 1e6),
        ("settle2_ns",   settle),
        ("freq2_mhz",    f / 1e6),
    ]


def _noise_density(plot: Plot, name: str, frequency: float) -> float:
    frequencies = np.real(plot["frequency"])
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise PostError(f"{frequency / 1e6:.3g} MHz is outside the .noise sweep of {plot.source}")
    return float(np.interp(frequency, frequencies, np.real(plot[name])))


def _line_push(plot: Plot, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Line steps and frequency shifts of the three pushes after the impulse run."""
    time = plot["time"]
    pair = plot["v(xdut.xa)"] - plot["v(xdut.xb)"]
    swing = CORE_FLOOR * _supply(plot, *_final_window(plot, CARRIER_WINDOW))
    windows = [(stop - LINE_WINDOW, stop) for stop in LINE_WINDOW_ENDS]
    if time[-1] < windows[-1][1] - period:
        raise PostError(f"record ends at {time[-1] * 1e9:.1f} ns, before the last line push")
    base, *pushed = windows
    levels = []
    shifts = []
    for start, stop in windows:
        levels.append([average(time, plot[line], start, stop) for line in LINE_NODES])
        shifts.append(frequency(time, pair, 0.0, start, stop, min_swing=swing))
    levels = np.array(levels)
    return levels[1:] - levels[0], np.array(shifts[1:]) - shifts[0]


def noise_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    if len(plots) != 10:
        raise PostError(f"holds {len(plots)} plots, 10 expected (two transients and eight .noise runs)")
    quiet, disturbed = _transient_plots(plots[:2], 2)
    at_a, at_b, *lines = plots[2:]
    for spectrum in plots[2:]:
        if spectrum.names[0] != "frequency":
            raise PostError(f"{spectrum.plotname!r} is not a .noise spectrum")

    # impulse sensitivity at XA, from the part of the quiet run before the pushes
    shape = disturbed["v(impulse_shape)"]
    injections = impulse_times(disturbed["time"], shape)
    area = float(np.sum(np.diff(disturbed["time"]) * (shape[1:] + shape[:-1]) / 2.0))
    charge = IMPULSE_GAIN * area / injections.size
    early = quiet["time"] <= disturbed["time"][-1]
    vdd = _supply(quiet, *_final_window(disturbed, CARRIER_WINDOW))
    with _about("impulse sensitivity"):
        phases, steps, period = sensitivity(
            quiet["time"][early], (quiet["v(xdut.xa)"] - quiet["v(xdut.xb)"])[early],
            disturbed["time"], disturbed["v(xdut.xa)"] - disturbed["v(xdut.xb)"],
            injections, charge, min_swing=CORE_FLOOR * vdd)
        gamma_over_q = rms_of_fit(phases, steps)
    carrier = 1.0 / period

    # white noise of each stage node from its own devices
    with _about("node noise"):
        impedance_a = _noise_density(at_a, "onoise_spectrum", carrier) / _noise_density(at_a, "inoise_spectrum", carrier)
        impedance_b = _noise_density(at_b, "onoise_spectrum", carrier) / _noise_density(at_b, "inoise_spectrum", carrier)
        devices_a = {name: float(np.interp(carrier, np.real(at_a["frequency"]), density))
                     for name, density in device_totals(at_a).items()}
        devices_b = {name: float(np.interp(carrier, np.real(at_b["frequency"]), density))
                     for name, density in device_totals(at_b).items()}
        square_a, square_b, count_a, count_b = own_node_currents(devices_a, devices_b, impedance_a, impedance_b)
        white = white_phase_noise_dbc(gamma_over_q, (square_a, square_b), NOISE_OFFSET)

    # bias and Vcnt lines through the frequency sensitivity of each line
    with _about("line noise"):
        pushes, shifts = _line_push(quiet, period)
        gains = line_sensitivities(pushes, shifts)
        own = [_noise_density(plot, "onoise_spectrum", NOISE_OFFSET) ** 2 for plot in lines[:3]]
        differences = {pair: _noise_density(plot, "onoise_spectrum", NOISE_OFFSET) ** 2
                       for pair, plot in zip(((0, 1), (0, 2), (1, 2)), lines[3:])}
        covariance = line_covariance(own, differences)
        modulation = fm_phase_noise_dbc(gains, covariance, NOISE_OFFSET)

    results = [
        ("pn_1mhz_dbc",        sum_dbc(white, modulation)),
        ("pn_white_dbc",       white),
        ("pn_lines_dbc",       modulation),
        ("gamma_per_fc",       gamma_over_q * 1e-15),
        ("node_a_noise_pa_rthz", math.sqrt(square_a) * 1e12),
        ("node_b_noise_pa_rthz", math.sqrt(square_b) * 1e12),
        ("node_a_devices",     count_a),
        ("node_b_devices",     count_b),
        ("noise_freq_mhz",     carrier / 1e6),
    ]
    for name, gain, density in zip(LINE_NAMES, gains, own):
        results += [(f"k_{name}_mhz_per_v", gain / 1e6), (f"{name}_noise_nv_rthz", math.sqrt(density) * 1e9)]
    return results


def loop_gain(frequencies, transfer) -> tuple[float, float]:
    """Gain and frequency of a broken loop where its phase passes a whole turn.

    Where the phase passes several whole turns, the one with the highest
    gain is taken, because that is where the loop starts, and the lowest
    of equal gains.
    """
    frequencies = np.real(np.asarray(frequencies))
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.size < 2 or frequencies.size != transfer.size:
        raise PostError("loop transfer needs two or more points")
    if not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise PostError("loop transfer holds zero or non-finite points")
    turns = np.unwrap(np.angle(transfer)) / (2.0 * np.pi)
    best = None
    for index in range(frequencies.size - 1):
        low, high = np.floor(turns[index]), np.floor(turns[index + 1])
        if low == high:
            continue
        target = max(low, high)
        fraction = (target - turns[index]) / (turns[index + 1] - turns[index])
        f = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** fraction
        magnitude = np.exp(np.interp(fraction, [0.0, 1.0], np.log(np.abs(transfer[index:index + 2]))))
        if best is None or magnitude > best[0] * (1.0 + 1e-6):
            best = (float(magnitude), float(f))
    if best is None:
        raise PostError("loop phase never passes a whole turn in the sweep")
    return best


def stage_op_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    sweeps = [plot for plot in plots if plot.names[0] == "frequency"]
    if len(sweeps) != 4 or len(plots) != 4:
        raise PostError(f"holds {len(sweeps)} AC plots of {len(plots)}, 4 expected")
    results = []
    gains = []
    for plot, (code, vcnt) in zip(sweeps, STAGE_OP_ORDER):
        with _about(f"code {code}, Vcnt {vcnt} V"):
            gain, f = loop_gain(plot["frequency"], plot["v(lg_ret)"] / plot["v(lg_ina)"])
        suffix = f"code{code}_v{int(round(vcnt * 10)):02d}"
        results += [(f"loop_gain_{suffix}", gain), (f"loop_freq_mhz_{suffix}", f / 1e6)]
        gains.append(gain)
    return results + [("loop_gain_min", min(gains))]


def short_sleep_figures(plots: list[Plot]) -> list[tuple[str, float]]:
    (plot,) = _transient_plots(plots, 1)
    t = plot["time"]
    lo_p, lo_n = plot["v(lo_p)"], plot["v(lo_n)"]
    start, stop = _final_window(plot, CARRIER_WINDOW)
    vdd = _supply(plot, start, stop)

    # one burst, then a short sleep and a burst for each sleep
    sequence = f"v(en) must rise, then fall and rise again {len(SHORT_SLEEPS)} times"
    try:
        rising = crossings(t, plot["v(en)"], vdd / 2.0, "rising")
        falling = crossings(t, plot["v(en)"], vdd / 2.0, "falling")
    except MeasureError:
        raise PostError(sequence) from None
    if rising.size != len(SHORT_SLEEPS) + 1 or falling.size != len(SHORT_SLEEPS):
        raise PostError(sequence)
    edges = np.empty(rising.size + falling.size)
    edges[0::2], edges[1::2] = rising, falling
    if np.any(np.diff(edges) <= 0):
        raise PostError(sequence)

    first = float(falling[0])
    with _about("first burst, v(lo_p) frequency"):
        f = frequency(t, lo_p, vdd / 2.0, first - CARRIER_WINDOW / 2.0, first,
                      min_swing=OUTPUT_FLOOR * vdd)
    figures = [("freq_first_mhz", f / 1e6)]

    for index, expected in enumerate(SHORT_SLEEPS):
        asleep, awake = float(falling[index]), float(rising[index + 1])
        end = float(falling[index + 1]) if index + 1 < falling.size else float(t[-1])
        label = f"sleep{expected * 1e9:g}"
        if abs(awake - asleep - expected) > SLEEP_TOLERANCE:
            raise PostError(f"sleep {index + 1} lasts {(awake - asleep) * 1e9:.3g} ns, "
                            f"{expected * 1e9:g} ns expected")

        burst = (t >= awake - 1e-9) & (t <= end)
        with _about(f"start after {expected * 1e9:g} ns of sleep"):
            settle = settle_time(t[burst], lo_p[burst], lo_n[burst], awake,
                                 min_swing=PAIR_FLOOR * vdd, min_output_swing=OUTPUT_FLOOR * vdd)
        with _about(f"buffer inputs from {expected * 1e9:g} ns of sleep on"):
            excursion = rail_excursion(t, [plot[name] for name in BUFFER_NODES], plot["v(vdd)"],
                                       asleep, end)
        figures += [(f"settle_{label}_ns", settle), (f"buffer_excursion_{label}_v", excursion)]
    return figures


# benches whose .noise runs list device parts, some of them twice
REPEATED_NAMES = {"noise"}

BENCHES = {
    "carrier":   carrier_figures,
    "carrier_inband": carrier_figures,
    "carrier_calen": carrier_figures,
    "band_edge": carrier_figures,
    "startup_code0": carrier_figures,
    "stage_op":  stage_op_figures,
    "restart":   restart_figures,
    "short_sleep": short_sleep_figures,
    "noise":     noise_figures,
    "range":     range_figures,
    "overlap":   overlap_figures,
    "powerdown": powerdown_figures,
    "tempco":    tempco_figures,
}


# ============================================================================
# Command
# ============================================================================

def figures(bench: str, path: str | Path) -> list[tuple[str, float]]:
    if bench not in BENCHES:
        raise PostError(f"unknown bench {bench!r} (known: {', '.join(BENCHES)})")
    results = BENCHES[bench](read_raw(path, drop_repeated=bench in REPEATED_NAMES))
    for name, value in results:
        if not np.isfinite(value):
            raise PostError(f"{name} is not a finite number")
    return results


def default_rawfile(bench: str) -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder or ".") / f"{bench}.raw"


def _format(value) -> str:
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print("usage: python -m llapso.post BENCH [RAWFILE]", file=sys.stderr)
        return 2

    bench = arguments[0]
    path = Path(arguments[1]) if len(arguments) == 2 else default_rawfile(bench)
    try:
        results = figures(bench, path)
    except RawFileError as error:
        message = " ".join(str(error).split())
    except (PostError, MeasureError) as error:
        message = f"{path}: " + " ".join(str(error).split())
    else:
        for name, value in results:
            print(f"{name} = {_format(value)}")
        return 0

    print(f"llapso.post {bench}: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
