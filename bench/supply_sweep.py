#!/usr/bin/env python3
"""Lowest supply at which the write testbench still writes, with the assist on and off.

Usage: python3 bench/supply_sweep.py build/supply_sweep/spec/write
Reads the run folders of `signoff sim ... write` swept over vdd and nbl (named like
fs_hot_nbl_1.0_temp_-40.0_vdd_1.2) and prints one line a setting: the lowest supply whose
write took, with every supply above it also taking. A run that printed no value (the word
line never opened) counts as no write, and is reported.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

RUN = re.compile(r"_nbl_(?P<nbl>[\d.]+)_.*_vdd_(?P<vdd>[\d.]+)$")
WRITTEN = re.compile(r"^written\s*=\s*(\S+)", re.M)


def lowest_writing(rows):
    """rows: (vdd, written) pairs, written None for a run with no access. The lowest vdd from
    which every higher vdd wrote."""
    if not rows:
        raise ValueError("no runs")
    lowest = None
    for vdd, written in sorted(rows, key=lambda row: row[0], reverse=True):
        if not written:
            break
        lowest = vdd
    return lowest


def read_runs(folder):
    """{nbl: [(vdd, written)]} from the run folders under folder."""
    runs = defaultdict(list)
    for run in sorted(Path(folder).iterdir()):
        match = RUN.search(run.name)
        if not run.is_dir() or not match:
            continue
        log = (run / "run.log").read_text(errors="replace")
        found = WRITTEN.findall(log)
        written = None if not found else float(found[-1]) >= 0.5
        runs[int(float(match["nbl"]))].append((float(match["vdd"]), written))
    if not runs:
        raise ValueError(f"{folder}: no write runs")
    return runs


def main(folder):
    runs = read_runs(folder)
    for nbl in sorted(runs):
        lowest = lowest_writing(runs[nbl])
        label = "assist on " if nbl else "assist off"
        text = "none" if lowest is None else f"{lowest:.2f} V"
        void = sorted(vdd for vdd, written in runs[nbl] if written is None)
        note = f", no access at {', '.join(f'{vdd:.2f}' for vdd in void)} V" if void else ""
        print(f"{label}: lowest writing supply {text} ({len(runs[nbl])} supplies run{note})")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError, IndexError) as exc:
        print(f"supply_sweep: {exc}", file=sys.stderr)
        sys.exit(1)
