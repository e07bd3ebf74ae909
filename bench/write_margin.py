#!/usr/bin/env python3
"""Write margin of the bitcell from DC sweeps, with the low bitline at ground and at -120 mV."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# The assisted margin holds the low bitline at the specification's shallowest boost level, so
# that the figure needs no other testbench and means the same at every corner and supply.
NBL_LEVEL = -0.120

# The word line is swept past VDD and the bitline below ground, so that a cell that needs
# overdrive or a negative bitline still gives a (negative) figure instead of no crossing.
OVERDRIVE = 0.5
DEEPEST_BL = -0.3
STEP = 0.001
SWEEPS = ("wl_ground.txt", "wl_boost.txt", "bl_trip.txt")

# The column is drawn and listed in its place, so the cell comes from its own file.
BITCELL = Path(__file__).resolve().parents[1] / "spice" / "bitcell.spice"

DECK = """\
* Ullvar bitcell: write margin and static write trip
.include "{header}"
.include "{netlist}"
.include "{bitcell}"

VDD vdd 0 {{vdd}}
VWL wl 0 0
VBL bl 0 0
VBLB blb 0 {{vdd}}
XCELL bl blb wl vdd 0 bitcell

* every sweep starts from a stored 1 on the BL side
.nodeset v(xcell.q)={{vdd}} v(xcell.qb)=0

.control
save v(vdd) v(xcell.q) v(xcell.qb)

* word line up, low bitline at ground
dc vwl 0 {wl_top} {step}
wrdata wl_ground.txt v(xcell.q) v(xcell.qb) v(vdd)

* word line up, low bitline at the shallowest boost level
alter vbl dc = {nbl}
dc vwl 0 {wl_top} {step}
wrdata wl_boost.txt v(xcell.q) v(xcell.qb) v(vdd)

* bitline down, word line at VDD
alter vwl dc = {vdd}
dc vbl {vdd} {bl_bottom} -{step}
wrdata bl_trip.txt v(xcell.q) v(xcell.qb) v(vdd)
.endc
.end
"""


class SweepError(ValueError):
    pass


def read_sweep(path):
    """Swept source, Q, QB and VDD from a wrdata file of v(q), v(qb) and v(vdd)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SweepError(f"{path}: {exc}") from exc
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise SweepError(f"{path}: expected 6 columns and 10 or more rows, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def flip_point(swept, q, qb):
    """Value of the swept source at which Q, holding 1 at the start, first crosses QB."""
    swept, q, qb = (np.asarray(vector, dtype=float) for vector in (swept, q, qb))
    if not (swept.ndim == 1 and swept.size >= 2 and swept.shape == q.shape == qb.shape):
        raise SweepError("a sweep needs three equal vectors of two or more points")
    if not all(np.all(np.isfinite(vector)) for vector in (swept, q, qb)):
        raise SweepError("a sweep holds a value that is not a number")
    steps = np.diff(swept)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise SweepError("the swept source must move one way")

    gap = q - qb
    if gap[0] <= 0:
        raise SweepError("the cell does not hold 1 at the start of the sweep")
    flipped = np.nonzero(gap <= 0)[0]
    if flipped.size == 0:
        raise SweepError("the cell never flips in the sweep")
    after = flipped[0]
    before = after - 1
    share = gap[before] / (gap[before] - gap[after])
    return swept[before] + share * (swept[after] - swept[before])


def supply_of(vdd):
    vdd = np.asarray(vdd, dtype=float)
    if not np.all(np.isfinite(vdd)) or np.ptp(vdd) > 1e-6 or vdd[0] <= 0:
        raise SweepError("the supply is not one positive level")
    return float(vdd[0])


def word_line_margin(path):
    """VDD less the word-line voltage at which the cell flips, in volts."""
    swept, q, qb, vdd = read_sweep(path)
    return supply_of(vdd) - flip_point(swept, q, qb)


def bitline_trip(path):
    """Bitline voltage at which the cell flips, with the word line at VDD, in volts."""
    swept, q, qb, _ = read_sweep(path)
    return flip_point(swept, q, qb)


def deck(header, netlist, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise SweepError(f"the supply must be a positive number, got {vdd!r}")
    return DECK.format(header=header, netlist=netlist, bitcell=BITCELL, nbl=NBL_LEVEL, vdd=vdd,
                       wl_top=round(vdd + OVERDRIVE, 6), bl_bottom=DEEPEST_BL, step=STEP)


def simulate(folder, header, netlist, vdd):
    (folder / "write_margin.sp").write_text(deck(header, netlist, vdd))
    for name in SWEEPS:
        (folder / name).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "write_margin.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "write_margin.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no convergence", line, re.I)]
    if done.returncode != 0 or errors:
        raise SweepError(f"ngspice failed (exit {done.returncode}): {errors[:2]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_HEADER" in os.environ:
        simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    margin = word_line_margin(folder / "wl_ground.txt")
    margin_nbl = word_line_margin(folder / "wl_boost.txt")
    trip = bitline_trip(folder / "bl_trip.txt")
    print(f"margin_mv = {1000 * margin:.2f}")
    print(f"margin_nbl_mv = {1000 * margin_nbl:.2f}")
    print(f"bl_trip_mv = {1000 * trip:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, KeyError) as exc:
        print(f"write_margin: {exc}", file=sys.stderr)
        sys.exit(1)
