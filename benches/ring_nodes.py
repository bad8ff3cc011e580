#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_nodes.py  extracted capacitance of the ring's sixteen nodes
# ----------------------------------------------------------------------------

import os
import sys
from collections import Counter

from dunlin import stimulus

CELL  = "dunlin_ring"
NODES = [f"o{k}" for k in range(8)] + [f"ob{k}" for k in range(8)]


def node_capacitance(path):
    """Total capacitance on each net of the ring's subcircuit, in F.

    A capacitor between two nets counts fully on both.
    """
    totals = Counter()
    inside = False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == CELL
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("c") and len(words) >= 4:
            value = stimulus.number(words[3])
            totals[words[1].lower()] += value
            totals[words[2].lower()] += value
    return totals


def main():
    totals = node_capacitance(os.environ["SIGNOFF_NETLIST"])
    missing = [node for node in NODES if totals[node] <= 0]
    if missing:
        print(f"nodes: no extracted capacitance on {', '.join(missing)}", file=sys.stderr)
        return 1

    values = [totals[node] for node in NODES]
    mean = sum(values) / len(values)
    for node, value in zip(NODES, values):
        print(f"{node}_ff = {value * 1e15:.4g}")
    print(f"mean_ff = {mean * 1e15:.4g}")
    print(f"above_pct = {(max(values) / mean - 1) * 100:.4g}")
    print(f"below_pct = {(1 - min(values) / mean) * 100:.4g}")
    print(f"spread_pct = {max(max(values) / mean - 1, 1 - min(values) / mean) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
