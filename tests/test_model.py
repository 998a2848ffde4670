"""Model bench measurement tests."""

import math
import os

import numpy as np

from lncmeas.model import (crossing, gain_settle_time, lag_fit, load_from_impedance, model_figures, printed_values,
                           read_table, resonance_fit, resonance_shape)
from test_lncmeas import CASES, close, raises

ONE_DB = 10 ** (-1 / 20)


def lag(time, start, delay, tau, initial=0.0, final=1.0):
    running = np.clip(time - start - delay, 0.0, None)
    return initial + (final - initial) * (1.0 - np.exp(-running / tau))


def test_crossing_rising_and_falling():
    time = np.linspace(0.0, 1e-6, 101)
    close(crossing(time, time * 1e6, 0.25, 0.0), 0.25e-6, 1e-12, "rising crossing")
    close(crossing(time, 1.0 - time * 1e6, 0.25, 0.0), 0.75e-6, 1e-12, "falling crossing")
    close(crossing(time, time * 1e6, 0.75, 0.5e-6), 0.75e-6, 1e-12, "rising crossing after start")
    raises(crossing, time, time * 1e6, 2.0, 0.0)


def test_lag_fit_recovers_delay_and_tau():
    time = np.linspace(0.0, 5e-6, 5001)
    delay, tau = lag_fit(time, lag(time, 1e-6, 50e-9, 200e-9), 1e-6, 0.0, 1.0)
    close(delay, 50e-9, 2e-9, "delay")
    close(tau, 200e-9, 2e-9, "tau")

    # a falling step between unequal levels
    delay, tau = lag_fit(time, lag(time, 1e-6, 0.0, 400e-9, 1.5, 0.75), 1e-6, 1.5, 0.75)
    close(delay, 0.0, 2e-9, "falling delay")
    close(tau, 400e-9, 2e-9, "falling tau")


def test_lag_fit_refuses_no_step():
    time = np.linspace(0.0, 5e-6, 501)
    raises(lag_fit, time, lag(time, 1e-6, 0.0, 10e-6), 1e-6, 0.0, 1.0)
    raises(lag_fit, time, np.ones(time.size), 1e-6, 1.0, 1.0)


def test_gain_settle_of_a_lag():
    # within 1 dB once 1 - exp(-t / tau) reaches 10^(-1/20)
    time = np.linspace(0.0, 6e-6, 60001)
    gain = lag(time, 1e-6, 0.0, 300e-9, 0.0, 20.0)
    found = gain_settle_time(time, gain, 20.0, 1e-6)
    assert found.settled
    close(found.time, -300e-9 * math.log(1 - ONE_DB), 1e-9, "settling of a lag")


def test_gain_settle_after_overshoot():
    # 2 dB high until 2 us after start, then exactly final
    time = np.linspace(0.0, 5e-6, 5001)
    gain = np.where(time < 3e-6, 10.0 * 10 ** (2 / 20), 10.0)
    found = gain_settle_time(time, gain, 10.0, 1e-6)
    assert found.settled
    close(found.time, 2e-6, 2e-9, "settling after an overshoot")


def test_gain_settle_dead_is_a_lower_bound():
    time = np.linspace(0.0, 7e-6, 701)
    found = gain_settle_time(time, np.zeros(time.size), 20.0, 1e-6)
    assert not found.settled
    close(found.time, 6e-6, 1e-12, "lower bound")
    raises(gain_settle_time, time, np.ones(time.size), 0.0, 1e-6)
    raises(gain_settle_time, time, np.ones(time.size), 1.0, 8e-6)


def test_resonance_fit_recovers_shape():
    freq = np.linspace(800e6, 1000e6, 21)
    magnitude = 0.04 * resonance_shape(freq, 850e6, 1.5, 919e6)
    f0, q = resonance_fit(freq, magnitude, 919e6)
    close(f0 / 850e6, 1.0, 0.01, "f0 share")
    close(q / 1.5, 1.0, 0.03, "q share")
    raises(resonance_fit, freq[:2], magnitude[:2], 919e6)
    raises(resonance_fit, freq, -magnitude, 919e6)


def test_load_from_impedance():
    resistance, capacitance = 1e3, 5e-12
    at_if = resistance / math.sqrt(1 + (2 * math.pi * 4e6 * resistance * capacitance) ** 2)
    found = load_from_impedance(resistance, at_if, 4e6)
    close(found[0], resistance, 1e-9, "R")
    close(found[1], capacitance, 1e-18, "C")
    raises(load_from_impedance, at_if, resistance, 4e6)


def test_read_table_and_its_faults():
    table = read_table(os.path.join(CASES, "model_good.dat"), ("port", "if", "gain_wake"))
    close(table["if"][1], 0.02, 0.0, "if column")
    close(table["gain_wake"][2], 0.9, 0.0, "gain column")
    for name in ("model_garbled.dat", "model_short_row.dat", "model_not_finite.dat", "missing.dat", "empty.dat"):
        raises(read_table, os.path.join(CASES, name), ("port", "if"))
    raises(read_table, os.path.join(CASES, "model_no_column.dat"), ("port", "if", "gain_enabled"))


def test_printed_values():
    with open(os.path.join(CASES, "model_printed.log")) as handle:
        values = printed_values(handle.read())
    close(values["i_half"], -8.105967660e-04, 0.0, "i_half")
    close(values["idd_lna"], 5.8152345022e-03, 0.0, "idd_lna")
    assert "v(outp)" not in values and "no" not in values


def test_model_figures():
    time = np.arange(0.0, 7e-6 + 0.5e-9, 1e-9)
    port = 3e-3 * np.cos(2 * np.pi * 4e6 * time)
    record = {"time": time, "port": port, "if": 20.0 * port, "gain_enabled": np.full(time.size, 20.0),
              "gain_wake": lag(time, 1e-6, 0.0, 300e-9, 0.0, 20.0)}
    cg_db, settle = model_figures(record)
    close(cg_db, 20 * math.log10(20.0), 0.01, "model gain")
    close(settle.time, -300e-9 * math.log(1 - ONE_DB), 2e-9, "model settling")

    # a dead bias keeps the gain at zero
    record["gain_wake"] = np.zeros(time.size)
    cg_db, settle = model_figures(record)
    assert not settle.settled
    close(settle.time, 6e-6, 1e-12, "dead bias lower bound")
