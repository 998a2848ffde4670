#!/usr/bin/env python3
"""Datasheet curves."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lncmeas import MeasurementError, iip3, read_wrdata, running_mean, tone  # noqa: E402
from lncmeas.model import read_table  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("error: tools/plots.py needs matplotlib (python3 -m pip install matplotlib)")

plt.rcParams.update({"axes.titlesize": 10.5, "axes.labelsize": 10, "legend.fontsize": 9})

CORNER = "tt"
SIZE_IN = (8.0, 5.0)
DPI = 100

BAND_HZ = (800e6, 1000e6)
S11_LIMIT_DB = -9.0
NF_LIMIT_DB = 5.0
CG_LIMIT_DB = 14.0

RF_HZ = 919e6
IF_HZ = 4e6
ENABLE_S = 100e-9
WAKE_LIMIT_S = 2e-6
GAIN_PERIODS = 1
GAIN_STEP_S = 10e-9
MEAN_WINDOW_S = 50e-9

START_S = 31.1e-6
SELFTEST_SPAN_S = (30.5e-6, 42.2e-6)
VCCD_TT = 1.8


class PlotError(Exception):
    """A curve that cannot be drawn from the data at hand."""


def run_folder(runs, bench):
    return os.path.join(runs, bench, "spec", bench, CORNER)


def run_view(folder):
    """Name the views that a run simulated, from the cell list that signoff wrote beside it."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file, so the run's view is unknown")
    with open(path) as handle:
        extracted = [line.split()[1].rstrip(",") for line in handle if line.startswith("*") and "extracted" in line]
    if sorted(extracted) == ["lna", "mixer"]:
        return f"{CORNER}, extracted LNA and mixer"
    if not extracted:
        return f"{CORNER}, schematic"
    return f"{CORNER}, extracted {' and '.join(extracted)}"


def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, list(axes[:, 0])


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)", flush=True)


def finish(figure, axis, out, name, xlabel, ylabel, title):
    """Label a single-axis curve, grid it, put its legend in the lower right corner and save it."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower right")
    figure.tight_layout()
    save(figure, out, name)


def mark_band(axis):
    axis.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="tab:green", alpha=0.08, label="0.8 to 1.0 GHz")


def draw_s11(runs, records, out):
    folder = run_folder(runs, "sparam")
    data = read_wrdata(os.path.join(folder, "s11.dat"), ("s11_db_curve",))
    figure, (axis,) = new_figure()

    # curve against the limit over the band
    mark_band(axis)
    axis.plot(data["frequency"] / 1e6, data["s11_db_curve"], color="tab:blue", label="S11")
    axis.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", label="limit, -9 dB")
    finish(figure, axis, out, "s11.png", "frequency (MHz)", "S11 (dB)",
           f"S11 at the 50 ohm port through the balun ({run_view(folder)})")


def draw_nf(runs, records, out):
    folder = run_folder(runs, "noise_band")
    data = read_wrdata(os.path.join(folder, "nf_band.dat"), ("nf_db",))
    figure, (axis,) = new_figure()

    # curve with the 915 MHz limit
    axis.plot(data["frequency"] / 1e6, data["nf_db"], color="tab:blue", marker="o", markersize=3,
              label="LNA noise figure")
    axis.axhline(NF_LIMIT_DB, color="tab:red", linestyle="--", label="limit at 915 MHz, 5 dB")
    axis.set_ylim(0.0, NF_LIMIT_DB + 1.0)
    finish(figure, axis, out, "nf.png", "frequency (MHz)", "noise figure (dB)",
           f"LNA noise figure from the 50 ohm port, source at 290 K ({run_view(folder)})")


def sliding_gain(data):
    """Return window ends and conversion gain over whole IF periods sliding along the run.

    The IF amplitude is taken over GAIN_PERIODS periods of 4 MHz ending at
    each point, and the port amplitude over the whole number of 919 MHz
    periods nearest to that length, centred on the same instant.
    """
    time, port, output = data["time"], data["port"], data["ifp"] - data["ifn"]
    if_span = GAIN_PERIODS / IF_HZ
    rf_span = round(RF_HZ * if_span) / RF_HZ
    first = time[0] + np.ceil(max(if_span, (if_span + rf_span) / 2) / GAIN_STEP_S) * GAIN_STEP_S
    ends = np.arange(first, time[-1], GAIN_STEP_S)
    if ends.size < 2:
        raise PlotError("wake.dat is too short for a sliding gain window")
    gains = []
    for end in ends:
        centre = end - if_span / 2
        amplitude_if = tone(time, output, IF_HZ, end - if_span, end, 4 * RF_HZ).amplitude
        amplitude_rf = tone(time, port, RF_HZ, centre - rf_span / 2, centre + rf_span / 2, 4 * RF_HZ).amplitude
        if not amplitude_rf > 0:
            raise PlotError(f"no 919 MHz tone at the port in the window ending at {end * 1e9:.0f} ns")
        gains.append(20.0 * np.log10(max(amplitude_if, 1e-12) / amplitude_rf))
    return ends, np.array(gains)


def draw_wakeup(runs, records, out):
    folder = run_folder(runs, "wakeup")
    data = read_wrdata(os.path.join(folder, "wake.dat"), ("idd", "ifcm", "port", "ifp", "ifn"))
    print("plots: sliding the gain window along wake.dat", flush=True)
    ends, gains = sliding_gain(data)
    figure, axes = new_figure(3)
    time_us = data["time"] * 1e6

    # supply current and IF common mode as 50 ns running means, as the wake-up measure takes them
    current = running_mean(data["time"], data["idd"], MEAN_WINDOW_S)
    common = running_mean(data["time"], data["ifcm"], MEAN_WINDOW_S)
    axes[0].plot(time_us, current * 1e3, color="tab:blue")
    axes[0].set_ylabel("VDDA (mA)")
    axes[1].plot(time_us, common, color="tab:blue")
    axes[1].set_ylabel("IF CM (V)")

    # gain over whole IF periods
    axes[2].plot(ends * 1e6, gains, color="tab:blue")
    axes[2].axhline(CG_LIMIT_DB, color="tab:red", linestyle="--", label="limit, 14 dB")
    axes[2].set_ylim(-10.0, max(gains) + 5.0)
    axes[2].set_ylabel("CG (dB)")
    axes[2].set_xlabel("time (us); current and IF CM as 50 ns means, gain over the 250 ns ending at each time")

    # enable edge and the wake-up limit
    for axis in axes:
        axis.axvline(ENABLE_S * 1e6, color="gray", linestyle=":")
        axis.axvline((ENABLE_S + WAKE_LIMIT_S) * 1e6, color="tab:red", linestyle=":")
        axis.grid(True, alpha=0.4)
    axes[0].text(ENABLE_S * 1e6, 0.5, " EN", transform=axes[0].get_xaxis_transform(), color="gray")
    axes[0].text((ENABLE_S + WAKE_LIMIT_S) * 1e6, 0.5, " 2 us after EN", transform=axes[0].get_xaxis_transform(),
                 color="tab:red")
    axes[2].legend(loc="lower right")
    axes[0].set_title(f"Wake-up from power-down, LO running, -40 dBm at 919 MHz ({run_view(folder)})")
    axes[0].set_xlim(time_us[0], time_us[-1])
    figure.tight_layout()
    save(figure, out, "wakeup.png")


def dynamic_threshold(runs):
    """Read the comparator run's dynamic threshold in mV from its post step's log."""
    path = os.path.join(run_folder(runs, "comparator"), "post.log")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file, so the threshold is unknown")
    with open(path) as handle:
        found = [float(line.split("=")[1]) for line in handle if line.startswith("v_trip_1mhz_mv =")]
    if len(found) != 1:
        raise PlotError(f"{path} gives {len(found)} lines of v_trip_1mhz_mv, not one")
    return found[0]


def draw_selftest(runs, records, out):
    folder = run_folder(runs, "selftest")
    threshold = dynamic_threshold(runs)
    names = ("sync", "park_state", "done", "pass", "fail")
    data = read_wrdata(os.path.join(folder, "selftest.dat"), ("ifd", "cmp", *names))
    time = data["time"]
    if time[0] > SELFTEST_SPAN_S[0] or time[-1] < SELFTEST_SPAN_S[1] - 1e-9:
        raise PlotError(f"selftest.dat covers {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                        f"not {SELFTEST_SPAN_S[0] * 1e6:.1f} to {SELFTEST_SPAN_S[1] * 1e6:.1f} us")
    shown = (time >= SELFTEST_SPAN_S[0]) & (time <= SELFTEST_SPAN_S[1])
    time_us = time[shown] * 1e6
    figure, axes = new_figure(3, heights=(2, 1, 2))

    # IF and comparator
    axes[0].plot(time_us, data["ifd"][shown] * 1e3, color="tab:blue", linewidth=0.8)
    axes[0].axhline(threshold, color="tab:red", linestyle="--", linewidth=0.8,
                    label=f"dynamic threshold, {threshold:.0f} mV")
    axes[0].legend(loc="lower left", fontsize="small")
    axes[0].set_ylabel("IFP - IFN (mV)")
    axes[1].plot(time_us, data["cmp"][shown], color="tab:blue", linewidth=0.8)
    axes[1].set_ylabel("CMP (V)")

    # sequencer outputs, one trace a row
    for row, name in enumerate(names):
        offset = 1.5 * (len(names) - 1 - row)
        axes[2].plot(time_us, offset + data[name][shown] / VCCD_TT, linewidth=0.9)
    axes[2].set_yticks([1.5 * (len(names) - 1 - row) + 0.5 for row in range(len(names))])
    axes[2].set_yticklabels([name.upper() for name in names])
    axes[2].set_xlabel("time (us)")

    for axis in axes:
        axis.axvline(START_S * 1e6, color="gray", linestyle=":")
        axis.grid(True, alpha=0.4)
    axes[1].text(START_S * 1e6, 0.45, " START", transform=axes[1].get_xaxis_transform(), color="gray")
    axes[0].set_title(f"Self-test with the 1 MHz tester tone ({run_view(folder)})")
    axes[0].set_xlim(time_us[0], time_us[-1])
    figure.tight_layout()
    save(figure, out, "selftest.png")


def draw_cg_band(runs, records, out):
    data = read_table(os.path.join(records, "model_band.dat"), ("rf_hz", "cg_db"))
    figure, (axis,) = new_figure()

    # gain against the limit, IF held at 4 MHz
    axis.plot(data["rf_hz"] / 1e6, data["cg_db"], color="tab:blue", marker="o", markersize=3,
              label="conversion gain, IF at 4 MHz")
    axis.axhline(CG_LIMIT_DB, color="tab:red", linestyle="--", label="limit at 919 MHz, 14 dB")
    axis.set_ylim(min(CG_LIMIT_DB - 4.0, data["cg_db"].min() - 2.0), data["cg_db"].max() + 4.0)
    finish(figure, axis, out, "cg_band.png", "RF frequency (MHz)", "conversion gain (dB)",
           f"Conversion gain across the band (model, {CORNER} parameters)")


def draw_im3(runs, records, out):
    data = read_table(os.path.join(records, "model_im3.dat"), ("tone_dbm", "fund_dbv", "im3_dbv"))
    order = np.argsort(data["tone_dbm"])
    level, fundamental, product = (data[name][order] for name in ("tone_dbm", "fund_dbv", "im3_dbv"))

    # intercept from the two lowest levels
    found = iip3(level[:2], fundamental[:2], product[:2])
    output = fundamental[0] + found.iip3_dbm - level[0]
    reach = np.array([level[0], found.iip3_dbm])
    figure, (axis,) = new_figure()

    axis.plot(level, fundamental, color="tab:blue", marker="o", markersize=4, label="fundamental")
    axis.plot(level, product, color="tab:orange", marker="s", markersize=4, label="IM3")
    axis.plot(reach, fundamental[0] + (reach - level[0]), color="tab:blue", linestyle="--", linewidth=0.8)
    axis.plot(reach, product[0] + 3.0 * (reach - level[0]), color="tab:orange", linestyle="--", linewidth=0.8)
    axis.plot([found.iip3_dbm], [output], marker="x", color="black", markersize=8)
    axis.annotate(f"IIP3 {found.iip3_dbm:.1f} dBm", (found.iip3_dbm, output), textcoords="offset points",
                  xytext=(10, -18))
    axis.set_xlim(level[0] - 2.0, max(level[-1], found.iip3_dbm) + 12.0)
    axis.set_ylim(product.min() - 5.0, max(fundamental.max(), output) + 8.0)
    finish(figure, axis, out, "im3.png", "available power of each tone at the port (dBm)",
           "IF amplitude (dBV, peak differential)",
           f"Two-tone output and third-order product (model, {CORNER} parameters)")


PLOTS = {"s11": draw_s11, "nf": draw_nf, "wakeup": draw_wakeup, "selftest": draw_selftest,
         "cg_band": draw_cg_band, "im3": draw_im3}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the benches' data files.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"curves to draw, from {', '.join(PLOTS)} (default all)")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "plots"),
                        help="folder of the signoff sim runs, one subfolder a bench (default build/plots)")
    parser.add_argument("--records", default=os.path.join(ROOT, "build", "records", CORNER),
                        help="folder of the model records (default build/records/tt)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "images"), help="folder for the PNGs")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no curve {', '.join(unknown)} (there are {', '.join(PLOTS)})")

    # draw each curve, stopping at the first that fails
    os.makedirs(options.out, exist_ok=True)
    for name in options.plots or PLOTS:
        print(f"plots: drawing {name}", flush=True)
        try:
            PLOTS[name](options.runs, options.records, options.out)
        except (MeasurementError, PlotError) as error:
            print(f"error: plots: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
