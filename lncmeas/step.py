"""Step-response overshoot."""

import numpy as np

from .common import MeasurementError, series, time_average

FINAL_SHARE = 0.1


def overshoot(time, response, step_time, final_window=None):
    """Return the overshoot of a step response in percent of the step, 0 when it never turns back.

    With y0 the response at step_time (interpolated) and y_end its mean
    over the last final_window of the run (default the last tenth of the
    time after step_time):

        overshoot = 100 max(0, max over t > step_time of s (y(t) - y_end)) / |y_end - y0|

    where s is the sign of y_end - y0, so a falling step is measured the
    same way as a rising one. A peak that falls inside the final window
    counts as 0, because a response that is still moving toward its final
    value there has not turned back (a first-order step gives exactly 0).
    """
    time, response = series(time, response, "response")
    step_time = float(step_time)
    if not time[0] <= step_time < time[-1]:
        raise MeasurementError(f"step time {step_time:.6g} s lies outside the data")
    if final_window is None:
        final_window = FINAL_SHARE * (time[-1] - step_time)
    final_start = time[-1] - float(final_window)
    if not step_time < final_start < time[-1]:
        raise MeasurementError(f"final window of {final_window:.6g} s does not fit after the step")

    # levels before and after
    initial = float(np.interp(step_time, time, response))
    final = time_average(time, response, final_start, time[-1])
    change = final - initial
    if change == 0:
        raise MeasurementError("response shows no step")

    # peak beyond the final value
    after = time > step_time
    beyond = np.sign(change) * (response[after] - final)
    peak = int(np.argmax(beyond))
    if beyond[peak] <= 0 or time[after][peak] >= final_start:
        return 0.0
    return float(100.0 * beyond[peak] / abs(change))


def overshoot_against_reference(time, response, reference_time, reference, step_time, plateau):
    """Return the excess of a response's peak over a reference's peak, in percent of the early plateau.

    The reference is the same fixture and step with a plain resistor in
    place of the amplifier, so the fixture's own ringing and droop cancel.
    Each waveform is normalised to its own step up to the early plateau,

        r(t) = (y(t) - y(step_time)) / (mean of y over plateau - y(step_time))

    and likewise q(t) for the reference. plateau is (start, stop), a span
    after the fast edge and before the fixture's slow recovery. Then

        excess = 100 max(0, max of r(t) - max of q(t)), both over step_time < t <= plateau stop

    Peaks are compared, not points, so an amplifier that only delays a
    ringing fixture's waveform by a fraction of its period reads 0. A
    response that is a scaled copy of the reference gives 0, and an
    amplifier with a second-order step on a flat fixture gives its own
    overshoot.
    """
    time, response = series(time, response, "response")
    reference_time, reference = series(reference_time, reference, "reference")
    step_time = float(step_time)
    plateau_start, plateau_stop = (float(edge) for edge in plateau)
    span_end = min(time[-1], reference_time[-1])
    if not max(time[0], reference_time[0]) <= step_time < plateau_start < plateau_stop <= span_end:
        raise MeasurementError("step time and plateau must lie in order inside both runs")

    # normalise each to its plateau
    normalised = []
    for times, values, name in ((time, response, "response"), (reference_time, reference, "reference")):
        initial = float(np.interp(step_time, times, values))
        change = time_average(times, values, plateau_start, plateau_stop) - initial
        if change == 0:
            raise MeasurementError(f"{name} shows no step on its plateau")
        normalised.append((times, (values - initial) / change))

    # peak excess over the reference
    peaks = []
    for (times, values), name in zip(normalised, ("response", "reference")):
        inside = (times > step_time) & (times <= plateau_stop)
        if not np.any(inside):
            raise MeasurementError(f"{name} has no point between the step and the plateau's end")
        peaks.append(float(np.max(values[inside])))
    return float(100.0 * max(0.0, peaks[0] - peaks[1]))


def edges(time, value, level, start):
    """Return how many times value crosses level after start.

    A value that only touches level and turns back makes no edge, so a
    pulse that reaches exactly level is not counted.
    """
    time, value = series(time, value)
    start = float(start)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.6g} s lies outside the data")
    after = time > start
    values = np.concatenate(([np.interp(start, time, value)], value[after]))
    side = np.sign(values - float(level))
    side = side[side != 0]
    return int(np.count_nonzero(side[1:] != side[:-1]))
