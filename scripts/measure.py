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


def block_frequency(edges, cycles):
    """Frequency over each run of cycles whole periods between rising edges, at the run's middle."""
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or edges.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} edges for one block of {cycles} periods")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must rise in time")
    starts = edges[: edges.size - cycles : cycles]
    stops = edges[cycles::cycles]
    count = min(starts.size, stops.size)
    starts, stops = starts[:count], stops[:count]
    return 0.5 * (starts + stops), cycles / (stops - starts)


def exponential_fit(times, values, constants, refinements=40):
    """Least-squares fit of final + step exp(-(t - t_last) / tau).

    The time constant is the best of those tried, refined by a golden-section search between its
    neighbours in a fixed number of steps. Returns (final, tau, rms residual relative to final).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    constants = np.sort(np.asarray(constants, dtype=float))
    if times.shape != values.shape or times.size < 4:
        raise MeasureError("an exponential fit needs four points or more, one a time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("the settling record holds a value that is not finite")
    if constants.size < 3 or constants[0] <= 0:
        raise MeasureError("at least three positive time constants are needed")

    def fit(tau):
        shape = np.exp(-(times - times[-1]) / tau)
        design = np.column_stack([np.ones_like(times), shape])
        (final, step), *_ = np.linalg.lstsq(design, values, rcond=None)
        residual = values - design @ np.array([final, step])
        return float(np.sqrt(np.mean(residual ** 2)) / abs(final)), float(final)

    errors = [fit(tau)[0] for tau in constants]
    k = int(np.clip(np.argmin(errors), 1, constants.size - 2))
    low, high = np.log(constants[k - 1]), np.log(constants[k + 1])
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(refinements):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if fit(np.exp(a))[0] < fit(np.exp(b))[0]:
            high = b
        else:
            low = a
    tau = float(np.exp(0.5 * (low + high)))
    rms, final = fit(tau)
    return final, tau, rms


def settled_value(times, values, constants):
    """Final value of a settling exponential, and its change when the last fitted time constant of
    the record is left out, both relative. Returns (final, tau, rms residual, drift)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    final, tau, rms = exponential_fit(times, values, constants)
    if times.size < 2 or times[-1] - times[0] < 2 * tau:
        raise MeasureError(f"the record is shorter than two time constants of {tau * 1e6:.1f} us")
    earlier = times <= times[-1] - tau
    before, _, _ = exponential_fit(times[earlier], values[earlier], constants)
    return final, tau, rms, final / before - 1
