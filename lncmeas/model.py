"""Model bench: block parameters, the model in Icarus, and the whole converter for comparison."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from .common import MeasurementError, series, time_average
from .linearity import available_dbm, iip3
from .post import IF_HZ, RF_HZ, two_tone_levels
from .pulse import pulse_at_amplitude, pulses_from_edges, trip_peak
from .settling import Settling
from .spectrum import tone
from .wrdata import read_wrdata

PORT_VOLTS = 3.162e-3
WINDOW = 1e-6
MIXER_WINDOW = 0.5e-6
WHOLE_WINDOW = 0.5e-6
WHOLE_PORT_CYCLES = 459
WHOLE_TRAN = "tran 5p 0.8u 0.29u 20p"
SETTLE_DB = 1.0
STARTED_SHARE = 0.5

BIAS_ENABLE = 1e-6
WAKE_ENABLE = 100e-9
MODEL_ENABLE = 1e-6
WHOLE_ENABLE = 100e-9
FINAL_SPAN = 300e-9
LNA_ENVELOPE_PERIODS = 23
ENVELOPE_STEP = 5e-9

TONE_HZ = 1e6
TONE_EMF = 0.04
SINE_GROWTH = 1.02
SINE_START_SHARE = 0.2
UNTRIPPED_SHARE = 1.25
CMP_LEVEL = 0.5
RAMP_TOP = 11e-6
COMPARATOR_NETS = ("VDDA", "VSS", "IFP", "IFN", "CMP", "EN", "VBP", "VBN")

SETTINGS = {"01": "nominal", "00": "low_power", "10": "high_linearity", "11": "high_linearity"}
RECORD_SETTINGS = ("01", "00", "10")

BENCH_MODELS = ("benches/models/balun.spice", "benches/models/if_load.spice",
                "benches/models/lo_source.spice", "spice/wires.spice")
BUFFER_CELL = "sky130_fd_sc_hd__buf_2"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ("model/lnc.sv", "model/bench.sv")
RECORD_SOURCES = ("model/lnc.sv", "model/records.sv")
LINEAR_IIP3_V = 1e3

RECORD_SEGMENT = 1.5e-6
RECORD_TONES_HZ = (4e6, 6e6)
RECORD_IM3_HZ = (2e6, 8e6)
BAND_POINTS = 21

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

PRINTED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


# measures

def crossing(time, value, level, start):
    """Return the first time after start at which value reaches level, interpolated linearly.

    The direction is taken from the value at start: a value below level
    is watched rising, one above it falling. Raises MeasurementError when
    the level is never reached.
    """
    time, value = series(time, value)
    after = np.flatnonzero(time >= start)
    if after.size < 2:
        raise MeasurementError(f"no data after {start:.6g} s")
    time, value = time[after], value[after]
    above = value >= level if value[0] < level else value <= level
    hits = np.flatnonzero(above)
    if not hits.size:
        raise MeasurementError(f"value never reaches {level:.6g} after {start:.6g} s")
    index = hits[0]
    if index == 0:
        return float(time[0])
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def lag_fit(time, value, start, initial, final):
    """Return (delay, tau) of a first-order lag with dead time through the 10 % and 90 % points.

    The response is normalised as (value - initial) / (final - initial).
    For 1 - exp(-(t - start - delay) / tau) the 10 % and 90 % points lie
    tau ln(10/9) and tau ln 10 after the dead time, so
    tau = (t90 - t10) / ln 9 and delay = t10 - start - tau ln(10/9), held at
    zero or more.
    """
    if not final != initial:
        raise MeasurementError("final value equals the initial value, no step to fit")
    time, value = series(time, value)
    share = (value - initial) / (final - initial)
    t10 = crossing(time, share, 0.1, start)
    t90 = crossing(time, share, 0.9, start)
    tau = (t90 - t10) / math.log(9.0)
    if not tau > 0:
        raise MeasurementError("the 90 % point does not follow the 10 % point")
    return max(t10 - start - tau * math.log(10.0 / 9.0), 0.0), tau


def gain_settle_time(time, gain, final, start, db=SETTLE_DB):
    """Return Settling(time after start, settled) for the gain to stay within db of final.

    The gain is a magnitude (V/V). A gain of zero or less lies outside any
    band. A gain still outside the band at the last point never settled,
    and the result is the run length after start, a lower bound.
    """
    time, gain = series(time, gain)
    final, start = float(final), float(start)
    if not final > 0 or not np.isfinite(final):
        raise MeasurementError(f"final gain {final} gives no band in dB")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.6g} s lies outside the data")
    after = time >= start
    time, gain = time[after], gain[after]
    with np.errstate(divide="ignore", invalid="ignore"):
        error_db = np.where(gain > 0, np.abs(20.0 * np.log10(np.where(gain > 0, gain, 1.0) / final)), np.inf)
    outside = np.flatnonzero(error_db > db)
    if not outside.size:
        return Settling(0.0, True)
    last = outside[-1]
    if last == time.size - 1:
        return Settling(float(time[-1] - start), False)

    # interpolate the exit from the band in dB
    before, inside = error_db[last], error_db[last + 1]
    share = 1.0 if not np.isfinite(before) else (before - db) / (before - inside)
    return Settling(float(time[last] + share * (time[last + 1] - time[last]) - start), True)


def envelope(time, value, freq, span, step, smooth=False):
    """Return (centres, amplitude) of the tone at freq in value, over windows span long every step.

    Each window's amplitude is 2 |integral of value exp(-j 2 pi freq t)| / span,
    the integral taken by the trapezoid rule on the data's own points, so
    span must hold a whole number of periods to reject the image at 2 freq.
    The centres run from span / 2 after the first point to span / 2 before
    the last. With smooth, each result is averaged again over half a
    period, which needs that half period to be a whole number of steps.
    """
    time, value = series(time, value)
    periods = span * freq
    if not abs(periods - round(periods)) < 1e-6 or round(periods) < 1:
        raise MeasurementError(f"a window of {span:.6g} s holds {periods:.6g} periods of {freq:.6g} Hz, not a whole number")
    if not time[-1] - time[0] >= span:
        raise MeasurementError(f"data of {time[-1] - time[0]:.6g} s is shorter than one window")
    product = value * np.exp(-2j * math.pi * freq * time)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (product[1:] + product[:-1]) / 2.0)))
    centres = np.arange(time[0] + span / 2.0, time[-1] - span / 2.0 + 1e-15, step)

    # integral at each window's ends, exact for the trapezoid of the segment inside
    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        into = (at - time[index]) / (time[index + 1] - time[index])
        return area[index] + into * (time[index + 1] - time[index]) * (
            product[index] + 0.5 * into * (product[index + 1] - product[index]))

    mean = (integral(centres + span / 2.0) - integral(centres - span / 2.0)) / span
    if not smooth:
        return centres, 2.0 * np.abs(mean)

    # Average the window's result again over half a period, because the image at 2 freq does not
    # cancel over whole periods while the amplitude moves, and leaves a ripple at 2 freq.
    count = 1.0 / (2.0 * freq * step)
    if not abs(count - round(count)) < 1e-6:
        raise MeasurementError(f"half a period of {freq:.6g} Hz is not a whole number of {step:.6g} s steps")
    count = int(round(count))
    if centres.size <= count:
        raise MeasurementError("data is too short for the envelope's second average")
    kept = np.convolve(mean, np.ones(count) / count, mode="valid")
    return centres[(count - 1) // 2:(count - 1) // 2 + kept.size] + (0.5 * step if count % 2 == 0 else 0.0), \
        2.0 * np.abs(kept)


def comparator_timing(time, drive, cmp, amplitude, hysteresis, freq=TONE_HZ, level=CMP_LEVEL):
    """Return (V_TRIP, rise delay, fall delay, peak timed at) of a comparator on a sine whose peak grows.

    V_TRIP is the smallest peak that trips it, and the output falls again
    when the drive falls through V_TRIP - hysteresis. The delays are timed
    at the period that peaks at amplitude, or at 1.25 V_TRIP where
    amplitude does not trip it. A sine of peak A crosses a level V at
    acos(V / A) / (2 pi freq) before and after its peak, so the pulse's
    start and end from the peak give the rise delay from the crossing of
    V_TRIP and the fall delay from the crossing of V_TRIP - hysteresis.
    """
    v_trip = trip_peak(time, drive, cmp, level)
    if not 0.0 <= hysteresis < v_trip:
        raise MeasurementError(f"hysteresis {hysteresis!r} V is not between 0 and V_TRIP ({v_trip:.6g} V)")
    timed_at = amplitude if v_trip < amplitude else UNTRIPPED_SHARE * v_trip
    start, end = pulse_at_amplitude(time, drive, cmp, level, timed_at)
    rise = start + math.acos(v_trip / timed_at) / (2.0 * math.pi * freq)
    fall = end - math.acos((v_trip - hysteresis) / timed_at) / (2.0 * math.pi * freq)
    if not rise >= 0 or not fall >= 0:
        raise MeasurementError(f"the pulse from {start:.6g} to {end:.6g} s gives a delay below zero")
    return v_trip, rise, fall, timed_at


def high_pass_corner(response, freq):
    """Return the corner of the first-order high-pass whose phase lead at freq is that of response.

    The lead must lie between 0 and 90 degrees, so a response that lags or
    is inverted is refused.
    """
    response = complex(response)
    lead = math.atan2(response.imag, response.real)
    if not 0.0 < lead < math.pi / 2.0:
        raise MeasurementError(f"parked response at {freq:.6g} Hz has a phase of {math.degrees(lead):.1f} degrees, "
                               "not a lead of 0 to 90 degrees")
    return freq * math.tan(lead)


def settling_from_envelope(time, value, freq, final, start, span):
    """Return Settling of the envelope of value at freq to within SETTLE_DB of final, after start."""
    centres, amplitude = envelope(time, value, freq, span, ENVELOPE_STEP, smooth=True)

    # Time from start even when the first window is centred after it.
    first = max(float(start), float(centres[0]))
    found = gain_settle_time(centres, amplitude, final, first)
    return Settling(found.time + first - start, found.settled)


def whole_gain_settling(time, output, enable, freq=IF_HZ, final_span=WINDOW):
    """Return Settling of the whole converter's IF envelope after enable, against its last final_span.

    The final amplitude is the tone fitted over the last final_span, which
    must start after enable.
    """
    time, output = series(time, output)
    end = time[-1]
    if not end - final_span > enable:
        raise MeasurementError(f"the final window starts before enable at {enable:.6g} s")
    final = tone(time, output, freq, end - final_span, end).amplitude
    if not final > 0:
        raise MeasurementError("the IF holds no tone at the end of the run")
    return settling_from_envelope(time, output, freq, final, enable, 1.0 / freq)


def resonance_shape(freq, f0, q, reference):
    """Magnitude of a single resonance at freq, unity at reference."""
    freq = np.asarray(freq, dtype=float)
    detune = q * (freq / f0 - f0 / freq)
    detune_ref = q * (reference / f0 - f0 / reference)
    return np.sqrt((1.0 + detune_ref ** 2) / (1.0 + detune ** 2))


def resonance_fit(freq, magnitude, reference):
    """Return (f0, q) of the single resonance that fits magnitude best in dB, unity at reference.

    The search is a grid over f0 from 0.5 to 2 times the band's middle and
    q from 0.05 to 20, refined once around the best point.
    """
    freq, magnitude = np.asarray(freq, dtype=float), np.asarray(magnitude, dtype=float)
    if freq.size < 3 or freq.size != magnitude.size:
        raise MeasurementError("a resonance fit needs three or more points")
    if not np.all(magnitude > 0) or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("a resonance fit needs finite positive magnitudes")
    at_reference = np.interp(reference, freq, magnitude)
    target = 20.0 * np.log10(magnitude / at_reference)
    middle = math.sqrt(freq[0] * freq[-1])

    def error(f0, q):
        return float(np.sum((20.0 * np.log10(resonance_shape(freq, f0, q, reference)) - target) ** 2))

    best = min(((error(f0, q), f0, q) for f0 in middle * np.geomspace(0.5, 2.0, 121)
                for q in np.geomspace(0.05, 20.0, 121)))
    f0_step, q_step = 2.0 ** (1.0 / 60.0), 400.0 ** (1.0 / 120.0)
    best = min(((error(f0, q), f0, q) for f0 in best[1] * np.geomspace(1 / f0_step, f0_step, 41)
                for q in best[2] * np.geomspace(1 / q_step, q_step, 41)))
    return best[1], best[2]


def load_from_impedance(z_low, z_at, freq):
    """Return (R, C) of R in parallel with C from |Z| at a low frequency and at freq."""
    if not z_low > z_at > 0:
        raise MeasurementError(f"|Z| of {z_at:.6g} ohm at {freq:.6g} Hz is not below {z_low:.6g} ohm at DC")
    return z_low, math.sqrt((z_low / z_at) ** 2 - 1.0) / (2.0 * math.pi * freq * z_low)


def read_table(path, columns):
    """Read a whitespace table with a header line naming its columns; every value must be finite."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    try:
        data = np.array([[float(field) for field in row] for row in rows if len(row) == len(header)])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] != len(rows):
        raise MeasurementError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasurementError(f"{path}: time does not rise")
    return {name: data[:, header.index(name)] for name in [header[0], *columns]}


def printed_values(text):
    """Return the name = number lines of ngspice's output as a dict."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


# block runs

class Runner:
    """Writes and runs decks in the run folder with the corner's header and cells."""

    def __init__(self, root, folder, header, netlist):
        self.root, self.folder, self.header, self.netlist = root, folder, header, netlist
        with open(header) as handle:
            self.corner_params = [line.rstrip() for line in handle if line.lower().startswith(".param")]
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def run(self, name, body, params=None, models=BENCH_MODELS, outputs=()):
        """Run one deck and return the values that it printed."""
        return self.finish(self.start(name, body, params, models, outputs))

    def start(self, name, body, params=None, models=BENCH_MODELS, outputs=()):
        """Write one deck and start ngspice on it in the background."""
        lines = body.splitlines()
        deck = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        deck += [f".include {os.path.join(self.root, model)}" for model in models]
        if BUFFER_CELL in body:
            deck.append(f".include {self._buffer_cell()}")
        deck += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        deck += [line.replace("$ROOT", self.root) for line in lines[1:] if line.strip() != ".end"]
        deck += self.corner_params + [".end", ""]
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(deck))

        _progress(f"model: running {name}")
        for output in outputs:
            if os.path.exists(os.path.join(self.folder, output)):
                os.remove(os.path.join(self.folder, output))
        log = open(os.path.join(self.folder, f"{name}.log"), "w+")
        process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT,
                                   text=True)
        return name, process, log, outputs

    def finish(self, started):
        """Wait for a deck started by start, check it and return the values that it printed."""
        name, process, log, outputs = started
        code = process.wait()
        log.seek(0)
        text = log.read()
        log.close()
        failed = [line for line in text.splitlines()
                  if re.search(r"\berror\b|simulation\(s\) aborted|doAnalyses", line, re.IGNORECASE)]
        if code != 0 or failed:
            raise MeasurementError(f"ngspice failed on {name}: {failed[:3] or code}")
        for output in outputs:
            if not os.path.isfile(os.path.join(self.folder, output)):
                raise MeasurementError(f"{name} wrote no {output}")
        return printed_values(text)

    def deck(self, name):
        with open(os.path.join(self.root, "benches", "model", f"{name}.sp")) as handle:
            return handle.read()

    def data(self, name, columns):
        return read_wrdata(os.path.join(self.folder, name), columns)

    def _buffer_cell(self):
        path = os.path.join(self.folder, "buffer_cell.spice")
        if not os.path.isfile(path):
            library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_LIBRARY)
            with open(library) as handle:
                text = handle.read()
            match = re.search(rf"^\.subckt {BUFFER_CELL}\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
            if not match:
                raise MeasurementError(f"{library} has no {BUFFER_CELL}")
            with open(path, "w") as handle:
                handle.write(match.group(0) + "\n")
        return path


def _need(values, name, deck):
    if name not in values:
        raise MeasurementError(f"{deck} printed no {name}")
    return values[name]


def setting_params(setting):
    """Return the decks' iset1 and iset0 for a setting written as two bits, refusing any other."""
    if setting not in SETTINGS:
        raise MeasurementError(f"setting {setting!r} is not one of {', '.join(SETTINGS)}")
    return {"iset1": int(setting[0]), "iset0": int(setting[1])}


def bias_parameters(runner, setting="01"):
    """Simulate the bias alone in a setting and return its parameters and the figures behind them."""
    params, notes = {}, {}

    # bias from power-down and from an enabled start
    runner.run("bias", runner.deck("bias"), {"t_enable": BIAS_ENABLE, **setting_params(setting)}, models=(),
               outputs=("bias.dat",))
    bias = runner.data("bias.dat", ("unit", "unit_on", "idd", "own_on", "vbn_on", "vbp_on", "sel_b_on", "sel_c_on"))
    end = bias["time"][-1]
    unit_final = time_average(bias["time"], bias["unit_on"], end - 0.5e-6, end)
    unit_end = time_average(bias["time"], bias["unit"], end - 0.5e-6, end)
    if not unit_final > 1e-6:
        raise MeasurementError(f"the enabled-start bias gives {unit_final:.3g} A a unit, not a running state")
    vbn = time_average(bias["time"], bias["vbn_on"], end - 0.5e-6, end)
    vbp = time_average(bias["time"], bias["vbp_on"], end - 0.5e-6, end)
    sel_b = time_average(bias["time"], bias["sel_b_on"], end - 0.5e-6, end)
    sel_c = time_average(bias["time"], bias["sel_c_on"], end - 0.5e-6, end)
    started = unit_end > STARTED_SHARE * unit_final
    notes["bias_started"] = float(started)
    if started:
        delay, tau = lag_fit(bias["time"], bias["unit"], BIAS_ENABLE, 0.0, unit_final)
    else:
        _progress(f"model: the bias is at {unit_end / unit_final:.1%} of its enabled-start current "
                  "after power-down, so the model's bias never starts")
        delay, tau = end - BIAS_ENABLE, end - BIAS_ENABLE
    params.update(ISET=f"2'b{setting}", PARAM_ISET=f"2'b{setting}")
    params.update(BIAS_STARTS=int(started), T_BIAS_NS=1e9 * delay, TAU_BIAS_NS=1e9 * tau)
    idd_off = time_average(bias["time"], bias["idd"], 0.5e-6, BIAS_ENABLE)
    idd_on = time_average(bias["time"], bias["own_on"], end - 0.5e-6, end)
    notes.update(vbn_v=vbn, vbp_v=vbp, sel_b_v=sel_b, sel_c_v=sel_c, i_unit_ua=1e6 * unit_final)
    params.update(IDD_ON=idd_on, IDD_OFF=idd_off)
    return params, notes


def comparator_instance(netlist):
    """Return the comparator's instance line, its nets taken by name from the cell's .subckt line."""
    with open(netlist) as handle:
        match = re.search(r"^\.subckt\s+comparator\s+([^\n]*)$", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{netlist} holds no .subckt comparator")
    ports = match.group(1).split()
    unknown = [port for port in ports if port.upper() not in COMPARATOR_NETS]
    if unknown or len(ports) != len(COMPARATOR_NETS):
        raise MeasurementError(f"the comparator's ports {' '.join(ports)} are not {' '.join(COMPARATOR_NETS)}")
    return f"xcmp {' '.join(port.upper() for port in ports)} comparator"


def setting_lines(notes):
    """Return the LNA decks' setting-line voltages as the enabled-start bias left them."""
    return {"sel_b": notes["sel_b_v"], "sel_c": notes["sel_c_v"]}


def chain_parameters(runner, params, notes):
    """Simulate the LNA, mixer, followers and comparator alone, biased as the enabled-start bias left them."""
    vbn, vbp = notes["vbn_v"], notes["vbp_v"]
    lines = setting_lines(notes)
    idd_on, idd_off = params["IDD_ON"], params["IDD_OFF"]

    # LNA from the port and from the tester's pins, into the parked switches
    printed = runner.run("lna_ac", runner.deck("lna_ac"), {"vbn": vbn, **lines},
                         outputs=("lna_band.dat", "lna_rf.dat", "lna_tone.dat"))
    i_half = abs(_need(printed, "i_half", "lna_ac"))
    idd_on += _need(printed, "idd_lna", "lna_ac")
    band = runner.data("lna_band.dat", ("mag(a_balun)", "mag(g_lna)"))
    rf = runner.data("lna_rf.dat", ("mag(a_balun)", "mag(g_lna)", "mag(v(port))"))
    tone_gain = runner.data("lna_tone.dat", ("real(g_park)", "imag(g_park)"))
    a_balun, g_lna = float(rf["mag(a_balun)"][0]), float(rf["mag(g_lna)"][0])
    f0, q = resonance_fit(band["frequency"], band["mag(a_balun)"] * band["mag(g_lna)"], RF_HZ)
    parked = complex(tone_gain["real(g_park)"][0], tone_gain["imag(g_park)"][0])
    g_park = abs(parked)
    params.update(A_BALUN=a_balun, G_LNA=g_lna, FE_F0_HZ=f0, FE_Q=q, FE_REF_HZ=RF_HZ, IIP3_V=LINEAR_IIP3_V,
                  G_PARK=g_park, PARK_HP_HZ=high_pass_corner(parked, TONE_HZ), I_HALF=i_half)
    shape = a_balun * resonance_shape(band["frequency"], f0, q, RF_HZ)
    notes.update(port_per_emf=float(rf["mag(v(port))"][0]), fe_fit_error_db=float(np.max(np.abs(
        20.0 * np.log10(g_lna * shape / (band["mag(a_balun)"] * band["mag(g_lna)"]))))),
        park_lead_ns=1e9 * math.atan2(parked.imag, parked.real) / (2.0 * math.pi * TONE_HZ))

    # parked IF load and follower
    printed = runner.run("load", runner.deck("load"), {"vbn": vbn, "i_half": i_half},
                         outputs=("load_dc.dat", "load_if.dat"))
    if_cm_i = _need(printed, "if_cm_i", "load")
    if_cm = _need(printed, "if_cm", "load")
    low = runner.data("load_dc.dat", ("mag(z_load)",))
    at_if = runner.data("load_if.dat", ("mag(z_load)", "mag(a_if)"))
    z_if = float(at_if["mag(z_load)"][0])
    r_load, c_load = load_from_impedance(float(low["mag(z_load)"][0]), z_if, IF_HZ)
    params.update(R_LOAD=r_load, C_LOAD=c_load, A_IF=float(at_if["mag(a_if)"][0]), IFCM_ON=if_cm)

    # commutation with the LO running
    i_rf = a_balun * g_lna * PORT_VOLTS
    runner.run("mixer", runner.deck("mixer"), {"vbn": vbn, "i_half": i_half, "i_rf": i_rf},
               outputs=("mixer.dat",))
    mixer = runner.data("mixer.dat", ("if_i", "idd_mixer", "idd_if"))
    end = mixer["time"][-1]
    transimpedance = tone(mixer["time"], mixer["if_i"], IF_HZ, end - MIXER_WINDOW, end, 4 * RF_HZ).amplitude / i_rf
    params["ETA"] = transimpedance / ((2.0 / math.pi) * z_if)
    idd_on += time_average(mixer["time"], mixer["idd_mixer"], end - MIXER_WINDOW, end)
    idd_on += time_average(mixer["time"], mixer["idd_if"], end - MIXER_WINDOW, end)

    # LNA gain envelope and follower common mode behind a bias step
    runner.run("lna_wake", runner.deck("lna_wake"), {"vbn": vbn, "if_cm_i": if_cm_i, "t_enable": WAKE_ENABLE, **lines},
               outputs=("lna_wake.dat",))
    wake = runner.data("lna_wake.dat", ("idd_lna", "idd_if", "if_cm", "out"))
    params["TAU_LNA_NS"] = 1e9 * sum(lna_gain_lag(wake["time"], wake["out"], WAKE_ENABLE))
    end = wake["time"][-1]
    initial = time_average(wake["time"], wake["if_cm"], 0.0, WAKE_ENABLE)
    final = time_average(wake["time"], wake["if_cm"], end - FINAL_SPAN, end)
    params["TAU_IF_NS"] = 1e9 * sum(lag_fit(wake["time"], wake["if_cm"], WAKE_ENABLE, initial, final))
    params["IFCM_OFF"] = initial
    idd_off += time_average(wake["time"], wake["idd_lna"] + wake["idd_if"], 0.0, WAKE_ENABLE)

    # comparator threshold on a slow ramp at the IF common mode
    instance = comparator_instance(runner.netlist)
    runner.run("comparator", runner.deck("comparator").replace("$COMPARATOR", instance),
               {"vbn": vbn, "vbp": vbp, "if_cm": if_cm}, models=(), outputs=("comparator.dat",))
    compare = runner.data("comparator.dat", ("vdiff", "level", "idd_cmp"))
    trip = crossing(compare["time"], compare["level"], CMP_LEVEL, 1e-6)
    params["V_TH"] = float(np.interp(trip, compare["time"], compare["vdiff"]))
    release = crossing(compare["time"], compare["level"], CMP_LEVEL, RAMP_TOP)
    params["V_HYST"] = params["V_TH"] - float(np.interp(release, compare["time"], compare["vdiff"]))
    idd_on += time_average(compare["time"], compare["idd_cmp"], 1e-6, 11e-6)

    # comparator on a growing 1 MHz sine, timed at the model's own parked peak
    amplitude = parked_peak(params)
    runner.run("comparator_sine", runner.deck("comparator_sine").replace("$COMPARATOR", instance),
               {"vbn": vbn, "vbp": vbp, "if_cm": if_cm, "peak_start": SINE_START_SHARE * amplitude,
                "growth": TONE_HZ * math.log(SINE_GROWTH)}, models=(), outputs=("comparator_sine.dat",))
    sine = runner.data("comparator_sine.dat", ("vdiff", "level"))
    v_trip, rise, fall, timed_at = comparator_timing(sine["time"], sine["vdiff"], sine["level"], amplitude,
                                                     params["V_HYST"])
    if timed_at != amplitude:
        _progress(f"model: the parked peak of {1e3 * amplitude:.1f} mV does not trip the comparator "
                  f"({1e3 * v_trip:.1f} mV), so its delays are timed at {1e3 * timed_at:.1f} mV and the "
                  "model's CMP never rises parked")
    params.update(V_TRIP=v_trip, CMP_RISE_NS=1e9 * rise, CMP_FALL_NS=1e9 * fall)
    notes.update(parked_peak_mv=1e3 * amplitude, cmp_timed_at_mv=1e3 * timed_at)

    params.update(IDD_ON=idd_on, IDD_OFF=idd_off)
    return params, notes


def parked_peak(params):
    """Return the model's parked IF peak for the tester's tone, G_PARK times |Z_L| and A_IF at 1 MHz."""
    z_load = params["R_LOAD"] / math.hypot(1.0, 2.0 * math.pi * TONE_HZ * params["R_LOAD"] * params["C_LOAD"])
    return TONE_EMF * params["G_PARK"] * z_load * params["A_IF"]


def lna_gain_lag(time, output, enable):
    """Return (delay, tau) of the LNA's output envelope at 919 MHz after its bias steps on at enable.

    The envelope is taken over 23 periods, 25 ns, and its initial and final
    values are its means before enable and over the last 300 ns.
    """
    span = LNA_ENVELOPE_PERIODS / RF_HZ
    centres, amplitude = envelope(time, output, RF_HZ, span, ENVELOPE_STEP)
    before = centres <= enable - span / 2.0
    after = centres >= centres[-1] - FINAL_SPAN
    if np.count_nonzero(before) < 2:
        raise MeasurementError("the LNA's envelope has no window before its bias steps on")
    initial, final = float(np.mean(amplitude[before])), float(np.mean(amplitude[after]))
    if not final > 2.0 * initial:
        raise MeasurementError(f"the LNA's envelope only moves from {initial:.6g} to {final:.6g} after its bias step")
    return lag_fit(centres, amplitude, enable, initial, final)


def block_parameters(runner, setting="01"):
    """Simulate each block alone in a setting and return the model's parameters and the figures behind them."""
    return chain_parameters(runner, *bias_parameters(runner, setting))


# model in Icarus

def write_parameters(folder, params):
    """Write the parameter list that model/bench.sv includes, and a plain copy."""
    entries = [f".{name}({parameter_text(value)})" for name, value in params.items()]
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write("// Same-corner block parameters, written by the model bench\n")
        handle.write(",\n".join(entries) + "\n")
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {parameter_text(value)}\n")


def parameter_text(value):
    """Write a parameter as SystemVerilog reads it: a bit literal as it stands, an integer bare, a real in full."""
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return format(value, ".9g")


def run_icarus(root, folder, top, sources, output, columns):
    """Compile and run one model testbench in Icarus and return the record it writes."""
    binary = os.path.join(folder, f"{top}.vvp")
    paths = [os.path.join(root, source) for source in sources]
    if os.path.exists(os.path.join(folder, output)):
        os.remove(os.path.join(folder, output))
    for command in (["iverilog", "-g2012", "-I", folder, "-s", top, "-o", binary, *paths], ["vvp", "-n", binary]):
        _progress(f"model: {' '.join(os.path.basename(part) for part in command)}")
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "icarus.log"), "a") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise MeasurementError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()[:400]}")
    return read_table(os.path.join(folder, output), columns)


def model_figures(record):
    """Return the model's conversion gain and the settling of its IF envelope after EN.

    The woken model's 4 MHz envelope, over one IF period, is held against
    the IF amplitude of the model started enabled over the last 1 us.
    """
    time = record["time"]
    end = time[-1]
    port = tone(time, record["port"], IF_HZ, end - WINDOW, end).amplitude
    output = tone(time, record["if"], IF_HZ, end - WINDOW, end).amplitude
    if not port > 0:
        raise MeasurementError("the model bench drove no port tone")
    if not output > 0:
        raise MeasurementError("the enabled-start model gives no IF tone")
    settle = settling_from_envelope(time, record["if_wake"], IF_HZ, output, MODEL_ENABLE, 1.0 / IF_HZ)
    return 20.0 * math.log10(output / port), settle


def parked_figures(record, span=3e-6):
    """Return (lead of the parked IF over the tone, start and end of CMP's pulse from the SYNC rising edge).

    All three are in seconds and are taken over the last span of the
    record, whole periods of the tone, where the parked high-pass has
    settled. In state A every pulse must belong to a rising SYNC edge.
    """
    time = record["time"]
    end = time[-1]
    start = end - span
    drive = tone(time, record["tone"], TONE_HZ, start, end)
    output = tone(time, record["if_parked"], TONE_HZ, start, end)
    if not drive.amplitude > 0 or not output.amplitude > 0:
        raise MeasurementError("the parked model gives no tone")
    lead = math.remainder(output.phase - drive.phase, 2.0 * math.pi) / (2.0 * math.pi * TONE_HZ)
    pulses = [pulse for pulse in pulses_from_edges(time, record["sync"], record["cmp_parked"], CMP_LEVEL, 0.5)
              if pulse[0] >= start]
    if not pulses:
        raise MeasurementError("the parked model's CMP gives no pulse")
    if any(direction != 1 for _, direction, _, _ in pulses):
        raise MeasurementError("the parked model's CMP pulses at a falling SYNC edge in state A")
    return lead, float(np.mean([pulse[2] for pulse in pulses])), float(np.mean([pulse[3] for pulse in pulses]))


# whole converter for comparison

def start_whole_conversion(runner):
    """Start the conversion bench's deck on the whole converter, shortened and without its own measures."""
    with open(os.path.join(runner.root, "benches", "conversion.sp")) as handle:
        body = [line for line in handle.read().splitlines() if "/build/netlists/" not in line
                and line.split()[:1] not in (["meas"], ["let"], ["print"])]
    tran = [index for index, line in enumerate(body) if line.split()[:1] == ["tran"]]
    if len(tran) != 1:
        raise MeasurementError(f"benches/conversion.sp holds {len(tran)} tran lines, not one")
    body[tran[0]] = WHOLE_TRAN
    return runner.start("conversion", "\n".join(body), models=(), outputs=("conversion.dat",))


def whole_conversion(runner, started):
    """Wait for the whole converter and return its conversion gain in dB.

    The IF is taken over two 4 MHz periods at the end of the run and the
    port over the 459 whole 919 MHz periods that end with it, because no
    window shorter than 1 us holds whole periods of both.
    """
    runner.finish(started)
    data = runner.data("conversion.dat", ("port", "ifp", "ifn"))
    end = data["time"][-1]
    port = tone(data["time"], data["port"], RF_HZ, end - WHOLE_PORT_CYCLES / RF_HZ, end, 4 * RF_HZ).amplitude
    output = tone(data["time"], data["ifp"] - data["ifn"], IF_HZ, end - WHOLE_WINDOW, end, 4 * RF_HZ).amplitude
    if not port > 0 or not output > 0:
        raise MeasurementError("the whole converter gave no port or IF tone")
    return 20.0 * math.log10(output / port)


# long records

def third_order(runner, notes):
    """Two tones into the LNA alone and return (IIP3 as port amplitude in V, IIP3 in available dBm)."""
    runner.run("lna_iip3", runner.deck("lna_iip3"), {"vbn": notes["vbn_v"], **setting_lines(notes)},
               outputs=("lna_iip3_low.dat", "lna_iip3_high.dat"))
    ports, powers, fundamentals, products = [], [], [], []
    for name in ("lna_iip3_low.dat", "lna_iip3_high.dat"):
        data = runner.data(name, ("emf", "port", "out"))
        fundamental, product, (emf, port) = two_tone_levels(data["time"], data["out"], (data["emf"], data["port"]))
        powers.append(available_dbm(emf))
        ports.append(20.0 * np.log10(port))
        fundamentals.append(fundamental)
        products.append(product)
    port_db = iip3(ports, fundamentals, products).iip3_dbm
    return 10.0 ** (port_db / 20.0), iip3(powers, fundamentals, products).iip3_dbm


def record_figures(record, port_per_emf):
    """Return the band's (rf_hz, cg_db) rows and the two-tone (tone_dbm, fund_dbv, im3_dbv) rows."""
    time, segment = record["time"], np.rint(record["segment"]).astype(int)
    band, im3 = [], []
    for index in range(int(segment.max()) + 1):
        stop = (index + 1) * RECORD_SEGMENT
        start = stop - WINDOW
        inside = (time >= start - 2e-9) & (time <= stop + 2e-9) & (segment == index)
        if np.count_nonzero(inside) < 100 or time[inside][0] > start or time[inside][-1] < stop - 2e-9:
            raise MeasurementError(f"segment {index} of the records is short")
        span, port, output = time[inside], record["port"][inside], record["if"][inside]
        stop = span[-1]
        start = stop - WINDOW
        if index < BAND_POINTS:
            gain = tone(span, output, IF_HZ, start, stop).amplitude / tone(span, port, IF_HZ, start, stop).amplitude
            band.append((float(record["rf_hz"][inside][0]), 20.0 * math.log10(gain)))
            continue
        level = np.mean([tone(span, port, freq, start, stop).amplitude for freq in RECORD_TONES_HZ])
        fundamental = [tone(span, output, freq, start, stop).amplitude for freq in RECORD_TONES_HZ]
        product = max(tone(span, output, freq, start, stop).amplitude for freq in RECORD_IM3_HZ)
        im3.append((available_dbm(level / port_per_emf), 10.0 * np.log10(np.mean(np.square(fundamental))),
                    20.0 * np.log10(product)))
    if len(band) != BAND_POINTS or len(im3) < 2:
        raise MeasurementError(f"records hold {len(band)} band points and {len(im3)} levels")
    return band, im3


def write_rows(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def setting_records(runner, root, folder, setting):
    """Long records in one setting, from block runs in that setting, and the figures that sum them up."""
    params, notes = block_parameters(runner, setting)
    params["IIP3_V"], iip3_block = third_order(runner, notes)
    write_parameters(folder, params)
    record = run_icarus(root, folder, "model_records", RECORD_SOURCES, "model_records.dat",
                        ("segment", "rf_hz", "port", "if"))
    band, im3 = record_figures(record, notes["port_per_emf"])

    # nominal files keep their names for the datasheet's curves
    suffix = "" if setting == "01" else f"_{SETTINGS[setting]}"
    write_rows(os.path.join(folder, f"model_band{suffix}.dat"), "rf_hz cg_db", band)
    write_rows(os.path.join(folder, f"model_im3{suffix}.dat"), "tone_dbm fund_dbv im3_dbv", im3)
    if suffix:
        shutil.copy(os.path.join(folder, "model_params.txt"), os.path.join(folder, f"model_params{suffix}.txt"))

    # intercept from the two lowest levels, where compression is least
    lowest = im3[:2]
    intercept = iip3([row[0] for row in lowest], [row[1] for row in lowest], [row[2] for row in lowest])
    gains = [row[1] for row in band]
    figures = [("iip3_block_dbm", iip3_block), ("iip3_model_dbm", intercept.iip3_dbm),
               ("im3_slope", intercept.slope), ("cg_band_min_db", min(gains)),
               ("cg_band_max_db", max(gains)), ("fe_fit_error_db", notes["fe_fit_error_db"])]
    return params, [(name + suffix, value) for name, value in figures]


def records(runner, root, folder):
    """Long records in each setting, each from its own block runs; a setting that fails is named, never replaced."""
    params, figures, failures = {}, [], []
    for setting in RECORD_SETTINGS:
        _progress(f"model: records in setting {setting} ({SETTINGS[setting]})")
        try:
            found, more = setting_records(runner, root, folder, setting)
        except MeasurementError as error:
            failures.append(f"setting {setting} ({SETTINGS[setting]}): {error}")
            continue
        figures += more
        if setting == "01":
            params = found

    # leave the nominal parameters as the run folder's own
    if params:
        write_parameters(folder, params)
    return params, figures, failures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lncmeas.model",
                                     description="Model bench: block parameters, the model in Icarus, "
                                                 "and the whole converter's conversion gain.")
    parser.add_argument("--no-whole", action="store_true", help="skip the whole-converter comparison")
    parser.add_argument("--records", action="store_true",
                        help="make the long records (gain across the band, two-tone IM3) in each setting instead")
    parser.add_argument("--blocks", action="store_true",
                        help="only fit the block parameters and write them to model_params.txt")
    parser.add_argument("--iset", default="01", help="bias-current setting of the block runs for --blocks (default 01)")
    parser.add_argument("--wake-settle", metavar="FOLDER",
                        help="print the 1 dB gain settling of the wakeup bench's wake.dat in FOLDER and stop")
    options = parser.parse_args(arguments)

    # whole converter's gain settling from a wakeup run
    if options.wake_settle:
        try:
            data = read_wrdata(os.path.join(options.wake_settle, "wake.dat"), ("ifp", "ifn"))
            settle = whole_gain_settling(data["time"], data["ifp"] - data["ifn"], WHOLE_ENABLE)
        except MeasurementError as error:
            print(f"error: model: {error}", file=sys.stderr)
            return 1
        if not settle.settled:
            print("model: the IF envelope never came within 1 dB of its final value, so the figure is a lower bound")
        return report({}, [("whole_gain_settle_ns", 1e9 * settle.time), ("whole_gain_settled", float(settle.settled))])

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"error: model: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    folder, header, netlist = (os.environ[name] for name in names)
    runner = Runner(root, folder, header, netlist)

    # long records
    if options.records:
        params, figures, failures = records(runner, root, folder)
        code = report(params, figures)
        for failure in failures:
            print(f"error: model: {failure}", file=sys.stderr)
        return 1 if failures else code

    # block parameters alone
    if options.blocks:
        try:
            params, notes = block_parameters(runner, options.iset)
        except MeasurementError as error:
            print(f"error: model: {error}", file=sys.stderr)
            return 1
        write_parameters(folder, params)
        return report(params, [(name.lower(), value) for name, value in notes.items()])

    # parameters, model and comparison
    # A bias that never starts from power-down leaves the converter no working state to compare.
    whole = None
    try:
        params, notes = bias_parameters(runner)
        if notes["bias_started"] and not options.no_whole:
            whole = start_whole_conversion(runner)
        params, notes = chain_parameters(runner, params, notes)
        write_parameters(folder, params)
        record = run_icarus(root, folder, "model_bench", MODEL_SOURCES, "model.dat",
                            ("port", "if", "if_wake", "tone", "if_parked", "sync", "cmp_parked"))
        cg_model, settle = model_figures(record)
        parked = parked_figures(record)
        cg_whole = None if whole is None else whole_conversion(runner, whole)
    except MeasurementError as error:
        print(f"error: model: {error}", file=sys.stderr)
        if whole is not None and whole[1].poll() is None:
            whole[1].kill()
        return 1

    # report
    if whole is None and not options.no_whole:
        print("model: the bias never started, so the whole converter was not run and cg_error_db is not printed")
    if not settle.settled:
        print(f"model: the gain never came within {SETTLE_DB:g} dB of its enabled-start value, "
              f"so gain_settle_ns is the run length after EN, a lower bound")
    figures = [("cg_model_db", cg_model), ("gain_settle_ns", 1e9 * settle.time),
               ("gain_settled", float(settle.settled)), ("park_lead_model_ns", 1e9 * parked[0]),
               ("cmp_start_ns", 1e9 * parked[1]), ("cmp_end_ns", 1e9 * parked[2])]
    if cg_whole is not None:
        figures += [("cg_whole_db", cg_whole), ("cg_error_db", abs(cg_model - cg_whole))]
    figures += [(name.lower(), value) for name, value in notes.items()]
    return report(params, figures)


def report(params, figures):
    """Print the parameters as progress and the figures for signoff, refusing any that is not finite."""
    for name, value in figures:
        if not np.isfinite(value):
            print(f"error: model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in params.items():
        _progress(f"model: {name} = {value if isinstance(value, str) else format(value, '.6g')}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def _progress(text):
    print(text, file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main())
