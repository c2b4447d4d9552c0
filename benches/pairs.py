#!/usr/bin/env python3
"""ILFD23 wiring capacitance of the core's differential pairs"""
import os
import sys
from collections import Counter

# Mirrored nets of the drawn core, by their names in the extracted netlist
PAIRS = {"out": ("outp", "outn"), "x": ("xgyr_xp", "xgyr_xn"), "g": ("xinj_gp", "xinj_gn")}


def wiring(path):
    """Total extracted capacitance on each net, fF."""
    total = Counter()
    count = 0
    inside = False
    for line in open(path):
        words = line.split()
        if words[:2] == [".subckt", "ilfd_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) >= 4 and words[0][0] in "Cc":
            try:
                value = float(words[3]) * 1e15
            except ValueError:
                raise SystemExit(f"pairs: {path}: unreadable capacitor line: {line.strip()}")
            total[words[1]] += value
            total[words[2]] += value
            count += 1
    if not count:
        raise SystemExit(f"pairs: {path} holds no extracted capacitance")
    return total


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"]
    total = wiring(path)
    worst = 0.0
    for name, (p, n) in PAIRS.items():
        for net in (p, n):
            if net not in total:
                raise SystemExit(f"pairs: {path} has no capacitance on {net}")
        apart = abs(total[p] - total[n]) / ((total[p] + total[n]) / 2) * 100
        worst = max(worst, apart)
        print(f"pairs: {p} {total[p]:.2f} fF, {n} {total[n]:.2f} fF, {apart:.2f}% apart", file=sys.stderr)
        print(f"wire_{p}_ff = {total[p]:.3f}")
        print(f"wire_{n}_ff = {total[n]:.3f}")
        print(f"apart_{name}_pct = {apart:.3f}")
    print(f"worst_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
