# ----------------------------------------------------------------------------
# test_phase_noise.py: impulse sensitivity and phase-noise estimate
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from llapso.measure import MeasureError
from llapso.phase_noise import impulse_times, phase_noise_dbc, rms_of_fit, sensitivity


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


def test_phase_noise_of_known_inputs():
    # Gamma/q of 1e13 per coulomb and 10 pA/rtHz at 1 MHz, two nodes
    expected = 10 * math.log10(2 * 1e26 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise_dbc(1e13, 10e-12, 1e6) == pytest.approx(expected, abs=1e-9)
    assert phase_noise_dbc(1e13, 10e-12, 2e6) == pytest.approx(expected - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("inputs", [(0.0, 10e-12, 1e6), (1e13, 0.0, 1e6), (1e13, 10e-12, 0.0)])
def test_phase_noise_rejects_zero(inputs):
    with pytest.raises(MeasureError, match="^phase-noise inputs must be positive$"):
        phase_noise_dbc(*inputs)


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
