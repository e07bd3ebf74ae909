#!/usr/bin/env python3
"""Lowest supply at which the write testbench still writes, with the assist on and off.

Reads spec/values.csv of `signoff sim ... write` runs swept over vdd and nbl, and prints one
line a setting: the lowest supply whose write took, with every supply above it also taking.
"""

import csv
import re
import sys
from collections import defaultdict


def lowest_writing(rows):
    """rows: (vdd, written) pairs. The lowest vdd from which every higher vdd wrote."""
    if not rows:
        raise ValueError("no runs")
    lowest = None
    for vdd, written in sorted(rows, reverse=True):
        if not written:
            break
        lowest = vdd
    return lowest


def read_runs(path):
    """{nbl: [(vdd, written)]} from the write_1v30 rows that the sweep re-runs at each setting."""
    runs = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if not row["row"].startswith("write_1v30"):
                continue
            where = row["where"]
            vdd = re.search(r"vdd=([\d.]+)", where)
            nbl = re.search(r"nbl=([\d.]+)", where)
            if not vdd or not nbl or row["value"] == "":
                raise ValueError(f"unreadable run: {where}")
            runs[int(float(nbl.group(1)))].append((float(vdd.group(1)), float(row["value"]) >= 1))
    if not runs:
        raise ValueError(f"{path}: no write runs")
    return runs


def main(path):
    runs = read_runs(path)
    for nbl in sorted(runs):
        lowest = lowest_writing(runs[nbl])
        label = "assist on " if nbl else "assist off"
        text = "none" if lowest is None else f"{lowest:.2f} V"
        print(f"{label}: lowest writing supply {text} ({len(runs[nbl])} supplies run)")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError, KeyError) as exc:
        print(f"supply_sweep: {exc}", file=sys.stderr)
        sys.exit(1)
