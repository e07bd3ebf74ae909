#!/usr/bin/env python3
"""Static noise margin of a bitcell from its two butterfly wings.

Each wing comes from a DC sweep in which one storage node is forced and the
other answers.  The largest square in each lobe is found in coordinates turned
by 45 degrees (Seevinck's method): along a line of slope +1 the two wings are
a diagonal apart, and the side of the square is that diagonal over sqrt(2).
The margin of the cell is the smaller lobe.  It goes negative when the cell has
only one stable state.
"""

import os
import sys

import numpy as np

ROOT2 = np.sqrt(2.0)


class CurveError(ValueError):
    pass


def read_wing(path):
    """Read a wrdata file of two vectors: forced node, answering node."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise CurveError(f"{path}: {exc}") from exc
    if data.shape[1] != 4 or data.shape[0] < 20:
        raise CurveError(f"{path}: expected 4 columns and 20 or more rows, got {data.shape}")
    return data[:, 1], data[:, 3]


def _rotated(x, y):
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise CurveError("a wing turns back on itself, so it is not a transfer curve")
    return u, v


def _check(forced, answer):
    forced = np.asarray(forced, dtype=float)
    answer = np.asarray(answer, dtype=float)
    if forced.shape != answer.shape or forced.ndim != 1 or forced.size < 20:
        raise CurveError("each wing needs two equal vectors of 20 or more points")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(answer))):
        raise CurveError("a wing holds a value that is not a number")
    if np.any(np.diff(forced) <= 0):
        raise CurveError("the forced node must rise through the sweep")
    return forced, answer


def _signs(gap):
    """Sign of the gap at each point, with exact zeros taking the sign before them."""
    signs = np.sign(gap)
    for index in range(1, len(signs)):
        if signs[index] == 0:
            signs[index] = signs[index - 1]
    return signs


def lobes(q_forced, qb_answer, qb_forced, q_answer, points=8001):
    """Sides of the largest squares in the two lobes, in the units of the input.

    Wing A is QB as a function of Q; wing B is Q as a function of QB.  Both are
    drawn in the (Q, QB) plane.  A lobe lies between a stored state (the outermost
    crossing of the wings on its side) and the next crossing inwards, which is the
    metastable point, or, where the wings cross five times, a saddle with a third
    stable state between the two saddles.  Noise that carries the cell past that
    crossing loses the stored value either way, so the lobe next to the stored
    state is the margin.  Where no stable point closes a lobe and the wings end
    apart, the cell has one stable state on that side and the lobe is given as
    minus half the gap it leaves open.
    """
    q_forced, qb_answer = _check(q_forced, qb_answer)
    qb_forced, q_answer = _check(qb_forced, q_answer)

    ua, va = _rotated(q_forced, qb_answer)
    ub, vb = _rotated(q_answer, qb_forced)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise CurveError("the wings do not overlap")

    u = np.linspace(low, high, points)
    gap = np.interp(u, ua, va) - np.interp(u, ub, vb)
    signs = _signs(gap)
    crossings = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if crossings.size == 0:
        raise CurveError("the wings never cross")
    middle = crossings[np.argmin(np.abs(u[crossings]))]

    # the wings of a stable point can meet just past the end of a sweep
    touching = 0.01 * max(q_forced[-1], qb_forced[-1])

    # The stored states: the outermost crossings, or an end of the sweep where the wings
    # meet there (unless a crossing just before it already closes that side).
    before = list(crossings[crossings < middle])
    if abs(gap[0]) < touching and (not before or np.abs(gap[:before[0] + 1]).max() >= touching):
        before.insert(0, 0)
    after = list(crossings[crossings > middle])
    if abs(gap[-1]) < touching and (not after or np.abs(gap[after[-1] + 1:]).max() >= touching):
        after.append(len(u) - 1)

    # each lobe from the stored state to the next crossing inwards
    if before:
        inner = before[1] if len(before) > 1 else middle
        left = np.abs(gap[before[0]:inner + 1]).max()
    else:
        left = -abs(gap[0]) / 2
    if after:
        inner = after[-2] if len(after) > 1 else middle
        right = np.abs(gap[inner + 1:after[-1] + 1]).max()
    else:
        right = -abs(gap[-1]) / 2

    return left / ROOT2, right / ROOT2


def snm(q_forced, qb_answer, qb_forced, q_answer):
    return min(lobes(q_forced, qb_answer, qb_forced, q_answer))


def main(folder):
    q_forced, qb_answer = read_wing(os.path.join(folder, "qb_of_q.txt"))
    qb_forced, q_answer = read_wing(os.path.join(folder, "q_of_qb.txt"))
    print(f"snm_mv = {1000.0 * snm(q_forced, qb_answer, qb_forced, q_answer):.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except CurveError as exc:
        print(f"snm: {exc}", file=sys.stderr)
        sys.exit(1)
