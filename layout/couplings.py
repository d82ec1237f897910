#!/usr/bin/env python3
"""Wiring capacitance of the sensitive nets in an extracted core: couplings.py NETLIST.

Reads the Cw lines that Magic writes (capacitance only) and prints, for each amplifier gate and
each summing node, its total wiring capacitance and its coupling to the outputs and to every
control line, in fF.
"""

import sys

GATES = ["xamp_pgate_p", "xamp_pgate_n", "xamp_ngate_p", "xamp_ngate_n", "sump", "sumn"]
OTHERS = ["outp", "outn", "az1", "az1_b", "az2", "az2_b", "hold", "p1", "p1_b", "p2", "p2_b", "bt", "bx"]


def couplings(path):
    pairs = {}
    with open(path) as netlist:
        for line in netlist:
            if line.startswith("Cw"):
                _, a, b, value = line.split()[:4]
                pairs[frozenset((a, b))] = pairs.get(frozenset((a, b)), 0.0) + float(value) * 1e15
    if not pairs:
        sys.exit(f"{path}: no Cw lines, so this is not a Magic extraction with capacitance")
    return pairs


def main(path):
    pairs = couplings(path)
    missing = [net for net in GATES if not any(net in pair for pair in pairs)]
    if missing:
        sys.exit(f"{path}: no capacitance on {', '.join(missing)}")
    print("| net | total | " + " | ".join(OTHERS) + " |")
    print("|---" * (len(OTHERS) + 2) + "|")
    for net in GATES:
        total = sum(value for pair, value in pairs.items() if net in pair)
        row = [f"{pairs.get(frozenset((net, other)), 0.0):.2f}" for other in OTHERS]
        print(f"| {net} | {total:.2f} | " + " | ".join(row) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
