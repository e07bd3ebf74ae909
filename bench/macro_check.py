#!/usr/bin/env python3
"""Counts the errors of a macro testbench from its sampled nodes.

Usage (from the project root, after the deck ran in $SIGNOFF_DIR):
    python3 bench/macro_check.py function
    python3 bench/macro_check.py checkerboard

The deck writes samples.txt (wrdata: a time and a value column for every vector), and
bench/NAME.json, written by bench/make_benches.py, says what each sample must be.
A level is read as 1 above VDD/2.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


class BenchError(ValueError):
    pass


def load_samples(path, vectors):
    """Time axis and a dict of vector name to samples."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: {exc}") from exc
    if data.shape[1] != 2 * len(vectors):
        raise BenchError(f"{path}: {data.shape[1]} columns for {len(vectors)} vectors")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too few rows or a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(vectors)}


def bit(value, vdd):
    return int(value > vdd / 2)


def at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise BenchError(f"no sample at {when:.3e} s")
    return float(np.interp(when, time, values))


def function_errors(expect, time, samples, vdd):
    """Wrong bits read, plus every Q bit or word line that moved in a deselected cycle."""
    errors = 0
    for read in expect["reads"]:
        for index in range(expect["bits"]):
            seen = bit(at(time, samples[f"v(q{index})"], read["strobe"]), vdd)
            errors += seen != (read["data"] >> index) & 1

    for cycle in expect["deselected"]:
        window = (time >= cycle["start"]) & (time < cycle["stop"])
        if not np.any(window):
            raise BenchError("no sample inside the deselected cycle")
        for index in range(expect["bits"]):
            q = samples[f"v(q{index})"][window]
            held = at(time, samples[f"v(q{index})"], cycle["start"])
            errors += bool(np.max(np.abs(q - held)) > 0.1 * vdd)
        for row in range(expect["rows"]):
            errors += bool(np.max(samples[f"v(xmacro.wl{row})"][window]) > 0.1 * vdd)
    return errors


def checkerboard_counts(expect, time, samples, vdd):
    """(errors, flips) of a checkerboard run sampled once a cycle.

    Sample k lies after cycle k - 1 and before cycle k.  Every cell must start at the
    complement of its target, or the run proves nothing and is refused.  errors counts
    wrong bits read back plus cells that do not hold their target after the write pass
    (a cell that no address reaches keeps its complement).  flips counts cells that
    changed while another cell was written or read: before their own write, or after
    they had taken their value.
    """
    period = expect["period"]
    cycles = expect["cycles"]
    if len(time) < len(cycles) + 1 or abs(time[1] - time[0] - period) > 1e-3 * period:
        raise BenchError("samples are not one a cycle")

    written_in = {}
    for index, cycle in enumerate(cycles):
        if cycle["kind"] == "write":
            word = cycle["word"]
            for index_bit in range(expect["bits"]):
                row, column = word >> 1, 2 * index_bit + (word & 1)
                written_in[(row, column)] = index
    last_write = max(written_in.values(), default=0)

    errors = 0
    flips = 0
    for cell in expect["cells"]:
        key = (cell["row"], cell["column"])
        name = f"v(xmacro.xcolumn{cell['column']}.xcell{cell['row']}_q)"
        states = [bit(value, vdd) for value in samples[name][: len(cycles) + 1]]
        target = cell["target"]
        if states[0] != 1 - target:
            raise BenchError(f"cell {key} does not start at the complement of its target")

        errors += states[last_write + 1] != target
        own = written_in.get(key)
        if own is None:
            continue
        before = states[: own + 1]
        after = states[own + 1:]
        took = after[0] == target
        if any(state != 1 - target for state in before) or (took and any(state != target for state in after)):
            flips += 1

    for index, cycle in enumerate(cycles):
        if cycle["kind"] != "read":
            continue
        for index_bit in range(expect["bits"]):
            seen = bit(samples[f"v(q{index_bit})"][index + 1], vdd)
            errors += seen != (cycle["data"] >> index_bit) & 1
    return errors, flips


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise BenchError("SIGNOFF_VDD is not set to a number") from exc
    expect = json.loads((HERE / f"{bench}.json").read_text())
    time, samples = load_samples(folder / "samples.txt", expect["vectors"])
    if bench == "function":
        print(f"errors = {function_errors(expect, time, samples, vdd)}")
    elif bench.startswith("checkerboard"):
        errors, flips = checkerboard_counts(expect, time, samples, vdd)
        print(f"errors = {errors}")
        print(f"flips = {flips}")
    else:
        raise BenchError(f"unknown bench {bench}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (BenchError, IndexError, OSError) as exc:
        print(f"macro_check: {exc}", file=sys.stderr)
        sys.exit(1)
