"""Shared checks."""

import numpy as np


class MeasurementError(ValueError):
    """A measurement that cannot give a trustworthy number."""


def series(time, value, name="value"):
    """Return time and value as float arrays after checking that they form one waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasurementError(f"time and {name} must be one-dimensional")
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} points but {name} has {value.size}")
    if time.size < 2:
        raise MeasurementError(f"{name} has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase strictly")
    return time, value


def db_power(ratio):
    """Return 10 log10 of a power ratio, refusing a ratio that is not positive."""
    ratio = float(ratio)
    if not ratio > 0:
        raise MeasurementError(f"power ratio {ratio} is not positive")
    return 10.0 * np.log10(ratio)


def time_average(time, value, start, stop):
    """Return the mean of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"averaging window [{start:.6g}, {stop:.6g}] s lies outside the data")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2.0) / (stop - start))
