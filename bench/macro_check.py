#!/usr/bin/env python3
"""Counts the errors of a macro testbench from its sampled nodes.

Usage (from the project root, after the deck ran in $SIGNOFF_DIR):
    python3 bench/macro_check.py function
    python3 bench/macro_check.py function_repair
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


def cell_name(row, column):
    """The vector of a cell's node q on the extracted column."""
    return f"v(xmacro.xcolumn{column}.xcell{row}_q)"


def bit(value, vdd):
    return int(value > vdd / 2)


def at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise BenchError(f"no sample at {when:.3e} s")
    return float(np.interp(when, time, values))


def window_of(time, cycle):
    window = (time >= cycle["start"]) & (time < cycle["stop"])
    if not np.any(window):
        raise BenchError(f"no sample inside cycle {cycle['cycle']}")
    return window


def function_errors(expect, time, samples, vdd):
    """Wrong bits read, plus every Q bit or word line that moved in a deselected cycle."""
    errors = 0
    for read in expect["reads"]:
        for index in range(expect["bits"]):
            seen = bit(at(time, samples[f"v(q{index})"], read["strobe"]), vdd)
            errors += seen != (read["data"] >> index) & 1

    for cycle in expect["deselected"]:
        window = window_of(time, cycle)
        for index in range(expect["bits"]):
            q = samples[f"v(q{index})"][window]
            held = at(time, samples[f"v(q{index})"], cycle["start"])
            errors += bool(np.max(np.abs(q - held)) > 0.1 * vdd)
        for name in expect["word_lines"]:
            errors += bool(np.max(samples[name][window]) > 0.1 * vdd)
    return errors


def repair_errors(expect, time, samples, vdd):
    """The function errors, plus every access whose own word line (main or spare) did not
    open or in which another one rose above a tenth of VDD, and every checked cell node that
    does not hold its value at the two check times."""
    errors = function_errors(expect, time, samples, vdd)
    for access in expect["accesses"]:
        window = window_of(time, access)
        for name in expect["word_lines"]:
            peak = np.max(samples[name][window])
            if name == access["word_line"]:
                errors += bool(peak < 0.5 * vdd)
            else:
                errors += bool(peak > 0.1 * vdd)
    for check in expect["states"]:
        for cell in check["cells"]:
            name = cell_name(cell["row"], cell["column"])
            errors += bit(at(time, samples[name], check["time"]), vdd) != cell["value"]
    return errors


def compare_lead(expect, time, samples, vdd):
    """Shortest time, over the accesses, from the compare settling to WLE reaching a tenth of
    VDD. The compare has settled once EQL, EQH and the MISS line of the accessed row's A[4:3]
    group have made their last crossing of VDD/2 in the cycle, so a crossing after WLE gives a
    negative lead. An access in which none of
    them moves gives no figure. One in which, when WLE rises, the spare row is not fully
    selected (EQL and EQH high, MISS low) or a main access does not hold the spare row off
    (EQL or EQH low) with its own group free (MISS high) is an error."""
    leads = []
    wrong = 0
    for access in expect["accesses"]:
        window = window_of(time, access)
        t, wle = time[window], samples["v(xmacro.wle)"][window]
        rising = np.flatnonzero(wle > 0.1 * vdd)
        if rising.size == 0:
            raise BenchError(f"WLE does not rise in cycle {access['cycle']}")
        opened = rising[0]
        levels = {}
        for name in ("v(xmacro.eql)", "v(xmacro.eqh)", f"v(xmacro.miss{access['group']})"):
            line = samples[name][window]
            levels[name] = bit(line[opened], vdd)
            side = line > vdd / 2
            changes = np.flatnonzero(side[1:] != side[:-1])
            if changes.size:
                leads.append(t[opened] - t[changes[-1] + 1])
        eql, eqh, miss = levels.values()
        if access["word_line"] == "v(xmacro.swl)":
            wrong += not (eql and eqh and not miss)
        else:
            wrong += not ((not eql or not eqh) and miss)
    if not leads:
        raise BenchError("the compare does not move in any access")
    return min(leads), wrong


def checkerboard_counts(expect, time, samples, vdd):
    """(errors, flips) of a checkerboard run sampled once a cycle.

    Sample k lies after cycle k - 1 and before cycle k.  Every cell must start at the
    complement of its target, or the run proves nothing and is refused.  errors counts
    wrong bits read back plus cells that do not hold their target after the write pass
    (a cell that no address reaches keeps its complement).  flips counts cells that
    changed while another cell was written or read: before their own write, or after
    they had taken their value, and held cells (never addressed) that left their start.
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
        name = cell_name(cell["row"], cell["column"])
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

    # cells that no access reaches (the spare row with the repair off) hold their start
    for cell in expect["held"]:
        name = cell_name(cell["row"], cell["column"])
        states = [bit(value, vdd) for value in samples[name][: len(cycles) + 1]]
        if states[0] != cell["value"]:
            raise BenchError(f"held cell {(cell['row'], cell['column'])} does not start at its value")
        flips += any(state != cell["value"] for state in states)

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
    elif bench == "function_repair":
        lead, wrong = compare_lead(expect, time, samples, vdd)
        print(f"errors = {repair_errors(expect, time, samples, vdd) + wrong}")
        print(f"compare_lead_ps = {1e12 * lead:.1f}")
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
