#!/usr/bin/env python3
"""Sequencer window arithmetic: the window bounds of rtl/sequencer.sv and the pulse band they accept."""

import math
import os
import re
import sys

SYNC_NS = 1000.0
SKEW_NS = 100.0
APERTURE_NS = 3.0

# Pulse band about the nominal SYNC edge, from the timing contract
START_BAND = (-270.0, -120.0)
END_BAND = (80.0, 240.0)


# Window bounds in samples after the SYNC rise, read from the RTL: floor((N * numerator + offset) / 64)
RTL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "sequencer.sv")
BOUND = re.compile(r"wire \[6:0\] (\w+) = scaled\(period, 6'd(\d+), 8'd(\d+)\);")
NAMES = ("low_mid_first", "low_mid_last", "low_edge_before", "low_edge_after", "high_edge_before", "high_edge_after",
         "high_mid_first", "high_mid_last")


def read_bounds(path=RTL):
    with open(path) as handle:
        found = {name: (int(numerator), int(offset)) for name, numerator, offset in BOUND.findall(handle.read())}
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    return found


FRACTIONS = read_bounds()


def scaled(count, name):
    numerator, offset = FRACTIONS[name]
    return (count * numerator + offset) >> 6


def bounds(count):
    return {
        "low_mid": (scaled(count, "low_mid_first"), scaled(count, "low_mid_last")),
        "low_edge": (scaled(count, "low_edge_before"), scaled(count, "low_edge_after")),
        "high_edge": (scaled(count, "high_edge_before"), scaled(count, "high_edge_after")),
        "high_mid": (scaled(count, "high_mid_first"), scaled(count, "high_mid_last")),
    }


def out_of_order(count):
    """Name the first pair of windows that overlap or come out of sequence at this count, or return None."""
    window = bounds(count)
    low_before, low_after = window["low_edge"]
    high_before, high_after = window["high_edge"]
    checks = (
        ("state A's high window ends before its low window", high_after - 1 < window["low_mid"][0]),
        ("state A's low window ends before its high window", window["low_mid"][1] < count - high_before),
        ("state B's low window ends before its high window", low_after - 1 < window["high_mid"][0]),
        ("state B's high window ends before its low window",
         window["high_mid"][1] < count - 2 and (low_before == 0 or window["high_mid"][1] < count - low_before)),
        ("every window holds a sample", min(window["low_mid"][1] - window["low_mid"][0], low_after - 1) >= 0),
    )
    for text, holds in checks:
        if not holds:
            return text
    return None


def counts(ratio):
    """Every count that a SYNC period of ratio CLK periods can give, an edge sample moved by a whole CLK included."""
    return [n for n in range(math.floor(ratio) - 1, math.ceil(ratio) + 2) if abs(n - ratio) <= 1.0]


def spans(clock_mhz):
    """Return, for one CLK, each window's earliest and latest sample time in ns from the SYNC rise, per count.

    A sample j after the rise lies between j and j + 1 CLK periods after the SYNC edge, and a window that starts
    before the rise starts from a count that can differ from the period it lies in by one.
    """
    period = 1e3 / clock_mhz
    ratio = SYNC_NS / period
    found = {"low_mid": [], "low_edge": [], "high_edge": [], "high_mid": []}
    for count in counts(ratio):
        window = bounds(count)
        for previous in counts(ratio):
            for name in ("low_edge", "high_edge"):
                before, after = window[name]
                first = min(count - before - previous, 0) if before else 0
                found[name].append((first * period, after * period))
        for name in ("low_mid", "high_mid"):
            found[name].append((window[name][0] * period, (window[name][1] + 1) * period))
    return period, found


def samples_for_all_phases(clock_mhz, name, state_shift):
    """Yield, for each count pair and CLK phase, the sample times of one high window, from the state's own edge."""
    period = 1e3 / clock_mhz
    ratio = SYNC_NS / period
    for count in counts(ratio):
        window = bounds(count)
        for previous in counts(ratio):
            if name == "high_edge":
                before, after = window[name]
                first, last = min(count - before - previous, 0), after - 1
            else:
                first, last = window[name]
            for step in range(51):
                phase = step / 50.0
                yield [(phase + j) * period - state_shift for j in range(first, last + 1)]


def seen(clock_mhz, name, state_shift, start, end):
    """True when every count pair and CLK phase puts a sample of the high window inside the pulse."""
    return all(any(start + APERTURE_NS <= t <= end - APERTURE_NS for t in times)
               for times in samples_for_all_phases(clock_mhz, name, state_shift))


def centre_range(passes):
    """Find, by bisection to 1 ns, the range of pulse centres about zero for which passes(centre) holds."""
    if not passes(0.0):
        return (math.nan, math.nan)
    limits = []
    for direction in (-1.0, 1.0):
        inside, outside = 0.0, 600.0
        while outside - inside > 1.0:
            middle = (inside + outside) / 2.0
            if passes(direction * middle):
                inside = middle
            else:
                outside = middle
        limits.append(direction * inside)
    return tuple(limits)


def band(clock_mhz):
    """Return, in ns from each state's own SYNC edge, the limits that the low windows set on a pulse's start and
    end, and the centres at which the high window sees a pulse of the contract's shortest width."""
    period, found = spans(clock_mhz)
    half = SYNC_NS / 2.0
    width = END_BAND[0] - START_BAND[1]
    result = {}
    for state, high, low in (("A", "high_edge", "low_mid"), ("B", "high_mid", "low_edge")):
        low_first = min(early for early, _ in found[low])
        low_last = max(late for _, late in found[low])
        shift = 0.0 if state == "A" else half
        if state == "A":
            start_min, end_max = low_last - SYNC_NS, low_first
        else:
            start_min, end_max = low_last - half, low_first + SYNC_NS - half
        result[state] = {
            "start_min": start_min + APERTURE_NS,
            "end_max": end_max - APERTURE_NS,
            "centres": centre_range(lambda centre: seen(clock_mhz, high, shift, centre - width / 2.0,
                                                        centre + width / 2.0)),
        }
    return period, result


def main():
    failures = 0
    print("sequencer windows, samples after the SYNC rise for a count N")
    print(f"{'N':>4} {'low, mid':>10} {'low, edge':>12} {'high, edge':>12} {'high, mid':>10}")
    for count in (10, 16, 17, 25, 50):
        window = bounds(count)
        before, after = window["low_edge"]
        print(f"{count:>4} {window['low_mid'][0]:>4} to {window['low_mid'][1]:<3} "
              f"{-before:>4} to {after - 1:<5} {-window['high_edge'][0]:>4} to {window['high_edge'][1] - 1:<5} "
              f"{window['high_mid'][0]:>3} to {window['high_mid'][1]}")

    # Keep the windows in sequence at every count in the CLK range
    for count in range(9, 52):
        problem = out_of_order(count)
        if problem:
            print(f"count {count}: not so that {problem}")
            failures += 1

    # Hold the contract's band, moved by the SYNC skew, inside the accepted band across the CLK range
    width = END_BAND[0] - START_BAND[1]
    need_start = START_BAND[0] - SKEW_NS
    need_end = END_BAND[1] + SKEW_NS
    need_centres = (START_BAND[1] - SKEW_NS + width / 2.0, START_BAND[1] + SKEW_NS + width / 2.0)
    print(f"contract band with {SKEW_NS:.0f} ns of SYNC skew, about the SYNC edge seen: start after {need_start:.0f} ns, "
          f"end before {need_end:.0f} ns, a {width:.0f} ns pulse centred from {need_centres[0]:.0f} to {need_centres[1]:.0f} ns")
    worst = {"start": math.inf, "end": math.inf, "centre_early": math.inf, "centre_late": math.inf}
    for step in range(0, 161):
        clock_mhz = 10.0 + step * 0.25
        _, result = band(clock_mhz)
        for state in ("A", "B"):
            accepted = result[state]
            worst["start"] = min(worst["start"], need_start - accepted["start_min"])
            worst["end"] = min(worst["end"], accepted["end_max"] - need_end)
            worst["centre_early"] = min(worst["centre_early"], need_centres[0] - accepted["centres"][0])
            worst["centre_late"] = min(worst["centre_late"], accepted["centres"][1] - need_centres[1])
    for name, margin in worst.items():
        print(f"worst margin from 10 to 50 MHz, {name.replace('_', ' ')}: {margin:.1f} ns")
        failures += not margin >= 0.0

    # Print the accepted band at the named CLK frequencies
    for clock_mhz in (10.0, 16.3, 50.0):
        _, result = band(clock_mhz)
        for state in ("A", "B"):
            accepted = result[state]
            print(f"{clock_mhz:5.1f} MHz state {state}: start after {accepted['start_min']:7.1f} ns, "
                  f"end before {accepted['end_max']:7.1f} ns, a {width:.0f} ns pulse seen centred from "
                  f"{accepted['centres'][0]:.0f} to {accepted['centres'][1]:.0f} ns")
    print(f"window_band_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
