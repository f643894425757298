#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# node_caps.py : total extracted capacitance on each net
# ----------------------------------------------------------------------------

import re
import sys
from collections import Counter

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match or match[2].lower() not in SCALE:
        raise ValueError(f"not a capacitance: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def node_caps(path):
    total, coupling = Counter(), Counter()
    for line in open(path):
        words = line.split()
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        value = farads(words[3])
        for net in words[1:3]:
            total[net] += value
        if "0" not in words[1:3] and "vss" not in words[1:3]:
            coupling[tuple(sorted(words[1:3]))] += value
    if not total:
        raise ValueError(f"no capacitor in {path}")
    return total, coupling


if __name__ == "__main__":
    total, coupling = node_caps(sys.argv[1])
    print(f"{'net':12s} {'total fF':>9s}")
    for net, value in sorted(total.items(), key=lambda item: -item[1]):
        print(f"{net:12s} {value * 1e15:9.1f}")
    print(f"\n{'coupling':24s} {'fF':>6s}")
    for pair, value in coupling.most_common(8):
        print(f"{pair[0] + ' - ' + pair[1]:24s} {value * 1e15:6.1f}")
