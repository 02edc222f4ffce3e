#!/usr/bin/env python3
"""Wiring capacitance of the core's tap nets and arbiter inputs, from Magic's extracted netlist.

usage: tap_caps.py EXT_SPICE

A net's wiring capacitance is the sum of every C element on it, to ground and coupling alike.
Prints the slow and fast tap of each stage with their difference, then SB and FB of each arbiter.
Exits non-zero if the file has no C elements or a net is missing.
"""
import re
import sys
from collections import defaultdict

STAGES = range(7)
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3, "u": 1e9}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"capacitor value {text!r}")
    unit = match.group(2).lower()[:1]
    return float(match.group(1)) * SCALE[unit]


def net_caps(lines):
    caps = defaultdict(float)
    count = 0
    for line in lines:
        words = line.split()
        if len(words) < 4 or not words[0][:1] in "Cc":
            continue
        value = femtofarads(words[3])
        caps[words[1]] += value
        caps[words[2]] += value
        count += 1
    return caps, count


def main(path):
    with open(path) as handle:
        caps, count = net_caps(handle)
    if count == 0:
        print(f"{path}: no capacitors; was it extracted with capacitance?")
        return 1
    pairs = [(f"S{k}", f"F{k}") for k in STAGES] + [(f"a{k}_sb", f"a{k}_fb") for k in STAGES]
    missing = [net for pair in pairs for net in pair if net not in caps]
    if missing:
        print(f"{path}: nets not found: {' '.join(missing)}")
        return 1

    print(f"{count} capacitors in {path}; wiring capacitance in fF (C elements, ground and coupling)")
    print(f"{'tap':>4} {'slow':>8} {'fast':>8} {'s-f':>8} {'s-f %':>7}")
    for slow, fast in pairs[:7]:
        difference = caps[slow] - caps[fast]
        print(f"{slow[1:]:>4} {caps[slow]:8.3f} {caps[fast]:8.3f} {difference:8.3f} "
              f"{100 * difference / caps[fast]:7.2f}")
    print(f"{'arb':>4} {'SB':>8} {'FB':>8} {'SB-FB':>8}")
    for sb, fb in pairs[7:]:
        print(f"{sb[1]:>4} {caps[sb]:8.3f} {caps[fb]:8.3f} {caps[sb] - caps[fb]:8.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
