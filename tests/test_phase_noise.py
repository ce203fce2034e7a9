# ----------------------------------------------------------------------------
# test_phase_noise.py: impulse sensitivity and phase-noise estimate
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from llapso.measure import MeasureError
from llapso.phase_noise import (device_totals, fm_phase_noise_dbc, impulse_times, line_covariance,
                                line_sensitivities, own_node_currents, rms_of_fit, sensitivity, sum_dbc,
                                white_phase_noise_dbc)


def test_rms_of_a_known_series():
    phases = np.linspace(0, 2 * np.pi, 11, endpoint=False)
    values = 1.0 + 2.0 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    # mean square: 1 + (4 + 0.25) / 2
    assert rms_of_fit(phases, values) == pytest.approx(math.sqrt(1 + 4.25 / 2), rel=1e-9)


def test_rms_is_not_doubled_by_the_sign():
    phases = np.linspace(0, 2 * np.pi, 9, endpoint=False)
    assert rms_of_fit(phases, -3.0 * np.sin(phases)) == pytest.approx(3 / math.sqrt(2), rel=1e-9)


def test_bunched_phases_fail():
    phases = np.array([0.1, 0.12, 3.0, 3.02, 0.11, 3.01, 0.13, 2.99])
    with pytest.raises(MeasureError, match="cover the cycle"):
        rms_of_fit(phases, np.ones_like(phases))


def test_too_few_impulses_fail():
    with pytest.raises(MeasureError, match="^4 impulses cannot fit 2 harmonics$"):
        rms_of_fit(np.array([0.0, 1.0, 2.0, 3.0]), np.ones(4))

    # two harmonics take five coefficients, and the fit wants two spare points
    for count in (6, 7):
        phases = np.linspace(0, 2 * np.pi, count, endpoint=False)
        if count < 7:
            with pytest.raises(MeasureError, match="^6 impulses cannot fit 2 harmonics$"):
                rms_of_fit(phases, np.ones(count))
        else:
            assert rms_of_fit(phases, np.ones(count)) == pytest.approx(1.0, rel=1e-9)


def test_white_phase_noise_of_known_inputs():
    # Gamma/q of 1e13 per coulomb and 10 pA/rtHz at each of two nodes
    expected = 10 * math.log10(1e26 * 2e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert white_phase_noise_dbc(1e13, (1e-22, 1e-22), 1e6) == pytest.approx(expected, abs=1e-9)
    assert white_phase_noise_dbc(1e13, (1e-22, 1e-22), 2e6) == pytest.approx(expected - 20 * math.log10(2), abs=1e-9)
    assert white_phase_noise_dbc(1e13, (1e-22, 0.0), 1e6) == pytest.approx(expected - 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("inputs", [(0.0, (1e-22,), 1e6), (1e13, (0.0, 0.0), 1e6), (1e13, (1e-22,), 0.0)])
def test_white_phase_noise_rejects_zero(inputs):
    with pytest.raises(MeasureError, match="^phase-noise inputs must be positive$"):
        white_phase_noise_dbc(*inputs)


def test_each_device_goes_to_the_node_of_its_larger_current():
    at_a = {"m1": 4e-9, "m2": 1e-9, "m3": 3e-9}
    at_b = {"m1": 1e-9, "m2": 4e-9, "m3": 2e-9}
    square_a, square_b, count_a, count_b = own_node_currents(at_a, at_b, 1000.0, 1000.0)
    assert (square_a, square_b) == pytest.approx((25e-24, 16e-24), rel=1e-9)
    assert (count_a, count_b) == (2, 1)
    # the other way round, and a node impedance that moves m3 to B
    assert own_node_currents(at_b, at_a, 1000.0, 1000.0)[:2] == pytest.approx((16e-24, 25e-24), rel=1e-9)
    square_a, square_b, _, _ = own_node_currents(at_a, at_b, 2000.0, 1000.0)
    assert (square_a, square_b) == pytest.approx((4e-24, 1e-24 * 16 + 4e-24), rel=1e-9)


def test_node_runs_with_other_devices_fail():
    with pytest.raises(MeasureError, match="^the two noise runs list different devices$"):
        own_node_currents({"m1": 1e-9}, {"m2": 1e-9}, 1000.0, 1000.0)


def test_device_totals_leave_out_parts():
    class Spectrum:
        source = "noise.raw"
        names = ("frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.x1.nsg13_lv_nmos",
                 "onoise_n.x1.nsg13_lv_nmos_flicker", "onoise_r.x2.r1", "onoise_r.x2.r1_thermal")

        def __getitem__(self, name):
            return np.array([float(len(name))])

    totals = device_totals(Spectrum())
    assert set(totals) == {"n.x1.nsg13_lv_nmos", "r.x2.r1"}


def test_line_sensitivities_solve_cross_coupled_pushes():
    steps = np.array([[10e-3, 2e-3, -1e-3], [1e-3, 8e-3, 0.5e-3], [0.5e-3, 1e-3, 9e-3]])
    gains = np.array([1400e6, 1100e6, -660e6])
    assert line_sensitivities(steps, steps @ gains) == pytest.approx(gains, rel=1e-9)
    with pytest.raises(MeasureError, match="^the line pushes do not separate the lines$"):
        line_sensitivities(np.array([[1e-2, 0, 0], [1e-2, 0, 0], [0, 0, 1e-2]]), np.zeros(3))


def test_line_covariance_from_difference_spectra():
    own = np.array([4.0, 9.0, 1.0])
    cross = {(0, 1): 3.0, (0, 2): -1.0, (1, 2): 0.0}
    differences = {(a, b): own[a] + own[b] - 2 * value for (a, b), value in cross.items()}
    matrix = line_covariance(own, differences)
    assert matrix[0, 1] == matrix[1, 0] == pytest.approx(3.0)
    assert matrix[0, 2] == pytest.approx(-1.0)
    with pytest.raises(MeasureError, match="^lines 0 and 1 are more than fully correlated$"):
        line_covariance(own, {**differences, (0, 1): -1.0})
    with pytest.raises(MeasureError, match=r"^no difference spectrum for lines \(1, 2\)$"):
        line_covariance(own, {(0, 1): 1.0, (0, 2): 1.0})


def test_fm_phase_noise_of_known_inputs():
    # 1 kHz/rtHz of frequency noise at 1 MHz is -66 dBc/Hz less 3 dB
    level = fm_phase_noise_dbc(np.array([1e6]), np.array([[1e-6]]), 1e6)
    assert level == pytest.approx(10 * math.log10(1e6 / 2e12), abs=1e-9)
    assert sum_dbc(-90.0, -90.0) == pytest.approx(-90.0 + 10 * math.log10(2), abs=1e-9)
    with pytest.raises(MeasureError, match="^frequency noise and offset must be positive$"):
        fm_phase_noise_dbc(np.array([0.0]), np.array([[1e-6]]), 1e6)


def test_impulse_peaks():
    t = np.linspace(0, 100e-9, 100001)
    shape = np.zeros_like(t)
    for centre in (20e-9, 55e-9):
        shape += np.clip(1 - np.abs(t - centre) / 10e-12, 0, None)
    assert impulse_times(t, shape) == pytest.approx([20e-9, 55e-9], abs=2e-12)


def test_sensitivity_reads_a_delay_as_a_negative_step():
    period = 1.15e-9
    t = np.linspace(0, 60e-9, 120001)
    quiet = np.sin(2 * np.pi * t / period)
    # the disturbed record falls 10 ps behind at 30 ns
    delay = np.where(t > 30e-9, 10e-12, 0.0)
    disturbed = np.sin(2 * np.pi * (t - delay) / period)
    phases, steps, measured = sensitivity(t, quiet, t, disturbed, np.array([30e-9]), 1e-15,
                                          min_swing=1.0)
    assert measured == pytest.approx(period, rel=1e-4)
    assert steps[0] == pytest.approx(-2 * np.pi * 10e-12 / period / 1e-15, rel=0.02)


def test_sensitivity_refuses_a_dead_record():
    period = 1.15e-9
    t = np.linspace(0, 60e-9, 120001)
    quiet = np.sin(2 * np.pi * t / period)
    with pytest.raises(MeasureError, match="^disturbed record: the smallest cycle swings 2 mV"):
        sensitivity(t, quiet, t, 1e-3 * quiet, np.array([30e-9]), 1e-15, min_swing=1.0)
    with pytest.raises(MeasureError, match="^undisturbed record: the smallest cycle swings 2 mV"):
        sensitivity(t, 1e-3 * quiet, t, quiet, np.array([30e-9]), 1e-15, min_swing=1.0)


def test_sensitivity_refuses_impulses_too_close_together():
    # 1 ns apart leaves no crossings between the guards after and before them
    period = 1.15e-9
    t = np.linspace(0, 60e-9, 120001)
    quiet = np.sin(2 * np.pi * t / period)
    with pytest.raises(MeasureError, match="^fewer than two crossings between 32.00 and 30.80 ns$"):
        sensitivity(t, quiet, t, quiet, np.array([30e-9, 31e-9]), 1e-15, min_swing=1.0)


def test_sensitivity_refuses_a_short_record():
    period = 1.15e-9
    t = np.linspace(0, 60e-9, 120001)
    quiet = np.where(t < 29e-9, np.sin(2 * np.pi * t / period), -1.0)
    with pytest.raises(MeasureError, match="^undisturbed record: 3 whole cycles, at least 5"):
        sensitivity(t, quiet, t, quiet, np.array([30e-9]), 1e-15, min_swing=1.0)
