"""Measurement tests."""

import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from lncmeas import (MeasurementError, dsb_nf_db, edges, iip3, nf_db, noise_shares, overshoot, overshoot_against_reference,
                     read_wrdata, s11_db, s11_from_impedance, s11_from_voltage, settling_time, thermal_noise_sq, tone,
                     worst_in_band)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TWO_PI = 2 * np.pi


def raises(function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except MeasurementError:
        return
    raise AssertionError(f"{function.__name__} accepted {arguments!r} {keywords!r}")


def close(value, expected, tolerance, what="value"):
    assert abs(value - expected) <= tolerance, f"{what} {value!r}, expected {expected!r} +/- {tolerance}"


def jittered_time(stop, step, seed=1):
    """Time points with a fixed-seed spread of +/-30% around step, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.6 * (rng.random(int(1.1 * stop / step) + 10) - 0.5))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_wrdata(path, columns, fmt=" %.8e"):
    """Write {name: array} in ngspice's wrdata layout with one scale and a header of names."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt=fmt)


def run_post(*arguments, folder=None, corner=None):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_CORNER", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, "-m", "lncmeas.post", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


# tone

def test_tone_amplitude_and_phase():
    time = jittered_time(1.4e-6, 10e-12)
    value = 0.05 + 0.37 * np.cos(TWO_PI * 919e6 * time + 0.7)
    found = tone(time, value, 919e6, 0.4e-6, 1.4e-6)
    close(found.amplitude, 0.37, 5e-4, "amplitude")
    close(found.phase, 0.7, 1e-3, "phase")


def test_tone_sign_and_sine():
    time = jittered_time(1e-6, 10e-12)
    negative = tone(time, -0.2 * np.cos(TWO_PI * 915e6 * time), 915e6, 0, 1e-6)
    close(negative.amplitude, 0.2, 1e-4, "amplitude")
    close(abs(negative.phase), np.pi, 1e-3, "phase of a negated cosine")
    sine = tone(time, 0.2 * np.sin(TWO_PI * 915e6 * time), 915e6, 0, 1e-6)
    close(sine.phase, -np.pi / 2, 1e-3, "phase of a sine")


def test_tone_two_close_tones():
    time = jittered_time(1e-6, 10e-12, seed=2)
    value = 0.2 * np.cos(TWO_PI * 919e6 * time) + 0.05 * np.cos(TWO_PI * 915e6 * time + 1.1)
    close(tone(time, value, 919e6, 0, 1e-6).amplitude, 0.2, 2e-4, "919 MHz amplitude")
    close(tone(time, value, 915e6, 0, 1e-6).amplitude, 0.05, 2e-4, "915 MHz amplitude")
    close(tone(time, value, 915e6, 0, 1e-6).phase, 1.1, 5e-3, "915 MHz phase")


def test_tone_if_under_strong_rf():
    time = jittered_time(1e-6, 10e-12, seed=3)
    value = (0.1 * np.cos(TWO_PI * 4e6 * time - 0.4) + 0.3 * np.cos(TWO_PI * 915e6 * time)
             + 0.2 * np.cos(TWO_PI * 1830e6 * time) + 0.05 * np.cos(TWO_PI * 919e6 * time))
    found = tone(time, value, 4e6, 0, 1e-6, highest=4 * 919e6)
    close(found.amplitude, 0.1, 2e-4, "4 MHz amplitude")
    close(found.phase, -0.4, 2e-3, "4 MHz phase")


def test_tone_refuses_partial_cycles():
    time = np.arange(0, 2.1e-6, 10e-12)
    value = np.cos(TWO_PI * 919e6 * time)
    raises(tone, time, value, 919e6, 0, 1.0005e-6)
    raises(tone, time, value, 4e6, 0, 0.9e-6)
    raises(tone, time, value, 919e6, 0, 0.5e-9)


def test_tone_refuses_window_outside_data():
    time = np.arange(0, 1e-6 + 5e-12, 10e-12)
    value = np.cos(TWO_PI * 4e6 * time)
    raises(tone, time, value, 4e6, 0.5e-6, 1.5e-6)
    raises(tone, time, value, 4e6, -0.25e-6, 0.75e-6)
    raises(tone, time, value, 4e6, 0.5e-6, 0.5e-6)


def test_tone_refuses_sparse_data():
    time = np.arange(0, 1e-6 + 50e-12, 100e-12)
    raises(tone, time, np.cos(TWO_PI * 919e6 * time), 919e6, 0, 1e-6)


def test_tone_refuses_reversed_time():
    time = np.arange(0, 1e-6 + 5e-12, 10e-12)
    value = np.cos(TWO_PI * 4e6 * time)
    raises(tone, time[::-1], value, 4e6, 0, 1e-6)


# settling

def exponential_run(tau, final, start, stop, step, initial=0.0):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def averaged_exit(tau, window, tolerance):
    """Exit time of the running mean of an exponential from a band of +/- tolerance."""
    return tau * np.log((tau / window) * (np.exp(window / tau) - 1) / tolerance)


def test_settling_exponential_with_mean_window():
    time, value = exponential_run(100e-9, 2.5e-3, 100e-9, 3e-6, 1e-9)
    found = settling_time(time, value, 2.5e-3, 0.01, 50e-9, 100e-9)
    assert found.settled
    close(found.time, averaged_exit(100e-9, 50e-9, 0.01), 0.05e-9, "settling time")


def test_settling_short_window_is_tau_ln100():
    time, value = exponential_run(100e-9, 0.9, 100e-9, 2e-6, 0.1e-9)
    found = settling_time(time, value, 0.9, 0.01, 0.5e-9, 100e-9)
    assert found.settled
    close(found.time, 100e-9 * np.log(100), 0.01 * 100e-9 * np.log(100), "settling time")


def test_settling_falling_edge():
    time, value = exponential_run(100e-9, 1.0, 100e-9, 3e-6, 1e-9, initial=2.0)
    found = settling_time(time, value, 1.0, 0.01, 50e-9, 100e-9)
    assert found.settled
    close(found.time, averaged_exit(100e-9, 50e-9, 0.01), 0.05e-9, "settling time")


def test_settling_reported_from_start():
    time, value = exponential_run(100e-9, 2.5e-3, 300e-9, 3e-6, 1e-9)
    found = settling_time(time, value, 2.5e-3, 0.01, 50e-9, 300e-9)
    close(found.time, averaged_exit(100e-9, 50e-9, 0.01), 0.05e-9, "settling time after a later edge")


def test_settling_never_settles():
    time, value = exponential_run(1e-6, 2.5e-3, 100e-9, 2e-6, 1e-9)
    found = settling_time(time, value, 2.5e-3, 0.01, 50e-9, 100e-9)
    assert not found.settled, "a run that ends outside the band was called settled"
    close(found.time, 1.9e-6, 1e-12, "run length after start")


def test_settling_already_in_band():
    time = np.arange(0, 1e-6, 1e-9)
    found = settling_time(time, np.full(time.size, 1.004), 1.0, 0.01, 50e-9, 100e-9)
    assert found.settled
    close(found.time, 0.0, 0.0, "settling time")


def test_settling_refuses_bad_band():
    time, value = exponential_run(100e-9, 1.0, 100e-9, 2e-6, 1e-9)
    raises(settling_time, time, value, 0.0, 0.01, 50e-9, 100e-9)
    raises(settling_time, time, value, 1.0, 0.01, 50e-9, 3e-6)
    raises(settling_time, time, value, 1.0, 0.01, 5e-6, 100e-9)


# overshoot

def second_order_step(time, step_time, zeta, natural_hz):
    """Unit step response of an underdamped second-order system."""
    omega = TWO_PI * natural_hz
    damped = omega * np.sqrt(1 - zeta ** 2)
    since = np.clip(time - step_time, 0, None)
    ringing = np.cos(damped * since) + zeta * omega / damped * np.sin(damped * since)
    shape = 1 - np.exp(-zeta * omega * since) * ringing
    return np.where(time < step_time, 0.0, shape)


def second_order_overshoot(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def test_overshoot_second_order():
    time = np.arange(0, 20e-9, 1e-12)
    response = 0.6 + 0.01 * second_order_step(time, 1e-9, 0.3, 1e9)
    close(overshoot(time, response, 1e-9), second_order_overshoot(0.3), 0.05, "overshoot")


def test_overshoot_falling_step():
    time = np.arange(0, 20e-9, 1e-12)
    response = 1.2 - 0.3 * second_order_step(time, 1e-9, 0.5, 2e9)
    close(overshoot(time, response, 1e-9), second_order_overshoot(0.5), 0.05, "overshoot")


def test_overshoot_first_order_is_zero():
    time = np.arange(0, 20e-9, 1e-12)
    rising = np.where(time < 1e-9, 0.0, 1 - np.exp(-np.clip(time - 1e-9, 0, None) / 2e-9))
    assert overshoot(time, rising, 1e-9) == 0.0
    assert overshoot(time, 3 - rising, 1e-9) == 0.0


def test_overshoot_refuses_no_step():
    time = np.arange(0, 20e-9, 1e-12)
    raises(overshoot, time, np.full(time.size, 0.7), 1e-9)
    raises(overshoot, time, np.full(time.size, 0.7), 25e-9)


def test_overshoot_against_flat_reference():
    time = np.arange(0, 40e-9, 1e-12)
    response = 0.4 + 3e-3 * second_order_step(time, 1e-9, 0.3, 1e9)
    reference_time = np.arange(0, 40e-9, 2e-12)
    reference = -0.5e-3 * np.where(reference_time < 1e-9, 0.0,
                                   1 - np.exp(-np.clip(reference_time - 1e-9, 0, None) / 10e-12))
    found = overshoot_against_reference(time, response, reference_time, reference, 1e-9, (10e-9, 20e-9))
    close(found, second_order_overshoot(0.3), 0.2, "excess over the reference")


def test_overshoot_against_ringing_reference_is_zero():
    time = np.arange(0, 40e-9, 1e-12)
    fixture = second_order_step(time, 1e-9, 0.2, 0.8e9)
    found = overshoot_against_reference(time, 0.7 - 2e-3 * fixture, time, 5e-4 * fixture, 1e-9, (15e-9, 25e-9))
    close(found, 0.0, 1e-9, "excess of a scaled copy")


def test_overshoot_against_delayed_ringing_reference_is_zero():
    time = np.arange(0, 40e-9, 1e-12)
    fixture = second_order_step(time, 1e-9, 0.2, 0.8e9)
    delayed = second_order_step(time, 1.2e-9, 0.2, 0.8e9)
    found = overshoot_against_reference(time, 3e-3 * delayed, time, 5e-4 * fixture, 1e-9, (15e-9, 25e-9))
    close(found, 0.0, 0.5, "excess of a delayed copy")


def test_edges_counts_crossings_after_start():
    time = np.arange(0, 1e-6, 1e-9)
    pulses = ((time > 200e-9) & (time < 300e-9)) | ((time > 600e-9) & (time < 650e-9))
    value = np.where(pulses, 0.9, 0.1)
    assert edges(time, value, 0.5, 0.0) == 4
    assert edges(time, value, 0.5, 400e-9) == 2
    assert edges(time, 1 - value, 0.5, 400e-9) == 2
    assert edges(time, value, 0.95, 0.0) == 0


def test_edges_ignores_a_touch_of_the_level():
    time = np.arange(0, 1e-6, 1e-9)
    touch = np.full(time.size, 0.1)
    touch[400:403] = (0.3, 0.5, 0.3)
    assert edges(time, touch, 0.5, 0.0) == 0
    touch[401] = 0.5001
    assert edges(time, touch, 0.5, 0.0) == 2


def test_edges_refuses_start_outside_data():
    time = np.arange(0, 1e-6, 1e-9)
    raises(edges, time, np.zeros(time.size), 0.5, 2e-6)
    raises(edges, time, np.zeros(time.size), 0.5, -1e-9)


def test_overshoot_against_reference_refuses_bad_plateau():
    time = np.arange(0, 40e-9, 1e-12)
    fixture = second_order_step(time, 1e-9, 0.2, 0.8e9)
    raises(overshoot_against_reference, time, fixture, time, fixture, 1e-9, (20e-9, 10e-9))
    raises(overshoot_against_reference, time, fixture, time, fixture, 1e-9, (30e-9, 50e-9))
    raises(overshoot_against_reference, time, fixture, time, np.zeros(time.size), 1e-9, (10e-9, 20e-9))


# third-order intercept

def two_tone_levels(amplitude, linear, cubic, time, window):
    """Input power and output tone levels of y = linear x + cubic x^3 for two tones at 905 and 925 MHz."""
    x = amplitude * (np.cos(TWO_PI * 905e6 * time) + np.cos(TWO_PI * 925e6 * time + 0.3))
    y = linear * x + cubic * x ** 3
    start, stop = time[-1] - window, time[-1]
    fundamental = tone(time, y, 905e6, start, stop).amplitude
    product = max(tone(time, y, freq, start, stop).amplitude for freq in (885e6, 945e6))
    power = 10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    return power, 20 * np.log10(fundamental), 20 * np.log10(product)


def compressed_intercept(amplitude):
    """IIP3 read at one level of x - 4/3 x^3: 10 dBm, less half the fundamental's compression 1 - 3 A^2."""
    return 10.0 + 10 * np.log10(1 - 3 * amplitude ** 2)


def test_iip3_cubic_known_intercept():
    # a = 1, b = -4/3 puts the intercept at 1 V peak, 10 dBm in 50 ohm
    time = np.arange(0, 250e-9, 10e-12)
    levels = [two_tone_levels(amplitude, 1.0, -4 / 3, time, 200e-9) for amplitude in (0.03, 0.06)]
    found = iip3(*zip(*levels))
    close(found.iip3_dbm, compressed_intercept(0.03), 0.005, "IIP3 from the lower level")
    close(found.iip3_high_dbm, compressed_intercept(0.06), 0.005, "IIP3 from the higher level")
    close(found.slope, 3.0, 0.01, "IM3 slope")


def test_iip3_known_numbers_either_order():
    forward = iip3([-30, -24], [-10, -4], [-70, -52])
    backward = iip3([-24, -30], [-4, -10], [-52, -70])
    assert forward == backward, f"{forward} differs from {backward}"
    close(forward.iip3_dbm, 0.0, 1e-12, "IIP3")
    close(forward.slope, 3.0, 1e-12, "slope")
    uneven = iip3([-30, -24], [-10, -4.5], [-70, -53])
    close(uneven.iip3_dbm, 0.0, 1e-12, "IIP3 at the lower level")
    close(uneven.iip3_high_dbm, 0.25, 1e-12, "IIP3 at the higher level")


def test_iip3_refuses_wrong_slope():
    raises(iip3, [-30, -24], [-10, -4], [-70, -64])
    raises(iip3, [-30, -24], [-10, -4], [-70, -46])
    raises(iip3, [-30, -30.5], [-10, -10.5], [-70, -71.5])
    raises(iip3, [-30, -24, -18], [-10, -4, 2], [-70, -52, -34])


# port match

def test_s11_known_loads():
    emf = np.ones(3, dtype=complex)
    load = np.array([100.0, 25.0, 30 + 40j])
    port = emf * load / (load + 50.0)
    found = s11_from_voltage(port, emf)
    close(found[0].real, 1 / 3, 1e-12, "S11 of 100 ohm")
    close(found[1].real, -1 / 3, 1e-12, "S11 of 25 ohm")
    close(abs(found[2] - s11_from_impedance(30 + 40j)), 0.0, 1e-12, "S11 of 30 + j40 ohm")
    close(s11_db(port, emf)[0], -9.5424, 1e-4, "S11 of 100 ohm in dB")
    close(s11_db(2 * port, 2 * emf)[1], -9.5424, 1e-4, "S11 with a 2 V source")


def test_worst_in_band_either_order():
    freq = np.array([0.7e9, 0.8e9, 0.9e9, 1.0e9, 1.1e9])
    rising = np.array([-2.0, -20.0, -15.0, -11.0, -3.0])
    falling = np.array([-3.0, -11.0, -15.0, -20.0, -2.0])
    assert worst_in_band(freq, rising, 0.8e9, 1.0e9) == (-11.0, 1.0e9)
    assert worst_in_band(freq, falling, 0.8e9, 1.0e9) == (-11.0, 0.8e9)
    assert worst_in_band(freq[::-1], rising[::-1], 0.8e9, 1.0e9) == (-11.0, 1.0e9)


def test_worst_in_band_refuses_empty_band_and_nan():
    freq = np.array([0.7e9, 1.1e9])
    raises(worst_in_band, freq, np.array([-10.0, -12.0]), 0.8e9, 1.0e9)
    raises(worst_in_band, np.array([0.9e9]), np.array([np.nan]), 0.8e9, 1.0e9)


# noise figure

def divider_noise(source_ohms, source_kelvin, load_ohms, load_kelvin):
    """Output noise of a source resistor loaded by a resistor: (total, source share) in V^2/Hz."""
    total_ohms = source_ohms + load_ohms
    source = thermal_noise_sq(source_ohms, source_kelvin) * (load_ohms / total_ohms) ** 2
    load = thermal_noise_sq(load_ohms, load_kelvin) * (source_ohms / total_ohms) ** 2
    return source + load, source


def test_nf_matched_divider_is_3db():
    close(nf_db(*divider_noise(50, 290, 50, 290)), 10 * np.log10(2), 1e-9, "NF")


def test_nf_hot_load():
    expected = 10 * np.log10(1 + 50 / 200 * 358.15 / 290)
    close(nf_db(*divider_noise(50, 290, 200, 358.15)), expected, 1e-9, "NF with a hot load")


def test_nf_hot_source_reads_low():
    # a source at the corner's 85 C instead of 290 K flatters the figure
    honest = nf_db(*divider_noise(50, 290, 50, 358.15))
    flattered = nf_db(*divider_noise(50, 358.15, 50, 358.15))
    close(honest, 10 * np.log10(1 + 358.15 / 290), 1e-9, "NF with the source at 290 K")
    close(flattered, 10 * np.log10(2), 1e-9, "NF with the source at 85 C")


def test_nf_refuses_impossible_shares():
    raises(nf_db, 1e-18, 2e-18)
    raises(nf_db, 1e-18, 0.0)
    raises(nf_db, float("nan"), 1e-18)


def test_noise_shares_keep_device_totals():
    # 3-4-5: the two device totals add up to the plot's total, generators are left out
    shares, total = noise_shares({"onoise_spectrum": 5.0, "inoise_spectrum": 9.0, "onoise_rport": 4.0,
                                  "onoise_rport_thermal": 4.0, "onoise.m.xdut.xm1": 3.0,
                                  "onoise.m.xdut.xm1.id": 2.0, "onoise.m.xdut.xm1.1overf": 2.2})
    assert shares == {"rport": 16.0, "m.xdut.xm1": 9.0}, shares
    close(total, 25.0, 1e-12, "total")


def test_noise_shares_refuse_a_misread_plot():
    raises(noise_shares, {"onoise_spectrum": 5.0, "onoise_rport": 4.0})
    raises(noise_shares, {"onoise_spectrum": 5.0, "onoise_rport": 4.0, "onoise_r2": 3.0, "onoise_r3": 1.0})
    raises(noise_shares, {"onoise_spectrum": 5.0})
    raises(noise_shares, {"onoise_rport": 4.0})
    raises(noise_shares, {"onoise_spectrum": float("nan"), "onoise_rport": 4.0})


def test_dsb_nf_known_numbers():
    # a noiseless converter still loses the 2/pi of each sideband: 10 log10(pi^2 / 8) above 0 dB excess
    close(dsb_nf_db(0.0, 0.0), 0.0, 1e-12, "noiseless")
    close(dsb_nf_db(8 / np.pi ** 2, 0.0), 10 * np.log10(2), 1e-9, "front end equal to the source")
    close(dsb_nf_db(0.0, 8 / np.pi ** 2), 10 * np.log10(2), 1e-9, "IF side equal to the source")
    close(dsb_nf_db(1.0, 0.5), 10 * np.log10(1 + 1.5 * np.pi ** 2 / 8), 1e-9, "sum")
    raises(dsb_nf_db, -0.1, 0.0)
    raises(dsb_nf_db, 0.0, float("nan"))


# waveform files

def test_reader_transient():
    data = read_wrdata(os.path.join(CASES, "tran_good.dat"), ("port", "ifd"))
    assert list(data) == ["time", "port", "ifd"], list(data)
    assert data["time"][1] == 1e-11
    assert data["ifd"][1] == -0.25


def test_reader_complex_pair():
    data = read_wrdata(os.path.join(CASES, "ac_good.dat"), ("v(port)", "vd"))
    assert data["port"][1] == 0.4 + 0.2j, data["port"]
    assert data["vd"][0] == 2.0


def test_reader_refuses_bad_files():
    for name in ("empty.dat", "garbled.dat", "short_row.dat", "nonmonotonic.dat", "repeated_time.dat",
                 "no_header.dat", "two_scales.dat", "not_finite.dat", "no_such_file.dat"):
        raises(read_wrdata, os.path.join(CASES, name))


def test_reader_drops_the_repeated_scale():
    data = read_wrdata(os.path.join(CASES, "noise_all.dat"), ("onoise_rport",))
    assert list(data)[:3] == ["frequency", "inoise_spectrum", "onoise_spectrum"], list(data)
    assert data["frequency"][1] == 915e6 and not np.iscomplexobj(data["frequency"])
    raises(read_wrdata, os.path.join(CASES, "scale_differs.dat"))


def test_reader_refuses_missing_column():
    raises(read_wrdata, os.path.join(CASES, "tran_good.dat"), ("port", "ifp"))


# post-processing entry

def conversion_run(folder):
    """A run whose IF amplitude is 0.02 V until 0.25 us and 0.1 V after, with 10 mV at the port and 25 mV of EMF."""
    time = jittered_time(1.25e-6, 10e-12, seed=4)
    if_amplitude = np.where(time < 0.25e-6, 0.02, 0.1)
    carrier = np.cos(TWO_PI * 4e6 * time)
    leakage = 0.03 * np.cos(TWO_PI * 915e6 * time)
    write_wrdata(os.path.join(folder, "conversion.dat"), {
        "time": time,
        "v(port)": 0.01 * np.cos(TWO_PI * 919e6 * time + 0.3),
        "v(emf)": 0.025 * np.cos(TWO_PI * 919e6 * time),
        "v(ifp)": 0.9 + 0.5 * if_amplitude * carrier + leakage,
        "v(ifn)": 0.9 - 0.5 * if_amplitude * carrier + leakage,
    })


def test_post_conversion_last_microsecond():
    with tempfile.TemporaryDirectory() as folder:
        conversion_run(folder)
        result = run_post("conversion", folder=folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    close(found["cg_db"], 20.0, 0.01, "cg_db")
    close(found["port_mv"], 10.0, 0.01, "port_mv")
    close(found["cg_emf_db"], 20 * np.log10(0.1 / 0.0125), 0.01, "cg_emf_db")


def test_post_conversion_given_start():
    # from 0 the window holds 0.25 us at 0.02 V and 0.75 us at 0.1 V, an average of 0.08 V
    with tempfile.TemporaryDirectory() as folder:
        conversion_run(folder)
        result = run_post("conversion", "--start", "0", "--dir", folder)
    assert result.returncode == 0, result.stderr
    close(figures(result.stdout)["cg_db"], 20 * np.log10(8.0), 0.01, "cg_db")


def test_post_fails_without_data():
    with tempfile.TemporaryDirectory() as folder:
        missing = run_post("conversion", folder=folder)
        garbled = run_post("conversion", "--file", os.path.join(CASES, "garbled.dat"), folder=folder)
        unset = run_post("conversion")
    for result in (missing, garbled, unset):
        assert result.returncode != 0, "post passed without data"
        assert "=" not in result.stdout, f"post printed {result.stdout!r}"
        assert "error" in result.stderr, result.stderr


def iip3_run(path, emf_amplitude):
    """Port at half the EMF (matched), output 20 (x - 4/3 x^3) with the 945 MHz product raised 1.5 times."""
    time = np.arange(0, 250e-9, 10e-12)
    emf = emf_amplitude * (np.cos(TWO_PI * 905e6 * time) + np.cos(TWO_PI * 925e6 * time))
    port = emf / 2
    upper = -0.5 * (emf_amplitude / 2) ** 3 * np.cos(TWO_PI * 945e6 * time)
    output = 20 * (port - 4 / 3 * port ** 3 + upper)
    write_wrdata(path, {"time": time, "v(emf)": emf, "outp": 0.6 + output / 2, "outn": 0.6 - output / 2})


def test_post_iip3():
    # give the louder run the other name, because the order must not matter
    with tempfile.TemporaryDirectory() as folder:
        iip3_run(os.path.join(folder, "iip3_low.dat"), 0.12)
        iip3_run(os.path.join(folder, "iip3_high.dat"), 0.06)
        result = run_post("iip3", folder=folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    close(found["iip3_dbm"], compressed_intercept(0.03) - 10 * np.log10(1.5), 0.005, "iip3_dbm")
    close(found["im3_slope"], 3.0, 0.01, "im3_slope")
    close(found["pin_low_dbm"], 10 * np.log10(0.06 ** 2 / 400 / 1e-3), 0.01, "pin_low_dbm")


def test_post_iip3_fails_on_linear_output():
    with tempfile.TemporaryDirectory() as folder:
        for name, amplitude in (("iip3_low.dat", 0.02), ("iip3_high.dat", 0.04)):
            time = np.arange(0, 250e-9, 10e-12)
            emf = amplitude * (np.cos(TWO_PI * 905e6 * time) + np.cos(TWO_PI * 925e6 * time))
            write_wrdata(os.path.join(folder, name), {"time": time, "emf": emf, "outp": emf, "outn": 0 * emf})
        result = run_post("iip3", folder=folder)
    assert result.returncode != 0, "post found an intercept in a linear output"
    assert "=" not in result.stdout, result.stdout


def wakeup_run(folder, current_tau, common_tau):
    """Supply current and IF common mode rising after enable at 100 ns, and a converting chain after it."""
    time = jittered_time(3.1e-6, 10e-12, seed=5)

    def rising(tau):
        return 1 - np.exp(-np.clip(time - 100e-9, 0, None) / tau)

    carrier = 0.5 * 0.05 * np.cos(TWO_PI * 4e6 * time) * rising(150e-9)
    write_wrdata(os.path.join(folder, "wake.dat"), {
        "time": time, "idd": 9e-3 * rising(current_tau), "ifcm": 1.1 * rising(common_tau),
        "v(port)": 0.01 * np.cos(TWO_PI * 919e6 * time), "v(ifp)": 0.9 + carrier, "v(ifn)": 0.9 - carrier,
    })
    final_time = np.arange(0, 1.3e-6, 1e-9)
    write_wrdata(os.path.join(folder, "wake_final.dat"), {
        "time": final_time, "idd": np.full(final_time.size, 9e-3), "ifcm": np.full(final_time.size, 1.1),
    })


def test_post_wakeup():
    with tempfile.TemporaryDirectory() as folder:
        wakeup_run(folder, 100e-9, 150e-9)
        result = run_post("wakeup", folder=folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    close(found["t_idd_ns"], 1e9 * averaged_exit(100e-9, 50e-9, 0.01), 0.1, "t_idd_ns")
    close(found["t_wake_ns"], 1e9 * averaged_exit(150e-9, 50e-9, 0.01), 0.1, "t_wake_ns")
    assert found["wake_settled"] == 1
    close(found["cg_2us_db"], 20 * np.log10(5.0), 0.01, "cg_2us_db")


def test_post_wakeup_unsettled_is_run_length():
    with tempfile.TemporaryDirectory() as folder:
        wakeup_run(folder, 100e-9, 1e-6)
        result = run_post("wakeup", folder=folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wake_settled"] == 0
    close(found["t_wake_ns"], 3000.0, 1e-6, "t_wake_ns")


# stability post step

def stability_run(folder, zeta_by_case):
    """Write the four stability files: a flat reference and a second-order response per mode and fixture."""
    time = np.arange(0, 9e-9, 1e-12)
    flat = np.where(time < 1e-9, 0.0, 1 - np.exp(-np.clip(time - 1e-9, 0, None) / 10e-12))
    for (mode, fixture), zeta in zeta_by_case.items():
        response = 2e-3 * second_order_step(time, 1e-9, zeta, 2e9)
        write_wrdata(os.path.join(folder, f"stability_{mode}_{fixture}.dat"),
                     {"time": time, "response": response, "reference": 1e-3 * flat})


def test_post_stability_takes_the_worse_fixture_in_both_orders():
    for balun, tester in ((0.3, 0.6), (0.6, 0.3)):
        cases = {("dm", "balun"): balun, ("dm", "tester"): tester, ("cm", "balun"): 0.9, ("cm", "tester"): 0.9}
        with tempfile.TemporaryDirectory() as folder:
            stability_run(folder, cases)
            result = run_post("stability", folder=folder)
        assert result.returncode == 0, result.stderr
        found = figures(result.stdout)
        close(found["overshoot_dm_pct"], second_order_overshoot(0.3), 0.3, "worse differential fixture")
        close(found[f"overshoot_dm_{'balun' if balun < tester else 'tester'}_pct"], second_order_overshoot(0.3), 0.3, "that fixture")
        assert found["overshoot_cm_pct"] < 1.0, found


def test_post_stability_missing_file_fails():
    cases = {("dm", "balun"): 0.5, ("dm", "tester"): 0.5, ("cm", "balun"): 0.5}
    with tempfile.TemporaryDirectory() as folder:
        stability_run(folder, cases)
        result = run_post("stability", folder=folder)
    assert result.returncode != 0 and "overshoot" not in result.stdout, result.stdout


def noise_run(folder, port_kelvin=290.0):
    """Front end with F = 2 (gain squared 0.25), IF side at half the source's noise behind the LNA."""
    port = thermal_noise_sq(50, port_kelvin) * 0.25
    lna = thermal_noise_sq(50, 290.0) * 0.25
    total = port + lna
    rf_freq = np.array([914e6, 915e6, 916e6])
    write_wrdata(os.path.join(folder, "noise_rf.dat"), {
        "frequency": rf_freq, "frequency ": rf_freq,
        "inoise_spectrum": np.full(3, np.sqrt(total / 0.25)), "onoise_spectrum": np.full(3, np.sqrt(total)),
        "onoise_rport": np.full(3, np.sqrt(port)), "onoise_rport_thermal": np.full(3, np.sqrt(port)),
        "onoise.m.xdut.xcore.xlna.xm1": np.full(3, np.sqrt(lna)),
    })
    source, front_end, if_side = 1e-18, 5e-19, 1e-18
    if_freq = np.array([3.9e6, 4e6, 4.1e6])
    write_wrdata(os.path.join(folder, "noise_if.dat"), {
        "frequency": if_freq, "frequency ": if_freq,
        "inoise_spectrum": np.full(3, 1e-9),
        "onoise_spectrum": np.full(3, np.sqrt(2 * source + front_end + if_side)),
        "onoise_rsrc_p": np.full(3, np.sqrt(source)), "onoise_rsrc_n": np.full(3, np.sqrt(source)),
        "onoise.m.xdut.xcore.xlna.xm1": np.full(3, np.sqrt(front_end)),
        "onoise_r.xdut.xcore.xmixer.xr1.rbody": np.full(3, np.sqrt(if_side)),
    })


def test_post_noise_dsb_estimate():
    with tempfile.TemporaryDirectory() as folder:
        noise_run(folder)
        result = run_post("noise", folder=folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    close(found["port_kelvin"], 290.0, 0.01, "port_kelvin")
    close(found["if_side_ratio"], 0.5, 1e-6, "if_side_ratio")
    close(found["nf_dsb_db"], 10 * np.log10(1 + np.pi ** 2 / 8 * 1.5), 1e-4, "nf_dsb_db")


def test_post_noise_refuses_a_warm_port_and_missing_data():
    with tempfile.TemporaryDirectory() as folder:
        noise_run(folder, port_kelvin=317.0)
        warm = run_post("noise", folder=folder)
        os.remove(os.path.join(folder, "noise_if.dat"))
        missing = run_post("noise", folder=folder)
    for result in (warm, missing):
        assert result.returncode != 0 and "nf_dsb_db" not in result.stdout, result.stdout
        assert "error" in result.stderr, result.stderr


# setting-change post step

SETTING_STEP = 300e-9
SETTING_IDD = (6.5e-3, 5.3e-3)
SETTING_IFCM = (0.75, 1.03)


def setting_exit_ns(tau, levels):
    """Settling time of an exponential step between levels, in ns, with the band taken on the final level."""
    initial, final = levels
    return 1e9 * averaged_exit(tau, 50e-9, 0.01 * abs(final / (final - initial)))


def setting_run(folder, setting, idd_tau, ifcm_tau, pulse=None):
    """Write a step run and its final run: idd falls from 6.5 to 5.3 mA and ifcm rises from 0.75 to 1.03 V."""
    time = jittered_time(2.4e-6, 1e-9, seed=6)

    def moving(initial, final, tau):
        since = np.clip(time - SETTING_STEP, 0, None)
        return final + (initial - final) * np.exp(-since / tau)

    cmp = np.full(time.size, 1e-7)
    if pulse is not None:
        cmp[(time > pulse[0]) & (time < pulse[1])] = 0.9
    write_wrdata(os.path.join(folder, f"setting_{setting}.dat"), {
        "time": time, "idd": moving(*SETTING_IDD, idd_tau), "ifcm": moving(*SETTING_IFCM, ifcm_tau), "cmp": cmp,
    })
    final_time = np.arange(0, 1e-6, 1e-9)
    write_wrdata(os.path.join(folder, f"setting_{setting}_final.dat"), {
        "time": final_time, "idd": np.full(final_time.size, SETTING_IDD[1]),
        "ifcm": np.full(final_time.size, SETTING_IFCM[1]),
    })


def test_post_setting_change_takes_the_slower_step_in_both_orders():
    for high_linearity, low_power in ((80e-9, 200e-9), (200e-9, 80e-9)):
        with tempfile.TemporaryDirectory() as folder:
            setting_run(folder, "high_linearity", high_linearity, 30e-9)
            setting_run(folder, "low_power", 30e-9, low_power)
            result = run_post("setting_change", folder=folder)
        assert result.returncode == 0, result.stderr
        found = figures(result.stdout)
        expected = {"high_linearity": setting_exit_ns(high_linearity, SETTING_IDD),
                    "low_power": setting_exit_ns(low_power, SETTING_IFCM)}
        for setting, value in expected.items():
            close(found[f"t_{setting}_ns"], value, 0.2, f"t_{setting}_ns")
        close(found["t_setting_ns"], max(expected.values()), 0.2, "t_setting_ns")
        assert found["setting_settled"] == 1 and found["cmp_edges"] == 0, found


def test_post_setting_change_counts_edges_after_the_step():
    with tempfile.TemporaryDirectory() as folder:
        setting_run(folder, "high_linearity", 50e-9, 50e-9, pulse=(100e-9, 150e-9))
        setting_run(folder, "low_power", 50e-9, 50e-9, pulse=(400e-9, 420e-9))
        result = run_post("setting_change", folder=folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cmp_edges"] == 2, result.stdout


def test_post_setting_change_unsettled_is_run_length():
    with tempfile.TemporaryDirectory() as folder:
        setting_run(folder, "high_linearity", 50e-9, 50e-9)
        setting_run(folder, "low_power", 2e-6, 50e-9)
        result = run_post("setting_change", folder=folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setting_settled"] == 0
    close(found["t_setting_ns"], 2100.0, 1e-6, "t_setting_ns")


def test_post_setting_change_fails_on_missing_or_garbled_data():
    results = []
    for case in (None, "setting_no_cmp.dat", "setting_garbled.dat"):
        with tempfile.TemporaryDirectory() as folder:
            setting_run(folder, "high_linearity", 50e-9, 50e-9)
            setting_run(folder, "low_power", 50e-9, 50e-9)
            target = os.path.join(folder, "setting_low_power.dat")
            if case is None:
                os.remove(os.path.join(folder, "setting_high_linearity_final.dat"))
            else:
                shutil.copy(os.path.join(CASES, case), target)
            results.append(run_post("setting_change", folder=folder))
    for result in results:
        assert result.returncode != 0, "post passed without good data"
        assert "=" not in result.stdout, f"post printed {result.stdout!r}"
        assert "error" in result.stderr, result.stderr
