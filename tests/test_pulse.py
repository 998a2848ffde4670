"""Comparator pulse tests."""

import numpy as np

from lncmeas.pulse import periods, pulse_at_amplitude, pulses_from_edges, trip_peak
from test_lncmeas import close, jittered_time, raises

TWO_PI = 2 * np.pi
FREQ = 1e6
GROWTH = 1.02


def growing_sine(stop=40e-6, first=0.2, step=1e-9):
    """A 1 MHz sine about zero whose peak grows 2 % a period, peaking at 250 ns + k us."""
    time = jittered_time(stop, step, seed=3)
    return time, first * GROWTH ** (time * FREQ) * np.sin(TWO_PI * FREQ * time)


def ideal_comparator(time, drive, threshold, delay, high=1.8):
    """High while drive exceeds threshold, delayed by delay, with ramps of 1 ns."""
    shifted = np.interp(time - delay, time, drive, left=drive[0])
    state = (shifted > threshold).astype(float)
    return high * np.convolve(state, np.ones(3) / 3, mode="same")


def first_peak_over(threshold, first=0.2):
    """Peak of the first period k whose peak first * GROWTH ** (k + 1/4) exceeds threshold, and the one before."""
    index = int(np.ceil(np.log(threshold / first) / np.log(GROWTH) - 0.25))
    return first * GROWTH ** (index - 0.75), first * GROWTH ** (index + 0.25)


def test_periods_find_peak_times_and_peaks():
    time, drive = growing_sine(stop=6.5e-6)
    print("periods of a growing sine", flush=True)
    found = periods(time, drive)
    assert len(found) == 5, f"{len(found)} periods"
    for index, period in enumerate(found):
        close(period.peak_time, (index + 1.25) * 1e-6, 1e-9, "peak time")
        close(period.peak, 0.2 * GROWTH ** (index + 1.25), 2e-4, "peak")


def test_trip_peak_known_threshold():
    time, drive = growing_sine()
    for threshold in (0.25, 0.31, 0.38):
        cmp = ideal_comparator(time, drive, threshold, 20e-9)
        before, after = first_peak_over(threshold)
        found = trip_peak(time, drive, cmp, 0.9)
        close(found, 0.5 * (before + after), 5e-4, f"trip peak for {threshold}")
        close(found, threshold, 0.011 * threshold, f"trip peak against {threshold}")


def test_trip_peak_follows_drive_unit():
    time, drive = growing_sine()
    cmp = ideal_comparator(time, drive, 0.3, 20e-9)
    close(trip_peak(time, 1e3 * drive, cmp, 0.9), 1e3 * trip_peak(time, drive, cmp, 0.9), 1e-6, "millivolt drive")


def test_trip_peak_refuses_bad_input():
    time, drive = growing_sine()
    cmp = ideal_comparator(time, drive, 0.3, 20e-9)
    print("refusals of trip_peak", flush=True)
    raises(trip_peak, time, drive, ideal_comparator(time, drive, 1.0, 20e-9), 0.9)
    raises(trip_peak, time, drive, ideal_comparator(time, drive, 0.1, 20e-9), 0.9)
    raises(trip_peak, time, drive, np.full(time.size, 1.8), 0.9)
    raises(trip_peak, time, drive, cmp[:-1], 0.9)
    raises(trip_peak, time, drive, np.where(time > 5e-6, np.nan, cmp), 0.9)
    raises(trip_peak, time[::-1], drive, cmp, 0.9)
    raises(trip_peak, time, np.abs(drive) + 0.1, cmp, 0.9)
    raises(trip_peak, [], [], [], 0.9)


def test_pulse_known_delay_and_width():
    time, drive = growing_sine()
    threshold, delay = 0.3, 20e-9
    cmp = ideal_comparator(time, drive, threshold, delay)
    for amplitude in (0.36, 0.42):
        index = int(round(np.log(amplitude / 0.2) / np.log(GROWTH) - 0.25))
        peak = 0.2 * GROWTH ** (index + 0.25)
        half = np.arccos(threshold / peak) / (TWO_PI * FREQ)
        start, end = pulse_at_amplitude(time, drive, cmp, 0.9, amplitude)
        close(start, delay - half, 3e-9, f"start at {amplitude}")
        close(end, delay + half, 3e-9, f"end at {amplitude}")


def test_pulse_sign_of_delay():
    time, drive = growing_sine()
    early = pulse_at_amplitude(time, drive, ideal_comparator(time, drive, 0.3, 10e-9), 0.9, 0.4)
    late = pulse_at_amplitude(time, drive, ideal_comparator(time, drive, 0.3, 60e-9), 0.9, 0.4)
    close(late[0] - early[0], 50e-9, 2e-9, "start moves with delay")
    close(late[1] - early[1], 50e-9, 2e-9, "end moves with delay")
    assert early[0] < 0 < early[1], f"pulse {early} does not straddle the peak"


def test_pulse_refuses_bad_input():
    time, drive = growing_sine()
    cmp = ideal_comparator(time, drive, 0.3, 20e-9)
    print("refusals of pulse_at_amplitude", flush=True)
    raises(pulse_at_amplitude, time, drive, cmp, 0.9, 0.8)
    raises(pulse_at_amplitude, time, drive, cmp, 0.9, 0.25)
    raises(pulse_at_amplitude, time, drive, cmp, 0.9, float("nan"))
    raises(pulse_at_amplitude, time, drive, cmp, 0.9, -0.4)
    raises(pulse_at_amplitude, time, drive, np.where(time > 24e-6, 1.8, cmp), 0.9, 0.4)
    chatter = cmp.copy()
    chatter[(time > 35.24e-6) & (time < 35.245e-6)] = 0.0
    raises(pulse_at_amplitude, time, drive, chatter, 0.9, 0.4)
    raises(pulse_at_amplitude, time, drive[:-1], cmp, 0.9, 0.4)


def test_pulses_from_both_sync_edges():
    time = jittered_time(6e-6, 1e-9, seed=3)
    sync = 1.8 * (np.sin(TWO_PI * FREQ * (time - 0.25e-6)) > 0)
    cmp = np.zeros(time.size)
    cmp[(time > 1.10e-6) & (time < 1.42e-6)] = 1.8
    cmp[(time > 2.60e-6) & (time < 2.95e-6)] = 1.8
    found = pulses_from_edges(time, sync, cmp, 0.9, 0.9)
    assert len(found) == 2, f"{len(found)} pulses"
    (edge_a, direction_a, start_a, end_a), (edge_b, direction_b, start_b, end_b) = found
    close(edge_a, 1.25e-6, 2e-9, "rising edge")
    close(edge_b, 2.75e-6, 2e-9, "falling edge")
    assert (direction_a, direction_b) == (1, -1), f"directions {direction_a}, {direction_b}"
    close(start_a, -150e-9, 2e-9, "start after the rising edge")
    close(end_a, 170e-9, 2e-9, "end after the rising edge")
    close(start_b, -150e-9, 2e-9, "start after the falling edge")
    close(end_b, 200e-9, 2e-9, "end after the falling edge")


def test_pulses_refuse_bad_input():
    time = jittered_time(6e-6, 1e-9, seed=3)
    sync = 1.8 * (np.sin(TWO_PI * FREQ * (time - 0.25e-6)) > 0)
    cmp = np.where(time > 5.5e-6, 1.8, 0.0)
    print("refusals of pulses_from_edges", flush=True)
    raises(pulses_from_edges, time, sync, cmp, 0.9, 0.9)
    raises(pulses_from_edges, time, np.zeros(time.size), np.zeros(time.size), 0.9, 0.9)
    raises(pulses_from_edges, time, sync[:-2], np.zeros(time.size), 0.9, 0.9)
