"""Measurements against signals with known answers."""

import math
import subprocess

import numpy as np
import pytest
from scipy import signal

from aarlogtune import (MeasurementError, bandpass, dynamic_range_db, integrated_noise,
                        intermodulation, nearest_code, read_raw, sample_at_edges)


def second_order_bandpass(f0, q, frequency):
    w0 = 2 * math.pi * f0
    _, response = signal.freqs([w0 / q, 0.0], [1.0, w0 / q, w0 * w0],
                               worN=2 * math.pi * frequency)
    return response


SWEEP = np.logspace(3, 7, 401)


# Centre frequency and Q

@pytest.mark.parametrize("f0, q", [(42e3, 1.0), (42e3, 0.7), (30e3, 2.0), (55e3, 0.85),
                                   (42e3, 1.15), (12e3, 5.0)])
def test_bandpass_matches_second_order(f0, q):
    result = bandpass(SWEEP, second_order_bandpass(f0, q, SWEEP))
    assert result.f0 == pytest.approx(f0, rel=2e-3)
    assert result.q == pytest.approx(q, rel=2e-3)
    assert result.low * result.high == pytest.approx(f0 * f0, rel=4e-3)
    assert result.peak_db == pytest.approx(0.0, abs=0.01)


def test_bandpass_takes_a_magnitude_with_gain():
    response = 7.5 * np.abs(second_order_bandpass(42e3, 1.0, SWEEP))
    result = bandpass(SWEEP, response)
    assert result.f0 == pytest.approx(42e3, rel=2e-3)
    assert result.q == pytest.approx(1.0, rel=2e-3)


def test_bandpass_low_point_outside_sweep():
    sweep = np.logspace(np.log10(35e3), 7, 200)
    with pytest.raises(MeasurementError, match="lower -3 dB"):
        bandpass(sweep, second_order_bandpass(42e3, 1.0, sweep))


def test_bandpass_high_point_outside_sweep():
    sweep = np.logspace(3, np.log10(50e3), 200)
    with pytest.raises(MeasurementError, match="upper -3 dB"):
        bandpass(sweep, second_order_bandpass(42e3, 1.0, sweep))


# Intermodulation

def two_tone(extra, time_step=20e-9, stop=1.2e-3, seed=3):
    """Tones of 0.5 at 40 and 44 kHz plus products, on a jittered time grid."""
    generator = np.random.default_rng(seed)
    steps = time_step * (0.5 + generator.random(int(stop / time_step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    wave = 0.5 * np.sin(2 * np.pi * 40e3 * time) + 0.5 * np.sin(2 * np.pi * 44e3 * time + 0.3)
    wave += 0.02 + 0.3 * np.exp(-time / 20e-6) * np.sin(2 * np.pi * 42e3 * time)
    for frequency, amplitude, phase in extra:
        wave += amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return time, wave


def test_imd_known_products():
    products = [(4e3, 0.004, 0.1), (36e3, 0.003, 1.0), (48e3, 0.002, 2.0), (124e3, 0.001, 0.5)]
    time, wave = two_tone(products)
    result = intermodulation(time, wave, settle=0.4e-3)
    expected = 100 * math.sqrt(sum(a * a for _, a, _ in products)) / math.hypot(0.5, 0.5)
    assert result.percent == pytest.approx(expected, rel=2e-3)
    assert result.tone_amplitudes == pytest.approx((0.5, 0.5), rel=1e-3)
    found = {product.frequency: product.multiples for product in result.products}
    assert found[4e3] == (-1, 1) and found[36e3] == (2, -1)


def test_imd_band_drops_the_beat():
    time, wave = two_tone([(4e3, 0.004, 0.1), (52e3, 0.003, 0.7)])
    strict = intermodulation(time, wave, settle=0.4e-3)
    narrow = intermodulation(time, wave, settle=0.4e-3, band=(10e3, 100e3))
    assert strict.percent == pytest.approx(100 * 0.005 / math.hypot(0.5, 0.5), rel=2e-3)
    assert narrow.percent == pytest.approx(100 * 0.003 / math.hypot(0.5, 0.5), rel=2e-3)
    assert 4e3 not in [product.frequency for product in narrow.products]


def test_imd_counts_the_8khz_product_and_harmonics():
    time, wave = two_tone([(8e3, 0.002, 0.0), (80e3, 0.002, 0.0)])
    both = intermodulation(time, wave, settle=0.4e-3)
    mixed = intermodulation(time, wave, settle=0.4e-3, harmonics=False)
    assert both.percent == pytest.approx(100 * math.hypot(0.002, 0.002) / math.hypot(0.5, 0.5),
                                         rel=2e-3)
    assert mixed.percent == pytest.approx(100 * 0.002 / math.hypot(0.5, 0.5), rel=2e-3)


def test_imd_ignores_higher_orders():
    # 12 kHz is of order 6 (3 f2 - 3 f1) and 20 kHz of order 10
    time, wave = two_tone([(12e3, 0.01, 0.0), (20e3, 0.01, 0.0)])
    assert intermodulation(time, wave, settle=0.4e-3).percent < 1e-3
    assert intermodulation(time, wave, settle=0.4e-3, orders=(2, 6)).percent == pytest.approx(
        100 * 0.01 / math.hypot(0.5, 0.5), rel=2e-3)


def test_imd_needs_a_whole_period():
    time, wave = two_tone([], stop=0.6e-3)
    with pytest.raises(MeasurementError, match="whole"):
        intermodulation(time, wave, settle=0.4e-3)


# Noise and dynamic range

def test_white_noise_integral():
    frequency = np.logspace(3, 6, 301)
    density = np.full_like(frequency, 3e-12)
    assert integrated_noise(frequency, density) == pytest.approx(3e-12 * math.sqrt(90e3),
                                                                 rel=1e-9)


def test_sloped_noise_integral():
    # Power density k/f integrates to k ln(f2/f1); the band ends fall between points
    frequency = np.logspace(3, 6, 601)
    density = np.sqrt(4e-20 / frequency)
    band = (12.3e3, 87.6e3)
    expected = math.sqrt(4e-20 * math.log(band[1] / band[0]))
    assert integrated_noise(frequency, density, band) == pytest.approx(expected, rel=1e-4)


def test_rising_noise_integral_and_band():
    # Power density a f, so a (f2^2 - f1^2)/2, exact for the trapezoid
    frequency = np.linspace(1e3, 200e3, 1991)
    density = np.sqrt(2e-24 * frequency)
    assert integrated_noise(frequency, density) == pytest.approx(
        math.sqrt(1e-24 * (100e3 ** 2 - 10e3 ** 2)), rel=1e-9)
    with pytest.raises(MeasurementError, match="not inside"):
        integrated_noise(frequency, density, (10e3, 300e3))


def test_dynamic_range():
    assert dynamic_range_db(1.78e-9) == pytest.approx(58.0, abs=0.01)
    assert dynamic_range_db(0.89e-9) == pytest.approx(64.02, abs=0.01)
    with pytest.raises(MeasurementError):
        dynamic_range_db(0.0)


# Sampling at clock edges

def test_sampling_edges_differ():
    time = np.sort(np.random.default_rng(5).uniform(0, 10e-6, 4001))
    clock = np.sin(2 * np.pi * 1e6 * time)
    wave = np.cos(2 * np.pi * 1e6 * time) + 1e5 * time
    rising, at_rising = sample_at_edges(time, wave, clock, 0.0, "rising")
    falling, at_falling = sample_at_edges(time, wave, clock, 0.0, "falling")
    assert rising == pytest.approx(np.arange(1, 10) * 1e-6, abs=2e-9)
    assert falling == pytest.approx(np.arange(0, 10) * 1e-6 + 0.5e-6, abs=2e-9)
    assert at_rising == pytest.approx(1 + 1e5 * rising, abs=2e-3)
    assert at_falling == pytest.approx(-1 + 1e5 * falling, abs=2e-3)


def test_sampling_threshold_and_edge_name():
    time = np.linspace(0, 4, 401)
    clock = np.where((time % 2) < 1, 0.0, 1.2)
    rising, _ = sample_at_edges(time, time, clock, 0.6)
    assert rising == pytest.approx([0.995, 2.995], abs=1e-9)
    with pytest.raises(MeasurementError):
        sample_at_edges(time, time, clock, 0.6, edge="both")


# Code search

def f0_table(values):
    calls = []

    def f0_at(code):
        calls.append(code)
        return values[code]
    return f0_at, calls


@pytest.mark.parametrize("below, above, expected", [(41.9e3, 42.3e3, 28), (41.7e3, 42.1e3, 29)])
def test_nearest_code_picks_the_nearer_neighbour(below, above, expected):
    values = {code: 30e3 + 400.0 * code for code in range(64)}
    values[28], values[29] = below, above
    f0_at, calls = f0_table(values)
    result = nearest_code(f0_at)
    assert (result.code, result.f0) == (expected, values[expected])
    assert len(calls) == 6 and 28 in calls and 29 in calls


def test_nearest_code_at_the_ends():
    f0_at, calls = f0_table({code: 43e3 + code for code in range(64)})
    assert nearest_code(f0_at).code == 0 and len(calls) == 7
    f0_at, calls = f0_table({code: 20e3 + code for code in range(64)})
    assert nearest_code(f0_at).code == 63 and len(calls) == 6


def test_noise_of_an_ngspice_run(ngspice, tmp_path):
    # Thermal noise of 100 kohm behind 10 pF: the density ngspice prints is in V/sqrt(Hz)
    deck = tmp_path / "noise.sp"
    deck.write_text("""rc noise
V1 in 0 dc 0 ac 1
R1 in out 100k
C1 out 0 10p
.noise v(out) V1 dec 100 1k 1meg
.end
""")
    result = subprocess.run([ngspice, "-b", "-D", "num_threads=1", "-r", "noise.raw", deck.name],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    spectrum = read_raw(tmp_path / "noise.raw").plot("Noise Spectral Density")
    boltzmann, kelvin, resistance, tau = 1.380649e-23, 300.15, 100e3, 1e-6
    low, high = 10e3, 100e3
    expected = math.sqrt(4 * boltzmann * kelvin * resistance / (2 * math.pi * tau)
                         * (math.atan(2 * math.pi * high * tau) - math.atan(2 * math.pi * low * tau)))
    measured = integrated_noise(spectrum.scale, spectrum["onoise_spectrum"])
    assert measured == pytest.approx(expected, rel=1e-3)
