#!/usr/bin/env python3
"""Netlist comparison of two SPICE subcircuits."""

# Run as: tools/same_netlist.py tests/cases/lna.before.spice build/netlists/lna.spice

import sys
from collections import Counter

SHOWN = 10


class NetlistError(ValueError):
    """A netlist that cannot be read or holds no subcircuit."""


def statements(path):
    """Return the netlist's statements with continuations joined, comments and blank lines dropped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    joined = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not joined:
                raise NetlistError(f"{path} starts with a continuation line")
            words[0] = words[0][1:]
            joined[-1] += [word for word in words if word]
        else:
            joined.append(words)
    return [" ".join(words) for words in joined]


def split(path):
    """Return the .subckt header lines and the multiset of every other statement."""
    found = statements(path)
    headers = [line for line in found if line.lower().startswith(".subckt ")]
    if not headers:
        raise NetlistError(f"{path} holds no .subckt")
    return headers, Counter(line for line in found if line not in headers)


def show(sign, lines):
    listed = sorted(lines.elements())
    for line in listed[:SHOWN]:
        print(f"{sign} {line}")
    if len(listed) > SHOWN:
        print(f"{sign} ... and {len(listed) - SHOWN} more")


def main():
    if len(sys.argv) != 3:
        print("usage: tools/same_netlist.py NETLIST_A NETLIST_B", file=sys.stderr)
        return 2
    first, second = sys.argv[1:]
    try:
        header_a, body_a = split(first)
        print(f"{first}: {sum(body_a.values())} statements in {header_a[0].split()[1]}")
        header_b, body_b = split(second)
        print(f"{second}: {sum(body_b.values())} statements in {header_b[0].split()[1]}")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # compare the subcircuit lines, ports in order
    same = True
    if header_a != header_b:
        same = False
        print("subcircuit lines differ:")
        for line in header_a:
            print(f"- {line}")
        for line in header_b:
            print(f"+ {line}")

    # compare the statements as a multiset, order ignored
    only_a, only_b = body_a - body_b, body_b - body_a
    if only_a or only_b:
        same = False
        print(f"statements differ: {sum(only_a.values())} only in {first}, {sum(only_b.values())} only in {second}")
        show("-", only_a)
        show("+", only_b)

    print("same netlist" if same else "netlists differ")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
