# ----------------------------------------------------------------------------
# test_measure.py: tests of the waveform measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from llapso.measure import (MIN_CYCLE_POINTS, MeasureError, average, check_cycles, crossings,
                            rail_excursion,
                            cycle_swings, duty_cycle, frequency, overlap, phase_error,
                            range_extremes, segments, settle_time, swing)

F_LO    = 870e6
FLOOR   = 0.6
STARTUP = {"min_swing": 1.0, "min_output_swing": 0.5}


# ============================================================================
# Synthetic waveforms
# ============================================================================

def uneven_time(stop, step=2e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(1.2 * stop / step)) * step
    t = np.cumsum(steps)
    return np.concatenate(([0.0], t[t < stop - 0.2 * step], [stop]))


def square(phase, duty, edge=0.02):
    # Trapezoid of unit height, crossing one half at phase 0 and at duty.
    x = np.mod(phase + edge / 2, 1.0)
    rise = np.clip(x / edge, 0.0, 1.0)
    fall = np.clip((x - duty) / edge, 0.0, 1.0)
    return rise - fall


def square_wave(t, f=F_LO, duty=0.5, delay=0.0, high=1.2):
    return high * square((t - delay) * f, duty)


def centred_wave(t, peak_to_peak, f=F_LO, mid=0.6):
    return mid + peak_to_peak * (square(t * f, 0.5) - 0.5)


def pulse(t, at, width, edge=10e-12):
    # one trapezoid of unit height, crossing one half at at and at + width
    return (np.clip((t - at) / edge + 0.5, 0.0, 1.0)
            - np.clip((t - at - width) / edge + 0.5, 0.0, 1.0))


def spiked(t, v, at, width=80e-12, high=1.2):
    return np.maximum(v, high * pulse(t, at, width))


def notched(t, v, delay=0.0):
    # a dip from 1.2 to 0.4 V, 0.06 to 0.14 periods after every rising edge
    return v - 0.8 * square((t - delay) * F_LO - 0.06, 0.08)


# ============================================================================
# Crossings, frequency, duty cycle, swing
# ============================================================================

def test_crossings_of_a_sine():
    t = uneven_time(20e-9, step=5e-12)
    v = np.sin(2 * np.pi * 250e6 * t)
    rising = crossings(t, v, 0.0, "rising")
    falling = crossings(t, v, 0.0, "falling")

    np.testing.assert_allclose(rising, np.arange(5) * 4e-9, atol=1e-14)
    np.testing.assert_allclose(falling, np.arange(5) * 4e-9 + 2e-9, atol=1e-14)
    np.testing.assert_allclose(crossings(t, v, 0.0, "both"),
                               np.sort(np.concatenate((rising, falling))))


def test_crossing_level():
    t = uneven_time(20e-9, step=5e-12)
    v = np.sin(2 * np.pi * 250e6 * t)
    rising = crossings(t, v, 0.5, "rising")
    np.testing.assert_allclose(rising[:2], np.array([1, 13]) * 4e-9 / 12, rtol=1e-4)


def test_frequency():
    t = uneven_time(100e-9)
    v = square_wave(t)
    assert frequency(t, v, 0.6, min_swing=FLOOR) == pytest.approx(F_LO, rel=1e-6)
    assert frequency(t, v, 0.6, 60e-9, 100e-9, min_swing=FLOOR) == pytest.approx(F_LO, rel=1e-6)


@pytest.mark.parametrize("stop_at, edge", [(92e-9, "last"), (100e-9, None)])
def test_frequency_refuses_an_output_that_stops_in_the_window(stop_at, edge):
    # held low from stop_at on; 8 ns before the window's end are 7 periods
    t = uneven_time(100e-9)
    v = np.where(t < stop_at, square_wave(t), 0.0)
    if edge is None:
        assert frequency(t, v, 0.6, 60e-9, 100e-9, min_swing=FLOOR) == pytest.approx(F_LO, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match=f"60 to 100 ns: no rising edge for the {edge} 8"):
            frequency(t, v, 0.6, 60e-9, 100e-9, min_swing=FLOOR)


def test_frequency_refuses_an_output_that_starts_late_in_the_window():
    # starts in a low half-cycle, so its first edge is a whole one at 66.7 ns
    t = uneven_time(100e-9)
    v = np.where(t > 57.75 / F_LO, square_wave(t), 0.0)
    with pytest.raises(MeasureError, match="60 to 100 ns: no rising edge for the first 6"):
        frequency(t, v, 0.6, 60e-9, 100e-9, min_swing=FLOOR)
    # a window that opens just after an edge still reads
    start = 60e-9 + 0.9 / F_LO
    assert frequency(t, square_wave(t), 0.6, start, 100e-9, min_swing=FLOOR) == pytest.approx(F_LO, rel=1e-6)


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_duty_cycle(duty):
    t = uneven_time(60e-9)
    v = square_wave(t, duty=duty)
    assert duty_cycle(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR) == pytest.approx(duty * 100, abs=0.02)
    assert duty_cycle(t, 1.2 - v, 0.6, 20e-9, 60e-9, min_swing=FLOOR) == pytest.approx(
        100 - duty * 100, abs=0.02)


def test_swing_and_average():
    t = uneven_time(40e-9)
    v = 0.1 + square_wave(t, high=1.1)
    assert swing(t, v, 10e-9, 40e-9) == pytest.approx(1.1, rel=1e-9)

    # dense samples at 1 V, sparse samples at 3 V: the time-weighted mean is 2 V
    t = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)))
    v = np.where(t <= 1e-9, 1.0, 3.0)
    assert average(t, v, 0.0, 2e-9) == pytest.approx(2.0, rel=0.03)


def test_measure_rejects_bad_input():
    t = uneven_time(20e-9)
    v = square_wave(t)

    with pytest.raises(MeasureError, match="monotonic"):
        frequency(t[::-1], v, 0.6, min_swing=FLOOR)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossings(t, np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError, match="whole cycles"):
        frequency(t, v, 0.6, 18e-9, 20e-9, min_swing=FLOOR)
    with pytest.raises(MeasureError, match="outside the record"):
        swing(t, v, 10e-9, 30e-9)
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, v, 0.6, "up")
    with pytest.raises(MeasureError, match="^signal: time and values must be 1-D arrays of one"):
        swing(t, v[:-1])
    with pytest.raises(MeasureError, match="^signal: needs at least two points$"):
        swing(t[:1], v[:1])
    assert average([0.0, 1e-9], [1.0, 3.0]) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(MeasureError, match="^signal: holds NaN or infinite values$"):
        swing(t, np.where(t > 10e-9, np.inf, v))
    with pytest.raises(MeasureError, match="^signal: time is not monotonic$"):
        swing(np.zeros(3), np.ones(3))
    with pytest.raises(MeasureError, match="^window 1e-08 to 1e-08 s is empty$"):
        swing(t, v, 10e-9, 10e-9)


# ============================================================================
# Floors
# ============================================================================

def test_cycle_swings_of_a_sine():
    t = np.linspace(0.0, 20e-9, 20001)
    v = 0.3 * np.sin(2 * np.pi * 250e6 * t)
    rising = crossings(t, v, 0.0)
    swings, points = cycle_swings(t, v, rising, 0.0)
    np.testing.assert_allclose(swings, 0.6, rtol=1e-6)
    assert points.tolist() == [3999] * 4


def test_ripple_at_mid_rail_is_refused():
    t = uneven_time(60e-9)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * F_LO * t)
    message = r"20 to 60 ns: the smallest cycle swings 2(\.000)? mV .* floor of 600 mV"
    with pytest.raises(MeasureError, match=message):
        frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)
    with pytest.raises(MeasureError, match=message):
        duty_cycle(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)


@pytest.mark.parametrize("level", [0.0, 0.6, 1.2])
def test_flat_output_is_refused(level):
    t = uneven_time(60e-9)
    with pytest.raises(MeasureError, match="^no rising crossing of 0.6$"):
        frequency(t, np.full_like(t, level), 0.6, 20e-9, 60e-9, min_swing=FLOOR)


def test_floor_sits_at_its_value():
    t = uneven_time(60e-9)
    above = centred_wave(t, 1.1 * FLOOR)
    assert frequency(t, above, 0.6, 20e-9, 60e-9, min_swing=FLOOR) == pytest.approx(F_LO, rel=1e-6)
    assert duty_cycle(t, above, 0.6, 20e-9, 60e-9, min_swing=FLOOR) == pytest.approx(50, abs=0.02)
    with pytest.raises(MeasureError, match="swings 540 mV peak to peak, below the floor of 600 mV"):
        frequency(t, centred_wave(t, 0.9 * FLOOR), 0.6, 20e-9, 60e-9, min_swing=FLOOR)


@pytest.mark.parametrize("floor", [0.0, -0.6])
def test_floor_must_be_positive(floor):
    t = uneven_time(60e-9)
    with pytest.raises(MeasureError, match="floor must be positive"):
        frequency(t, square_wave(t), 0.6, 20e-9, 60e-9, min_swing=floor)


def test_decaying_output_is_refused():
    # every cycle stays above the floor, but the last ones swing 55 % of the first
    t = uneven_time(60e-9)
    envelope = np.interp(t, [20e-9, 60e-9], [1.0, 0.55])
    v = 0.6 + envelope * (square_wave(t) - 0.6)
    with pytest.raises(MeasureError, match=r"the swing decays from 1\d{3}(\.\d)? to 7\d\d"):
        frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)

    # a fall of 10 % is still a running loop
    envelope = np.interp(t, [20e-9, 60e-9], [1.0, 0.9])
    v = 0.6 + envelope * (square_wave(t) - 0.6)
    assert frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR) == pytest.approx(F_LO, rel=1e-6)


def test_whole_cycles_are_counted():
    t = uneven_time(60e-9)
    v = square_wave(t)
    period = 1.0 / F_LO
    start = 20 * period - 0.2 * period
    with pytest.raises(MeasureError, match="4 whole cycles, at least 5 are needed"):
        frequency(t, v, 0.6, start, start + 4.5 * period, min_swing=FLOOR)
    assert frequency(t, v, 0.6, start, start + 5.5 * period, min_swing=FLOOR) == pytest.approx(
        F_LO, rel=1e-6)


def test_coarse_record_is_refused():
    period = 1.0 / F_LO
    coarse = np.arange(0.0, 40e-9, period / 12.3)
    with pytest.raises(MeasureError, match=f"a cycle holds 1[23] points, at least {MIN_CYCLE_POINTS}"):
        frequency(coarse, np.sin(2 * np.pi * F_LO * coarse), 0.0, min_swing=1.0)
    fine = np.arange(0.0, 40e-9, period / 25.3)
    assert frequency(fine, np.sin(2 * np.pi * F_LO * fine), 0.0, min_swing=1.0) == pytest.approx(
        F_LO, rel=1e-4)

    # 20 or 21 points in every cycle meets the floor exactly
    edge = np.arange(0.0, 40e-9, period / 20.5) + 0.01 * period
    swings, points = cycle_swings(edge, np.sin(2 * np.pi * F_LO * edge),
                                  crossings(edge, np.sin(2 * np.pi * F_LO * edge), 0.0), 0.0)
    assert points.min() == MIN_CYCLE_POINTS
    assert frequency(edge, np.sin(2 * np.pi * F_LO * edge), 0.0, min_swing=1.0) == pytest.approx(
        F_LO, rel=1e-3)


def test_spike_in_one_low_half_cycle_is_refused():
    # an 80 ps full-swing spike 0.75 periods into one cycle, which read 895.6 MHz
    t = uneven_time(60e-9)
    v = spiked(t, square_wave(t), 40.75 / F_LO)
    message = (r"^20 to 60 ns: the cycle from 46.84 ns lasts 287.4 ps, -75 % from the median "
               r"period of 1149 ps \(at most 20 %\)$")
    with pytest.raises(MeasureError, match=message):
        frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)
    with pytest.raises(MeasureError, match=message):
        duty_cycle(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)


def test_notch_after_each_rising_edge_is_refused():
    # read 1758.6 MHz, twice the carrier
    t = uneven_time(60e-9)
    v = notched(t, square_wave(t))
    message = (r"^20 to 60 ns: the cycle from 35.79 ns lasts 994.3 ps, \+541 % from the median "
               r"period of 155.2 ps")
    with pytest.raises(MeasureError, match=message):
        frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)
    with pytest.raises(MeasureError, match=message):
        duty_cycle(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)


@pytest.mark.parametrize("first, second", [(0.75, 0.6), (0.6, 0.75)])
def test_worst_cycle_is_named_in_both_orders(first, second):
    # A spike at 0.75 of a period leaves a cycle 75 % short, one at 0.6 a
    # cycle 60 % short, so the first is named wherever it lies.
    t = uneven_time(60e-9)
    v = spiked(t, spiked(t, square_wave(t), (30 + first) / F_LO), (40 + second) / F_LO)
    worst = (30 + first if first > second else 40 + second) / F_LO
    with pytest.raises(MeasureError, match=f"the cycle from {worst * 1e9:.4g} ns lasts 287.4 ps, -75 %"):
        frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)


@pytest.mark.parametrize("stretch", [1.15, 0.85, 1.25, 0.75])
def test_period_tolerance_sits_at_its_value(stretch):
    # The cycle from 40 periods lasts stretch periods, every other one period.
    # Its edges straddle the change of rate, which moves them by about 0.3 ps.
    t = uneven_time(60e-9)
    times = np.array([0.0, 40.0, 40.0 + stretch, 60e-9 * F_LO]) / F_LO
    phases = np.array([0.0, 40.0, 41.0, 41.0 + (60e-9 - times[2]) * F_LO])
    v = 1.2 * square(np.interp(t, times, phases), 0.5)
    if abs(stretch - 1.0) > 0.2:
        message = rf"the cycle from 45.98 ns lasts \d+(\.\d)? ps, \{(stretch - 1) * 100:+.0f} % from"
        with pytest.raises(MeasureError, match=message):
            frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR)
        return
    rising = np.interp(np.arange(18, 52), phases, times)
    rising = rising[(rising >= 20e-9) & (rising <= 60e-9)]
    expected = (rising.size - 1) / (rising[-1] - rising[0])
    assert frequency(t, v, 0.6, 20e-9, 60e-9, min_swing=FLOOR) == pytest.approx(expected, rel=2e-4)
    assert abs(expected / F_LO - 1) == pytest.approx(0.15 / (rising.size - 1), rel=0.05)


def test_check_cycles_returns_the_swings():
    t = uneven_time(20e-9)
    v = centred_wave(t, 0.8)
    rising = crossings(t, v, 0.6)
    np.testing.assert_allclose(check_cycles(t, v, rising, 0.6, FLOOR), 0.8, rtol=1e-9)


# ============================================================================
# Antiphase error
# ============================================================================

def test_complementary_45_percent_reads_zero():
    t = uneven_time(60e-9)
    v_p = square_wave(t, duty=0.45)
    v_n = 1.2 - v_p

    # Rising crossings alone would put these 18 deg from antiphase.
    lag = (crossings(t, v_n, 0.6)[5] - crossings(t, v_p, 0.6)[5]) * F_LO * 360
    assert lag == pytest.approx(162.0, abs=0.05)

    result = phase_error(t, v_p, v_n, F_LO, 20e-9, 60e-9, min_swing=FLOOR)
    assert result.dft_deg == pytest.approx(0.0, abs=0.01)
    assert result.centres_deg == pytest.approx(0.0, abs=0.01)


def test_delay_of_10_ps():
    t = uneven_time(60e-9)
    v_p = square_wave(t)
    v_n = square_wave(t, delay=0.5 / F_LO + 10e-12)
    expected = 10e-12 * F_LO * 360

    result = phase_error(t, v_p, v_n, F_LO, 20e-9, 60e-9, min_swing=FLOOR)
    assert expected == pytest.approx(3.132, abs=1e-3)
    assert result.dft_deg == pytest.approx(expected, abs=0.01)
    assert result.centres_deg == pytest.approx(expected, abs=0.01)

    swapped = phase_error(t, v_n, v_p, F_LO, 20e-9, 60e-9, min_swing=FLOOR)
    assert swapped.dft_deg == pytest.approx(-expected, abs=0.01)
    assert swapped.centres_deg == pytest.approx(-expected, abs=0.01)


def test_phase_with_unequal_duty_and_offset():
    # v_n's pulse centres sit half a period and 5 ps before those of v_p
    t = uneven_time(60e-9)
    v_p = square_wave(t, duty=0.47)
    v_n = 0.05 + square_wave(t, duty=0.53, delay=0.47 / F_LO - 5e-12)
    result = phase_error(t, v_p, v_n, F_LO, 20e-9, 60e-9, min_swing=FLOOR)
    assert result.dft_deg == pytest.approx(-5e-12 * F_LO * 360, abs=0.01)
    assert result.centres_deg == pytest.approx(-5e-12 * F_LO * 360, abs=0.01)


def test_phase_rejects_flat_output():
    t = uneven_time(40e-9)
    with pytest.raises(MeasureError, match="^v_n: no rising crossing"):
        phase_error(t, square_wave(t), np.full_like(t, 0.6), F_LO, min_swing=FLOOR)


def test_phase_rejects_a_dead_output():
    t = uneven_time(60e-9)
    v_n = 0.6 + 1e-3 * np.sin(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError, match="^v_n: 20 to 60 ns: the smallest cycle swings"):
        phase_error(t, square_wave(t), v_n, F_LO, 20e-9, 60e-9, min_swing=FLOOR)
    with pytest.raises(MeasureError, match="^v_p: 20 to 60 ns: the smallest cycle swings"):
        phase_error(t, v_n, square_wave(t), F_LO, 20e-9, 60e-9, min_swing=FLOOR)


@pytest.mark.parametrize("glitch", ["spike", "notch"])
def test_phase_rejects_a_glitch_on_either_output(glitch):
    t = uneven_time(60e-9)
    v_p, v_n = square_wave(t), square_wave(t, delay=0.5 / F_LO)
    if glitch == "spike":
        broken = spiked(t, v_n, 40.25 / F_LO)
    else:
        broken = notched(t, v_n, delay=0.5 / F_LO)
    with pytest.raises(MeasureError, match="^v_n: 20 to 60 ns: the cycle from"):
        phase_error(t, v_p, broken, F_LO, 20e-9, 60e-9, min_swing=FLOOR)
    with pytest.raises(MeasureError, match="^v_p: 20 to 60 ns: the cycle from"):
        phase_error(t, broken, v_p, F_LO, 20e-9, 60e-9, min_swing=FLOOR)


def test_phase_rejects_an_output_at_twice_the_frequency():
    t = uneven_time(40e-9)
    with pytest.raises(MeasureError, match="^v_n has no fundamental at 8.7e"):
        phase_error(t, square_wave(t), square_wave(t, f=2 * F_LO), F_LO, min_swing=FLOOR)

    # The fundamental must exceed 1 % of the peak-to-peak swing.
    for share, refused in ((0.015, False), (0.007, True)):
        v_n = square_wave(t, f=2 * F_LO) + share * 1.2 * np.sin(2 * np.pi * F_LO * t)
        if refused:
            with pytest.raises(MeasureError, match="^v_n has no fundamental"):
                phase_error(t, square_wave(t), v_n, F_LO, min_swing=FLOOR)
        else:
            phase_error(t, square_wave(t), v_n, F_LO, min_swing=FLOOR)


def test_phase_rejects_a_wrong_frequency():
    t = uneven_time(60e-9)
    v_p, v_n = square_wave(t), square_wave(t, delay=0.5 / F_LO)
    with pytest.raises(MeasureError, match="^frequency must be positive, not 0.0$"):
        phase_error(t, v_p, v_n, 0.0, 20e-9, 60e-9, min_swing=FLOOR)
    with pytest.raises(MeasureError, match="^3 whole periods in the window, at least 5 are needed$"):
        phase_error(t, v_p, v_n, F_LO / 10, 20e-9, 60e-9, min_swing=FLOOR)


# ============================================================================
# Start-up
# ============================================================================

def startup(t, t_enable, tau_amplitude, tau_frequency, chirp=0.2, amplitude=1.0):
    since = np.clip(t - t_enable, 0.0, None)
    envelope = amplitude * (1.0 - np.exp(-since / tau_amplitude))

    # f(t) = F_LO (1 - chirp exp(-t / tau)), integrated in closed form
    cycles = F_LO * (since - chirp * tau_frequency * (1.0 - np.exp(-since / tau_frequency)))
    difference = envelope * np.sin(2 * np.pi * cycles)
    return 0.6 + difference / 2, 0.6 - difference / 2


@pytest.mark.parametrize("tau_amplitude, tau_frequency", [(10e-9, 5e-9), (4e-9, 10e-9)])
def test_settle_time(tau_amplitude, tau_frequency):
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, tau_amplitude, tau_frequency)

    # 90 % of the amplitude after tau ln 10, 1 % of the frequency after tau ln 20
    expected = max(tau_amplitude * np.log(10), tau_frequency * np.log(20)) * 1e9
    assert settle_time(t, v_p, v_n, 5e-9, **STARTUP) == pytest.approx(expected, abs=1.0 / F_LO * 1e9 * 1.5)


def test_settle_time_rejects_a_dead_pair():
    # the record that read a settling time of 0.54 ns before the floors
    t = uneven_time(150e-9, step=4e-12)
    ripple = 1e-3 * np.sin(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError, match="final 20 ns: the smallest cycle swings 4(\\.000)? mV"):
        settle_time(t, 0.6 + ripple, 0.6 - ripple, 5e-9, **STARTUP)


def test_settle_time_rejects_a_pair_that_stops_in_the_final_window():
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, 5e-9, 5e-9)
    stopped = t > 142e-9
    v_p, v_n = np.where(stopped, 0.6, v_p), np.where(stopped, 0.6, v_n)
    with pytest.raises(MeasureError, match="the output pair in the final 20 ns: no rising edge for the last 8"):
        settle_time(t, v_p, v_n, 5e-9, **STARTUP)


def test_settle_time_rejects_a_decaying_pair():
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, 5e-9, 5e-9)
    fade = np.interp(t, [130e-9, 150e-9], [1.0, 0.6])
    with pytest.raises(MeasureError, match="final 20 ns: the swing decays"):
        settle_time(t, 0.6 + fade * (v_p - 0.6), 0.6 + fade * (v_n - 0.6), 5e-9, **STARTUP)


def test_settle_time_rejects_a_late_enable():
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, 5e-9, 5e-9)
    with pytest.raises(MeasureError, match="^enable at 1.3e-07 s leaves no final 2e-08 s"):
        settle_time(t, v_p, v_n, 130e-9, **STARTUP)
    with pytest.raises(MeasureError, match="^enable at 1.6e-07 s leaves no final 2e-08 s"):
        settle_time(t, v_p, v_n, 160e-9, **STARTUP)


def test_settle_time_rejects_one_crossing():
    t = uneven_time(150e-9, step=4e-12)
    difference = np.clip((t - 50e-9) / 1e-9, -1.0, 1.0)
    with pytest.raises(MeasureError, match="^the output pair does not oscillate after enable$"):
        settle_time(t, 0.6 + difference / 2, 0.6 - difference / 2, 5e-9, **STARTUP)


def test_settle_time_rejects_a_burst_of_two_cycles():
    # two rising crossings after enable, then nothing in the final window
    t = uneven_time(150e-9, step=4e-12)
    difference = np.where((t > 10e-9) & (t < 10e-9 + 1.5 / F_LO),
                          np.sin(2 * np.pi * F_LO * (t - 10e-9) + 0.1), -0.5)
    with pytest.raises(MeasureError, match="^the output pair in the final 20 ns: 0 whole cycles"):
        settle_time(t, 0.6 + difference / 2, 0.6 - difference / 2, 5e-9, **STARTUP)


def test_settle_time_rejects_a_step_inside_the_final_window():
    # 2 % faster until 135 ns, so the last cycles outside 1 % of the final
    # frequency lie inside the final 20 ns
    t = uneven_time(150e-9, step=4e-12)
    rate = np.where(t < 135e-9, 1.02 * F_LO, F_LO)
    cycles = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(t))))
    difference = np.sin(2 * np.pi * cycles)
    with pytest.raises(MeasureError, match="^the output pair does not settle before the final"):
        settle_time(t, 0.6 + difference / 2, 0.6 - difference / 2, 5e-9, **STARTUP)


def test_settle_time_rejects_wandering_and_silent():
    t = uneven_time(150e-9, step=4e-12)
    difference = (1.0 + 0.5 * np.sin(2 * np.pi * t / 25e-9)) * np.sin(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError, match="final 20 ns: the swing decays"):
        settle_time(t, 0.6 + difference / 2, 0.6 - difference / 2, 5e-9, **STARTUP)

    # frequency wandering by 3 % at a steady amplitude
    difference = np.sin(2 * np.pi * F_LO * (t + 0.03 * 25e-9 / (2 * np.pi)
                                              * np.sin(2 * np.pi * t / 25e-9)))
    with pytest.raises(MeasureError, match="does not settle before the final window"):
        settle_time(t, 0.6 + difference / 2, 0.6 - difference / 2, 5e-9, **STARTUP)

    flat = np.full_like(t, 0.6)
    with pytest.raises(MeasureError, match="oscillate"):
        settle_time(t, flat, flat, 5e-9, **STARTUP)


@pytest.mark.parametrize("tau", [30e-9, 35e-9, 40e-9, 45e-9, 50e-9, 60e-9])
def test_settle_time_refuses_a_growing_final_window(tau):
    # Before the growth limit these read 81.5, 87.2, 91.8 and 97.6 ns from
    # 40 ns on, against true 90 % times of tau ln 10 (92.1 to 138.2 ns).
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, tau, 5e-9)
    if tau >= 40e-9:
        with pytest.raises(MeasureError, match="^the output pair in the final 20 ns: the swing still grows"):
            settle_time(t, v_p, v_n, 5e-9, **STARTUP)
        return

    # The final amplitude is the mean over the last 20 ns, which still lies
    # a share d short of the asymptote at its centre, so the 90 % mark is met
    # tau ln(1 + 9 d) early: 2.9 ns of 69.1 at 30 ns and 6.1 ns of 80.6 at
    # 35 ns, the slowest envelope under the limit. The figure is the start
    # of a whole cycle, so one period is allowed beside that.
    true = tau * np.log(10)
    short = tau * np.log(1 + 9 * np.exp(-(140e-9 - 5e-9) / tau))
    reading = settle_time(t, v_p, v_n, 5e-9, **STARTUP) * 1e-9
    assert reading == pytest.approx(true - short, abs=1.0 / F_LO)
    assert reading < true


@pytest.mark.parametrize("growth", [0.008, 0.012])
def test_growth_limit_sits_at_its_value(growth):
    # the swing steps up by growth at 140 ns, halfway through the final window
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, 2e-9, 2e-9)
    scale = np.where(t > 140e-9, 1.0 + growth, 1.0)
    v_p, v_n = 0.6 + scale * (v_p - 0.6), 0.6 + scale * (v_n - 0.6)
    if growth > 0.01:
        with pytest.raises(MeasureError, match="the swing still grows from 2000 to 2024 mV peak to peak"):
            settle_time(t, v_p, v_n, 5e-9, **STARTUP)
    else:
        assert settle_time(t, v_p, v_n, 5e-9, **STARTUP) == pytest.approx(
            2 * np.log(20), abs=1.5e9 / F_LO)


def test_settle_time_refuses_a_glitch_in_the_final_window():
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, 5e-9, 5e-9)
    low = crossings(t, v_p, 0.6, "falling")[-10] + 0.25 / F_LO
    message = "^the output pair in the final 20 ns: the cycle from 139.1 ns lasts 280.7 ps, -76 %"
    with pytest.raises(MeasureError, match=message):
        settle_time(t, spiked(t, v_p, low), v_n, 5e-9, **STARTUP)


@pytest.mark.parametrize("dead", ["v_p", "v_n"])
def test_settle_time_holds_each_output_to_its_floor(dead):
    # The live output swings 1.2 V, so the pair passes its 1 V floor with
    # the other output at mid-rail, as LO_N read 11.49 ns after a restart.
    t = uneven_time(150e-9, step=4e-12)
    live, _ = startup(t, 5e-9, 5e-9, 5e-9, amplitude=1.2)
    outputs = {"flat": np.full_like(t, 0.6), "ripple": 0.6 + 1e-3 * np.sin(2 * np.pi * F_LO * t),
               "weak": 0.6 + (live - 0.6) / 3}
    messages = {"flat":   "no rising crossing of 0.6$",
                "ripple": r"the smallest cycle swings 2(\.000)? mV peak to peak, below the floor of 500 mV$",
                "weak":   "the smallest cycle swings 400 mV peak to peak, below the floor of 500 mV$"}
    for kind, output in outputs.items():
        pair = (live, 1.2 - output) if dead == "v_n" else (output, 1.2 - live)
        with pytest.raises(MeasureError, match=f"^{dead} in the final 20 ns: {messages[kind]}"):
            settle_time(t, *pair, 5e-9, **STARTUP)

    # both outputs at 450 mV peak to peak pass a floor of 400 mV, and the
    # frequency settles last, 1 % after 5 ns ln 20
    small = startup(t, 5e-9, 5e-9, 5e-9, amplitude=0.45)
    assert settle_time(t, *small, 5e-9, min_swing=0.8, min_output_swing=0.4) == pytest.approx(
        5 * np.log(20), abs=1.5e9 / F_LO)


def test_settle_time_needs_an_output_floor():
    t = uneven_time(150e-9, step=4e-12)
    v_p, v_n = startup(t, 5e-9, 5e-9, 5e-9)
    with pytest.raises(TypeError, match="min_output_swing"):
        settle_time(t, v_p, v_n, 5e-9, min_swing=1.0)
    with pytest.raises(MeasureError, match="^v_p in the final 20 ns: the swing floor must be positive"):
        settle_time(t, v_p, v_n, 5e-9, min_swing=1.0, min_output_swing=0.0)


# ============================================================================
# Control segments
# ============================================================================

def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def test_segments():
    t = uneven_time(160e-9, step=20e-12)
    vcnt = pwl(t, [(0, 0.9), (40e-9, 0.9), (40.5e-9, 0.3), (120e-9, 0.3),
                   (120.5e-9, 0.9), (160e-9, 0.9)])
    trim = pwl(t, [(0, 1.2), (80e-9, 1.2), (80.1e-9, 0.0), (160e-9, 0.0)])
    found = segments(t, [vcnt, trim], 0.7)

    assert len(found) == 4
    starts = [segment.start for segment in found]
    stops = [segment.stop for segment in found]
    np.testing.assert_allclose(starts, [0, 40.5e-9, 80.1e-9, 120.5e-9], atol=0.05e-9)
    np.testing.assert_allclose(stops, [40e-9, 80e-9, 120e-9, 160e-9], atol=0.05e-9)
    for segment in found:
        assert segment.settled == pytest.approx(segment.start + 0.7 * (segment.stop - segment.start))
    values = [tuple(round(x, 3) for x in segment.values) for segment in found]
    assert values == [(0.9, 1.2), (0.3, 1.2), (0.3, 0.0), (0.9, 0.0)]


def test_segment_tolerance_and_length():
    # a 15 mV step splits a segment; a 3 ns plateau is one, a 1.5 ns one is not
    t = uneven_time(60e-9, step=20e-12)
    vcnt = pwl(t, [(0, 0.6), (20e-9, 0.6), (20.01e-9, 0.615), (40e-9, 0.615), (40.1e-9, 0.9),
                   (43e-9, 0.9), (43.1e-9, 0.3), (44.6e-9, 0.3), (44.7e-9, 0.6), (60e-9, 0.6)])
    found = segments(t, [vcnt], 0.5)
    np.testing.assert_allclose([segment.values[0] for segment in found],
                               [0.6, 0.615, 0.9, 0.6], atol=1e-3)


def test_segments_reject_bad_settings():
    t = uneven_time(60e-9, step=20e-12)
    with pytest.raises(MeasureError, match=r"^settle fraction must lie in \[0, 1\), not 1.0$"):
        segments(t, [np.zeros_like(t)], 1.0)
    with pytest.raises(MeasureError, match=r"^settle fraction must lie in \[0, 1\), not -0.1$"):
        segments(t, [np.zeros_like(t)], -0.1)
    with pytest.raises(MeasureError, match="^no control vectors given$"):
        segments(t, [], 0.5)
    with pytest.raises(MeasureError, match="^the controls are never constant for a whole segment$"):
        segments(t, [np.sin(2 * np.pi * t / 10e-9)], 0.5)


# ============================================================================
# Range and overlap picks
# ============================================================================

RISING = {(7, 0.3): 845e6, (7, 0.9): 905e6, (0, 0.3): 1010e6, (0, 0.9): 1090e6}
FALLING = {(7, 0.3): 905e6, (7, 0.9): 845e6, (0, 0.3): 1090e6, (0, 0.9): 1010e6}


@pytest.mark.parametrize("table, slope", [(RISING, 1), (FALLING, -1)])
def test_range_extremes_in_both_orders(table, slope):
    forward = list(table.items())
    for items in (forward, forward[::-1], forward[1::2] + forward[0::2]):
        result = range_extremes(dict(items))
        assert result.f_low == 845e6
        assert result.f_high == 1090e6
        assert result.slopes == {7: slope, 0: slope}

        triples = [(code, vcnt, f) for (code, vcnt), f in items]
        assert range_extremes(triples) == result


@pytest.mark.parametrize("slope", [1, -1])
def test_overlap_in_both_orders(slope):
    # code 3 spans 900 to 960 MHz and code 4 spans 850 to 910 MHz
    ends = (0.3, 0.9) if slope > 0 else (0.9, 0.3)
    table = {(3, ends[0]): 900e6, (3, ends[1]): 960e6,
             (4, ends[0]): 850e6, (4, ends[1]): 910e6}
    forward = list(table.items())
    for items in (forward, forward[::-1]):
        result = overlap(dict(items), 3)
        assert result.overlap == pytest.approx(10e6)
        assert result.slopes == {3: slope, 4: slope}

    gap = dict(table)
    gap[(4, ends[1])] = 880e6
    assert overlap(gap, 3).overlap == pytest.approx(-20e6)


def test_picks_reject_incomplete_tables():
    with pytest.raises(MeasureError, match="code 0"):
        range_extremes({(7, 0.3): 1e9, (7, 0.9): 1e9, (0, 0.3): 1e9})
    with pytest.raises(MeasureError, match="twice"):
        overlap([(3, 0.3, 1e9), (3, 0.3, 1e9)], 3)
    with pytest.raises(MeasureError, match=r"^code 7 at Vcnt 0.3 V has no valid frequency \(0.0\)$"):
        range_extremes({(7, 0.3): 0.0, (7, 0.9): 1e9, (0, 0.3): 1e9, (0, 0.9): 1e9})


# ============================================================================
# Rail excursion
# ============================================================================

def test_rail_excursion_reads_the_farthest_node():
    t = np.linspace(0.0, 20e-9, 2001)
    supply = np.full_like(t, 1.2)
    inside = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    above = inside + 0.7 * (t > 10e-9) * (t < 11e-9)        # peaks at 1.8 V
    below = inside - 0.8 * (t > 4e-9) * (t < 5e-9)          # dips to -0.7 V
    assert rail_excursion(t, [inside], supply) == 0.0
    assert rail_excursion(t, [inside, above], supply) == pytest.approx(0.6, abs=1e-3)
    assert rail_excursion(t, [above, inside], supply) == pytest.approx(0.6, abs=1e-3)
    assert rail_excursion(t, [above, below], supply) == pytest.approx(0.7, abs=1e-3)
    assert rail_excursion(t, [below, above], supply) == pytest.approx(0.7, abs=1e-3)


def test_rail_excursion_follows_the_supply_and_window():
    t = np.linspace(0.0, 20e-9, 2001)
    node = np.full_like(t, 1.25)
    assert rail_excursion(t, [node], np.full_like(t, 1.2)) == pytest.approx(0.05)
    assert rail_excursion(t, [node], np.full_like(t, 1.3)) == 0.0
    spike = node + 1.0 * (t < 2e-9)
    assert rail_excursion(t, [spike], np.full_like(t, 1.3), 5e-9, 20e-9) == 0.0
    assert rail_excursion(t, [spike], np.full_like(t, 1.3), 0.0, 20e-9) == pytest.approx(0.95)


def test_rail_excursion_rejects_bad_input():
    t = np.linspace(0.0, 20e-9, 201)
    supply = np.full_like(t, 1.2)
    with pytest.raises(MeasureError, match="no nodes"):
        rail_excursion(t, [], supply)
    with pytest.raises(MeasureError, match="node 1"):
        rail_excursion(t, [supply, supply[:-1]], supply)
    with pytest.raises(MeasureError, match="outside the record"):
        rail_excursion(t, [supply], supply, 0.0, 30e-9)
