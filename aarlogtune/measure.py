"""Measurements on simulated waveforms and spectra."""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

HALF_POWER_DB = -10.0 * math.log10(2.0)
FULL_SCALE_PEAK = 2e-6


class MeasurementError(ValueError):
    """A measurement that cannot be made from the data given."""


def _real_axis(values, what):
    axis = np.asarray(values)
    if np.iscomplexobj(axis):
        axis = axis.real
    axis = axis.astype(float)
    if axis.ndim != 1 or len(axis) < 2:
        raise MeasurementError(f"{what} needs at least two points")
    if not np.all(np.isfinite(axis)):
        raise MeasurementError(f"{what} holds values that are not finite")
    if np.any(np.diff(axis) <= 0):
        raise MeasurementError(f"{what} must rise strictly")
    return axis


# Band-pass centre and Q

@dataclass(frozen=True)
class BandPass:
    f0: float
    q: float
    low: float
    high: float
    peak_db: float


def bandpass(frequency, response):
    """Centre frequency and Q of a band-pass from its AC response.

    response is complex or a magnitude. The -3 dB points are found on both sides of
    the peak by interpolation in log frequency and dB, f0 is their geometric mean and
    Q is f0 over their distance.
    """
    frequency = _real_axis(frequency, "the frequency sweep")
    magnitude = np.abs(np.asarray(response))
    if magnitude.shape != frequency.shape:
        raise MeasurementError("the response and the frequency sweep differ in length")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0.0):
        raise MeasurementError("the response holds zero or non-finite values")

    level = 20.0 * np.log10(magnitude)
    logf = np.log10(frequency)
    top = int(np.argmax(level))
    peak = level[top]
    if 0 < top < len(level) - 1:
        # Parabola through the three points about the maximum
        x = logf[top - 1:top + 2]
        y = level[top - 1:top + 2]
        a, b, c = np.polyfit(x, y, 2)
        if a < 0:
            peak = max(peak, c - b * b / (4.0 * a))
    target = peak + HALF_POWER_DB

    below = np.nonzero(level[:top] < target)[0]
    if len(below) == 0:
        raise MeasurementError(f"the lower -3 dB point lies below the sweep, "
                               f"which starts at {frequency[0]:.6g} Hz")
    i = below[-1]
    low = 10.0 ** np.interp(target, level[i:i + 2], logf[i:i + 2])

    above = np.nonzero(level[top:] < target)[0]
    if len(above) == 0:
        raise MeasurementError(f"the upper -3 dB point lies above the sweep, "
                               f"which ends at {frequency[-1]:.6g} Hz")
    j = top + above[0]
    high = 10.0 ** np.interp(target, level[j - 1:j + 1][::-1], logf[j - 1:j + 1][::-1])

    f0 = math.sqrt(low * high)
    return BandPass(f0=f0, q=f0 / (high - low), low=low, high=high, peak_db=float(peak))


# Two-tone intermodulation

@dataclass(frozen=True)
class Product:
    frequency: float
    multiples: tuple[int, int]
    amplitude: float


@dataclass(frozen=True)
class Intermodulation:
    percent: float
    tone_amplitudes: tuple[float, float]
    products: tuple[Product, ...]
    window: tuple[float, float]


def _base_frequency(tones):
    first, second = (Fraction(str(tone)) for tone in tones)
    if first <= 0 or second <= 0 or first == second:
        raise MeasurementError(f"the tones {tones} must be two different positive frequencies")
    base = abs(second - first)
    if (first / base).denominator != 1 or (second / base).denominator != 1:
        raise MeasurementError(f"the tones {tones} are not whole multiples of their difference")
    return float(base)


def intermodulation(time, signal, tones=(40e3, 44e3), settle=0.0, band=(4e3, None),
                    orders=(2, 5), harmonics=True, samples_per_period=512):
    """Two-tone intermodulation in percent.

    The record after settle is cut to the largest whole number of periods of the
    tones' difference frequency that fits before its end, resampled uniformly, and
    each product is read from its own DFT bin. Every product m1 f1 + m2 f2 with
    |m1| + |m2| in orders that falls in band (upper end None for no limit) counts,
    the harmonics of each tone too unless harmonics is False. The result is the rms
    sum of the products over the rms sum of the two tones.
    """
    time = _real_axis(time, "the time axis")
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasurementError("the signal and the time axis differ in length")
    base = _base_frequency(tones)
    period = 1.0 / base

    periods = math.floor((time[-1] - max(settle, time[0])) / period * (1.0 + 1e-9))
    if periods < 1:
        raise MeasurementError(f"no whole {base:.6g} Hz period between {settle:.6g} s "
                               f"and the end of the record at {time[-1]:.6g} s")
    start = time[-1] - periods * period
    count = periods * samples_per_period
    grid = start + np.arange(count) * (periods * period / count)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * (2.0 / count)
    resolution = base / periods

    def amplitude(frequency):
        index = int(round(frequency / resolution))
        if index >= len(spectrum) - 1:
            raise MeasurementError(f"{frequency:.6g} Hz is above the resampled band; "
                                   f"raise samples_per_period")
        return float(abs(spectrum[index]))

    first, second = tones
    tone_amplitudes = (amplitude(first), amplitude(second))
    lowest, highest = band
    products = {}
    for order in range(orders[0], orders[1] + 1):
        for m1 in range(-order, order + 1):
            for sign in (-1, 1):
                m2 = sign * (order - abs(m1))
                if not harmonics and (m1 == 0 or m2 == 0):
                    continue
                pair = (m1, m2) if m1 * first + m2 * second > 0 else (-m1, -m2)
                frequency = pair[0] * first + pair[1] * second
                key = round(frequency / resolution)
                if key == 0 or key in products or frequency in (first, second):
                    continue
                if frequency < lowest or (highest is not None and frequency > highest):
                    continue
                products[key] = Product(frequency, pair, amplitude(frequency))

    found = tuple(sorted(products.values(), key=lambda product: product.frequency))
    distortion = math.sqrt(sum(product.amplitude ** 2 for product in found))
    tones_rms = math.hypot(*tone_amplitudes)
    if tones_rms == 0.0:
        raise MeasurementError("neither tone is present in the signal")
    return Intermodulation(percent=100.0 * distortion / tones_rms,
                           tone_amplitudes=tone_amplitudes, products=found,
                           window=(float(start), float(time[-1])))


# Noise and dynamic range

def integrated_noise(frequency, density, band=(10e3, 100e3)):
    """rms noise from a spectral density (unit/sqrt(Hz)) over band.

    The power density is integrated by the trapezoid rule, with the band's ends
    interpolated between sweep points.
    """
    frequency = _real_axis(frequency, "the frequency sweep")
    density = np.abs(np.asarray(density))
    if density.shape != frequency.shape:
        raise MeasurementError("the noise density and the frequency sweep differ in length")
    if not np.all(np.isfinite(density)):
        raise MeasurementError("the noise density holds values that are not finite")
    low, high = band
    if not low < high:
        raise MeasurementError(f"the band {band} is empty")
    if low < frequency[0] * (1.0 - 1e-9) or high > frequency[-1] * (1.0 + 1e-9):
        raise MeasurementError(f"the band {low:.6g} to {high:.6g} Hz is not inside the sweep "
                               f"from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.concatenate(([np.interp(low, frequency, power)], power[inside],
                        [np.interp(high, frequency, power)]))
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) * np.diff(f)) / 2.0))


def dynamic_range_db(noise_rms, full_scale_peak=FULL_SCALE_PEAK):
    """Full-scale sine rms over the integrated noise, in dB."""
    if not noise_rms > 0.0 or not math.isfinite(noise_rms):
        raise MeasurementError(f"the integrated noise {noise_rms!r} is not a positive number")
    return 20.0 * math.log10(full_scale_peak / math.sqrt(2.0) / noise_rms)


# Sampling at clock edges

def sample_at_edges(time, signal, clock, threshold, edge="rising"):
    """Times of the clock's threshold crossings and the signal's values there.

    edge is "rising" or "falling". Both the crossing time and the value are
    interpolated linearly between simulation points.
    """
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be 'rising' or 'falling', not {edge!r}")
    time = _real_axis(time, "the time axis")
    edges = crossings(time, clock, threshold, edge)
    if np.shape(signal) != time.shape:
        raise MeasurementError("the signal, the clock and the time axis differ in length")
    return edges, np.interp(edges, time, np.asarray(signal, dtype=float))


# Low-pass lag

def lowpass_lag(frequency, response, f0):
    """Delay of a low-pass output beyond its ideal -90 degrees at f0, in seconds.

    The phase is unwrapped from the first point of the sweep, which must lie well
    below f0 where the low-pass phase is near zero, and read at f0 by
    interpolation in log frequency. A positive result is a lag.
    """
    frequency = _real_axis(frequency, "the frequency sweep")
    response = np.asarray(response)
    if response.shape != frequency.shape:
        raise MeasurementError("the response and the frequency sweep differ in length")
    if not frequency[0] < f0 < frequency[-1]:
        raise MeasurementError(f"f0 {f0:.6g} Hz is outside the sweep from {frequency[0]:.6g} "
                               f"to {frequency[-1]:.6g} Hz")
    phase = np.unwrap(np.angle(response))
    phase -= 2.0 * np.pi * np.round(phase[0] / (2.0 * np.pi))
    if abs(phase[0]) > np.pi / 4:
        raise MeasurementError(f"the low-pass phase is {np.degrees(phase[0]):.1f} degrees at the "
                               f"start of the sweep, not near zero: check its sign")
    at_f0 = float(np.interp(np.log(f0), np.log(frequency), phase))
    return (-at_f0 - np.pi / 2.0) / (2.0 * np.pi * f0)


# Decisions of the calibration

TONE_LEVELS = (1.0, 1.0, 0.0, -1.0, -1.0, 0.0)


def crossings(time, signal, threshold, direction):
    """Times at which a signal crosses a threshold upwards ("rising") or downwards ("falling")."""
    if direction not in ("rising", "falling"):
        raise MeasurementError(f"direction must be 'rising' or 'falling', not {direction!r}")
    time = _real_axis(time, "the time axis")
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasurementError("the signal, the clock and the time axis differ in length")
    above = signal >= threshold
    if direction == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before = signal[index]
    after = signal[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest_crossing(time, signal, direction, at, window, what):
    """Time from AT to the zero crossing of SIGNAL in DIRECTION nearest to it, within WINDOW."""
    found = crossings(time, signal, 0.0, direction)
    found = found[np.abs(found - at) <= window]
    if len(found) == 0:
        raise MeasurementError(f"{what} has no {direction} crossing within {window * 1e6:.3f} us "
                               f"of {at * 1e6:.3f} us")
    return float(found[np.argmin(np.abs(found - at))] - at)


def edges_after(edges, starts):
    """For each start, the first edge that follows it strictly; a start with none fails."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    index = np.searchsorted(edges, starts, side="right")
    if np.any(index >= len(edges)):
        raise MeasurementError("a tone state starts after the last clock edge")
    return edges[index]


def edge_errors(times, edges, window):
    """Time of the nearest of `times` to each edge, less the edge, within +-window.

    An edge with no crossing of the comparator inside its window fails, since a stuck
    or late comparator must not read as a small error.
    """
    times = np.asarray(times, dtype=float)
    errors = []
    for edge in np.asarray(edges, dtype=float):
        near = times[np.abs(times - edge) <= window]
        if len(near) == 0:
            raise MeasurementError(f"no comparator edge within {window * 1e6:.2f} us of the "
                                   f"sampling edge at {edge * 1e6:.3f} us")
        errors.append(near[np.argmin(np.abs(near - edge))] - edge)
    return np.array(errors)


@dataclass(frozen=True)
class Decision:
    rising: float
    falling: float
    offset_fraction: float
    mean_error: float


def decision(rising_errors, falling_errors, tone_frequency):
    """Offset and mean delay of the comparator's edges against their sampling edges.

    An offset V_os on an input A sin(w t) moves the rising crossing earlier and the
    falling one later by V_os / (A w), so half the difference of the mean errors times w
    is V_os / A, the offset as a fraction of the low-pass amplitude, positive when the
    input sits above zero. Their mean is the delay of the detected crossing.
    """
    if not (len(rising_errors) and len(falling_errors)):
        raise MeasurementError("no comparator edges to judge")
    rising = float(np.mean(rising_errors))
    falling = float(np.mean(falling_errors))
    omega = 2.0 * math.pi * tone_frequency
    return Decision(rising=rising, falling=falling,
                    offset_fraction=omega * (falling - rising) / 2.0,
                    mean_error=(rising + falling) / 2.0)


def tone_crossing_shift(frequency, response, tone_frequency, levels=TONE_LEVELS, points=6000):
    """Crossing of a filter's steady response to the tone, against the mid-pulse edges.

    The tone holds each of `levels` for one clock, from t = 0; the mid-pulse edges are
    the start of the second + and of the second - state. Its odd harmonics up to the
    top of the sweep pass through the interpolated response, and the result is the
    mean of the rising crossing's time after the + edge and the falling crossing's
    after the - edge, in seconds. A positive result is a lag.
    """
    frequency = _real_axis(frequency, "the frequency sweep")
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape:
        raise MeasurementError("the response and the frequency sweep differ in length")
    if not frequency[0] < tone_frequency < frequency[-1]:
        raise MeasurementError(f"the tone at {tone_frequency:.6g} Hz is outside the sweep")
    clocks = len(levels)
    levels = np.asarray(levels, dtype=float)
    period = 1.0 / tone_frequency
    clock = period / clocks

    # Fourier series of the steps, then each harmonic through the response
    magnitude = np.log(np.abs(response))
    phase = np.unwrap(np.angle(response))
    logf = np.log(frequency)
    time = np.linspace(0.0, period, points, endpoint=False)
    output = np.zeros_like(time)
    harmonic = 1
    while harmonic * tone_frequency <= frequency[-1]:
        omega = 2.0 * math.pi * harmonic * tone_frequency
        starts = np.arange(clocks) * clock
        coefficient = np.sum(levels * (np.exp(-1j * omega * starts)
                                       - np.exp(-1j * omega * (starts + clock)))) / (1j * omega * period)
        at = math.log(harmonic * tone_frequency)
        gain = math.exp(np.interp(at, logf, magnitude)) * np.exp(1j * np.interp(at, logf, phase))
        output += 2.0 * np.real(coefficient * gain * np.exp(1j * omega * time))
        harmonic += 1

    wrapped_time = np.concatenate([time, time + period])
    wrapped = np.concatenate([output, output])
    quarter = period / 4.0
    rising = nearest_crossing(wrapped_time, wrapped, "rising", clock, quarter, "the predicted response")
    falling = nearest_crossing(wrapped_time, wrapped, "falling", 4 * clock, quarter, "the predicted response")
    return (rising + falling) / 2.0
