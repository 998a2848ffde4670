"""Comparator and self-test post tests."""

import os
import tempfile

import numpy as np

from test_lncmeas import CASES, close, figures, jittered_time, run_post, write_wrdata

TWO_PI = 2 * np.pi
FREQ = 1e6
GROWTH = 1.02
SINE_START = 22e-6
VDD = 1.8


def uneven_time(start, stop, step, seed=7):
    return start + jittered_time(stop - start, step, seed)


def delayed_state(time, high, rise_delay, fall_delay):
    """A 0/1 level that follows high with separate rise and fall delays and 1 ns edges."""
    level = np.zeros(time.size)
    edges = np.flatnonzero(np.diff(high.astype(int))) + 1
    state, previous = int(high[0]), time[0]
    moments = [(time[0], state)]
    for index in edges:
        state = int(high[index])
        moments.append((time[index] + (rise_delay if state else fall_delay), state))
    for (begin, state), (end, _) in zip(moments, moments[1:] + [(time[-1] + 1, 0)]):
        level[(time >= begin) & (time < end)] = state
    return np.convolve(level, np.ones(5) / 5, mode="same")


# comparator bench

def comparator_run(folder, threshold=0.2, rise_delay=20e-9, fall_delay=60e-9, sign=+1):
    """A ramp up to 22 us, then a 1 MHz sine whose peak grows 2 % a period from 150 mV."""
    ramp_time = uneven_time(0.0, SINE_START, 5e-9, seed=2)[:-1]
    ramp = 0.3 * np.sin(TWO_PI * ramp_time / 20e-6)
    sine_time = uneven_time(SINE_START, 82e-6, 1e-9, seed=3)
    elapsed = sine_time - SINE_START
    sine = 0.15 * GROWTH ** (elapsed * FREQ) * np.sin(TWO_PI * FREQ * elapsed)
    time = np.concatenate((ramp_time, sine_time))
    drive = np.concatenate((ramp, sine))
    level = delayed_state(time, sign * drive > threshold, rise_delay, fall_delay)
    write_wrdata(os.path.join(folder, "comparator.dat"), {"time": time, "drive": drive, "level": level}, fmt=" %.12e")


def sine_peaks():
    return 0.15 * GROWTH ** (np.arange(60) + 0.25)


def expected_trip(threshold, rise_delay=0.0, fall_delay=0.0):
    """Mean of the first period's peak whose pulse outlasts the delays' difference and the one before."""
    peaks = sine_peaks()
    width = 2 * np.arccos(np.clip(threshold / peaks, -1, 1)) / (TWO_PI * FREQ)
    index = int(np.argmax((peaks > threshold) & (width > rise_delay - fall_delay)))
    return 0.5 * (peaks[index - 1] + peaks[index])


def expected_pulse(threshold, amplitude, rise_delay, fall_delay):
    peaks = sine_peaks()
    peak = peaks[np.argmin(abs(peaks - amplitude))]
    half_width = np.arccos(threshold / peak) / (TWO_PI * FREQ)
    return -half_width + rise_delay, half_width + fall_delay


def test_post_comparator_trip_and_pulse():
    with tempfile.TemporaryDirectory() as folder:
        comparator_run(folder)
        print("comparator post at tt and ss_hot", flush=True)
        typical = run_post("comparator", folder=folder, corner="tt")
        hot = run_post("comparator", folder=folder, corner="ss_hot")
    for result, amplitude in ((typical, 0.463), (hot, 0.410)):
        assert result.returncode == 0, result.stderr
        found = figures(result.stdout)
        close(found["v_trip_1mhz_mv"], 1e3 * expected_trip(0.2, 20e-9, 60e-9), 0.3, "v_trip_1mhz_mv")
        start, end = expected_pulse(0.2, amplitude, 20e-9, 60e-9)
        close(found["pulse_start_ns"], 1e9 * start, 1.5, "pulse_start_ns")
        close(found["pulse_end_ns"], 1e9 * end, 1.5, "pulse_end_ns")
        close(found["v_trip_share"], expected_trip(0.2) / amplitude, 0.002, "v_trip_share")
    assert figures(hot.stdout)["pulse_start_ns"] > figures(typical.stdout)["pulse_start_ns"] + 5


def test_post_comparator_follows_threshold_and_sign():
    with tempfile.TemporaryDirectory() as folder:
        comparator_run(folder, threshold=0.3, rise_delay=60e-9, fall_delay=20e-9)
        higher = run_post("comparator", folder=folder, corner="ff_hot")
        comparator_run(folder, sign=-1)
        inverted = run_post("comparator", folder=folder, corner="tt")
    assert higher.returncode == 0, higher.stderr
    found = figures(higher.stdout)
    close(found["v_trip_1mhz_mv"], 1e3 * expected_trip(0.3, 60e-9, 20e-9), 0.5, "v_trip_1mhz_mv")
    start, end = expected_pulse(0.3, 0.426, 60e-9, 20e-9)
    close(found["pulse_start_ns"], 1e9 * start, 1.5, "pulse_start_ns")
    close(found["pulse_end_ns"], 1e9 * end, 1.5, "pulse_end_ns")
    # a comparator that fires on the negative half pulses after the positive peak, or is refused
    if inverted.returncode == 0:
        assert figures(inverted.stdout)["pulse_start_ns"] > 200, inverted.stdout


def test_post_comparator_refuses_unknown_corner_and_bad_data():
    with tempfile.TemporaryDirectory() as folder:
        comparator_run(folder)
        unknown = run_post("comparator", folder=folder, corner="sf_cold")
        unset = run_post("comparator", folder=folder)
        os.remove(os.path.join(folder, "comparator.dat"))
        missing = run_post("comparator", folder=folder, corner="tt")
        garbled_folder = os.path.join(folder, "garbled")
        os.mkdir(garbled_folder)
        with open(os.path.join(CASES, "garbled.dat")) as source:
            text = source.read()
        with open(os.path.join(garbled_folder, "comparator.dat"), "w") as handle:
            handle.write(text)
        garbled = run_post("comparator", folder=garbled_folder, corner="tt")
        time = uneven_time(0.0, 82e-6, 5e-9)
        write_wrdata(os.path.join(folder, "comparator.dat"),
                     {"time": time, "drive": 0.3 * np.sin(TWO_PI * FREQ * time), "level": np.zeros(time.size)},
                     fmt=" %.12e")
        silent = run_post("comparator", folder=folder, corner="tt")
    for name, result in (("unknown", unknown), ("unset", unset), ("missing", missing), ("garbled", garbled),
                         ("silent", silent)):
        assert result.returncode != 0, f"{name}: post passed"
        assert "=" not in result.stdout, f"{name}: post printed {result.stdout!r}"
        assert "error" in result.stderr, f"{name}: {result.stderr}"


# self-test bench

def selftest_run(folder, shift, starts_a, ends_a, starts_b, ends_b, stuck_high_b=False):
    """SYNC rising at 250 ns + k us + shift, and CMP pulses about the nominal edges of each state.

    Each list gives the pulse start and end in ns from the nominal edge, one
    pulse a period from 33.25 us in state A (rising edges) and from 38.75 us
    in state B (falling edges).
    """
    time = uneven_time(0.0, 42e-6, 2e-9, seed=9)
    phase = np.mod(time - 0.25e-6 - shift, 1e-6)
    sync = VDD * (phase < 0.5e-6)
    high = np.zeros(time.size, dtype=bool)
    for first, starts, ends in ((33.25e-6, starts_a, ends_a), (38.75e-6, starts_b, ends_b)):
        for period, (start, end) in enumerate(zip(starts, ends)):
            edge = first + period * 1e-6
            high |= (time >= edge + 1e-9 * start) & (time < edge + 1e-9 * end)
    if stuck_high_b:
        high |= (time > 37.5e-6)
    cmp = VDD * np.convolve(high.astype(float), np.ones(3) / 3, mode="same")
    write_wrdata(os.path.join(folder, "selftest.dat"), {
        "time": time, "ifd": np.zeros(time.size), "v(cmp)": cmp, "v(sync)": sync,
        "v(vccd)": np.full(time.size, VDD), "shift": np.full(time.size, shift)}, fmt=" %.12e")


def test_post_selftest_pulses_from_nominal_edges():
    # the worst start and end sit in different periods, first in one order and then in the other
    cases = [
        (0.0, [-150, -170, -140], [180, 175, 200], [-130, -120, -125], [160, 210, 150]),
        (100e-9, [-140, -150, -170], [200, 180, 175], [-125, -130, -120], [150, 160, 210]),
        (-100e-9, [-170, -140, -150], [175, 200, 180], [-120, -125, -130], [210, 150, 160]),
    ]
    for shift, starts_a, ends_a, starts_b, ends_b in cases:
        with tempfile.TemporaryDirectory() as folder:
            print(f"selftest post, SYNC shifted {1e9 * shift:+.0f} ns", flush=True)
            selftest_run(folder, shift, starts_a, ends_a, starts_b, ends_b)
            result = run_post("selftest", folder=folder)
        assert result.returncode == 0, result.stderr
        found = figures(result.stdout)
        close(found["pulse_start_a_ns"], -170, 3, "pulse_start_a_ns")
        close(found["pulse_end_a_ns"], 200, 3, "pulse_end_a_ns")
        close(found["pulse_start_b_ns"], -130, 3, "pulse_start_b_ns")
        close(found["pulse_end_b_ns"], 210, 3, "pulse_end_b_ns")


def test_post_selftest_without_clean_pulses():
    with tempfile.TemporaryDirectory() as folder:
        selftest_run(folder, 0.0, [], [], [], [])
        dead = run_post("selftest", folder=folder)
        selftest_run(folder, 0.0, [-150] * 3, [180] * 3, [-150] * 3, [180] * 3, stuck_high_b=True)
        stuck = run_post("selftest", folder=folder)
    assert dead.returncode == 0, dead.stderr
    assert dead.stdout.strip() == "", dead.stdout
    assert "no pulse figures" in dead.stderr, dead.stderr
    assert stuck.returncode == 0, stuck.stderr
    found = figures(stuck.stdout)
    assert sorted(found) == ["pulse_end_a_ns", "pulse_start_a_ns"], found
    assert "state B" in stuck.stderr, stuck.stderr


def test_post_selftest_pulse_at_the_wrong_edge():
    # state A pulses placed about the falling edges, as with the state's sign swapped
    with tempfile.TemporaryDirectory() as folder:
        selftest_run(folder, 0.0, [350, 350, 350], [680, 680, 680], [-150] * 3, [180] * 3)
        result = run_post("selftest", folder=folder)
    assert result.returncode == 0, result.stderr
    assert sorted(figures(result.stdout)) == ["pulse_end_b_ns", "pulse_start_b_ns"], result.stdout
    assert "wrong SYNC edge" in result.stderr, result.stderr


def test_post_selftest_refuses_bad_data():
    with tempfile.TemporaryDirectory() as folder:
        missing = run_post("selftest", folder=folder)
        selftest_run(folder, 0.0, [-150] * 3, [180] * 3, [-150] * 3, [180] * 3)
        path = os.path.join(folder, "selftest.dat")
        lines = open(path).read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join([lines[0].replace("shift", "other")] + lines[1:]) + "\n")
        no_shift = run_post("selftest", folder=folder)
        with open(path, "w") as handle:
            handle.write("\n".join(lines[:1000]) + "\n")
        short = run_post("selftest", folder=folder)
    for name, result in (("missing", missing), ("no shift", no_shift), ("short", short)):
        assert result.returncode != 0, f"{name}: post passed"
        assert "=" not in result.stdout, f"{name}: post printed {result.stdout!r}"
        assert "error" in result.stderr, f"{name}: {result.stderr}"
