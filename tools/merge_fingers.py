#!/usr/bin/env python3
"""Finger merge of an extracted netlist."""

import re
import sys
from collections import OrderedDict

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged safely."""


def parse_device(line):
    """Return (name, nodes, model, {parameter: value}) of an X line, or None for a line that is not a transistor."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or "fet" not in positional[-1]:
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                parameters[key.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"cannot read '{word}' in: {line.strip()}") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line.strip()}")
    return words[0], positional[:4], positional[4], parameters


def merge(lines):
    """Return the netlist lines with each transistor's fingers joined into one instance.

    Fingers are instances of one model with the same gate, body and
    length whose drain and source are the same pair of nets in either
    order. The merged instance carries the summed width, nf equal to the
    count of fingers, and the summed junction areas and perimeters, taken
    in the orientation that most of its fingers have. An instance whose
    four terminals are one net (a shorted dummy) is dropped, since it
    carries no current and its junctions see no voltage. Every other line
    is kept in place, and the merged instances take the place of their
    first finger.
    """
    groups = OrderedDict()
    output = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not supported; extract with one line a device")
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = device
        if drain == gate == source == body:
            continue
        key = (model, gate, body, parameters["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append(((drain, source), parameters))

    merged = []
    for index, item in enumerate(output):
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, body, length, _ = item
        fingers = groups[item]
        orientations = [pair for pair, _ in fingers]
        drain, source = max(set(orientations), key=lambda pair: (orientations.count(pair), pair))
        total = {key: 0.0 for key in ("w", *GEOMETRY)}
        count = 0
        for (finger_drain, _), parameters in fingers:
            same = finger_drain == drain
            total["w"] += parameters["w"]
            total["ad"] += parameters.get("ad" if same else "as", 0.0)
            total["as"] += parameters.get("as" if same else "ad", 0.0)
            total["pd"] += parameters.get("pd" if same else "ps", 0.0)
            total["ps"] += parameters.get("ps" if same else "pd", 0.0)
            count += int(round(parameters.get("nf", 1.0)))
        values = " ".join(f"{key}={total[key]:.6g}" for key in GEOMETRY)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} {values} "
                      f"w={total['w']:.6g} l={length:.6g} nf={count}\n")
    return merged


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            lines = handle.readlines()
        if not any(re.match(r"\s*\.subckt\b", line, re.IGNORECASE) for line in lines):
            raise NetlistError(f"{source} holds no .subckt")
        result = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if parse_device(line))
    after = sum(1 for line in result if parse_device(line))
    with open(target, "w") as handle:
        handle.writelines(result)
    print(f"{source}: {before} transistor instances merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
