#!/usr/bin/env python3
"""Crossings run."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from itertools import product
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "crossings")
PAGE = os.path.join(ROOT, "doc", "crossings.rst")
CONFIG = "signoff/lnc.toml"
LIMITS = "signoff/lnc.limits.toml"
PARALLEL = 4

# bench and what it checks, longest first so that the queues end together
BENCHES = [
    ("conversion", "conversion gain and active current of the whole converter"),
    ("iip3", "LNA two-tone intercept"),
    ("selftest", "self-test verdict of the whole converter and the sequencer"),
    ("comparator", "comparator threshold"),
    ("startup", "bias start-up"),
    ("sparam", "LNA input match"),
    ("noise", "LNA and converter noise figure"),
    ("powerdown", "leakage of the whole converter"),
]

# figure, bound, aim, unit and the temperatures where it applies (None for every one)
AIMS = [
    ("sparam.s11_max_db", "max", -10, "dB", None),
    ("noise.nf_lna_db", "max", 4.8, "dB", None),
    ("iip3.iip3_dbm", "min", -11, "dBm", (-40,)),
]

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# process, temperature, supply and R/C of the four extremes of active current
CONVERSION = [
    ("ff", 85, 1.98, "low"),
    ("ff", -40, 1.98, "low"),
    ("ss", -40, 1.62, "high"),
    ("ss", 85, 1.62, "high"),
]

# comparator and start-up crossings, where None leaves R and C nominal
SHORT = [
    ("ss", -40, 1.62, "low"),
    ("ff", 85, 1.62, "low"),
    ("ff", 85, 1.62, "high"),
    ("ff", -40, 1.98, "low"),
    ("ss", 85, 1.98, "high"),
    ("tt", -40, 1.80, None),
    ("tt", 85, 1.80, None),
    ("sf", 27, 1.80, None),
    ("fs", 27, 1.80, None),
]

# VDDA and VCCD at opposite ends for the self-test and leakage
MIXED = [(1.98, 1.62), (1.62, 1.98)]


class Point(NamedTuple):
    name: str
    process: str
    vdda: float
    vccd: float
    temp: int
    rc: str | None
    benches: tuple


def point_name(process, temp, vdda, vccd, rc):
    def volts(value):
        return f"{value:.2f}".replace(".", "v")
    parts = [process, f"m{-temp}" if temp < 0 else str(temp)]
    parts.append(volts(vdda) if vdda == vccd else f"a{volts(vdda)}_d{volts(vccd)}")
    return "_".join(parts + ([rc] if rc else []))


def grid():
    benches = {}

    def add(process, temp, vdda, vccd, rc, *names):
        benches.setdefault((process, temp, vdda, vccd, rc), set()).update(names)

    # run sparam and noise everywhere, and iip3 at -40 C and 1.62 V
    for process, temp, vdd, rc in product(PROCESSES, (-40, 85), (1.62, 1.98), ("low", "high")):
        add(process, temp, vdd, vdd, rc, "sparam", "noise")
        if temp == -40 and vdd == 1.62:
            add(process, temp, vdd, vdd, rc, "iip3")

    # add the slower benches at their own points
    for process, temp, vdd, rc in CONVERSION:
        add(process, temp, vdd, vdd, rc, "conversion")
    for process, temp, vdd, rc in SHORT:
        add(process, temp, vdd, vdd, rc, "comparator", "startup")
    for vdda, vccd in MIXED:
        add("tt", 27, vdda, vccd, None, "selftest", "powerdown")

    order = [bench for bench, _ in BENCHES]
    return [Point(point_name(*key), key[0], key[2], key[3], key[1], key[4],
                  tuple(sorted(names, key=order.index)))
            for key, names in benches.items()]


def missed_aims(benches, temp, printed):
    """List (figure, aim, value) for every aim that applies to these benches and is not met."""
    missed = []
    for figure, bound, aim, unit, temps in AIMS:
        if figure.split(".")[0] not in benches or (temps and temp not in temps):
            continue
        wanted = f"{'at most' if bound == 'max' else 'at least'} {aim:g} {unit}"
        text = printed.get(figure)
        if text is None:
            missed.append((figure, wanted, "not measured"))
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            missed.append((figure, wanted, f"not a number ({text})"))
        elif (value > aim) if bound == "max" else (value < aim):
            missed.append((figure, wanted, f"{text} {unit}"))
    return missed


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def copy_tree(work):
    tree = os.path.join(work, "tree")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, "runs"))
    files = git("ls-files", "-z", "--cached", "--others", "--exclude-standard").split("\0")
    for name in filter(None, files):
        source = os.path.join(ROOT, name)
        if not os.path.lexists(source):
            continue
        target = os.path.join(tree, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)


def add_corners(tree, points):
    blocks = []
    for point in points:
        lines = ["", "[[corner]]", f'name = "{point.name}"', f'process = "{point.process}"',
                 f"vdd = {point.vdda:.2f}", f"temp = {point.temp}"]
        if point.rc:
            lines += [f'res = "{point.rc}"', f'cap = "{point.rc}"']
        lines.append(f"params = {{vccd = {point.vccd:.2f}}}")
        blocks.append("\n".join(lines) + "\n")
    with open(os.path.join(tree, LIMITS), "a") as limits:
        limits.writelines(blocks)


def load_rows(tree, path):
    with open(os.path.join(tree, path), "rb") as config:
        data = tomllib.load(config)
    includes = data.get("include", [])
    rows = list(data.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(tree, include)
    return rows


def simulate(work, point, bench):
    out = os.path.join(work, "runs", point, bench)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    began = time.monotonic()
    with open(out + ".log", "w") as log:
        try:
            code = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", point,
                                   "--samples", "0", "-j", "1", "--out", out],
                                  cwd=os.path.join(work, "tree"), stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"error: {error}\n")
            code = 127
    return code, time.monotonic() - began


def read_table(out):
    path = os.path.join(out, "spec", "table.md")
    if not os.path.exists(path):
        return None
    lines = [line.strip().strip("|").split("|") for line in open(path)
             if line.startswith("|")]
    header = [cell.strip() for cell in lines[0]]
    return [dict(zip(header, (cell.strip() for cell in cells))) for cells in lines[2:]]


def first_error(out, said):
    if said and "=" not in said:
        return said
    for line in open(out + ".log", errors="replace"):
        if re.search(r"error|traceback|not found|no such", line, re.IGNORECASE):
            return line.strip()
    return "signoff printed no error"


def results(out, point, bench, rows):
    """Return the printed figures and the page's lines for one bench at one point."""
    prefix = f"{bench} {point}: "
    said = ""
    printed = []
    for line in open(out + ".log", errors="replace"):
        if line.startswith(prefix):
            said = line[len(prefix):].strip()
            printed += [item.split("=", 1) for item in said.split(", ")
                        if re.fullmatch(r"\w+=\S+", item)]
    table = read_table(out)
    if table is None:
        return {}, [(bench, "no table", "", "", "", first_error(out, said))]

    # pair each row of this bench with its line in table.md
    judged = {}
    unused = list(table)
    for row in rows:
        if not row["figure"].startswith(bench + "."):
            continue
        label = row.get("about", row["name"])
        line = next((line for line in unused if line["Row"] == label), None)
        if line:
            unused.remove(line)
            judged.setdefault(row["figure"].split(".", 1)[1], []).append((row["name"], line))

    # list the printed figures, then the rows that got none
    lines = []
    if not printed:
        lines.append((bench, "no figure", "", "", "", first_error(out, said)))
    names = [name for name, _ in printed]
    for figure, value in printed + [(name, "") for name in judged if name not in names]:
        if figure not in judged:
            lines.append((bench, figure, "no row", "", value, ""))
        for name, line in judged.get(figure, []):
            shown = f"{line['Worst']} {line['Unit']}".strip() if line["Worst"] else value
            lines.append((bench, figure, name, line["Limit"], shown, line["Status"]))
    return {f"{bench}.{name}": value for name, value in printed}, lines


def rst_table(header, body):
    body = [[cell or "" for cell in cells] for cells in body]
    widths = [max(len(cells[column]) for cells in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
             for cells in [header] + body]
    return [rule, lines[0], rule] + lines[1:] + [rule, ""]


def duration(seconds):
    return f"{seconds:.0f} s" if seconds < 120 else f"{seconds / 60:.0f} minutes"


def write_page(path, run, points, outcome, aims):
    heading = ("bench", "figure", "row", "limit", "value", "status")
    missed = [(point.name,) + line for point in points for bench in point.benches
              for line in outcome[point.name, bench] if line[2] != "no row"
              and not line[5].startswith("met")]
    text = ["Crossings", "=========", "",
            "The locked corners pair slow transistors with high resistance and capacitance "
            "and fast transistors with low. The crossings below take every process with R and C "
            "both low and both high at the ends of the specification's supply and temperature "
            "ranges, so that you can see where a block stops working or misses a row outside the "
            "four corners of CI. Each bench runs only at the points where its figures are expected "
            "to reach their extremes, with no mismatch samples, on the schematic unless a block "
            "has a layout key.", "",
            f"This page is generated by {run['generator']} from commit {run['commit']}, on "
            f"{time.strftime('%Y-%m-%d', time.gmtime())}, in a copy of the tree under "
            f"``{run['work']}/``. {run['scope']}The run took {duration(run['wall'])} with "
            f"{PARALLEL} ngspice runs at a time. Every limit, value and status below is copied "
            "from the output of ``signoff sim`` in that run, and a figure that no row judges is "
            "listed as \"no row\". Regenerate the page rather than edit it.", "",
            "Benches", "-------", "",
            "The S-parameter and noise benches take seconds, so they run at all 40 points of "
            "process, temperature (-40 and 85 C), supply (1.62 and 1.98 V) and R and C. The IIP3 "
            "bench runs at the ten of them at -40 C and 1.62 V, and the conversion bench at the "
            "four extremes of active current. The self-test and power-down benches run at tt and "
            "27 C with VDDA and VCCD at opposite ends of their range. The comparator and start-up "
            "benches run at nine crossings, five of them on the grid and four at 1.80 V with "
            "nominal R and C.", ""]
    counts = [(bench, checks, str(sum(bench in point.benches for point in points)))
              for bench, checks in BENCHES]
    text += rst_table(("bench", "checks", "points"), [line for line in counts if line[2] != "0"])
    text += ["Conditions", "----------", "",
             "VDDA is the corner's supply and VCCD the self-test logic's supply.", ""]
    body = [(point.name, point.process, f"{point.vdda:.2f}", f"{point.vccd:.2f}",
             str(point.temp), point.rc or "nominal", ", ".join(point.benches)) for point in points]
    text += rst_table(("point", "process", "VDDA (V)", "VCCD (V)", "temperature (C)", "R and C",
                       "benches"), body)
    text += ["Aims", "----", "",
             "The aims below are not sign-off rows. Each is judged at every point where its bench "
             "runs, and a figure that is missing there is listed as not met.", ""]
    body = [(figure, f"{'at most' if bound == 'max' else 'at least'} {aim:g} {unit}",
             "every point" if temps is None else ", ".join(f"{temp} C" for temp in temps))
            for figure, bound, aim, unit, temps in AIMS]
    text += rst_table(("figure", "aim", "where"), body)
    text += ["Rows not met", "------------", ""]
    if missed:
        text += rst_table(("point",) + heading, missed)
    else:
        text += ["Every row was met at every point.", ""]
    text += ["Aims not met", "------------", ""]
    if aims:
        text += rst_table(("point", "figure", "aim", "value"), aims)
    else:
        text += ["Every aim was met at every point where it applies.", ""]
    text += ["Results", "-------", ""]
    for point in points:
        body = [line for bench in point.benches for line in outcome[point.name, bench]]
        text += [point.name, "~" * len(point.name), ""] + rst_table(heading, body)
    with open(path, "w") as page:
        page.write("\n".join(text))


def choose(points, only, benches):
    names = [point.name for point in points]
    unknown = [name for name in only if name not in names]
    unknown += [bench for bench in benches if bench not in dict(BENCHES)]
    if unknown:
        sys.exit(f"crossings: unknown point or bench {', '.join(unknown)}")
    chosen = []
    for point in points:
        if only and point.name not in only:
            continue
        kept = tuple(bench for bench in point.benches if not benches or bench in benches)
        if kept:
            chosen.append(point._replace(benches=kept))
    return chosen


def main():
    parser = argparse.ArgumentParser(description="Run the crossings and write their page.")
    parser.add_argument("--only", default="", metavar="NAME[,NAME]",
                        help="these points alone, with the page written into the work folder")
    parser.add_argument("--benches", default="", metavar="BENCH[,BENCH]",
                        help="these benches alone, at the points that have them")
    parser.add_argument("--work", default=WORK,
                        help="folder for the tree copy and the runs, emptied first")
    args = parser.parse_args()
    only = list(filter(None, args.only.split(",")))
    benches = list(filter(None, args.benches.split(",")))
    work = os.path.abspath(args.work)
    if (ROOT + os.sep).startswith(work + os.sep):
        sys.exit(f"crossings: {work} holds the project and would be emptied")
    tree = os.path.join(work, "tree")
    every = grid()
    points = choose(every, only, benches)
    subset = bool(only or benches)
    page = os.path.join(work, "crossings.rst") if subset else PAGE
    run = {"generator": "``make crossings`` (``tools/crossings.py``)", "scope": "",
           "work": os.path.relpath(work, ROOT) if work.startswith(ROOT + os.sep) else work}
    if subset:
        run["generator"] = f"``{' '.join(['tools/crossings.py'] + sys.argv[1:])}``"

    began = time.monotonic()
    dirty = any(not line.endswith("doc/crossings.rst")
                for line in git("status", "--porcelain").splitlines())
    commit = git("rev-parse", "--short", "HEAD").strip()
    run["commit"] = commit + (" with uncommitted changes" if dirty else "")

    # copy the tree and build it
    print(f"crossings: copying the tree at {run['commit']} into {tree}", flush=True)
    copy_tree(work)
    built = subprocess.run(["make", "-k", "all"], cwd=tree, capture_output=True, text=True)
    if built.returncode:
        print(built.stdout[-2000:] + built.stderr[-2000:], flush=True)
        print("crossings: make all failed in the copy, benches that need its output will fail",
              flush=True)
    add_corners(tree, every)
    rows = load_rows(tree, CONFIG)

    # run each point's benches, the longest benches first
    order = [bench for bench, _ in BENCHES]
    jobs = sorted(((point.name, bench) for point in points for bench in point.benches),
                  key=lambda job: order.index(job[1]))
    total = sum(len(point.benches) for point in every)
    if subset:
        run["scope"] = f"It holds {len(jobs)} of the full run's {total} bench runs. "
    print(f"crossings: {len(jobs)} runs at {len(points)} points, {PARALLEL} at a time", flush=True)
    outcome = {}
    printed = {point.name: {} for point in points}
    broken = []
    with ThreadPoolExecutor(PARALLEL) as pool:
        running = {pool.submit(simulate, work, *job): job for job in jobs}
        for count, done in enumerate(as_completed(running), 1):
            point, bench = job = running[done]
            code, seconds = done.result()
            out = os.path.join(work, "runs", point, bench)
            figures, outcome[job] = results(out, point, bench, rows)
            printed[point].update(figures)
            state = f"signoff exit {code}"
            if not figures:
                state = "no figure, " + outcome[job][0][-1]
                broken.append(job)
            print(f"crossings: [{count}/{len(jobs)}] {bench} at {point}, {state}, "
                  f"{seconds:.0f} s", flush=True)

    # judge the aims, then write the page even when a bench broke
    aims = [(point.name,) + miss for point in points
            for miss in missed_aims(point.benches, point.temp, printed[point.name])]
    for miss in aims:
        print(f"crossings: aim not met at {miss[0]}: {miss[1]} {miss[3]}, aim {miss[2]}", flush=True)
    run["wall"] = time.monotonic() - began
    write_page(page, run, points, outcome, aims)
    print(f"crossings: wrote {page} after {run['wall']:.0f} s", flush=True)
    for point, bench in broken:
        print(f"crossings: {bench} did not run at {point}", flush=True)
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
