import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import modulator_figures as figures  # noqa: E402

# LOOP OF THE PROJECT
# leaks and gains of the summer's defaults, states clipped where the OTAs' outputs saturate
A1, A2, B1, B2 = 0.98654, 0.98112, 0.93265, 0.95983
C1 = (A1 + A2) / B1
C2 = A2 * A2 / (B1 * B2)
CLIP = 2.5
NOISE = 0.12e-3 / 0.6          # 0.12 mV rms at the input, in FS


def ideal_loop(inputs, rng):
    """States x1, x2 at the start of each cycle of an ideal CIFF loop with an 8-level quantizer."""
    x1 = x2 = 0.0
    record = []
    for u in inputs:
        u = u + NOISE * rng.standard_normal()
        record.append((x1, x2))
        y = u + C1 * x1 + C2 * x2
        level = min(7, max(0, int(np.floor((y * 7 + 7) / 2 + 0.5))))
        v = (2 * level - 7) / 7
        x1, x2 = (float(np.clip(A1 * x1 + B1 * (u - v), -CLIP, CLIP)),
                  float(np.clip(A2 * x2 + B2 * x1, -CLIP, CLIP)))
    return np.array(record)


def overload_run(level, seed):
    """Windows from a -2 dBFS tone, then the states over the 32 cycles after 50 cycles at `level`."""
    rng = np.random.default_rng(seed)
    cycles = np.arange(51 + 50 + 33)
    tone = 10 ** (-2 / 20) * np.sin(2 * np.pi * cycles / 41)
    inputs = np.where(cycles <= 50, tone, np.where(cycles <= 100, level, 0.0))
    record = ideal_loop(inputs, rng)
    window_x1 = figures.window(record[10:51, 0])
    window_x2 = figures.window(record[10:51, 1])
    after = record[102:134]
    return after, window_x1, window_x2


# RECOVERY
@pytest.mark.parametrize("level", [-1.25, 1.25])
def test_the_ideal_loop_recovers_within_12_cycles_in_every_seed(level):
    counts = []
    for seed in range(40):
        after, window_x1, window_x2 = overload_run(level, seed)
        counts.append(figures.recovery_cycles(after[:, 0], after[:, 1], window_x1, window_x2))
    assert max(counts) <= 12
    assert min(counts) >= 2


def test_a_loop_held_saturated_never_recovers():
    held = np.full(32, CLIP)
    with pytest.raises(figures.FigureError, match="never stay inside"):
        figures.recovery_cycles(held, 0.1 * held, 0.13, 0.09)


def test_recovery_is_the_first_cycle_of_the_run_inside():
    x1 = np.array([2.0, 0.5, 0.05, 0.2, 0.05] + [0.05] * 12)
    x2 = np.full(x1.size, 0.01)
    assert figures.recovery_cycles(x1, x2, 0.1, 0.05) == 5
    assert figures.recovery_cycles(x2, x1, 0.05, 0.1) == 5


def test_each_state_keeps_its_own_window():
    x1 = np.full(16, 0.08)
    x2 = np.array([0.06, 0.06] + [0.04] * 14)
    assert figures.recovery_cycles(x1, x2, 0.1, 0.05) == 3
    assert figures.recovery_cycles(x2, x1, 0.05, 0.1) == 3


def test_a_run_that_ends_before_the_hold_is_no_recovery():
    x1 = np.array([0.5] * 26 + [0.01] * 6)
    with pytest.raises(figures.FigureError):
        figures.recovery_cycles(x1, x1, 0.1, 0.1)


def test_records_of_unequal_length_or_garbled_values_fail():
    with pytest.raises(figures.FigureError):
        figures.recovery_cycles(np.zeros(32), np.zeros(31), 0.1, 0.1)
    with pytest.raises(figures.FigureError):
        figures.recovery_cycles([0.0] * 31 + [float("nan")], np.zeros(32), 0.1, 0.1)
    with pytest.raises(figures.FigureError):
        figures.recovery_cycles(np.zeros(32), np.zeros(32), 0.0, 0.1)


def test_the_window_is_the_largest_magnitude_in_either_order():
    assert figures.window([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert figures.window([0.2, -0.3, 0.1][::-1]) == pytest.approx(0.3)
    assert figures.window([-0.1, 0.25]) == pytest.approx(0.25)


# LEAK IN THE LOOP
def test_the_leak_and_gain_of_a_known_integrator_are_found():
    rng = np.random.default_rng(3)
    u = rng.uniform(-0.2, 0.2, 128)
    x = np.zeros(128)
    for k in range(127):
        x[k + 1] = 0.95 * x[k] + 0.9 * u[k] + 0.01
    a, b = figures.loop_leak(u, x)
    assert a == pytest.approx(0.95, abs=1e-9)
    assert b == pytest.approx(0.9, abs=1e-9)


def test_the_leak_of_the_ideal_loop_is_its_second_integrators():
    record = ideal_loop(0.5 * np.ones(144), np.random.default_rng(5))
    a, b = figures.loop_leak(record[16:, 0], record[16:, 1])
    assert 1 - a == pytest.approx(1 - A2, abs=2e-4)
    assert b == pytest.approx(B2, abs=2e-4)
    swapped, _ = figures.loop_leak(record[16:, 1], record[16:, 0])
    assert abs(swapped - A2) > 0.01


def test_a_record_that_does_not_move_gives_no_leak():
    with pytest.raises(figures.FigureError, match="separate"):
        figures.loop_leak(np.ones(32), np.zeros(32))
    with pytest.raises(figures.FigureError):
        figures.loop_leak(np.ones(4), np.ones(4))


# SELECTION MARGIN
def clock_record(sel_edges, p2d_rises):
    """A 1 V p2d high for 10 ns after each rise, and one selection stepping at the given times."""
    times = np.arange(0, 100e-9, 0.01e-9)
    p2d = np.zeros_like(times)
    for rise in p2d_rises:
        p2d[(times >= rise) & (times < rise + 10e-9)] = 1.0
    sel = np.zeros_like(times)
    for edge in sel_edges:
        sel = np.where(times >= edge, 1.0 - sel, sel)
    return times, p2d, sel


def test_the_margin_is_the_least_over_the_cycles_in_either_order():
    times, p2d, sel = clock_record([22e-9, 48e-9], [25e-9, 50e-9])
    margin, judged = figures.selection_margin(times, p2d, [sel], 0.5, 0.5, 20e-9, 90e-9)
    assert margin == pytest.approx(2e-9, abs=0.02e-9)
    assert judged == 2
    times, p2d, sel = clock_record([23e-9, 47e-9], [25e-9, 50e-9])
    margin, _ = figures.selection_margin(times, p2d, [sel], 0.5, 0.5, 20e-9, 90e-9)
    assert margin == pytest.approx(2e-9, abs=0.02e-9)


def test_a_selection_after_the_rise_gives_a_negative_margin():
    times, p2d, sel = clock_record([26e-9], [25e-9, 50e-9])
    margin, _ = figures.selection_margin(times, p2d, [sel], 0.5, 0.5, 20e-9, 90e-9)
    assert margin == pytest.approx(-1e-9, abs=0.02e-9)


def test_the_last_edge_of_several_selections_counts():
    times, p2d, early = clock_record([20e-9], [25e-9, 50e-9])
    _, _, late = clock_record([24e-9], [25e-9, 50e-9])
    margin, _ = figures.selection_margin(times, p2d, [early, late], 0.5, 0.5, 20e-9, 90e-9)
    assert margin == pytest.approx(1e-9, abs=0.02e-9)
    margin, _ = figures.selection_margin(times, p2d, [late, early], 0.5, 0.5, 20e-9, 90e-9)
    assert margin == pytest.approx(1e-9, abs=0.02e-9)


def test_no_rise_in_the_span_fails():
    times, p2d, sel = clock_record([22e-9], [25e-9])
    with pytest.raises(figures.FigureError, match="no rise"):
        figures.selection_margin(times, p2d, [sel], 0.5, 0.5, 60e-9, 90e-9)
