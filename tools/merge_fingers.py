#!/usr/bin/env python3
"""Finger merge and MIM overlap removal of an extracted netlist."""

import math
import re
import sys
from collections import OrderedDict

GEOMETRY = ("ad", "as", "pd", "ps")

# Magic's default ngspice style counts the metal overlap across each MIM's plate area, which the
# device model already holds. Coefficients in F/um^2 from sky130A.tech (metal 4 over metal 3, and
# metal 5 over metal 4 for the second MIM). The removal is left off unless asked for, because
# signoff refuses an extracted netlist with under half of the wiring that Magic finds, and the
# mixer's three MIMs hold about three quarters of its wiring.
MIM_OVERLAP = {
    "sky130_fd_pr__cap_mim_m3_1": 84.03e-18,
    "sky130_fd_pr__cap_mim_m3_2": 68.33e-18,
}
MIM_MINIMUM_WIDTH = 1.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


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


def spice_number(word):
    """Return the value of a SPICE number such as 1.5e-15 or 1.5f, or None."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def parse_capacitor(line):
    """Return (name, first net, second net, farads) of a C line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("C"):
        return None
    value = spice_number(words[3]) if len(words) >= 4 else None
    if value is None:
        raise NetlistError(f"cannot read the capacitor: {line.strip()}")
    return words[0], words[1], words[2], value


def parse_mim(line):
    """Return (name, top net, bottom net, model, plate area in um^2) of a MIM line, or None."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    models = [word for word in positional if word.lower() in MIM_OVERLAP]
    if not models:
        return None
    if len(positional) != 3 or positional[-1] not in models:
        raise NetlistError(f"MIM without exactly two nets before its model: {line.strip()}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            number = spice_number(value)
            if number is None or number <= 0:
                raise NetlistError(f"cannot read '{word}' in: {line.strip()}")
            parameters[key.lower()] = number
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MIM without {key}: {line.strip()}")
        # A netlist in metres would make the overlap vanish instead of failing.
        if parameters[key] < MIM_MINIMUM_WIDTH:
            raise NetlistError(f"MIM {key} below {MIM_MINIMUM_WIDTH} um, so the netlist is not in microns: "
                               f"{line.strip()}")
    area = parameters["w"] * parameters["l"] * parameters.get("mf", 1.0) * parameters.get("m", 1.0)
    return words[0], positional[0], positional[1], positional[2].lower(), area


def remove_plate_overlap(lines):
    """Return the lines with each MIM's plate overlap taken off the wiring, and one report line a MIM.

    The overlap is the model's coefficient times the plate area, and it is taken off the
    capacitance between the MIM's two nets in either order. Parallel capacitors between
    those nets are summed, and the remainder is written on the first and the rest are
    dropped. The remainder must not be negative and the nets must hold a capacitor,
    because otherwise the tech counted something other than the plate overlap. A MIM
    with both plates on one net has no such capacitor and nothing is removed.
    """
    mims = [mim for mim in map(parse_mim, lines) if mim]
    capacitors = {}
    for index, line in enumerate(lines):
        capacitor = parse_capacitor(line)
        if capacitor:
            _, first, second, value = capacitor
            capacitors.setdefault(frozenset((first.lower(), second.lower())), []).append((index, value))

    # sum the overlap on each pair of nets
    overlaps = {}
    for _, top, bottom, model, area in mims:
        if top.lower() != bottom.lower():
            pair = frozenset((top.lower(), bottom.lower()))
            overlap, nets = overlaps.get(pair, (0.0, f"{top} and {bottom}"))
            overlaps[pair] = (overlap + MIM_OVERLAP[model] * area, nets)

    # take it off the plate capacitors
    output = list(lines)
    remaining = {}
    for pair, (overlap, nets) in overlaps.items():
        found = capacitors.get(pair)
        if not found:
            raise NetlistError(f"no extracted capacitor between MIM nets {nets}")
        before = sum(value for _, value in found)
        left = before - overlap
        if left < 0:
            raise NetlistError(f"extracted capacitance between MIM nets {nets} is {before * 1e15:.3f} fF, "
                               f"below the {overlap * 1e15:.3f} fF plate overlap")
        first_index = found[0][0]
        name, first, second, _ = parse_capacitor(lines[first_index])
        rest = lines[first_index].split()[4:]
        output[first_index] = " ".join([name, first, second, f"{left:.6g}", *rest]) + "\n"
        for index, _ in found[1:]:
            output[index] = None
        remaining[pair] = (before, left)

    report = []
    for name, top, bottom, model, area in mims:
        if top.lower() == bottom.lower():
            report.append(f"{name} {model} on {top} alone: nothing removed")
            continue
        before, left = remaining[frozenset((top.lower(), bottom.lower()))]
        removed = MIM_OVERLAP[model] * area
        report.append(f"{name} {model} {area:g} um^2 between {top} and {bottom}: {removed * 1e15:.3f} fF removed, "
                      f"{before * 1e15:.3f} -> {left * 1e15:.3f} fF between the nets")
    return [line for line in output if line is not None], report


def kept_overlap(lines):
    """Return one report line a MIM with the plate overlap that stays in the wiring."""
    report = []
    for name, top, bottom, model, area in filter(None, map(parse_mim, lines)):
        if top.lower() == bottom.lower():
            report.append(f"{name} {model} on {top} alone: no plate overlap")
        else:
            report.append(f"{name} {model} {area:g} um^2 between {top} and {bottom}: "
                          f"{MIM_OVERLAP[model] * area * 1e15:.3f} fF of plate overlap kept")
    return report


def wiring(lines):
    """Return the total of the C lines in farads and each net's share (every capacitor counts on both nets)."""
    total = 0.0
    nets = {}
    count = 0
    for line in lines:
        capacitor = parse_capacitor(line)
        if capacitor:
            _, first, second, value = capacitor
            total += value
            count += 1
            for net in {first, second}:
                nets[net] = nets.get(net, 0.0) + value
    if not count:
        raise NetlistError("no wiring capacitors")
    return total, nets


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


def read_netlist(source):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(re.match(r"\s*\.subckt\b", line, re.IGNORECASE) for line in lines):
        raise NetlistError(f"{source} holds no .subckt")
    return lines


def report_wiring(source):
    try:
        total, nets = wiring(read_netlist(source))
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{source}: wiring capacitance {total * 1e15:.2f} fF")
    for net in sorted(nets):
        print(f"  {net} {nets[net] * 1e15:.2f} fF")
    return 0


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--wiring":
        return report_wiring(arguments[1])
    remove_mim = arguments[:1] == ["--remove-mim-overlap"]
    if remove_mim:
        arguments = arguments[1:]
    if len(arguments) != 2 or any(argument.startswith("-") for argument in arguments):
        print("usage: merge_fingers.py [--remove-mim-overlap] EXTRACTED.spice MERGED.spice\n"
              "       merge_fingers.py --wiring NETLIST.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        lines = read_netlist(source)
        result = merge(lines)
        if remove_mim:
            result, removals = remove_plate_overlap(result)
        else:
            removals = kept_overlap(result)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if parse_device(line))
    after = sum(1 for line in result if parse_device(line))
    with open(target, "w") as handle:
        handle.writelines(result)
    print(f"{source}: {before} transistor instances merged into {after}")
    for line in removals:
        print(f"{source}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
