"""Extracted capacitance of the LO split's I and Q nodes, and the mismatch between twins."""

import os
import sys
from pathlib import Path

from layout.merge_fingers import ParseError, logical_lines, number

TWINS = {
    "i_q_mismatch_ff": [("i_p", "q_p"), ("i_n", "q_n")],
    "ib_qb_mismatch_ff": [("ib_p", "qb_p"), ("ib_n", "qb_n")],
}
NODES = [node for pairs in TWINS.values() for pair in pairs for node in pair]


class CapacitanceError(Exception):
    pass


def farads(text, line):
    try:
        return number(text, line)
    except (ParseError, ValueError):
        raise CapacitanceError(f"cannot read the value {text!r} in {line!r}") from None


def capacitors(text):
    """Each capacitor element of a flat netlist as (net, net, farads)."""
    try:
        lines = logical_lines(text)
    except ParseError as error:
        raise CapacitanceError(str(error)) from None
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4 or "=" in words[3]:
            raise CapacitanceError(f"cannot read the capacitor {line!r}")
        found.append((words[1].lower(), words[2].lower(), farads(words[3], line)))
    return found


def node_capacitance(text, nodes=NODES):
    """Total capacitance on each node in fF; one between two of the nodes counts for both."""
    totals = dict.fromkeys(nodes, 0.0)
    seen = set()
    for first, second, value in capacitors(text):
        for net in {first, second}:
            if net in totals:
                totals[net] += value * 1e15
                seen.add(net)
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise CapacitanceError(f"no capacitor on {', '.join(missing)}")
    return totals


def mismatches(totals):
    return {name: max(abs(totals[a] - totals[b]) for a, b in pairs) for name, pairs in TWINS.items()}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print("usage: python3 -m layout.node_capacitance [NETLIST]", file=sys.stderr)
        return 2
    source = args[0] if args else os.environ.get("SIGNOFF_NETLIST")
    if not source:
        print("node_capacitance: name a netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        path = Path(source)
        if not path.is_file():
            raise CapacitanceError(f"no netlist {path}")
        totals = node_capacitance(path.read_text())
    except CapacitanceError as error:
        print(f"node_capacitance: {error}", file=sys.stderr)
        return 1
    for node in NODES:
        print(f"{node} = {totals[node]:.4f}")
    for name, value in mismatches(totals).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
