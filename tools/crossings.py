#!/usr/bin/env python3
"""Crossings run."""

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "crossings")
TREE = os.path.join(WORK, "tree")
RUNS = os.path.join(WORK, "runs")
PAGE = os.path.join(ROOT, "doc", "crossings.rst")
CONFIG = "signoff/lnc.toml"
LIMITS = "signoff/lnc.limits.toml"
PARALLEL = 3

# name, process, vdd, temp, res and cap (None leaves them nominal)
CROSSINGS = [
    ("ss_m40_1v62_lowrc", "ss", 1.62, -40, "low"),
    ("ff_85_1v62_lowrc", "ff", 1.62, 85, "low"),
    ("ff_85_1v62_highrc", "ff", 1.62, 85, "high"),
    ("ff_m40_1v98_lowrc", "ff", 1.98, -40, "low"),
    ("ss_85_1v98_highrc", "ss", 1.98, 85, "high"),
    ("tt_m40_1v80", "tt", 1.80, -40, None),
    ("tt_85_1v80", "tt", 1.80, 85, None),
    ("sf_27_1v80", "sf", 1.80, 27, None),
    ("fs_27_1v80", "fs", 1.80, 27, None),
]

# longest first, so that the three queues end together
BENCHES = [
    ("conversion", "mixer, lo_buffer and if_buffer"),
    ("comparator", "comparator"),
    ("startup", "bias"),
    ("sparam", "lna"),
    ("noise", "lna"),
    ("powerdown", "leakage of the whole converter"),
]


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def copy_tree():
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(RUNS)
    files = git("ls-files", "-z", "--cached", "--others", "--exclude-standard").split("\0")
    for name in filter(None, files):
        source = os.path.join(ROOT, name)
        if not os.path.lexists(source):
            continue
        target = os.path.join(TREE, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)


def add_crossings():
    blocks = []
    for name, process, vdd, temp, rc in CROSSINGS:
        lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"',
                 f"vdd = {vdd:.2f}", f"temp = {temp}"]
        if rc:
            lines += [f'res = "{rc}"', f'cap = "{rc}"']
        lines.append(f"params = {{vccd = {vdd:.2f}}}")
        blocks.append("\n".join(lines) + "\n")
    with open(os.path.join(TREE, LIMITS), "a") as limits:
        limits.writelines(blocks)


def load_rows(path):
    with open(os.path.join(TREE, path), "rb") as config:
        data = tomllib.load(config)
    includes = data.get("include", [])
    rows = list(data.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(include)
    return rows


def simulate(job):
    crossing, bench = job
    out = os.path.join(RUNS, crossing, bench)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    began = time.monotonic()
    with open(out + ".log", "w") as log:
        try:
            code = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", crossing,
                                   "--samples", "0", "-j", "1", "--out", out],
                                  cwd=TREE, stdout=log, stderr=subprocess.STDOUT).returncode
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


def results(crossing, bench, rows):
    out = os.path.join(RUNS, crossing, bench)
    prefix = f"{bench} {crossing}: "
    said = ""
    printed = []
    for line in open(out + ".log", errors="replace"):
        if line.startswith(prefix):
            said = line[len(prefix):].strip()
            printed += [item.split("=", 1) for item in said.split(", ")
                        if re.fullmatch(r"\w+=\S+", item)]
    table = read_table(out)
    if table is None:
        return False, [(bench, "no table", "", "", "", first_error(out, said))]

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
    return bool(printed), lines


def rst_table(header, body):
    body = [[cell or "" for cell in cells] for cells in body]
    widths = [max(len(cells[column]) for cells in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
             for cells in [header] + body]
    return [rule, lines[0], rule] + lines[1:] + [rule, ""]


def write_page(commit, wall, outcome):
    heading = ("bench", "figure", "row", "limit", "value", "status")
    missed = [(crossing,) + line for crossing, *_ in CROSSINGS for bench, _ in BENCHES
              for line in outcome[crossing, bench] if line[2] != "no row"
              and not line[5].startswith("met")]
    text = ["Crossings", "=========", "",
            "The locked corners pair slow transistors with high resistance and capacitance "
            "and fast transistors with low. The crossings below take the other pairings that the "
            "specification's supply and temperature ranges allow, so that you can see where a "
            "block stops working or misses a row outside the four corners of CI. Each block's "
            "shortest bench runs once at each crossing, with no mismatch samples, on the "
            "schematic unless a block has a layout key.", "",
            f"This page is generated by ``make crossings`` (``tools/crossings.py``) from commit "
            f"{commit}, on {time.strftime('%Y-%m-%d', time.gmtime())}, in a copy of the tree "
            f"under ``build/crossings/``. The run took {wall / 60:.0f} minutes with {PARALLEL} "
            "ngspice runs at a time. Every limit, value and status below is copied from the "
            "output of ``signoff sim`` in that run, and a figure that no row judges is listed "
            "as \"no row\". Regenerate the page rather than edit it.", "",
            "Conditions", "----------", ""]
    body = [(name, process, f"{vdd:.2f}", str(temp), rc or "nominal")
            for name, process, vdd, temp, rc in CROSSINGS]
    text += rst_table(("crossing", "process", "VDDA and VCCD (V)", "temperature (C)",
                       "R and C"), body)
    text += ["The benches are the shortest that each block has:", ""]
    text += rst_table(("bench", "blocks"), BENCHES)
    text += ["Rows not met", "------------", ""]
    if missed:
        text += rst_table(("crossing",) + heading, missed)
    else:
        text += ["Every row was met at every crossing.", ""]
    text += ["Results", "-------", ""]
    for crossing, *_ in CROSSINGS:
        body = [line for bench, _ in BENCHES for line in outcome[crossing, bench]]
        text += [crossing, "~" * len(crossing), ""] + rst_table(heading, body)
    with open(PAGE, "w") as page:
        page.write("\n".join(text))


def main():
    began = time.monotonic()
    dirty = any(not line.endswith("doc/crossings.rst")
                for line in git("status", "--porcelain").splitlines())
    commit = git("rev-parse", "--short", "HEAD").strip()
    commit += " with uncommitted changes" if dirty else ""

    # copy the tree and build it
    print(f"crossings: copying the tree at {commit} into {os.path.relpath(TREE, ROOT)}", flush=True)
    copy_tree()
    built = subprocess.run(["make", "-k", "all"], cwd=TREE, capture_output=True, text=True)
    if built.returncode:
        print(built.stdout[-2000:] + built.stderr[-2000:], flush=True)
        print("crossings: make all failed in the copy, benches that need its output will fail",
              flush=True)
    add_crossings()
    rows = load_rows(CONFIG)

    # run every bench at every crossing
    jobs = [(crossing, bench) for bench, _ in BENCHES for crossing, *_ in CROSSINGS]
    print(f"crossings: {len(jobs)} runs, {PARALLEL} at a time", flush=True)
    outcome = {}
    broken = []
    with ThreadPoolExecutor(PARALLEL) as pool:
        running = {pool.submit(simulate, job): job for job in jobs}
        for count, done in enumerate(as_completed(running), 1):
            crossing, bench = job = running[done]
            code, seconds = done.result()
            ran, outcome[job] = results(crossing, bench, rows)
            state = f"signoff exit {code}"
            if not ran:
                state = "no figure, " + outcome[job][0][-1]
                broken.append(job)
            print(f"crossings: [{count}/{len(jobs)}] {bench} at {crossing}, {state}, "
                  f"{seconds:.0f} s", flush=True)

    # write the page even when a bench broke
    wall = time.monotonic() - began
    write_page(commit, wall, outcome)
    print(f"crossings: wrote {os.path.relpath(PAGE, ROOT)} after {wall:.0f} s", flush=True)
    for crossing, bench in broken:
        print(f"crossings: {bench} did not run at {crossing}", flush=True)
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
