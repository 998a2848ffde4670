"""Waveform file reader."""

import os
import re

import numpy as np

from .common import MeasurementError

SCALES = ("time", "frequency")


def read_wrdata(path, columns=()):
    """Read a file written by ngspice's wrdata and return {name: array}.

    The deck must set both options before it writes, so that the file holds
    one shared scale column and a header line of names::

        set wr_singlescale
        set wr_vecnames
        let ifd = v(ifp) - v(ifn)
        wrdata conversion.dat port ifp ifn ifd

    The first line holds the names, separated by blanks. The first name is
    the scale (time or frequency), and every later name is one vector. A
    complex vector (AC data) appears as two adjacent columns with the same
    name, its real and imaginary parts, and is returned as one complex
    array. Every other line is one point and holds exactly one number for
    each column. The scale must increase strictly from row to row.

    A deck that writes every vector of a plot (wrdata all) repeats the
    scale as the second column, and that copy is dropped.

    Names are returned in lower case, and a node voltage written as v(port)
    is returned as port, so a deck can write either form. A vector made
    with let keeps its own name. Current vectors keep their form, for
    example i(vdda) or vdda#branch.

    Any of these raises MeasurementError: a missing or empty file, a header
    with a repeated name that is not a complex pair, a row with the wrong
    count of numbers or a word that is not a number, a value that is not
    finite, fewer than two points, a scale that does not increase strictly,
    and a name in columns that the file lacks.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header
    names = [_plain(word) for word in lines[0].split()]
    if names[0] not in SCALES:
        raise MeasurementError(f"{path}: first column is '{names[0]}', not time or frequency "
                               "(set wr_singlescale and wr_vecnames before wrdata)")
    layout = _layout(path, names)

    # rows
    table = np.empty((len(lines) - 1, len(names)))
    for row, line in enumerate(lines[1:]):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{row + 2}: {len(words)} values where the header names {len(names)}")
        try:
            table[row] = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{row + 2}: cannot read '{line.strip()[:60]}'") from None
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasurementError(f"{path}:{row + 2}: value that is not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise MeasurementError(f"{path}:{row + 3}: {names[0]} does not increase")

    # scale written twice by wrdata all
    if len(names) > 1 and names[1] == names[0]:
        if not np.array_equal(table[:, 0], table[:, 1]):
            raise MeasurementError(f"{path}: the second {names[0]} column differs from the scale")
        table = np.delete(table, 1, axis=1)
        names = names[:1] + names[2:]
        layout = _layout(path, names)

    # vectors
    data = {}
    for name, (first, count) in layout.items():
        data[name] = table[:, first] if count == 1 else table[:, first] + 1j * table[:, first + 1]
    missing = [name for name in (_plain(name) for name in columns) if name not in data]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {', '.join(data)})")
    return data


def _plain(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^(),]+)\)", name)
    return match[1] if match else name


def _layout(path, names):
    """Map each name to its first column and its count of columns (2 for a complex pair)."""
    layout, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in layout:
            raise MeasurementError(f"{path}: column name '{name}' repeats")
        count = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        layout[name] = (index, count)
        index += count
    return layout
