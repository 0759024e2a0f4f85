"""Low-pass lag against second-order responses with a known delay."""

import math

import numpy as np
import pytest
from scipy import signal

from aarlogtune import MeasurementError, lowpass_lag

SWEEP = np.logspace(3, 6, 601)


def delayed_lowpass(f0, q, delay, gain=1.0):
    w0 = 2 * math.pi * f0
    _, response = signal.freqs([gain * w0 * w0], [1.0, w0 / q, w0 * w0], worN=2 * math.pi * SWEEP)
    return response * np.exp(-2j * math.pi * SWEEP * delay)


@pytest.mark.parametrize("delay", [0.0, 30e-9, 200e-9, 1e-6])
@pytest.mark.parametrize("q", [0.85, 1.0, 1.15])
def test_lag_is_the_added_delay(delay, q):
    assert lowpass_lag(SWEEP, delayed_lowpass(42e3, q, delay), 42e3) == pytest.approx(delay, abs=2e-9)


def test_lead_reads_negative():
    assert lowpass_lag(SWEEP, delayed_lowpass(42e3, 1.0, -100e-9), 42e3) == pytest.approx(-100e-9, abs=2e-9)


def test_lag_at_a_wrong_f0_is_the_filter_phase():
    # 10% above f0 with Q = 1 the phase is atan(0.21 / 1.1) past -90 degrees, about 650 ns
    expected = math.atan((1.1 ** 2 - 1) / 1.1) / (2 * math.pi * 46.2e3)
    assert lowpass_lag(SWEEP, delayed_lowpass(42e3, 1.0, 0.0), 46.2e3) == pytest.approx(expected, rel=0.01)


def test_inverted_output_fails():
    with pytest.raises(MeasurementError, match="sign"):
        lowpass_lag(SWEEP, -delayed_lowpass(42e3, 1.0, 0.0), 42e3)


def test_f0_outside_sweep_fails():
    with pytest.raises(MeasurementError, match="outside"):
        lowpass_lag(SWEEP, delayed_lowpass(42e3, 1.0, 0.0), 2e6)
