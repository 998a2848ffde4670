"""Single-tone extraction."""

from collections import namedtuple

import numpy as np

from .common import MeasurementError, series

Tone = namedtuple("Tone", "amplitude phase")

POINTS_PER_PERIOD = 20
OVERSAMPLING = 8
WHOLE_CYCLE_TOLERANCE = 1e-6


def tone(time, value, freq, start, stop, highest=None):
    """Return the peak amplitude and phase of the component at freq over [start, stop].

    The waveform is interpolated linearly onto N uniform points
    t_k = start + k (stop - start) / N, k = 0 .. N-1, and a single DFT bin
    is taken:

        X = (2 / N) sum_k v(t_k) exp(-j 2 pi freq t_k)

    so that v(t) = A cos(2 pi freq t + phi) gives amplitude A and phase phi
    in radians, both referred to t = 0 of the run and not to start. The
    window must hold a whole number of periods of freq, within a relative
    1e-6, so that every other whole-cycle component falls in a null.

    The grid step is at most an eighth of the median data step in the
    window and at most a twentieth of the period of highest (default
    freq). Pass the highest frequency that the waveform carries, to avoid
    folding it into the bin. Linear interpolation reads a tone low by about
    (2 pi f h)^2 / 12 for a data step h, and with uneven steps it leaves a
    floor near (2 pi f h)^2 / 8 of the strongest tone, so a product 60 dB
    below a 1 GHz tone needs steps of 5 ps or less.

    Raises MeasurementError when the window is empty, reaches outside the
    data or holds no whole number of periods, and when any data step that
    overlaps the window is longer than a twentieth of the period of freq.
    """
    time, value = series(time, value)
    if np.iscomplexobj(value):
        raise MeasurementError("tone takes a real waveform")
    freq, start, stop = float(freq), float(start), float(stop)
    if not freq > 0:
        raise MeasurementError(f"frequency {freq} is not positive")
    if not stop > start:
        raise MeasurementError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] s lies outside the data "
                               f"[{time[0]:.6g}, {time[-1]:.6g}] s")

    # whole cycles
    length = stop - start
    cycles = freq * length
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_CYCLE_TOLERANCE * cycles:
        raise MeasurementError(f"window of {length:.9g} s holds {cycles:.9g} periods of {freq:.9g} Hz, "
                               "not a whole number")

    # data density
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), time.size - 1)
    steps = np.diff(time[first:last + 1])
    longest = steps.max()
    if longest > 1.0 / (POINTS_PER_PERIOD * freq):
        raise MeasurementError(f"data step of {longest:.3g} s is too long for {freq:.6g} Hz "
                               f"(at most {1.0 / (POINTS_PER_PERIOD * freq):.3g} s)")

    # uniform grid
    # A grid about as coarse as the data beats against it and puts spurs
    # beside strong tones, so the grid is made several times finer.
    highest = freq if highest is None else max(float(highest), freq)
    step = min(np.median(steps) / OVERSAMPLING, 1.0 / (POINTS_PER_PERIOD * highest))
    count = int(np.ceil(length / step))
    grid = start + np.arange(count) * (length / count)
    sampled = np.interp(grid, time, value)

    # single bin
    bin_value = 2.0 / count * np.sum(sampled * np.exp(-2j * np.pi * freq * grid))
    return Tone(float(abs(bin_value)), float(np.angle(bin_value)))
