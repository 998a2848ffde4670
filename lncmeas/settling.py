"""Settling time."""

from collections import namedtuple

import numpy as np

from .common import MeasurementError, series

Settling = namedtuple("Settling", "time settled")


def running_mean(time, value, window):
    """Return the trailing mean (1 / window) * integral of value over [t - window, t] at each data time.

    The waveform is taken as piecewise linear between points, so the
    integral is exact for it. Points earlier than time[0] + window have no
    full window and are returned as NaN.
    """
    time, value = series(time, value)
    window = float(window)
    if not window > 0:
        raise MeasurementError(f"mean window {window} is not positive")

    # integral at the data points
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2.0)))

    # integral at t - window, exact for linear segments
    earlier = time - window
    valid = earlier >= time[0]
    index = np.clip(np.searchsorted(time, earlier, side="right") - 1, 0, time.size - 2)
    into = np.where(valid, earlier - time[index], 0.0)
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    area_earlier = area[index] + into * (value[index] + 0.5 * slope * into)

    mean = (area - area_earlier) / window
    mean[~valid] = np.nan
    return mean


def settling_time(time, value, final, tolerance, mean_window, start):
    """Return Settling(time, settled): when the running mean last leaves final (1 +/- tolerance).

    The trailing running mean over mean_window (see running_mean) is
    compared with the band |mean - final| <= tolerance |final| at every data
    time that has a full window. The settling time is the last instant at
    which the mean is outside the band, interpolated linearly between the
    two points around that exit, and is given relative to start (the
    enable edge). A mean that is in the band at every point gives
    max(first full-window time - start, 0), since its entry is not seen.

    A mean that is still outside the band at the last point never settled.
    The result is then Settling(time[-1] - start, False), a lower bound
    that the caller must print as such. final comes from the caller,
    usually from a separate run started enabled, because the end of a
    short run can hide a slow tail.
    """
    time, value = series(time, value)
    final, tolerance, start = float(final), float(tolerance), float(start)
    if final == 0 or not np.isfinite(final):
        raise MeasurementError(f"final value {final} gives no relative band")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance {tolerance} is not positive")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.6g} s lies outside the data")

    # distance outside the band
    mean = running_mean(time, value, mean_window)
    usable = np.flatnonzero(np.isfinite(mean))
    if usable.size < 2:
        raise MeasurementError("run is too short for one mean window")
    excess = np.abs(mean[usable] - final) - tolerance * abs(final)
    outside = np.flatnonzero(excess > 0)

    # never settled
    if outside.size and outside[-1] == usable.size - 1:
        return Settling(float(time[-1] - start), False)

    # never outside
    if not outside.size:
        return Settling(max(float(time[usable[0]] - start), 0.0), True)

    # last exit, interpolated
    last = outside[-1]
    before, after = time[usable[last]], time[usable[last + 1]]
    exit_time = before + (after - before) * excess[last] / (excess[last] - excess[last + 1])
    return Settling(max(float(exit_time - start), 0.0), True)
