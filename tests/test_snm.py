import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import snm

VDD = 1.0


def step_wing(threshold, points=2001):
    """An ideal inverter switching at `threshold`, sampled finely."""
    forced = np.linspace(0.0, VDD, points)
    return forced, np.where(forced < threshold, VDD, 0.0)


def test_ideal_inverters_give_half_the_supply():
    q, qb = step_wing(0.5)
    assert snm.snm(q, qb, q, qb) == pytest.approx(0.5, abs=0.002)


def test_unequal_lobes_take_the_smaller_in_either_order():
    # wing A switches at 0.4 and wing B at 0.6: the lobes are 0.4 and 0.6 on a side
    q, qb_of_q = step_wing(0.4)
    qb, q_of_qb = step_wing(0.6)
    small, large = sorted(snm.lobes(q, qb_of_q, qb, q_of_qb))
    assert small == pytest.approx(0.4, abs=0.002)
    assert large == pytest.approx(0.6, abs=0.002)
    assert snm.snm(q, qb_of_q, qb, q_of_qb) == pytest.approx(0.4, abs=0.002)
    assert snm.snm(qb, q_of_qb, q, qb_of_q) == pytest.approx(0.4, abs=0.002)


def brute_force_snm(forced, wing_a, wing_b, steps=81):
    """Largest square whose four corners lie inside a lobe, searched on a grid."""
    grid = np.linspace(0.0, VDD, steps)

    def lobe_of(x, y):
        above_a = y >= np.interp(x, forced, wing_a)
        right_of_b = x >= np.interp(y, forced, wing_b)
        if not above_a and right_of_b:
            return 0
        if above_a and not right_of_b:
            return 1
        return None

    best = [0.0, 0.0]
    for x0 in grid:
        for y0 in grid:
            lobe = lobe_of(x0, y0)
            if lobe is None:
                continue
            low, high = 0.0, VDD
            for _ in range(25):
                side = 0.5 * (low + high)
                corners = [(x0 + side, y0), (x0, y0 + side), (x0 + side, y0 + side)]
                ok = all(x <= VDD and y <= VDD and lobe_of(x, y) == lobe for x, y in corners)
                low, high = (side, high) if ok else (low, side)
            best[lobe] = max(best[lobe], low)
    return min(best)


def test_soft_inverters_match_a_brute_force_search():
    forced = np.linspace(0.0, VDD, 1201)
    wing_a = 0.5 * VDD * (1 - np.tanh(8 * (forced - 0.45)))
    wing_b = 0.5 * VDD * (1 - np.tanh(8 * (forced - 0.55)))
    found = snm.snm(forced, wing_a, forced, wing_b)
    assert 0.1 < found < 0.45
    assert found == pytest.approx(brute_force_snm(forced, wing_a, wing_b), abs=0.015)


def test_third_stable_state_takes_the_lobe_next_to_the_stored_state():
    # A steep drop and then a shallow tail (gain under one) cross five times: the stored
    # states, two saddles and a stable middle. The margin is the outer lobe, not the two small
    # ones around the middle.
    forced = np.linspace(0.0, VDD, 1201)
    wing = np.interp(forced, [0.0, 0.3, 0.35, 1.0], [VDD, VDD, 0.55, 0.1])
    found = snm.snm(forced, wing, forced, wing)
    assert found == pytest.approx(brute_force_snm(forced, wing, wing), abs=0.015)
    # the small lobes around the middle are about 0.036
    assert found > 0.1
    small, large = sorted(snm.lobes(forced, wing, forced, wing))
    assert large - small < 0.002


def test_monostable_cell_goes_negative():
    # gain under one at the crossing: one stable state only
    forced = np.linspace(0.0, VDD, 401)
    wing = 0.5 * VDD * (1 - np.tanh(1.5 * (forced - 0.5)))
    assert snm.snm(forced, wing, forced, wing) < 0


@pytest.mark.parametrize("bad", [
    lambda q, qb: (q[:5], qb[:5]),
    lambda q, qb: (q, np.where(q > 0.5, np.nan, qb)),
    lambda q, qb: (q[::-1], qb),
    lambda q, qb: (q, qb[:-1]),
])
def test_garbled_wings_fail(bad):
    q, qb = step_wing(0.5)
    with pytest.raises(snm.CurveError):
        snm.snm(*bad(q, qb), q, qb)


def run_cli(folder):
    return subprocess.run([sys.executable, str(Path(snm.__file__)), ], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_wing(path, forced, answer):
    with open(path, "w") as handle:
        for x, y in zip(forced, answer):
            handle.write(f" {x:.6e} {x:.6e} {x:.6e} {y:.6e}\n")


def test_command_prints_millivolts(tmp_path):
    q, qb = step_wing(0.5)
    write_wing(tmp_path / "qb_of_q.txt", q, qb)
    write_wing(tmp_path / "q_of_qb.txt", q, qb)
    result = run_cli(tmp_path)
    assert result.returncode == 0
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(500, abs=2)


def test_command_fails_on_a_missing_wing(tmp_path):
    q, qb = step_wing(0.5)
    write_wing(tmp_path / "qb_of_q.txt", q, qb)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_command_fails_on_a_garbled_wing(tmp_path):
    q, qb = step_wing(0.5)
    write_wing(tmp_path / "qb_of_q.txt", q, qb)
    (tmp_path / "q_of_qb.txt").write_text("1.0 2.0 garbage\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
