"""Figures from simulated waveforms: band-pass f0 and Q, THD, noise, envelope and settling."""

import numpy as np


class MeasureError(Exception):
    """A waveform from which the figure cannot be taken."""


def _crossing(x, y, level, index):
    """x where y crosses level between samples index and index + 1, interpolated."""
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def bandpass(frequency, response):
    """Centre frequency, quality factor and peak gain (dB) of a band-pass response.

    f0 is the geometric centre of the -3 dB points, which equals the pole frequency of a
    second-order band-pass, and Q is f0 over the -3 dB bandwidth.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 5 or frequency.size != magnitude.size:
        raise MeasureError("too few or unequal frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not increasing")
    peak = int(np.argmax(magnitude))
    if peak in (0, frequency.size - 1):
        raise MeasureError(f"the peak lies at the sweep's edge ({frequency[peak]:g} Hz)")
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("a -3 dB point lies outside the sweep")
    log_f = np.log(frequency)
    low = np.exp(_crossing(log_f, magnitude, level, below[-1]))
    high = np.exp(_crossing(log_f, magnitude, level, peak + above[0] - 1))
    centre = np.sqrt(low * high)
    return centre, centre / (high - low), 20 * np.log10(magnitude[peak])


def window(time, signal, frequency, periods, end=None):
    """Whole periods of a transient that end at end (default the run's end), 64 points a period."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and period count must be positive")
    end = time[-1] if end is None else end
    if end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window ends at {end:g} s, after the run's end at {time[-1]:g} s")
    start = end - periods / frequency
    if start < time[0]:
        raise MeasureError(f"the run holds fewer than {periods} periods of {frequency:g} Hz before {end:g} s")
    points = 64 * periods
    grid = start + np.arange(points) / (64 * frequency)
    return grid, np.interp(grid, time, signal)


def harmonics(time, signal, frequency, periods, count=10):
    """Amplitudes of the fundamental and harmonics 2 to count over whole periods."""
    _, samples = window(time, signal, frequency, periods)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / samples.size
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def thd_db(time, signal, frequency, periods=4):
    amplitudes = harmonics(time, signal, frequency, periods)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def mean(time, signal, frequency, periods=4, end=None):
    _, samples = window(time, signal, frequency, periods, end)
    return samples.mean()


def rectifier_ratio(time, rectified, drive, frequency, periods=4):
    """Mean of the rectified current over 2/pi of the drive's fundamental peak."""
    peak = harmonics(time, drive, frequency, periods, count=1)[0]
    if peak <= 0:
        raise MeasureError("the drive has no fundamental")
    return mean(time, rectified, frequency, periods) / (2 / np.pi * peak)


def noise_rms(frequency, density, low=100.0, high=20e3):
    """rms of a spectral density (per root hertz) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(density)) ** 2
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    return np.sqrt(np.trapezoid(values, grid))


def dynamic_range_db(peak, output_rms, peak_gain):
    """A peak input over the output noise referred to the input by the peak gain."""
    if output_rms <= 0 or peak_gain <= 0:
        raise MeasureError("noise and gain must be positive")
    return 20 * np.log10(peak / (output_rms / peak_gain))


def settling_time(time, signal, tolerance, final_span=0.1):
    """Last time the signal lies outside final ± tolerance; final is the mean of the run's last tenth."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    tail = time >= time[-1] - final_span * (time[-1] - time[0])
    final = signal[tail].mean()
    outside = np.nonzero(np.abs(signal - final) > tolerance)[0]
    if outside.size == 0:
        return time[0]
    if outside[-1] >= np.nonzero(tail)[0][0]:
        raise MeasureError("the signal has not settled within the run")
    return time[outside[-1] + 1]


def worst(values, sense):
    """The worst of named figures: the lowest for sense 'min', the highest for 'max'."""
    if not values:
        raise MeasureError("no figures to choose from")
    if sense not in ("min", "max"):
        raise MeasureError(f"unknown sense '{sense}'")
    pick = min if sense == "min" else max
    name = pick(values, key=values.get)
    return name, values[name]


def rising_crossing(points, limit):
    """The lowest x at which y rises through limit, interpolated on log(x); points are (x, y)."""
    points = sorted(points)
    if not points:
        raise MeasureError("no points")
    if any(x <= 0 or not np.isfinite(y) for x, y in points):
        raise MeasureError("an x is not positive or a y is not finite")
    if points[0][1] > limit:
        raise MeasureError(f"the first point already lies above {limit:g} ({points[0][1]:g} at {points[0][0]:g})")
    for (low, low_y), (high, high_y) in zip(points, points[1:]):
        if high_y > limit:
            share = (limit - low_y) / (high_y - low_y)
            return float(np.exp(np.log(low) + share * (np.log(high) - np.log(low))))
    raise MeasureError(f"no point rises above {limit:g}")


def least_ratio(values):
    """The least ratio of each value to the one before it; values in order, all positive."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError("a ratio needs at least two values")
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"a value is not positive ({', '.join(f'{value:g}' for value in values)})")
    return min(later / earlier for earlier, later in zip(values, values[1:]))


def recovery_time(time, signal, frequency, level, start, stay_periods=2, points=256):
    """Time from start until the mean of signal over one period, sliding, is below level for good.

    The mean over the period that ends at start must lie above level, and the run must hold
    stay_periods after the recovery to show that the signal stays below it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    period = 1 / frequency
    if start - period < time[0] or start >= time[-1]:
        raise MeasureError(f"the start at {start:g} s does not leave one period before it inside the run")
    count = int(np.floor((time[-1] - start) * frequency * points))
    grid = start - period + np.arange(points + count + 1) / (points * frequency)
    samples = np.interp(grid, time, signal)
    total = np.concatenate(([0.0], np.cumsum(samples)))
    sliding = (total[points + 1:] - total[1:-points]) / points
    moments = grid[points:]
    if sliding[0] < level:
        raise MeasureError(f"the mean over the period before {start:g} s is {sliding[0]:g}, already below {level:g}")
    above = np.nonzero(sliding >= level)[0]
    last = above[-1]
    if last == sliding.size - 1:
        raise MeasureError(f"the mean is still above {level:g} at the run's end")
    recovered = _crossing(moments, sliding, level, last)
    if time[-1] - recovered < stay_periods * period:
        raise MeasureError(f"fewer than {stay_periods} periods after the recovery at {recovered:g} s")
    return recovered - start
