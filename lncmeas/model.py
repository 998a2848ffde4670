"""Model bench: block parameters, the model in Icarus, and the whole converter for comparison."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from .common import MeasurementError, series, time_average
from .linearity import available_dbm, iip3
from .post import IF_HZ, RF_HZ, two_tone_levels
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


def bias_parameters(runner):
    """Simulate the bias alone and return its parameters and the figures behind them."""
    params, notes = {}, {}

    # bias from power-down and from an enabled start
    runner.run("bias", runner.deck("bias"), {"t_enable": BIAS_ENABLE}, models=(), outputs=("bias.dat",))
    bias = runner.data("bias.dat", ("unit", "unit_on", "idd", "own_on", "vbn_on", "vbp_on"))
    end = bias["time"][-1]
    unit_final = time_average(bias["time"], bias["unit_on"], end - 0.5e-6, end)
    unit_end = time_average(bias["time"], bias["unit"], end - 0.5e-6, end)
    if not unit_final > 1e-6:
        raise MeasurementError(f"the enabled-start bias gives {unit_final:.3g} A a unit, not a running state")
    vbn = time_average(bias["time"], bias["vbn_on"], end - 0.5e-6, end)
    vbp = time_average(bias["time"], bias["vbp_on"], end - 0.5e-6, end)
    started = unit_end > STARTED_SHARE * unit_final
    notes["bias_started"] = float(started)
    if started:
        delay, tau = lag_fit(bias["time"], bias["unit"], BIAS_ENABLE, 0.0, unit_final)
    else:
        _progress(f"model: the bias is at {unit_end / unit_final:.1%} of its enabled-start current "
                  "after power-down, so the model's bias never starts")
        delay, tau = end - BIAS_ENABLE, end - BIAS_ENABLE
    params.update(BIAS_STARTS=int(started), T_BIAS_NS=1e9 * delay, TAU_BIAS_NS=1e9 * tau)
    idd_off = time_average(bias["time"], bias["idd"], 0.5e-6, BIAS_ENABLE)
    idd_on = time_average(bias["time"], bias["own_on"], end - 0.5e-6, end)
    notes.update(vbn_v=vbn, vbp_v=vbp, i_unit_ua=1e6 * unit_final)
    params.update(IDD_ON=idd_on, IDD_OFF=idd_off)
    return params, notes


def chain_parameters(runner, params, notes):
    """Simulate the LNA, mixer, followers and comparator alone, biased as the enabled-start bias left them."""
    vbn, vbp = notes["vbn_v"], notes["vbp_v"]
    idd_on, idd_off = params["IDD_ON"], params["IDD_OFF"]

    # LNA from the port and from the tester's pins, into the parked switches
    printed = runner.run("lna_ac", runner.deck("lna_ac"), {"vbn": vbn},
                         outputs=("lna_band.dat", "lna_rf.dat", "lna_tone.dat"))
    i_half = abs(_need(printed, "i_half", "lna_ac"))
    idd_on += _need(printed, "idd_lna", "lna_ac")
    band = runner.data("lna_band.dat", ("mag(a_balun)", "mag(g_lna)"))
    rf = runner.data("lna_rf.dat", ("mag(a_balun)", "mag(g_lna)", "mag(v(port))"))
    tone_gain = runner.data("lna_tone.dat", ("real(g_park)", "imag(g_park)"))
    a_balun, g_lna = float(rf["mag(a_balun)"][0]), float(rf["mag(g_lna)"][0])
    f0, q = resonance_fit(band["frequency"], band["mag(a_balun)"] * band["mag(g_lna)"], RF_HZ)
    g_park = float(np.hypot(tone_gain["real(g_park)"][0], tone_gain["imag(g_park)"][0]))
    params.update(A_BALUN=a_balun, G_LNA=g_lna, FE_F0_HZ=f0, FE_Q=q, FE_REF_HZ=RF_HZ, IIP3_V=LINEAR_IIP3_V,
                  G_PARK=g_park, I_HALF=i_half)
    shape = a_balun * resonance_shape(band["frequency"], f0, q, RF_HZ)
    notes.update(port_per_emf=float(rf["mag(v(port))"][0]), fe_fit_error_db=float(np.max(np.abs(
        20.0 * np.log10(g_lna * shape / (band["mag(a_balun)"] * band["mag(g_lna)"]))))))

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

    # LNA and follower settling behind a bias step
    runner.run("lna_wake", runner.deck("lna_wake"), {"vbn": vbn, "if_cm_i": if_cm_i, "t_enable": WAKE_ENABLE},
               outputs=("lna_wake.dat",))
    wake = runner.data("lna_wake.dat", ("idd_lna", "idd_if", "if_cm"))
    end = wake["time"][-1]
    for name, column in (("TAU_LNA_NS", "idd_lna"), ("TAU_IF_NS", "if_cm")):
        initial = time_average(wake["time"], wake[column], 0.0, WAKE_ENABLE)
        final = time_average(wake["time"], wake[column], end - 0.5e-6, end)
        delay, tau = lag_fit(wake["time"], wake[column], WAKE_ENABLE, initial, final)
        params[name] = 1e9 * (delay + tau)
    params["IFCM_OFF"] = time_average(wake["time"], wake["if_cm"], 0.0, WAKE_ENABLE)
    idd_off += time_average(wake["time"], wake["idd_lna"] + wake["idd_if"], 0.0, WAKE_ENABLE)

    # comparator threshold at the IF common mode
    runner.run("comparator", runner.deck("comparator"), {"vbn": vbn, "vbp": vbp, "if_cm": if_cm},
               models=(), outputs=("comparator.dat",))
    compare = runner.data("comparator.dat", ("vdiff", "level", "idd_cmp"))
    trip = crossing(compare["time"], compare["level"], 0.5, 1e-6)
    params["V_TH"] = float(np.interp(trip, compare["time"], compare["vdiff"]))
    idd_on += time_average(compare["time"], compare["idd_cmp"], 1e-6, 11e-6)

    params.update(IDD_ON=idd_on, IDD_OFF=idd_off)
    return params, notes


def block_parameters(runner):
    """Simulate each block alone and return the model's parameters and the figures behind them."""
    return chain_parameters(runner, *bias_parameters(runner))


# model in Icarus

def write_parameters(folder, params):
    """Write the parameter list that model/bench.sv includes, and a plain copy."""
    entries = [f".{name}({int(value) if isinstance(value, int) else format(value, '.9g')})"
               for name, value in params.items()]
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write("// Same-corner block parameters, written by the model bench\n")
        handle.write(",\n".join(entries) + "\n")
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value:.9g}\n")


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
    """Return the model's conversion gain and its gain settling after EN."""
    time = record["time"]
    end = time[-1]
    port = tone(time, record["port"], IF_HZ, end - WINDOW, end).amplitude
    output = tone(time, record["if"], IF_HZ, end - WINDOW, end).amplitude
    if not port > 0:
        raise MeasurementError("the model bench drove no port tone")
    with np.errstate(divide="ignore"):
        cg_db = 20.0 * np.log10(output / port)
    final = float(record["gain_enabled"][-1])
    settle = gain_settle_time(time, record["gain_wake"], final, MODEL_ENABLE)
    return cg_db, settle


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

def third_order(runner, vbn):
    """Two tones into the LNA alone and return (IIP3 as port amplitude in V, IIP3 in available dBm)."""
    runner.run("lna_iip3", runner.deck("lna_iip3"), {"vbn": vbn},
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


def records(runner, root, folder):
    """Long records from the model with the third-order term, and the figures that sum them up."""
    params, notes = block_parameters(runner)
    params["IIP3_V"], iip3_block = third_order(runner, notes["vbn_v"])
    write_parameters(folder, params)
    record = run_icarus(root, folder, "model_records", RECORD_SOURCES, "model_records.dat",
                        ("segment", "rf_hz", "port", "if"))
    band, im3 = record_figures(record, notes["port_per_emf"])
    write_rows(os.path.join(folder, "model_band.dat"), "rf_hz cg_db", band)
    write_rows(os.path.join(folder, "model_im3.dat"), "tone_dbm fund_dbv im3_dbv", im3)

    # intercept from the two lowest levels, where compression is least
    lowest = im3[:2]
    intercept = iip3([row[0] for row in lowest], [row[1] for row in lowest], [row[2] for row in lowest])
    gains = [row[1] for row in band]
    return params, [("iip3_block_dbm", iip3_block), ("iip3_model_dbm", intercept.iip3_dbm),
                    ("im3_slope", intercept.slope), ("cg_band_min_db", min(gains)),
                    ("cg_band_max_db", max(gains)), ("fe_fit_error_db", notes["fe_fit_error_db"])]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lncmeas.model",
                                     description="Model bench: block parameters, the model in Icarus, "
                                                 "and the whole converter's conversion gain.")
    parser.add_argument("--no-whole", action="store_true", help="skip the whole-converter comparison")
    parser.add_argument("--records", action="store_true",
                        help="make the long records (gain across the band, two-tone IM3) instead")
    options = parser.parse_args(arguments)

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
        try:
            params, figures = records(runner, root, folder)
        except MeasurementError as error:
            print(f"error: model: {error}", file=sys.stderr)
            return 1
        return report(params, figures)

    # parameters, model and comparison
    # A bias that never starts from power-down leaves the converter no working state to compare.
    whole = None
    try:
        params, notes = bias_parameters(runner)
        if notes["bias_started"] and not options.no_whole:
            whole = start_whole_conversion(runner)
        params, notes = chain_parameters(runner, params, notes)
        write_parameters(folder, params)
        cg_model, settle = model_figures(run_icarus(root, folder, "model_bench", MODEL_SOURCES, "model.dat",
                                                    ("port", "if", "gain_enabled", "gain_wake")))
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
               ("gain_settled", float(settle.settled))]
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
        _progress(f"model: {name} = {value:.6g}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def _progress(text):
    print(text, file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main())
