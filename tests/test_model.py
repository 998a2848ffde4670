"""Model bench measurement tests."""

import math
import os
import importlib.util
import shutil
import subprocess
import tempfile

import numpy as np

from lncmeas.common import MeasurementError
from lncmeas.model import (comparator_instance, comparator_timing, crossing, envelope, gain_settle_time, high_pass_corner,
                           lag_fit, lna_gain_lag, load_from_impedance, model_figures, parameter_text, parked_figures, parked_peak,
                           printed_values, read_table, resonance_fit, resonance_shape, setting_params,
                           whole_gain_settling)
from lncmeas.wrdata import read_wrdata
from test_lncmeas import CASES, close, jittered_time, raises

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
    wake = lag(time, 1e-6, 0.0, 300e-9, 0.0, 1.0)
    record = {"time": time, "port": port, "if": 20.0 * port, "if_wake": 20.0 * wake * port}
    print("model figures from a woken IF that lags by 300 ns", flush=True)
    cg_db, settle = model_figures(record)
    close(cg_db, 20 * math.log10(20.0), 0.01, "model gain")

    # The centred windows average the lag about its own time, so they settle within a few ns of it.
    assert settle.settled
    close(settle.time, -300e-9 * math.log(1 - ONE_DB), 20e-9, "model settling")

    # a dead bias keeps the gain at zero
    record["if_wake"] = np.zeros(time.size)
    cg_db, settle = model_figures(record)
    assert not settle.settled
    assert 5.8e-6 < settle.time <= 6e-6, f"dead bias lower bound {settle.time!r}"

    # an enabled model with no IF gives no reference
    record["if"] = np.zeros(time.size)
    raises(model_figures, record)


def test_envelope_of_a_known_tone():
    time = jittered_time(3e-6, 0.2e-9)
    amplitude = np.where(time < 1.5e-6, 0.1, 0.3)
    value = amplitude * np.cos(2 * np.pi * 4e6 * time + 0.7) + 0.05
    print("envelope of a 4 MHz tone that steps from 0.1 to 0.3 at 1.5 us", flush=True)
    centres, found = envelope(time, value, 4e6, 250e-9, 5e-9)
    close(found[centres < 1.3e-6].min(), 0.1, 1e-4, "low amplitude")
    close(found[centres < 1.3e-6].max(), 0.1, 1e-4, "low amplitude")
    close(found[centres > 1.7e-6].min(), 0.3, 1e-4, "high amplitude")
    close(float(np.interp(1.5e-6, centres, found)), 0.2, 2e-3, "half way through the step")
    close(centres[0], time[0] + 125e-9, 1e-15, "first centre")

    # a window that is not whole periods, or longer than the data, is refused
    raises(envelope, time, value, 4e6, 200e-9, 5e-9)
    raises(envelope, time[:100], value[:100], 4e6, 250e-9, 5e-9)


def sine_and_comparator(threshold, rise, fall, stop=90e-6, first=0.09, step=1e-9, hysteresis=0.0):
    """A growing 1 MHz sine and an ideal comparator with its own rise and fall delays and hysteresis."""
    time = np.arange(0.0, stop, step)
    drive = first * 1.02 ** (time * 1e6) * np.sin(2 * np.pi * 1e6 * time)
    above = np.zeros(time.size, dtype=bool)
    for index in range(1, time.size):
        if above[index - 1]:
            above[index] = drive[index] >= threshold - hysteresis
        else:
            above[index] = drive[index] > threshold
    rising = time[1:][above[1:] & ~above[:-1]] + rise
    falling = time[1:][~above[1:] & above[:-1]] + fall
    events = sorted([(moment, 1.0) for moment in rising] + [(moment, 0.0) for moment in falling])
    level = np.zeros(time.size)
    for moment, state in events:
        level[time >= moment] = state
    return time, drive, level


def test_comparator_timing_recovers_threshold_and_delays():
    # unequal delays, so a swapped rise and fall is seen
    time, drive, level = sine_and_comparator(0.2, 150e-9, 40e-9)
    print("comparator timing at a 0.2 V trip with 150 ns rise and 40 ns fall", flush=True)
    v_trip, rise, fall, timed_at = comparator_timing(time, drive, level, 0.45, 0.0)
    assert timed_at == 0.45
    close(v_trip, 0.2, 0.2 * 0.011, "V_TRIP")
    close(rise, 150e-9, 4e-9, "rise delay")
    close(fall, 40e-9, 4e-9, "fall delay")

    time, drive, level = sine_and_comparator(0.2, 40e-9, 150e-9)
    v_trip, rise, fall, _ = comparator_timing(time, drive, level, 0.45, 0.0)
    close(rise, 40e-9, 4e-9, "swapped rise delay")
    close(fall, 150e-9, 4e-9, "swapped fall delay")


def test_comparator_timing_with_hysteresis():
    # the fall is timed from the lower threshold, so a fit that ignores it is off by about 20 ns
    time, drive, level = sine_and_comparator(0.2, 30e-9, 10e-9, hysteresis=0.06)
    print("comparator timing at a 0.2 V trip with 60 mV of hysteresis", flush=True)
    v_trip, rise, fall, _ = comparator_timing(time, drive, level, 0.45, 0.06)
    close(v_trip, 0.2, 0.2 * 0.011, "V_TRIP")
    close(rise, 30e-9, 4e-9, "rise delay")
    close(fall, 10e-9, 4e-9, "fall delay")
    _, _, fall_without, _ = comparator_timing(time, drive, level, 0.45, 0.0)
    assert fall_without > fall + 15e-9, f"fall delay {fall_without!r} without hysteresis"
    raises(comparator_timing, time, drive, level, 0.45, -0.01)
    raises(comparator_timing, time, drive, level, 0.45, 0.3)


def test_comparator_timing_above_the_parked_peak():
    # a parked peak below V_TRIP is timed at 1.25 V_TRIP instead
    time, drive, level = sine_and_comparator(0.2, 150e-9, 40e-9, stop=105e-6, first=0.036)
    print("comparator timing when the parked peak of 0.18 V does not trip a 0.2 V comparator", flush=True)
    v_trip, rise, fall, timed_at = comparator_timing(time, drive, level, 0.18, 0.0)
    close(timed_at, 1.25 * v_trip, 1e-12, "peak timed at")
    close(rise, 150e-9, 4e-9, "rise delay")
    close(fall, 40e-9, 4e-9, "fall delay")


def test_comparator_timing_refusals():
    # a trip never reached at 1.25 V_TRIP, no trip at all, and a cmp that is high from the start
    time, drive, level = sine_and_comparator(0.2, 150e-9, 40e-9, stop=80e-6, first=0.045)
    raises(comparator_timing, time, drive, level, 0.19, 0.0)
    time, drive, level = sine_and_comparator(0.2, 150e-9, 40e-9)
    raises(comparator_timing, time, drive, np.zeros(time.size), 0.45, 0.0)
    raises(comparator_timing, time, drive, np.ones(time.size), 0.45, 0.0)
    raises(comparator_timing, time, drive, level, 2.0, 0.0)


def test_high_pass_corner_from_the_lead():
    corner = 186e3
    response = 1j * (1e6 / corner) / (1 + 1j * 1e6 / corner)
    print("high-pass corner from the phase of a 186 kHz first-order high-pass at 1 MHz", flush=True)
    close(high_pass_corner(response * 0.013, 1e6), corner, 1.0, "corner")
    close(high_pass_corner(np.conj(1j * 0.5 / (1 + 0.5j)), 1e6) if False else high_pass_corner(
        1j * 0.5 / (1 + 0.5j), 1e6), 2e6, 1.0, "corner above the tone")

    # a lag, an inversion or a pure quadrature is refused
    raises(high_pass_corner, np.conj(response), 1e6)
    raises(high_pass_corner, -response, 1e6)
    raises(high_pass_corner, 1j, 1e6)


def test_lna_gain_lag_from_an_envelope():
    time = np.arange(0.0, 2.6e-6, 50e-12)
    gain = 0.1 + 0.9 * lag(time, 100e-9, 30e-9, 200e-9)
    output = 1e-3 * gain * np.sin(2 * np.pi * 919e6 * time)
    print("LNA gain lag from a 919 MHz envelope with 30 ns dead time and 200 ns lag", flush=True)
    delay, tau = lna_gain_lag(time, output, 100e-9)
    close(delay, 30e-9, 6e-9, "dead time")
    close(tau, 200e-9, 6e-9, "lag")
    close(delay + tau, 230e-9, 6e-9, "lumped lag")

    # an LNA whose gain hardly moves, and a run that holds no window before the step
    raises(lna_gain_lag, time, 1e-3 * (1.0 + 0.5 * lag(time, 100e-9, 0.0, 200e-9)) * np.sin(2 * np.pi * 919e6 * time),
           100e-9)
    raises(lna_gain_lag, time, output, 10e-9)


def test_whole_gain_settling_of_a_known_lag():
    time = jittered_time(3.11e-6, 0.1e-9)
    output = 0.02 * lag(time, 100e-9, 0.0, 200e-9) * np.sin(2 * np.pi * 4e6 * time)
    print("whole converter's gain settling from a 4 MHz IF lagging by 200 ns", flush=True)
    found = whole_gain_settling(time, output, 100e-9)
    assert found.settled
    close(found.time, -200e-9 * math.log(1 - ONE_DB), 20e-9, "settling")

    # a slower lag settles later by the ratio of the lags
    slow = whole_gain_settling(time, 0.02 * lag(time, 100e-9, 0.0, 400e-9) * np.sin(2 * np.pi * 4e6 * time), 100e-9)
    assert slow.time > found.time + 400e-9

    # no tone, or an enable inside the final window
    raises(whole_gain_settling, time, np.zeros(time.size), 100e-9)
    raises(whole_gain_settling, time, output, 2.5e-6)


def test_whole_gain_settling_reads_a_wakeup_record():
    data = read_wrdata(os.path.join(CASES, "wake_envelope.dat"), ("ifp", "ifn"))
    found = whole_gain_settling(data["time"], data["ifp"] - data["ifn"], 100e-9)
    assert found.settled
    close(found.time, -200e-9 * math.log(1 - ONE_DB), 20e-9, "settling from the record")
    for name in ("garbled.dat", "missing.dat", "empty.dat"):
        try:
            read_wrdata(os.path.join(CASES, name), ("ifp", "ifn"))
        except MeasurementError:
            continue
        raise AssertionError(f"{name} was read")


def test_parked_peak():
    params = {"G_PARK": 0.013, "R_LOAD": 1000.0, "C_LOAD": 1e-12, "A_IF": 0.9}
    expected = 0.04 * 0.013 * 1000.0 * 0.9 / math.hypot(1.0, 2 * math.pi * 1e6 * 1e-9)
    close(parked_peak(params), expected, 1e-9, "parked peak")


def test_settings_and_parameter_text():
    assert setting_params("01") == {"iset1": 0, "iset0": 1}
    assert setting_params("10") == {"iset1": 1, "iset0": 0}
    for setting in ("1", "2", "0x", "", "012"):
        raises(setting_params, setting)
    assert parameter_text("2'b00") == "2'b00"
    assert parameter_text(1) == "1"
    assert parameter_text(0.1729) == "0.1729"


def test_comparator_instance_by_port_names():
    print("comparator instance from its .subckt line, in order and reordered", flush=True)
    assert comparator_instance(os.path.join(CASES, "comparator_ports.spice")) == \
        "xcmp VDDA VSS IFP IFN CMP EN VBP VBN comparator"
    assert comparator_instance(os.path.join(CASES, "comparator_reordered.spice")) == \
        "xcmp IFP IFN CMP EN VBP VBN VDDA VSS comparator"
    for name in ("comparator_extra_port.spice", "netlist_no_subckt.spice", "missing.spice"):
        try:
            comparator_instance(os.path.join(CASES, name))
        except (MeasurementError, OSError):
            continue
        raise AssertionError(f"{name} gave an instance")


def parked_record(lead, rise, fall, sign=1.0):
    """A parked model's record: tone, IF leading it, SYNC at the tone's peaks and CMP with its own delays."""
    time = np.arange(1e-9, 7e-6 + 0.5e-9, 1e-9)
    drive = 0.04 * np.sin(2 * np.pi * 1e6 * time)
    output = sign * 0.45 * np.sin(2 * np.pi * 1e6 * (time + lead))
    above = output > 0.2
    level = np.zeros(time.size)
    for moment, state in sorted([(moment + rise, 1.0) for moment in time[1:][above[1:] & ~above[:-1]]] +
                                [(moment + fall, 0.0) for moment in time[1:][~above[1:] & above[:-1]]]):
        level[time >= moment] = state
    sync = (((time - 250e-9) % 1e-6) < 500e-9) & (time >= 250e-9)
    return {"time": time, "tone": drive, "if_parked": output, "sync": sync.astype(float), "cmp_parked": level}


def test_parked_figures_give_lead_and_pulse():
    half = math.acos(0.2 / 0.45) / (2 * math.pi * 1e6)
    print("parked lead of 25 ns and a pulse with 120 ns rise and 60 ns fall", flush=True)
    lead, start, end = parked_figures(parked_record(25e-9, 120e-9, 60e-9))
    close(lead, 25e-9, 1e-9, "lead")
    close(start, -25e-9 - half + 120e-9, 2e-9, "pulse start")
    close(end, -25e-9 + half + 60e-9, 2e-9, "pulse end")

    # a lag reads as a negative lead
    lead, _, _ = parked_figures(parked_record(-40e-9, 120e-9, 60e-9))
    close(lead, -40e-9, 1e-9, "lag")

    # an inverted IF pulses at the falling SYNC edge, and a silent CMP gives no pulse
    raises(parked_figures, parked_record(25e-9, 120e-9, 60e-9, sign=-1.0))
    record = parked_record(25e-9, 120e-9, 60e-9)
    record["cmp_parked"] = np.zeros(record["time"].size)
    raises(parked_figures, record)


def run_comparator_bench(*defines):
    """Compile and run the model's comparator check in Icarus and return (exit code, output)."""
    root = os.path.dirname(CASES.rstrip(os.sep).rsplit(os.sep, 1)[0])
    with tempfile.TemporaryDirectory(prefix="model_comparator_") as folder:
        binary = os.path.join(folder, "check.vvp")
        subprocess.run(["iverilog", "-g2012", *[f"-D{name}" for name in defines], "-s", "model_comparator_tb",
                        "-o", binary, os.path.join(root, "model", "lnc.sv"),
                        os.path.join(CASES, "model_comparator_tb.sv")], check=True)
        result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_model_comparator_delays_and_swallowed_pulse():
    print("model comparator on a parked tone in Icarus, rise 150 ns and fall 40 ns", flush=True)
    code, output = run_comparator_bench()
    assert code == 0, output
    values = printed_values(output)
    half = math.acos(1 / 1.2) / (2 * math.pi * 1e6)

    # crossings at -half and +half from the peak, each delayed by its own edge
    close(values["pulse_start_ns"], 1e9 * (-half) + 150.0, 2.0, "pulse start")
    close(values["pulse_end_ns"], 1e9 * half + 40.0, 2.0, "pulse end")

    # with hysteresis down to half the peak the fall comes from the crossing at +T/6
    close(values["hysteresis_end_ns"], 1e9 / 6e6 + 40.0, 2.0, "pulse end with hysteresis")

    # 1 % over V_TRIP is above it for 45 ns, shorter than the 110 ns between the delays, so no pulse
    assert values["near_rises"] == 0, output


def test_model_refuses_a_setting_it_was_not_fitted_in():
    code, output = run_comparator_bench("WRONG_SETTING")
    assert code != 0 and "fitted in setting 01" in output, output


def load_tool(name, folder="tools"):
    """Import a script from tools/, or from another folder of the project, as a module."""
    root = os.path.dirname(CASES.rstrip(os.sep).rsplit(os.sep, 1)[0])
    spec = importlib.util.spec_from_file_location(name, os.path.join(root, folder, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_records_read_each_setting():
    records = load_tool("records")
    print("records: a corner with nominal and high linearity made and low power failed", flush=True)
    with tempfile.TemporaryDirectory(prefix="records_") as out:
        folder = os.path.join(out, "spec", "model_records", "tt")
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, "records_command.log"), os.path.join(folder, "command.log"))
        for suffix in ("", "_high_linearity"):
            for name in records.OUTPUTS:
                with open(os.path.join(folder, name.format(suffix)), "w") as handle:
                    handle.write("x y\n")
        results, untripped = records.read_corner("tt", 1, out)
        assert untripped == {"low_power": (180.5, 189.5)}, untripped
        assert results["nominal"][1] is None and results["high_linearity"][1] is None, results
        close(results["nominal"][0]["iip3_model_dbm"], -8.73688, 0.0, "nominal intercept")
        close(results["high_linearity"][0]["iip3_model_dbm"], -8.54345, 0.0, "high-linearity intercept")
        assert "slope 4.1" in results["low_power"][1], results["low_power"]
        assert os.path.isfile(os.path.join(out, "model_im3_high_linearity.dat"))

        # a run that left no log fails every setting
        shutil.rmtree(os.path.join(out, "spec"))
        results, _ = records.read_corner("tt", 1, out)
        assert all(failure for _, failure in results.values()), results


def test_model_corners_read_and_write():
    corners = load_tool("model_corners")
    print("model-corners: parameters read from a run and written as a macro", flush=True)
    with tempfile.TemporaryDirectory(prefix="model_corners_") as out:
        folder = os.path.join(out, "spec", "model_blocks", "ss_cold")
        os.makedirs(folder)
        target = os.path.join(folder, "model_params.txt")
        shutil.copy(os.path.join(CASES, "model_params_good.txt"), target)
        params = corners.read_parameters("ss_cold", out)
        assert params["ISET"] == "2'b01" and params["V_TRIP"] == "0.211446941", params
        text = corners.macro("ss_cold", params)
        assert text.startswith("`define LNC_SS_COLD \\\n    .ISET(2'b01), \\\n"), text
        assert text.rstrip().endswith(".CMP_FALL_NS(28.2635889)"), text

        # a garbled line, a missing parameter and a missing file are refused
        for name in ("model_params_garbled.txt", "model_params_no_trip.txt"):
            shutil.copy(os.path.join(CASES, name), target)
            try:
                corners.read_parameters("ss_cold", out)
            except RuntimeError:
                continue
            raise AssertionError(f"{name} was read")
        os.remove(target)
        try:
            corners.read_parameters("ss_cold", out)
        except RuntimeError:
            return
        raise AssertionError("a missing parameter file was read")
