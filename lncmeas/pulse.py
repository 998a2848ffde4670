"""Comparator pulses on a sine drive."""

import numpy as np

from .common import MeasurementError, series

NEAREST_SHARE = 0.05


class Period:
    """One whole period of a drive that swings about zero."""

    def __init__(self, begin, end, peak_time, peak):
        self.begin = begin
        self.end = end
        self.peak_time = peak_time
        self.peak = peak


def periods(time, drive):
    """Return the whole periods of drive, each from one rising zero crossing to the next.

    The peak time is the midpoint of the rising and the falling zero
    crossing, which holds for a sine whatever the sampling, and the peak is
    the largest sample refined by a parabola through it and its neighbours.
    """
    time, drive = series(time, drive, "drive")
    drive = drive.astype(float)
    rising = _crossings(time, drive, 0.0, +1)
    falling = _crossings(time, drive, 0.0, -1)
    found = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = (falling > begin) & (falling < end)
        if np.count_nonzero(inside) != 1:
            raise MeasurementError(f"drive crosses zero more than twice between {begin:.6g} and {end:.6g} s")
        down = float(falling[inside][0])
        window = np.flatnonzero((time > begin) & (time < down))
        if window.size < 3:
            raise MeasurementError(f"drive has fewer than three points in its half period at {begin:.6g} s")
        top = int(window[np.argmax(drive[window])])
        found.append(Period(begin, end, 0.5 * (begin + down), _vertex(time, drive, top)))
    if not found:
        raise MeasurementError("drive holds no whole period")
    return found


def trip_peak(time, drive, cmp, level):
    """Return the smallest drive peak at which cmp first crosses level upward, in the drive's unit.

    The drive is a sine about zero whose peak grows from period to period.
    A period trips when cmp rises through level inside it. The figure is
    the mean of the peaks of the first period that trips and of the one
    before it, so it is good to half a period's growth. A cmp that starts
    above level, trips in the first whole period or never trips raises
    MeasurementError.
    """
    time, cmp = series(time, cmp, "cmp")
    found = periods(time, drive)
    level = float(level)
    if cmp[0] >= level:
        raise MeasurementError("cmp starts at or above the level")
    for index, period in enumerate(found):
        if _rises_within(time, cmp, level, period.begin, period.end).size:
            if index == 0:
                raise MeasurementError("cmp trips in the first whole period, so the peak is not bounded below")
            before = found[index - 1].peak
            if not before < period.peak:
                raise MeasurementError("drive peak does not grow into the first tripping period")
            return 0.5 * (before + period.peak)
    raise MeasurementError("cmp never crosses the level")


def pulse_at_amplitude(time, drive, cmp, level, amplitude):
    """Return (start, end) of cmp's pulse in seconds from the drive's positive peak.

    The period is the whole period whose peak is nearest amplitude, and
    that peak must lie within 5 % of it. The pulse must rise through level
    exactly once inside that period and fall back exactly once after the
    rise and before the period ends.
    """
    time, cmp = series(time, cmp, "cmp")
    found = periods(time, drive)
    amplitude = float(amplitude)
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise MeasurementError(f"amplitude {amplitude!r} is not a positive number")
    period = min(found, key=lambda each: abs(each.peak - amplitude))
    if abs(period.peak - amplitude) > NEAREST_SHARE * amplitude:
        raise MeasurementError(f"no period peaks within {100 * NEAREST_SHARE:.0f} % of {amplitude:.6g} "
                               f"(nearest {period.peak:.6g})")
    rises = _rises_within(time, cmp, level, period.begin, period.end)
    if rises.size != 1:
        raise MeasurementError(f"cmp rises {rises.size} times in the period that peaks at {period.peak:.6g}")
    falls = _crossings(time, cmp, float(level), -1)
    falls = falls[(falls > rises[0]) & (falls < period.end)]
    if falls.size != 1:
        raise MeasurementError(f"cmp falls {falls.size} times after its rise in the period that peaks at "
                               f"{period.peak:.6g}")
    return float(rises[0] - period.peak_time), float(falls[0] - period.peak_time)


def pulses_from_edges(time, sync, cmp, level, sync_level):
    """Return [(edge, direction, start, end)] of cmp's pulses measured from the sync edge before each.

    direction is +1 for a rising and -1 for a falling sync edge. Each
    pulse of cmp (a rise through level and the next fall) belongs to the
    sync edge nearest its rise. A pulse that has not fallen by the end of
    the data raises MeasurementError.
    """
    time, sync = series(time, sync, "sync")
    time, cmp = series(time, cmp, "cmp")
    marks = [(edge, +1) for edge in _crossings(time, sync, float(sync_level), +1)]
    marks += [(edge, -1) for edge in _crossings(time, sync, float(sync_level), -1)]
    if not marks:
        raise MeasurementError("sync has no edge")
    marks.sort()
    rises = _crossings(time, cmp, float(level), +1)
    falls = _crossings(time, cmp, float(level), -1)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            raise MeasurementError(f"cmp rises at {rise:.6g} s and does not fall before the end")
        edge, direction = min(marks, key=lambda mark: abs(mark[0] - rise))
        found.append((float(edge), direction, float(rise - edge), float(later[0] - edge)))
    return found


def _crossings(time, value, level, direction):
    """Times at which value crosses level in direction, interpolated, ignoring touches."""
    side = np.sign(value - level)
    known = np.flatnonzero(side != 0)
    if known.size < 2:
        return np.empty(0)
    change = np.flatnonzero((side[known[1:]] == direction) & (side[known[:-1]] == -direction))
    before, after = known[change], known[change + 1]
    # the last point on the old side and the first on the new one
    fraction = (level - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])


def _rises_within(time, cmp, level, begin, end):
    rises = _crossings(time, cmp, float(level), +1)
    return rises[(rises >= begin) & (rises < end)]


def _vertex(time, value, index):
    """The top of the parabola through the samples at index - 1, index and index + 1."""
    if index == 0 or index == value.size - 1:
        return float(value[index])
    span = slice(index - 1, index + 2)
    offset = time[span] - time[index]
    scale = max(abs(offset[0]), abs(offset[2]))
    curvature, slope, constant = np.polyfit(offset / scale, value[span], 2)
    if curvature >= 0:
        return float(value[index])
    return float(constant - slope * slope / (4 * curvature))
