"""Waveform measurements for the sensor's benches: edges, frequency, lock, windows and AC centre."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level):
    """Frequency from each pair of successive rising edges, at the midpoint between them."""
    edges = crossings(time, value, level, rising=True)
    if edges.size < 2:
        raise MeasureError(f"fewer than two rising edges through {level:g}")
    periods = np.diff(edges)
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / periods


def mean_frequency(time, value, level, start, stop):
    """Whole periods between the first and last rising edge inside [start, stop]."""
    edges = crossings(time, value, level, rising=True)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two rising edges between {start:g} and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def settle_time(times, values, target, tolerance, start):
    """Time from start until values stay within target*(1 +- tolerance).

    Returns (seconds, settled): settled is False when the last value is still
    outside the band, and seconds then runs to the last sample.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0:
        raise MeasureError("no samples to judge settling on")
    if target <= 0 or tolerance <= 0:
        raise MeasureError("target and tolerance must be positive")
    outside = np.abs(values / target - 1.0) > tolerance
    after = times >= start
    if not np.any(after):
        raise MeasureError("no sample after the start time")
    if outside[after][-1]:
        return times[-1] - start, False
    bad = np.nonzero(outside & after)[0]
    if bad.size == 0:
        return 0.0, True
    return times[bad[-1] + 1] - start, True


def phase_zero(frequency, phase_rad):
    """Frequency at which the phase falls through zero (the bridge centre)."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.asarray(phase_rad, dtype=float))
    if frequency.size < 2 or frequency.shape != phase.shape:
        raise MeasureError("phase needs at least two points, one a frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    falling = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if falling.size != 1:
        raise MeasureError(f"the phase falls through zero {falling.size} times, not once")
    k = falling[0]
    f0, f1, p0, p1 = frequency[k], frequency[k + 1], phase[k], phase[k + 1]
    return f0 + p0 * (f1 - f0) / (p0 - p1)


def window_periods(ref_edges, window_start, window_stop):
    """Reference periods in a window whose ends are taken on reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    period = float(np.median(np.diff(ref_edges)))
    count = (window_stop - window_start) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > 0.05:
        raise MeasureError(f"window of {count:.3f} reference periods is not a whole number")
    return whole, whole * period


def worst(values, key=abs):
    """The value with the largest key, the first one where two are equal."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    best_index = 0
    for index, value in enumerate(values):
        if key(value) > key(values[best_index]):
            best_index = index
    return values[best_index]


def chopped_noise(densities):
    """Baseband current noise density (A2/Hz) after a square-wave chopper.

    densities maps each odd harmonic k of the chopper to the one-sided density at
    k times its frequency; harmonic k carries (4 / (pi k))**2 / 2 of it to DC.
    """
    if not densities:
        raise MeasureError("no noise densities to fold")
    total = 0.0
    for harmonic, density in densities.items():
        if harmonic < 1 or harmonic % 2 == 0:
            raise MeasureError(f"harmonic {harmonic} is not odd")
        if not (density >= 0 and np.isfinite(density)):
            raise MeasureError(f"density {density} at harmonic {harmonic} is not a noise density")
        total += 8.0 / (np.pi * harmonic) ** 2 * density
    return total


def conversion_bandwidth(seconds):
    """Noise bandwidth of a counter that averages over one window."""
    if seconds <= 0:
        raise MeasureError("window must be positive")
    return 1.0 / (2.0 * seconds)
