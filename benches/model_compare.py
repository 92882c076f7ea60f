#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import modulator  # noqa: E402

BAND = 0.002                    # settle.sp's band, of the step
SETTLED_AT = 50e-9              # settle.sp reads the settled value this long after p2d rises
FULL_SCALE = 0.6


class CompareError(Exception):
    pass


def read_table(path, columns):
    """Rows of numbers under '#' comment lines; a short, long or garbled row fails."""
    path = Path(path)
    if not path.exists():
        raise CompareError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != columns:
            raise CompareError(f"{path.name}, line {number}: {len(words)} numbers, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CompareError(f"{path.name}, line {number}: not a number: {line[:60]}") from None
    if len(rows) < 2:
        raise CompareError(f"{path.name} holds {len(rows)} rows")
    return np.array(rows)


# SETTLING

def settling_time(times, values):
    """settle.sp's rule: from the first point (the rise of p2d), the last exit from a band of 0.2% of
    the step about the value SETTLED_AT after it, interpolated between points."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) < 3 or len(times) != len(values) or not np.all(np.diff(times) > 0):
        raise CompareError("a settling trace needs three or more points that run forward in time")
    end = times[0] + SETTLED_AT
    if times[-1] < end * (1 - 1e-9):
        raise CompareError(f"the trace ends {(times[-1] - times[0]) * 1e9:.4g} ns after its start, before the settled value")
    final = float(np.interp(end, times, values))
    band = BAND * abs(final - values[0])
    if not band > 0:
        raise CompareError("the trace makes no step")
    kept = times < end
    times, values = np.append(times[kept], end), np.append(values[kept], final)
    error = np.abs(values - final)
    last = np.nonzero(error > band)[0][-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(times[last] - times[0] + share * (times[last + 1] - times[last]))


def settling_difference_ns(transistors, model_ns):
    """How far the model's settling time lies from the transistors', either way."""
    for value in (transistors, model_ns):
        if not 0 < value < SETTLED_AT * 1e9:
            raise CompareError(f"a settling time of {value:.4g} ns lies outside the held phase")
    return abs(model_ns - transistors)


def model_settling_ns(params, folder):
    """The model's settling of the settle bench's step, in ns."""
    trace = model.simulate(params, Path(folder) / "model_step.txt", step=1)
    table = read_table(trace, 2)
    return settling_time(table[:, 0], table[:, 1]) * 1e9


# CYCLE BY CYCLE

def write_trace(path, x1, x2, vin, codes):
    """One line a cycle: x1 and x2 at its start, the differential input and its D."""
    if not len(x1) == len(x2) == len(codes) or len(x1) < 2:
        raise CompareError("the trace's columns differ in length")
    lines = ["# x1_v x2_v vin_v d"]
    lines += [f"{a:.9g} {b:.9g} {vin:.9g} {int(code)}" for a, b, code in zip(x1, x2, codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def replay(params, trace, folder):
    """The model's x1 and x2 at the start of each next cycle, from the states of each line."""
    record = model.simulate(params, Path(folder) / "model_replay.txt", replay=Path(trace).resolve())
    table = read_table(record, 3)
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise CompareError("the replay's cycles are not numbered 0, 1, 2, ...")
    return table[:, 1], table[:, 2]


def rms_mv(predicted, measured):
    predicted, measured = np.asarray(predicted, dtype=float), np.asarray(measured, dtype=float)
    if len(predicted) != len(measured) or len(predicted) == 0:
        raise CompareError(f"{len(predicted)} predictions against {len(measured)} states")
    return float(np.sqrt(np.mean((predicted - measured) ** 2))) * 1e3


def cycle_differences(params, trace, folder):
    """rms over the trace of the model's next-cycle x1 and x2 less the transistors', in mV."""
    table = read_table(trace, 4)
    x1, x2 = replay(params, trace, folder)
    return rms_mv(x1[:-1], table[1:, 0]), rms_mv(x2[:-1], table[1:, 1])


def transistor_trace(waves, cycles, xin, path):
    """The trace of a whole-modulator run: states at each listed cycle's start, its input and D."""
    x1 = modulator.states_at(waves, cycles, modulator.X1)
    x2 = modulator.states_at(waves, cycles, modulator.X2)
    codes = modulator.codes_at(waves, cycles)
    write_trace(path, x1, x2, xin * FULL_SCALE, codes)
    return path
