#!/usr/bin/env python3
"""Model records at every corner and in every setting."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lncmeas import MeasurementError  # noqa: E402
from lncmeas.model import read_table  # noqa: E402

CONFIG = "signoff/lnc.toml"
BENCH = "model_records"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
AT_ONCE = 2
SETTINGS = (("nominal", ""), ("low_power", "_low_power"), ("high_linearity", "_high_linearity"))
OUTPUTS = ("model_band{}.dat", "model_im3{}.dat", "model_params{}.txt")
FIGURES = ("cg_band_min_db", "cg_band_max_db", "fe_fit_error_db", "iip3_block_dbm", "iip3_model_dbm", "im3_slope")
REPORT = "doc/records.rst"
PICTURE = "build/records/im3_settings.png"
PRINTED = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")
UNTRIPPED = re.compile(r"^model: the parked peak of ([0-9.]+) mV does not trip the comparator \(([0-9.]+) mV\)")
KEPT_HEADING = "Gain settling against the whole converter"


def start_corner(corner):
    out = os.path.join(ROOT, "build", "records", corner)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    log = open(f"{out}.log", "w")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "--out", out]
    print(f"records: {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                               env={**os.environ, "OMP_NUM_THREADS": "1"})
    return process, log, out


def run_corners():
    """Run one signoff sim a corner, two at a time, and return {corner: (exit code, run folder)}."""
    pending, running, finished = list(CORNERS), [], {}
    while pending or running:
        while pending and len(running) < AT_ONCE:
            corner = pending.pop(0)
            running.append((corner, *start_corner(corner)))
        corner, process, log, out = running.pop(0)
        code = process.wait()
        log.close()
        finished[corner] = (code, out)
        print(f"records: {corner} ended with exit code {code}", flush=True)
    return {corner: finished[corner] for corner in CORNERS}


def read_corner(corner, code, out):
    """Copy a corner's records beside its run and return {setting: (figures, failure or None)}."""
    folder = os.path.join(out, "spec", BENCH, corner)
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        failure = f"signoff sim exited with {code} and left no {os.path.relpath(log, ROOT)}"
        return {setting: ({}, failure) for setting, _ in SETTINGS}, {}
    with open(log) as handle:
        text = handle.read()
    printed = {match.group(1): float(match.group(2)) for match in map(PRINTED.match, text.splitlines()) if match}
    errors = [line for line in text.splitlines() if line.startswith("error:")]

    # the settings run in order, each announced, so a note belongs to the setting announced before it
    untripped, setting = {}, None
    for line in text.splitlines():
        announced = re.match(r"^model: records in setting \d\d \((\w+)\)", line)
        if announced:
            setting = announced.group(1)
        match = UNTRIPPED.match(line)
        if match and setting:
            untripped[setting] = (float(match.group(1)), float(match.group(2)))
    results = {}
    for setting, suffix in SETTINGS:
        figures = {name: printed[name + suffix] for name in FIGURES if name + suffix in printed}
        missing = [name for name in FIGURES if name not in figures]
        named = [line for line in errors if f"({setting})" in line]
        if named or missing:
            results[setting] = (figures, "; ".join(named) or "; ".join(errors) or f"no {', '.join(missing)}")
            continue
        for name in OUTPUTS:
            shutil.copy(os.path.join(folder, name.format(suffix)), os.path.join(out, name.format(suffix)))
        results[setting] = (figures, None)
    return results, untripped


def draw(results):
    """Draw IM3 and the fundamental against the tone level in each setting, one panel a corner."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise MeasurementError("drawing the records needs matplotlib") from None
    figure, axes = plt.subplots(2, 2, figsize=(10, 8), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        for (setting, suffix), colour in zip(SETTINGS, ("C0", "C1", "C2")):
            if results[corner][setting][1]:
                continue
            data = read_table(os.path.join(ROOT, "build", "records", corner, f"model_im3{suffix}.dat"),
                              ("fund_dbv", "im3_dbv"))
            axis.plot(data["tone_dbm"], data["fund_dbv"], "-", color=colour, label=f"{setting}, fundamental")
            axis.plot(data["tone_dbm"], data["im3_dbv"], "--", color=colour, label=f"{setting}, IM3")
        axis.set_title(f"model at {corner}")
        axis.grid(True)
    for axis in axes[1]:
        axis.set_xlabel("available power of each tone at the port (dBm)")
    for axis in axes[:, 0]:
        axis.set_ylabel("IF level (dBV)")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, PICTURE), dpi=100)
    plt.close(figure)


def write_report(results, untripped, commit):
    rule = "=========  ===============  " + "  ".join("=" * 16 for _ in FIGURES) + "  " + "=" * 40
    lines = [
        f".. Generated by tools/records.py (make records) {commit}, except the section "
        f"\"{KEPT_HEADING}\", which it keeps as it stands.",
        "",
        "Model records",
        "=============",
        "",
        "Each corner's parameters come from that corner's block runs in the setting named, with the LNA's "
        "third-order term from a two-tone run of the LNA alone into the parked switches in the same setting. "
        "The band sweep holds the IF at 4 MHz and moves the LO with the RF. The two-tone records use 919 and "
        "921 MHz with the LO at 915 MHz, and the model's intercept comes from its two lowest levels. A setting "
        "whose block runs cannot be fitted is listed as failed and is never drawn from the nominal parameters. "
        f"The picture of IM3 against the tone level in each setting is ``{PICTURE}``.",
        "",
        rule,
        "corner     setting          " + "  ".join(f"{name:>16}" for name in FIGURES) + "  result",
        rule,
    ]
    for corner, settings in results.items():
        for setting, (figures, failure) in settings.items():
            cells = "  ".join(f"{figures[name]:16.2f}" if name in figures else f"{'-':>16}" for name in FIGURES)
            lines.append(f"{corner:<9}  {setting:<15}  {cells}  {failure or 'made'}")
    lines += [rule, ""]

    # settings whose parked peak does not trip the comparator
    notes = [f"{setting} at {corner} ({peak:.1f} mV against {trip:.1f} mV)"
             for corner, found in untripped.items() for setting, (peak, trip) in found.items()]
    if notes:
        lines += ["The parked peak does not trip the comparator in " + ", ".join(notes) + ". The model's comparator "
                  "never rises parked there, and its delays are timed at 1.25 times the tripping peak.", ""]

    # keep the recorded comparison with the whole converter, which these runs do not make
    path = os.path.join(ROOT, REPORT)
    kept = ""
    if os.path.isfile(path):
        with open(path) as handle:
            text = handle.read()
        heading = f"\n{KEPT_HEADING}\n{'-' * len(KEPT_HEADING)}\n"
        if heading in text:
            kept = text[text.rindex(heading):]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + kept)


def main():
    parser = argparse.ArgumentParser(description="Model records at every corner and in every setting.")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in build/records again")
    options = parser.parse_args()
    began = time.time()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = f"on the working tree on top of commit {commit}" if changed else f"at commit {commit}"
    results, untripped = {}, {}
    runs = ({corner: (0, os.path.join(ROOT, "build", "records", corner)) for corner in CORNERS} if options.no_run
            else run_corners())
    for corner, (code, out) in runs.items():
        results[corner], untripped[corner] = read_corner(corner, code, out)
        for setting, (figures, failure) in results[corner].items():
            print(f"records: {corner} {setting}: " + (f"failed, {failure}" if failure else
                  ", ".join(f"{name} {figures[name]:.2f}" for name in FIGURES)), flush=True)
    write_report(results, untripped, commit)
    print(f"records: wrote {REPORT} in {time.time() - began:.0f} s", flush=True)
    try:
        draw(results)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: drew {PICTURE}", flush=True)
    return 1 if any(failure for settings in results.values() for _, failure in settings.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
