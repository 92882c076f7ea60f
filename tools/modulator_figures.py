#!/usr/bin/env python3
"""Figures of the whole-modulator runs taken from their per-cycle states and their clock edges."""

import math

import numpy as np

RECOVERY_HOLD = 8        # cycles both states must stay inside their windows
RECOVERY_SPAN = 32       # cycles judged after the overload


class FigureError(Exception):
    pass


def states(values, name):
    """A finite one-dimensional record of at least two values."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise FigureError(f"{name} needs a record of at least two cycles")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{name} holds a value that is not finite")
    return array


# OVERLOAD WINDOW AND RECOVERY
def window(values):
    """Largest magnitude of a state over the cycles of the tone."""
    return float(np.max(np.abs(states(values, "the window's record"))))


def recovery_cycles(x1, x2, window_x1, window_x2, hold=RECOVERY_HOLD):
    """First cycle after the overload from which both states stay inside their windows for `hold` cycles.

    Cycle 1 is the first after the overload. Raises when no such run of cycles fits in the record."""
    x1 = states(x1, "x1")
    x2 = states(x2, "x2")
    if x1.size != x2.size:
        raise FigureError(f"x1 has {x1.size} cycles and x2 {x2.size}")
    if not (window_x1 > 0 and window_x2 > 0):
        raise FigureError("a window must be positive")
    if hold < 1 or hold > x1.size:
        raise FigureError(f"a hold of {hold} cycles does not fit a record of {x1.size}")
    inside = (np.abs(x1) <= window_x1) & (np.abs(x2) <= window_x2)
    for start in range(x1.size - hold + 1):
        if inside[start:start + hold].all():
            return start + 1
    raise FigureError(f"the states never stay inside their windows for {hold} cycles "
                      f"within the {x1.size} cycles after the overload")


# LEAK OF AN INTEGRATOR IN THE LOOP
def loop_leak(inputs, outputs):
    """Leak a and gain b of x[k+1] = a x[k] + b u[k] + c, fitted over the record by least squares.

    inputs are the sampled input of each cycle and outputs the integrator's state at the same instants."""
    u = states(inputs, "the input")
    x = states(outputs, "the output")
    if u.size != x.size:
        raise FigureError(f"the input has {u.size} cycles and the output {x.size}")
    if u.size < 8:
        raise FigureError("a leak needs at least 8 cycles")
    design = np.column_stack([x[:-1], u[:-1], np.ones(x.size - 1)])
    if np.linalg.matrix_rank(design) < 3:
        raise FigureError("the record does not move enough to separate leak and gain")
    (a, b, _), *_ = np.linalg.lstsq(design, x[1:], rcond=None)
    return float(a), float(b)


# CLOCK EDGES
def crossings(times, values, level, rising):
    """Times at which a waveform crosses a level in one direction, interpolated."""
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise FigureError("a waveform needs times and values of one length")
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    share = -v[found] / (v[found + 1] - v[found])
    return t[found] + share * (t[found + 1] - t[found])


def selection_margin(times, p2d, selections, p2d_level, sel_level, start, stop):
    """Least time from the last edge of any selection to the next rise of p2d, over rises of p2d in start..stop.

    Returns the margin in seconds and the number of p2d rises judged. A rise with no selection edge
    since the fall of p2d before it has nothing to wait for, and leaves the margin as it is."""
    rises = crossings(times, p2d, p2d_level, True)
    falls = crossings(times, p2d, p2d_level, False)
    edges = np.sort(np.concatenate(
        [crossings(times, sel, sel_level, rising) for sel in selections for rising in (True, False)]))
    margin = math.inf
    judged = 0
    for rise in rises[(rises >= start) & (rises <= stop)]:
        earlier = falls[falls < rise]
        bound = earlier[-1] if earlier.size else times[0]
        since = edges[(edges > bound) & (edges <= rise + 5e-9)]
        judged += 1
        if since.size:
            margin = min(margin, rise - since[-1])
    if judged == 0:
        raise FigureError("no rise of p2d in the judged span")
    return margin, judged
