#!/usr/bin/env python3
"""Draws the datasheet's plots from a finished sign-off run.

Usage: python3 doc/make_plots.py BUILD_FOLDER RUN_NAME
where BUILD_FOLDER is the run's build/signoff/ullvar and RUN_NAME is how the datasheet
names that run.  Writes doc/butterfly.png, doc/boost_levels.png and doc/read_access.png.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def finish(figure, run, name):
    figure.text(0.01, 0.01, run, fontsize=6)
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
    finish(figure, run, "butterfly.png")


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
    finish(figure, run, "boost_levels.png")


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
    finish(figure, run, "read_access.png")


if __name__ == "__main__":
    spec = Path(sys.argv[1]) / "spec"
    butterfly(spec, sys.argv[2])
    boost_levels(spec, sys.argv[2])
    read_access(spec, sys.argv[2])
