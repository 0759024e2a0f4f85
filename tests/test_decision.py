"""Comparator edges against the calibration's sampling edges, and the tone's predicted crossing."""

import math

import numpy as np
import pytest
from scipy import signal

from aarlogtune import MeasurementError
from aarlogtune.measure import (TONE_LEVELS, crossings, decision, edge_errors, edges_after,
                                tone_crossing_shift)

TONE = 42e3
PERIOD = 1 / TONE
CLOCK = PERIOD / 6
SWEEP = np.logspace(2, 6, 801)


def lowpass(f0, q=1.0, delay=0.0):
    w0 = 2 * math.pi * f0
    _, response = signal.freqs([w0 * w0], [1.0, w0 / q, w0 * w0], worN=2 * math.pi * SWEEP)
    return response * np.exp(-2j * math.pi * SWEEP * delay)


def simulated_shift(f0, q=1.0):
    """The same crossing from a time-domain run of the tone through the filter."""
    step = CLOCK / 2000
    time = np.arange(0.0, 40 * PERIOD, step)
    tone = np.asarray(TONE_LEVELS)[np.floor(time / CLOCK + 1e-9).astype(int) % 6]
    w0 = 2 * math.pi * f0
    _, output, _ = signal.lsim(signal.lti([w0 * w0], [1.0, w0 / q, w0 * w0]), tone, time, interp=False)
    settled = time > 30 * PERIOD
    rising = crossings(time[settled], output[settled], 0.0, "rising") % PERIOD - CLOCK
    falling = crossings(time[settled], output[settled], 0.0, "falling") % PERIOD - 4 * CLOCK
    return (rising.mean() + falling.mean()) / 2


@pytest.mark.parametrize("f0, q", [(42e3, 1.0), (38e3, 1.0), (46e3, 0.85), (42e3, 1.15)])
def test_shift_matches_a_transient(f0, q):
    assert tone_crossing_shift(SWEEP, lowpass(f0, q), TONE) == pytest.approx(simulated_shift(f0, q), abs=3e-9)


def test_low_f0_reads_as_a_lag():
    # a filter tuned low lags more than 90 degrees at the tone
    assert tone_crossing_shift(SWEEP, lowpass(38e3), TONE) > 300e-9
    assert tone_crossing_shift(SWEEP, lowpass(46e3), TONE) < -300e-9


def test_added_delay_adds_to_the_shift():
    base = tone_crossing_shift(SWEEP, lowpass(42e3), TONE)
    assert tone_crossing_shift(SWEEP, lowpass(42e3, delay=150e-9), TONE) == pytest.approx(base + 150e-9, abs=2e-9)


def test_inverted_response_has_no_crossing_near_the_edges():
    with pytest.raises(MeasurementError, match="no rising crossing"):
        tone_crossing_shift(SWEEP, -lowpass(42e3), TONE)


def test_tone_outside_sweep_fails():
    with pytest.raises(MeasurementError, match="outside"):
        tone_crossing_shift(SWEEP[:100], lowpass(42e3)[:100], TONE)


def comparator_record(offset, delay, periods=4, step=5e-9):
    """An ideal comparator on A sin(w (t - T/6)) + offset, delayed, and the tone's edges."""
    time = np.arange(0.0, periods * PERIOD, step)
    omega = 2 * math.pi * TONE
    decided = (np.sin(omega * (time - delay - CLOCK)) + offset) > 0
    return time, decided.astype(float) * 1.2


@pytest.mark.parametrize("offset, delay", [(0.02, 0.0), (-0.05, 60e-9), (0.0, -40e-9), (0.013, 25e-9)])
def test_decision_recovers_offset_and_delay(offset, delay):
    time, cmp = comparator_record(offset, delay)
    plus = CLOCK + PERIOD * np.arange(4)
    minus = 4 * CLOCK + PERIOD * np.arange(4)
    window = CLOCK
    result = decision(edge_errors(crossings(time, cmp, 0.6, "rising"), plus, window),
                      edge_errors(crossings(time, cmp, 0.6, "falling"), minus, window), TONE)
    # the sine's crossing moves by asin(offset)/w, which is offset/w to well within 0.1%
    assert result.offset_fraction == pytest.approx(math.asin(offset), abs=1e-3)
    assert result.mean_error == pytest.approx(delay, abs=6e-9)


def test_offset_sign_follows_the_edges():
    time, cmp = comparator_record(0.03, 0.0)
    plus, minus = CLOCK + PERIOD * np.arange(4), 4 * CLOCK + PERIOD * np.arange(4)
    rising = edge_errors(crossings(time, cmp, 0.6, "rising"), plus, CLOCK)
    falling = edge_errors(crossings(time, cmp, 0.6, "falling"), minus, CLOCK)
    assert decision(rising, falling, TONE).offset_fraction > 0.02
    assert decision(falling, rising, TONE).offset_fraction < -0.02


def test_stuck_comparator_fails():
    time = np.arange(0.0, 2 * PERIOD, 5e-9)
    with pytest.raises(MeasurementError, match="no comparator edge"):
        edge_errors(crossings(time, np.zeros_like(time), 0.6, "rising"), [CLOCK], CLOCK)


def test_sampling_edge_is_the_clock_after_the_state_start():
    clock_edges = np.arange(10) * CLOCK
    assert edges_after(clock_edges, [CLOCK + 30e-9, 4 * CLOCK + 30e-9]) == pytest.approx([2 * CLOCK, 5 * CLOCK])
    with pytest.raises(MeasurementError, match="after the last clock edge"):
        edges_after(clock_edges, [9.5 * CLOCK])


def test_crossing_direction_is_checked():
    with pytest.raises(MeasurementError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
