"""Period and duty cycle of a clock waveform."""

import numpy as np


class ExtractionError(ValueError):
    pass


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ExtractionError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise ExtractionError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ExtractionError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise ExtractionError("time is not strictly increasing")
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_and_duty(time, values, level, start=0.0, minimum_periods=2, spread=0.05):
    """Mean period and high-time fraction (percent) over whole cycles after start.

    Every cycle must lie within spread of the median period, so that a runt or
    a missed edge fails instead of averaging out.
    """
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    if rises.size < minimum_periods + 1:
        raise ExtractionError(f"{rises.size} rising edges after {start:g} s, need {minimum_periods + 1}")
    periods = np.diff(rises)
    median = float(np.median(periods))
    if np.any(np.abs(periods / median - 1.0) > spread):
        raise ExtractionError(f"cycles from {periods.min():g} s to {periods.max():g} s are not one settled period")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise ExtractionError(f"{inside.size} falling edges in the cycle from {first:g} s")
        highs.append(inside[0] - first)
    period = float(np.mean(periods))
    return period, 100.0 * float(np.mean(highs)) / period
