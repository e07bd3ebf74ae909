#!/usr/bin/env python3
"""Draws the datasheet's plots from a finished sign-off run.

Usage: python3 doc/make_plots.py BUILD_FOLDER RUN_NAME [SWEEP_FOLDER SWEEP_NAME]
where BUILD_FOLDER is the run's build/signoff/ullvar and RUN_NAME is how the datasheet
names that run.  Writes doc/butterfly.png, doc/snm_spread.png, doc/boost_levels.png and
doc/read_access.png; with the model's supply sweep (build/model_sweep/spec/model_sweep of
`make model-sweep`) also doc/model_sweep.png.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def finish(figure, run, name, source):
    figure.text(0.01, 0.01, f"{run}; {source}", fontsize=6)
    figure.tight_layout()
    figure.savefig(HERE / name)


def wing(path):
    data = np.loadtxt(path)
    return data[:, 1], data[:, 3]


def butterfly(spec, run):
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=110)
    for corner, colour in zip(["tt", "sf_cold", "fs_hot"], ["k", "tab:red", "tab:blue"]):
        folder = spec / "rsnm" / f"{corner}_temp_125_vdd_1.98_sample_1"
        q, qb = wing(folder / "qb_of_q.txt")
        qb_forced, q_answer = wing(folder / "q_of_qb.txt")
        axes.plot(q, qb, colour, lw=1, label=corner.split("_")[0])
        axes.plot(q_answer, qb_forced, colour, lw=1)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Half-selected cell, 1.98 V, 125 C\nmismatch sample 1", fontsize=9)
    axes.legend(fontsize=8)
    axes.set_aspect("equal")
    finish(figure, run, "butterfly.png", "bitcell schematic")


def boost_levels(spec, run):
    values = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "boost_level":
                values.setdefault(row["where"], []).append(float(row["value"]))
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    for offset, vdd in ((-0.12, "1.4"), (0.12, "1.98")):
        for index, corner in enumerate(CORNERS):
            levels = values.get(f"{corner} vdd={vdd}")
            if not levels:
                continue
            axes.plot([index + offset] * 2, [min(levels), max(levels)], "o-",
                      color="tab:blue" if vdd == "1.4" else "tab:red",
                      label=f"{vdd} V" if index == 0 else None)
    axes.axhspan(-280, -120, color="0.9", zorder=0)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("low bitline (mV)")
    axes.set_title("Boost level: lowest and highest after the kick", fontsize=9)
    axes.legend(fontsize=8)
    finish(figure, run, "boost_levels.png", "extracted column slice")


def read_access(spec, run):
    data = np.loadtxt(spec / "read" / "ss_cold" / "read_wave.txt")
    time = data[:, 0] * 1e9
    clock = data[:, 1]
    half = 0.5 * clock.max()
    edge = time[(time > 84.0) & (clock > half)][0]
    keep = (time > edge - 1) & (time < edge + 6)
    figure, axes = plt.subplots(figsize=(5.0, 2.8), dpi=110)
    axes.plot(time[keep] - edge, clock[keep], "k", lw=1, label="CLK")
    for bit in range(8):
        axes.plot(time[keep] - edge, data[keep, 2 * bit + 3], lw=0.8, label="Q[7:0]" if bit == 0 else None)
    axes.set_xlabel("time from CLK crossing VDD/2 (ns)")
    axes.set_ylabel("V")
    axes.set_title("Read at ss, 1.40 V, -40 C: every Q bit toggles", fontsize=9)
    axes.legend(fontsize=8)
    finish(figure, run, "read_access.png", "extracted column slice, schematic periphery")


def snm_spread(spec, run):
    samples = {}
    pattern = re.compile(r"^(?P<corner>\w+?)_temp_125_vdd_1.98_sample_\d+$")
    for folder in sorted((spec / "rsnm").iterdir()):
        match = pattern.match(folder.name)
        log = folder / "post.log"
        if not match or not log.exists():
            continue
        found = re.findall(r"^snm_mv = (\S+)$", log.read_text(errors="replace"), re.M)
        if not found:
            raise ValueError(f"{log}: no snm_mv")
        samples.setdefault(match["corner"], []).append(float(found[-1]))
    if not samples:
        raise ValueError(f"{spec / 'rsnm'}: no mismatch samples at 1.98 V, 125 C")
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    bins = np.linspace(min(map(min, samples.values())) - 10, max(map(max, samples.values())) + 10, 40)
    for corner in CORNERS:
        if corner in samples:
            axes.hist(samples[corner], bins=bins, histtype="step", label=f"{corner} ({len(samples[corner])})")
    axes.axvline(60, color="k", lw=0.8, ls="--")
    axes.set_xlabel("read SNM (mV)")
    axes.set_ylabel("samples")
    axes.set_title("Half-selected read SNM, 1.98 V, 125 C, mismatch samples", fontsize=9)
    axes.legend(fontsize=7)
    finish(figure, run, "snm_spread.png", "bitcell schematic")


def model_sweep(folder, run):
    figures = {}
    for path in sorted(Path(folder).iterdir()):
        match = re.match(r"^(?P<corner>.+)_vdd_(?P<vdd>[\d.]+)$", path.name)
        if not match:
            continue
        text = (path / "command.log").read_text(errors="replace")
        values = dict(re.findall(r"^(access_ns|write_ns) = (\S+)$", text, re.M))
        if len(values) != 2:
            raise ValueError(f"{path}: the model printed no access or write time")
        figures.setdefault(match["corner"], []).append(
            (float(match["vdd"]), float(values["access_ns"]), float(values["write_ns"])))
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=110)
    for corner in CORNERS:
        if corner not in figures:
            continue
        vdd, access, write = np.array(sorted(figures[corner])).T
        left.plot(vdd, access, "o-", ms=3, label=corner)
        right.plot(vdd, 1000 * write, "o-", ms=3, label=corner)
    left.axhline(6, color="k", lw=0.8, ls="--")
    left.set_xlabel("VDD (V)")
    left.set_ylabel("read access (ns)")
    right.set_xlabel("VDD (V)")
    right.set_ylabel("write, bitline at 0 V (ps)")
    left.legend(fontsize=7)
    figure.suptitle("Model: access and write time against supply", fontsize=9)
    finish(figure, run, "model_sweep.png", "Python model")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    spec = Path(sys.argv[1]) / "spec"
    butterfly(spec, sys.argv[2])
    snm_spread(spec, sys.argv[2])
    boost_levels(spec, sys.argv[2])
    read_access(spec, sys.argv[2])
    if len(sys.argv) == 5:
        model_sweep(sys.argv[3], sys.argv[4])
