import math

import numpy as np
import pytest

from pawl import measure


def sine(frequency, periods, amplitude=1.0, third=0.0, points=6000, offset=0.0):
    time = np.linspace(0, periods / frequency, points)
    phase = 2 * np.pi * frequency * time
    return time, offset + amplitude * np.sin(phase) + third * np.sin(3 * phase)


# BAND-PASS
def biquad(frequency, f0, q):
    s = 1j * frequency / f0
    return (s / q) / (s * s + s / q + 1)


def test_bandpass_known_f0_and_q():
    frequency = np.geomspace(50, 20e3, 800)
    f0, q, gain = measure.bandpass(frequency, biquad(frequency, 1000, 2))
    assert f0 == pytest.approx(1000, rel=1e-3)
    assert q == pytest.approx(2, rel=2e-3)
    assert gain == pytest.approx(0, abs=0.01)


def test_bandpass_sees_half_gain_and_double_q():
    frequency = np.geomspace(50, 20e3, 800)
    f0, q, gain = measure.bandpass(frequency, 0.5 * biquad(frequency, 2000, 4))
    assert f0 == pytest.approx(2000, rel=1e-3)
    assert q == pytest.approx(4, rel=2e-3)
    assert gain == pytest.approx(-6.02, abs=0.01)


def test_bandpass_peak_at_edge_fails():
    frequency = np.geomspace(2e3, 20e3, 100)
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.bandpass(frequency, biquad(frequency, 1000, 2))


def test_bandpass_edge_outside_sweep_fails():
    frequency = np.geomspace(900, 1100, 100)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.bandpass(frequency, biquad(frequency, 1000, 2))


# THD
def test_pure_sine_has_no_distortion():
    time, signal = sine(1000, 8)
    assert measure.thd_db(time, signal, 1000) < -80


def test_known_third_harmonic():
    time, signal = sine(1000, 8, amplitude=1e-9, third=10 ** (-30 / 20) * 1e-9)
    assert measure.thd_db(time, signal, 1000) == pytest.approx(-30, abs=0.05)


def test_third_harmonic_sign_does_not_matter_but_its_size_does():
    time, plus = sine(1000, 8, third=0.01)
    _, minus = sine(1000, 8, third=-0.01)
    _, double = sine(1000, 8, third=0.02)
    assert measure.thd_db(time, plus, 1000) == pytest.approx(measure.thd_db(time, minus, 1000), abs=0.01)
    assert measure.thd_db(time, double, 1000) - measure.thd_db(time, plus, 1000) == pytest.approx(6.02, abs=0.02)


def test_thd_needs_whole_periods():
    time, signal = sine(1000, 2)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.thd_db(time, signal, 1000, periods=4)


# ENVELOPE
def test_full_wave_mean_is_two_over_pi():
    time, signal = sine(1000, 8, amplitude=1e-9)
    assert measure.mean(time, np.abs(signal), 1000) == pytest.approx(2 / np.pi * 1e-9, rel=1e-3)
    assert measure.rectifier_ratio(time, np.abs(signal), signal, 1000) == pytest.approx(1, rel=1e-3)


def test_half_wave_rectifier_ratio_is_half():
    time, signal = sine(1000, 8, amplitude=2e-9)
    assert measure.rectifier_ratio(time, np.maximum(signal, 0), signal, 1000) == pytest.approx(0.5, rel=1e-3)


def test_rectifier_ratio_ignores_drive_offset():
    time, signal = sine(1000, 8, amplitude=1e-9)
    _, shifted = sine(1000, 8, amplitude=1e-9, offset=0.3e-9)
    assert measure.rectifier_ratio(time, np.abs(signal), shifted, 1000) == pytest.approx(1, rel=1e-3)


# NOISE
def test_white_noise_rms():
    frequency = np.geomspace(10, 100e3, 300)
    density = np.full_like(frequency, 1e-13)
    assert measure.noise_rms(frequency, density, 100, 20e3) == pytest.approx(1e-13 * math.sqrt(19900), rel=1e-3)


def test_noise_band_must_be_covered():
    frequency = np.geomspace(200, 100e3, 300)
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.noise_rms(frequency, np.ones_like(frequency), 100, 20e3)


def test_dynamic_range_is_referred_by_the_gain():
    assert measure.dynamic_range_db(1e-9, 10e-12, 1.0) == pytest.approx(40, abs=1e-9)
    assert measure.dynamic_range_db(1e-9, 10e-12, 0.5) == pytest.approx(40 - 6.0206, abs=1e-3)
    assert measure.dynamic_range_db(1e-9, 20e-12, 1.0) == pytest.approx(40 - 6.0206, abs=1e-3)


# SETTLING AND WORST
def test_settling_of_an_exponential():
    time = np.linspace(0, 40e-3, 40001)
    signal = 0.6 * (1 - np.exp(-time / 1e-3))
    expected = 1e-3 * math.log(0.6 / 2e-3)
    assert measure.settling_time(time, signal, 2e-3) == pytest.approx(expected, rel=1e-3)


def test_unsettled_signal_fails():
    time = np.linspace(0, 10e-3, 1001)
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.settling_time(time, time * 10, 2e-3)


@pytest.mark.parametrize("order", [("f1", "f2"), ("f2", "f1")])
def test_worst_picks_the_lowest_in_either_order(order):
    values = dict(zip(order, (52.0, 61.0) if order[0] == "f1" else (61.0, 52.0)))
    assert measure.worst(values, "min") == ("f1", 52.0)
    assert measure.worst(values, "max") == ("f2", 61.0)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "min")


# FULL SCALE
def test_rising_crossing_known_level():
    # THD of a simple pair grows as the square of the input: 12 dB for each doubling
    points = [(peak, -30 + 40 * math.log10(peak / 1.5)) for peak in (0.25, 0.5, 1.0, 2.0, 4.0)]
    assert measure.rising_crossing(points, -30) == pytest.approx(1.5, rel=1e-9)
    assert measure.rising_crossing(points, -42.04) == pytest.approx(0.75, rel=1e-3)


def test_rising_crossing_takes_the_first_in_any_order():
    points = [(4.0, -18.0), (0.5, -35.0), (2.0, -28.0), (1.0, -31.0), (8.0, -40.0)]
    assert measure.rising_crossing(points, -30) == pytest.approx(2 ** (1 / 3))
    assert measure.rising_crossing(list(reversed(points)), -30) == measure.rising_crossing(points, -30)


def test_rising_crossing_without_a_crossing_fails():
    with pytest.raises(measure.MeasureError, match="no point"):
        measure.rising_crossing([(1.0, -40.0), (2.0, -35.0)], -30)
    with pytest.raises(measure.MeasureError, match="already"):
        measure.rising_crossing([(1.0, -20.0), (2.0, -10.0)], -30)
    with pytest.raises(measure.MeasureError):
        measure.rising_crossing([], -30)
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.rising_crossing([(1.0, float("nan")), (2.0, -10.0)], -30)


# WINDOWS
def test_window_ending_inside_the_run():
    time = np.linspace(0, 8e-3, 8001)
    signal = np.where(time < 4e-3, 1.0, 3.0)
    assert measure.mean(time, signal, 1000, 2, end=4e-3) == pytest.approx(1.0)
    assert measure.mean(time, signal, 1000, 2) == pytest.approx(3.0)


def test_window_past_the_run_or_before_it_fails():
    time = np.linspace(0, 8e-3, 8001)
    with pytest.raises(measure.MeasureError, match="after the run"):
        measure.window(time, time, 1000, 2, end=9e-3)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.window(time, time, 1000, 2, end=1e-3)
