import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import write_margin

VDD = 1.4


def cell_sweep(swept, flip, width=0.0):
    """Q and QB of a cell that holds 1 until the swept source passes `flip`."""
    swept = np.asarray(swept, dtype=float)
    moving_up = swept[-1] > swept[0]
    past = (swept - flip) if moving_up else (flip - swept)
    if width:
        q = 0.5 * VDD * (1 - np.tanh(past / width))
    else:
        q = np.where(past < 0, VDD, 0.0)
    return q, VDD - q


def write_sweep(path, swept, q, qb, vdd=VDD):
    with open(path, "w") as handle:
        for x, a, b in zip(swept, q, qb):
            handle.write(f" {x:.10e} {a:.10e} {x:.10e} {b:.10e} {x:.10e} {vdd:.10e}\n")


WORD_LINE = np.linspace(0.0, VDD + 0.5, 1901)
BIT_LINE = np.linspace(VDD, -0.3, 1701)


# known answers

def test_smooth_flip_is_found_where_the_nodes_cross():
    q, qb = cell_sweep(WORD_LINE, 0.9123, width=0.02)
    assert write_margin.flip_point(WORD_LINE, q, qb) == pytest.approx(0.9123, abs=1e-4)


def test_abrupt_flip_is_found_within_one_step():
    q, qb = cell_sweep(WORD_LINE, 0.9)
    assert write_margin.flip_point(WORD_LINE, q, qb) == pytest.approx(0.9, abs=0.001)


def test_margin_is_vdd_less_the_flipping_word_line(tmp_path):
    q, qb = cell_sweep(WORD_LINE, 0.9)
    write_sweep(tmp_path / "sweep.txt", WORD_LINE, q, qb)
    assert write_margin.word_line_margin(tmp_path / "sweep.txt") == pytest.approx(0.5, abs=0.002)


def test_margin_goes_negative_with_overdrive(tmp_path):
    q, qb = cell_sweep(WORD_LINE, 1.55)
    write_sweep(tmp_path / "sweep.txt", WORD_LINE, q, qb)
    assert write_margin.word_line_margin(tmp_path / "sweep.txt") == pytest.approx(-0.15, abs=0.002)


def test_bitline_trip_keeps_its_sign(tmp_path):
    q, qb = cell_sweep(BIT_LINE, 0.327)
    write_sweep(tmp_path / "up.txt", BIT_LINE, q, qb)
    assert write_margin.bitline_trip(tmp_path / "up.txt") == pytest.approx(0.327, abs=0.002)
    q, qb = cell_sweep(BIT_LINE, -0.12)
    write_sweep(tmp_path / "down.txt", BIT_LINE, q, qb)
    assert write_margin.bitline_trip(tmp_path / "down.txt") == pytest.approx(-0.12, abs=0.002)


def test_assisted_sweep_holds_the_bitline_at_minus_120_mv_at_any_supply():
    for vdd in (1.3, 1.4, 1.62, 1.98):
        text = write_margin.deck("header.spice", "cells.spice", vdd)
        assert "alter vbl dc = -0.12\n" in text
        assert f"dc vwl 0 {round(vdd + 0.5, 6)} 0.001" in text
        assert f"VDD vdd 0 {{vdd}}" in text
    assert write_margin.NBL_LEVEL == pytest.approx(-0.120)


# order

def test_first_flip_counts_in_either_sweep_direction():
    # the cell flips at 0.6 and (by construction) back at 1.2: the first crossing is wanted
    q = np.where((WORD_LINE >= 0.6) & (WORD_LINE < 1.2), 0.0, VDD)
    assert write_margin.flip_point(WORD_LINE, q, VDD - q) == pytest.approx(0.6, abs=0.001)
    reverse = WORD_LINE[::-1]
    q = np.where((reverse <= 1.2) & (reverse > 0.6), 0.0, VDD)
    assert write_margin.flip_point(reverse, q, VDD - q) == pytest.approx(1.2, abs=0.001)


# bad input

@pytest.mark.parametrize("bad", [
    lambda x, q, qb: (x[:1], q[:1], qb[:1]),
    lambda x, q, qb: (x, q[:-1], qb),
    lambda x, q, qb: (x, np.where(x > 0.5, np.nan, q), qb),
    lambda x, q, qb: (np.concatenate([x[:900], x[899:-1]]), q, qb),
    lambda x, q, qb: (x, qb, q),
    lambda x, q, qb: (x, np.full_like(q, VDD), np.zeros_like(qb)),
])
def test_garbled_sweeps_fail(bad):
    q, qb = cell_sweep(WORD_LINE, 0.9)
    with pytest.raises(write_margin.SweepError):
        write_margin.flip_point(*bad(WORD_LINE, q, qb))


@pytest.mark.parametrize("vdd", [0.0, -1.4, float("nan"), float("inf")])
def test_a_supply_that_is_not_a_positive_number_fails(vdd):
    with pytest.raises(write_margin.SweepError):
        write_margin.deck("header.spice", "cells.spice", vdd)


def run_cli(folder):
    return subprocess.run([sys.executable, str(Path(write_margin.__file__))], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_all(folder):
    q, qb = cell_sweep(WORD_LINE, 0.9)
    write_sweep(folder / "wl_ground.txt", WORD_LINE, q, qb)
    q, qb = cell_sweep(WORD_LINE, 0.7)
    write_sweep(folder / "wl_boost.txt", WORD_LINE, q, qb)
    q, qb = cell_sweep(BIT_LINE, 0.33)
    write_sweep(folder / "bl_trip.txt", BIT_LINE, q, qb)


def test_command_prints_millivolts(tmp_path):
    write_all(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["margin_mv"]) == pytest.approx(500, abs=2)
    assert float(values["margin_nbl_mv"]) == pytest.approx(700, abs=2)
    assert float(values["bl_trip_mv"]) == pytest.approx(330, abs=2)


def test_command_fails_on_a_missing_sweep(tmp_path):
    write_all(tmp_path)
    (tmp_path / "wl_boost.txt").unlink()
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "margin_nbl_mv" not in result.stdout


def test_command_fails_on_a_garbled_sweep(tmp_path):
    write_all(tmp_path)
    (tmp_path / "bl_trip.txt").write_text("1.0 2.0 garbage\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "bl_trip_mv" not in result.stdout


def test_command_fails_when_ngspice_fails(tmp_path):
    # old sweeps in the folder must not be read once the simulation has failed
    write_all(tmp_path)
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no bitcell\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": os.environ["PATH"], "SIGNOFF_VDD": "1.4",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, str(Path(write_margin.__file__))], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout
    assert "ngspice failed" in result.stderr
