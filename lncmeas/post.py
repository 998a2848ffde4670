"""Bench post-processing."""

import argparse
import os
import sys

import numpy as np

from .common import MeasurementError, time_average
from .linearity import available_dbm, iip3
from .pulse import pulse_at_amplitude, pulses_from_edges, trip_peak
from .rf import T0, dsb_nf_db, noise_shares, thermal_noise_sq
from .settling import settling_time
from .spectrum import tone
from .step import edges, overshoot_against_reference
from .wrdata import read_wrdata

RF_HZ = 919e6
IF_HZ = 4e6
CONVERSION_WINDOW = 1e-6

WAKE_TOLERANCE = 0.01
WAKE_MEAN_WINDOW = 50e-9
WAKE_GAIN_DELAY = 2e-6

TONES_HZ = (905e6, 925e6)
IM3_HZ = (885e6, 945e6)
IIP3_WINDOW = 200e-9
IIP3_FILES = ("iip3_low.dat", "iip3_high.dat")
PORT_OHMS = 50.0

NOISE_RF_HZ = 915e6
NOISE_FILES = ("noise_rf.dat", "noise_if.dat")
NOISE_PORT = "rport"
NOISE_SOURCE = ("rsrc_p", "rsrc_n")
NOISE_FRONT_END = ".xlna."

SETTING_STEPS = ("high_linearity", "low_power")
SETTING_FINAL_WINDOW = 500e-9
CMP_LEVEL = 0.5

# Smallest parked IF peak of each corner in mV, from the selftest bench of run C (extracted core)
PARKED_PEAK_MV = {"tt": 463.0, "ss_cold": 447.0, "ss_hot": 410.0, "ff_hot": 426.0}
SINE_START = 22e-6

# Self-test checking spans in state A and state B, as the selftest deck's measures take them
SELFTEST_SPANS = {"a": (33e-6, 36e-6, +1), "b": (38e-6, 41e-6, -1)}
SYNC_LEVEL = 0.5

STABILITY_STEP = 1e-9
STABILITY_PLATEAU = (1e-9, 4e-9)
STABILITY_FIXTURES = ("balun", "tester")


def conversion(folder, options):
    """Conversion gain from conversion.dat (columns port, ifp, ifn, emf).

    cg_db is the IF amplitude over the RF amplitude at the port node, and
    cg_emf_db the IF amplitude over half the source EMF, which is the port
    amplitude only when the input is matched.

    The window is the last 1 us of the run, or 1 us from --start. With a
    tstart on the tran line, ngspice saves its first point a little after
    tstart, so a run must start saving somewhat more than 1 us before its
    end.
    """
    data = _read(folder, options.file or "conversion.dat", ("port", "ifp", "ifn", "emf"))
    start = data["time"][-1] - CONVERSION_WINDOW if options.start is None else options.start
    figures = _conversion_gain("cg_db", data, start)

    # gain referred to the available source voltage, EMF / 2
    emf = tone(data["time"], data["emf"], RF_HZ, start, start + CONVERSION_WINDOW, 4 * RF_HZ)
    if not emf.amplitude > 0:
        raise MeasurementError("no 919 MHz tone in the source EMF")
    if_mv = dict(figures)["if_mv"]
    return figures + [("cg_emf_db", 20.0 * np.log10(2e-3 * if_mv / emf.amplitude))]


def wakeup(folder, options):
    """Wake-up time and gain from wake.dat (idd, ifcm, port, ifp, ifn) and wake_final.dat (idd, ifcm).

    wake_final.dat is a run started enabled, and the mean of each signal
    over its last 1 us is that signal's final value. t_wake_ns is the later
    of the two settling times (1% band, 50 ns running mean) after the
    enable edge at --enable. A signal that has not settled by the end of
    wake.dat gives the run length after enable, a lower bound, and
    wake_settled = 0. cg_2us_db is taken over the 1 us that starts 2 us
    after enable.
    """
    final_run = _read(folder, "wake_final.dat", ("idd", "ifcm"))
    run = _read(folder, "wake.dat", ("idd", "ifcm", "port", "ifp", "ifn"))
    enable = options.enable

    # settling of supply current and IF common mode
    times, settled = {}, True
    for name in ("idd", "ifcm"):
        end = final_run["time"][-1]
        final = time_average(final_run["time"], final_run[name], end - CONVERSION_WINDOW, end)
        found = settling_time(run["time"], run[name], final, WAKE_TOLERANCE, WAKE_MEAN_WINDOW, enable)
        if not found.settled:
            _progress(f"wakeup: {name} is still outside 1% of {final:.6g} at the end of the run")
        times[f"t_{name}_ns"] = 1e9 * found.time
        settled = settled and found.settled

    gain = _conversion_gain("cg_2us_db", run, enable + WAKE_GAIN_DELAY)[0]
    return [("t_wake_ns", max(times.values())), *times.items(), ("wake_settled", float(settled)), gain]


def setting_change(folder, options):
    """Settling after a change of bias-current setting, and comparator edges during it.

    Each step from nominal has setting_SETTING.dat (idd, ifcm, and cmp as
    a share of VDDA) with the change at --step, and setting_SETTING_final.dat
    (idd, ifcm), a run started in that setting whose mean over its last
    500 ns gives the final values. t_SETTING_ns is the later settling time
    of idd and ifcm (1% band, 50 ns running mean) after the change, and
    t_setting_ns the larger of the two steps. A signal still outside the
    band at the end gives the run length after the change, a lower bound,
    and setting_settled = 0. cmp_edges counts the crossings of half VDDA
    after the change in both steps.
    """
    figures, settled, cmp_edges = [], True, 0
    for setting in SETTING_STEPS:
        final_run = _read(folder, f"setting_{setting}_final.dat", ("idd", "ifcm"))
        run = _read(folder, f"setting_{setting}.dat", ("idd", "ifcm", "cmp"))

        # settling of supply current and IF common mode
        times = []
        for name in ("idd", "ifcm"):
            end = final_run["time"][-1]
            final = time_average(final_run["time"], final_run[name], end - SETTING_FINAL_WINDOW, end)
            found = settling_time(run["time"], run[name], final, WAKE_TOLERANCE, WAKE_MEAN_WINDOW, options.step)
            if not found.settled:
                _progress(f"setting_change: {setting} {name} is still outside 1% of {final:.6g} at the end of the run")
            _progress(f"setting_change: {setting} {name} settles to {final:.6g} in {1e9 * found.time:.1f} ns")
            times.append(1e9 * found.time)
            settled = settled and found.settled
        figures.append((f"t_{setting}_ns", max(times)))

        # comparator output during the change
        count = edges(run["time"], run["cmp"], CMP_LEVEL, options.step)
        _progress(f"setting_change: {setting} CMP crosses half VDDA {count} times")
        cmp_edges += count

    return [("t_setting_ns", max(value for _, value in figures)), *figures,
            ("setting_settled", float(settled)), ("cmp_edges", float(cmp_edges))]


def comparator(folder, options):
    """Dynamic threshold and pulse position from comparator.dat (drive, and level as a share of VDDA).

    The drive is the differential input, a 1 MHz sine from --start whose
    peak grows from period to period. v_trip_1mhz_mv is the smallest peak
    that takes the level through one half. pulse_start_ns and pulse_end_ns
    are the crossings of one half from the positive peak of the period
    whose peak is nearest the corner's smallest parked IF peak
    (SIGNOFF_CORNER, or --corner).
    """
    corner = options.corner or os.environ.get("SIGNOFF_CORNER")
    if corner not in PARKED_PEAK_MV:
        raise MeasurementError(f"no parked IF peak for corner {corner!r} (known: {', '.join(PARKED_PEAK_MV)})")
    data = _read(folder, "comparator.dat", ("drive", "level"))
    start = SINE_START if options.start is None else options.start
    inside = data["time"] >= start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"comparator.dat holds no data after {start:.6g} s")
    time, drive, level = data["time"][inside], data["drive"][inside], data["level"][inside]

    trip = trip_peak(time, drive, level, CMP_LEVEL)
    amplitude = 1e-3 * PARKED_PEAK_MV[corner]
    begin, end = pulse_at_amplitude(time, drive, level, CMP_LEVEL, amplitude)
    _progress(f"comparator: trips at a {1e3 * trip:.1f} mV peak, {trip / amplitude:.3f} of the parked peak at {corner}")
    return [("v_trip_1mhz_mv", 1e3 * trip), ("v_trip_share", trip / amplitude),
            ("pulse_start_ns", 1e9 * begin), ("pulse_end_ns", 1e9 * end)]


def selftest(folder, options):
    """CMP's pulses against the SYNC edges in each parked state, from selftest.dat (cmp, sync, vccd, shift).

    In state A each pulse must sit at a rising SYNC edge and in state B at
    a falling one, over the checking spans of SELFTEST_SPANS. The figures
    are the earliest start and the latest end over the span, in ns from the
    nominal edge, which lies shift (the run's SYNC delay against the tone)
    before the edge that the run drew. Each pulse belongs to the nominal
    edge nearest its rise. A state whose CMP does not pulse cleanly, as
    under a dead bias or an open switch, gives no figures for that state
    and is reported. A missing or garbled file is an error.
    """
    data = _read(folder, "selftest.dat", ("cmp", "sync", "vccd", "shift"))
    time = data["time"]
    supply = float(np.median(data["vccd"]))
    if not supply > 0:
        raise MeasurementError("VCCD is not positive")
    shift = float(data["shift"][0])
    if np.any(data["shift"] != shift):
        raise MeasurementError("the SYNC shift column is not constant")
    figures = []
    for state, (begin, end, direction) in SELFTEST_SPANS.items():
        if not time[0] <= begin < end <= time[-1]:
            raise MeasurementError(f"the state {state.upper()} span {begin:.6g} to {end:.6g} s lies outside the data")
        inside = (time >= begin) & (time <= end)
        # Take each pulse to its nominal edge, because a late SYNC can bring the other edge nearer to the rise.
        nominal = np.interp(time[inside] + shift, time, data["sync"])
        try:
            found = pulses_from_edges(time[inside], nominal, data["cmp"][inside],
                                      CMP_LEVEL * supply, SYNC_LEVEL * supply)
        except MeasurementError as error:
            _progress(f"selftest: state {state.upper()}: {error}, no pulse figures")
            continue
        wrong = [pulse for pulse in found if pulse[1] != direction]
        if not found or wrong:
            _progress(f"selftest: state {state.upper()}: {len(found)} pulses, {len(wrong)} at the wrong SYNC edge, "
                      "no pulse figures")
            continue
        starts = [pulse[2] for pulse in found]
        ends = [pulse[3] for pulse in found]
        _progress(f"selftest: state {state.upper()}: {len(found)} pulses")
        figures += [(f"pulse_start_{state}_ns", 1e9 * min(starts)), (f"pulse_end_{state}_ns", 1e9 * max(ends))]
    return figures


def _conversion_gain(name, data, start):
    """20 log10 of the 4 MHz amplitude of ifp - ifn over the 919 MHz amplitude at port, over 1 us from start."""
    time = data["time"]
    stop = start + CONVERSION_WINDOW
    _progress(f"{name}: window {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    highest = 4 * RF_HZ
    port = tone(time, data["port"], RF_HZ, start, stop, highest)
    output = tone(time, data["ifp"] - data["ifn"], IF_HZ, start, stop, highest)
    if not port.amplitude > 0:
        raise MeasurementError("no 919 MHz tone at the port")
    return [(name, 20.0 * np.log10(output.amplitude / port.amplitude)),
            ("port_mv", 1e3 * port.amplitude),
            ("if_mv", 1e3 * output.amplitude)]


def intermodulation(folder, options):
    """Input IP3 from two runs, iip3_low.dat and iip3_high.dat (columns emf, outp, outn).

    emf is the port source's EMF node ahead of its 50 ohm resistor, so the
    input is the available power of one tone. The fundamental is the mean
    power of the 905 and 925 MHz outputs and IM3 the larger of the 885 and
    945 MHz products, all over the last 200 ns of each run. The runs may
    be in either order.
    """
    powers, fundamentals, products = [], [], []
    for name in IIP3_FILES:
        data = _read(folder, name, ("emf", "outp", "outn"))
        try:
            fundamental, product, (emf,) = two_tone_levels(data["time"], data["outp"] - data["outn"], (data["emf"],))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        powers.append(available_dbm(emf, PORT_OHMS))
        fundamentals.append(fundamental)
        products.append(product)
        _progress(f"iip3: {name} input {powers[-1]:.2f} dBm, IM3 {products[-1] - fundamentals[-1]:.1f} dBc")

    result = iip3(powers, fundamentals, products)
    return [("iip3_dbm", result.iip3_dbm),
            ("iip3_high_dbm", result.iip3_high_dbm),
            ("im3_slope", result.slope),
            ("pin_low_dbm", min(powers)),
            ("pin_high_dbm", max(powers))]


def two_tone_levels(time, output, sources):
    """Return (fundamental, IM3, source amplitudes) over the last IIP3_WINDOW of a two-tone run.

    The fundamental is the mean power of the 905 and 925 MHz tones of
    output and IM3 the larger of its 885 and 945 MHz products, both in dB
    of its unit. Each source's amplitude is the RMS of its two tones.
    """
    start, stop = time[-1] - IIP3_WINDOW, time[-1]
    highest = 3 * IM3_HZ[1]
    fundamental = [tone(time, output, freq, start, stop, highest).amplitude for freq in TONES_HZ]
    product = [tone(time, output, freq, start, stop, highest).amplitude for freq in IM3_HZ]
    if min(fundamental) <= 0 or max(product) <= 0:
        raise MeasurementError("a tone or product is exactly zero")
    amplitudes = [np.sqrt(np.mean(np.square([tone(time, source, freq, start, stop, highest).amplitude
                                             for freq in TONES_HZ]))) for source in sources]
    return 10.0 * np.log10(np.mean(np.square(fundamental))), 20.0 * np.log10(max(product)), amplitudes


def stability(folder, options):
    """Overshoot of the LNA's output-current net against the bare fixtures.

    Each file stability_MODE_FIXTURE.dat holds the response (the output
    nets at the parked switch sources, differential for dm and their sum
    for cm) and the reference (the same fixture and current step on 50 ohm
    per pin). The step is at 1 ns and the plateau is the span from 1 to 4 ns
    after it. overshoot_MODE_pct is the larger excess of the two fixtures.
    """
    figures = []
    plateau = tuple(STABILITY_STEP + edge for edge in STABILITY_PLATEAU)
    for mode in ("dm", "cm"):
        found = {}
        for fixture in STABILITY_FIXTURES:
            data = _read(folder, f"stability_{mode}_{fixture}.dat", ("response", "reference"))
            found[fixture] = overshoot_against_reference(data["time"], data["response"], data["time"], data["reference"],
                                                         STABILITY_STEP, plateau)
            _progress(f"stability: {mode} step with the {fixture} fixture, {found[fixture]:.2f} % over the fixture alone")
        figures.append((f"overshoot_{mode}_pct", max(found.values())))
        figures += [(f"overshoot_{mode}_{fixture}_pct", value) for fixture, value in found.items()]
    return figures


def noise(folder, options):
    """Converter DSB noise figure estimate from two .noise plots with every device's share.

    noise_rf.dat is the front end at 915 MHz through the balun, whose port
    resistor is rport, and gives F - 1 of the balun and LNA. The port's
    noise, referred to its EMF through the gain that inoise_spectrum
    implies, must be that of 290 K within 1 %. noise_if.dat
    is the IF output at 4 MHz with the switches parked and a 100 ohm
    differential source (rsrc_p, rsrc_n) on the pins, and gives the IF
    side's noise (every device outside the LNA and the source) over the
    source's. Both come from the frequency nearest to 915 MHz and 4 MHz.
    """
    figures = {}

    # front end through the balun, with the port at 290 K
    name = NOISE_FILES[0]
    data, shares, total, row = _noise_point(folder, name, NOISE_RF_HZ)
    if NOISE_PORT not in shares:
        raise MeasurementError(f"{name}: no share of the port resistor {NOISE_PORT}")
    gain_sq = total / np.real(data["inoise_spectrum"][row]) ** 2
    figures["port_kelvin"] = shares[NOISE_PORT] / gain_sq / thermal_noise_sq(PORT_OHMS, 1.0)
    if abs(figures["port_kelvin"] / T0 - 1.0) > 0.01:
        raise MeasurementError(f"{name}: the port resistor's noise is that of {figures['port_kelvin']:.1f} K, "
                               f"not {T0:.0f} K")
    excess = total / shares[NOISE_PORT] - 1.0

    # IF side against the differential source
    name = NOISE_FILES[1]
    _, shares, total, _ = _noise_point(folder, name, IF_HZ)
    missing = [device for device in NOISE_SOURCE if device not in shares]
    if missing:
        raise MeasurementError(f"{name}: no share of the source resistor {', '.join(missing)}")
    source = sum(shares[device] for device in NOISE_SOURCE)
    front_end = sum(value for device, value in shares.items() if NOISE_FRONT_END in device)
    figures["if_side_ratio"] = max(total - source - front_end, 0.0) / source

    figures["nf_dsb_db"] = dsb_nf_db(excess, figures["if_side_ratio"])
    _progress(f"noise: front end F - 1 = {excess:.3f}, IF side over source = {figures['if_side_ratio']:.3f}")
    return list(figures.items())


def _noise_point(folder, name, freq):
    """Read a .noise plot and return (data, shares, total, row) at the frequency nearest to freq."""
    data = _read(folder, name, ())
    row = int(np.argmin(np.abs(data["frequency"] - freq)))
    shares, total = noise_shares({key: np.real(value[row]) for key, value in data.items()})
    return data, shares, total, row


BENCHES = {"conversion": conversion, "iip3": intermodulation, "noise": noise, "wakeup": wakeup,
           "stability": stability, "setting_change": setting_change, "comparator": comparator,
           "selftest": selftest}


def _read(folder, name, columns):
    path = os.path.join(folder, name)
    _progress(f"reading {path}")
    return read_wrdata(path, columns)


def _progress(text):
    print(text, file=sys.stderr, flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lncmeas.post",
                                     description="Print a bench's figures from the waveforms its deck wrote.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", help="data file of the conversion bench (default conversion.dat)")
    parser.add_argument("--start", type=float,
                        help="start of the conversion window in seconds (default 1 us before the end), "
                             "or of the comparator's sine (default 22 us)")
    parser.add_argument("--enable", type=float, default=100e-9,
                        help="time of the enable edge in wake.dat (default 100 ns)")
    parser.add_argument("--step", type=float, default=300e-9,
                        help="time of the setting change in setting_SETTING.dat (default 300 ns)")
    parser.add_argument("--corner", help="corner of the comparator's parked peak (default $SIGNOFF_CORNER)")
    options = parser.parse_args(arguments)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 2

    # compute every figure before printing any
    try:
        figures = BENCHES[options.bench](folder, options)
    except MeasurementError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"error: {options.bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
