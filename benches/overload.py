#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import integrator_bench as bench  # noqa: E402
import modulator  # noqa: E402
from modulator import figures  # noqa: E402

# CYCLES
# the tone's window over cycles 10 to 50, the overload from cycle 51 to 100, zero input after it
TONE = range(10, 51)
AFTER = range(102, 102 + figures.RECOVERY_SPAN)
CHECKED = (4, 131)


def main():
    try:
        xov = float(os.environ["SIGNOFF_XOV"])
        log, waves = modulator.run("overload.sp", {"xov": xov})
        found = modulator.printed(log, ("dac_mismatch_cycles", "late_selection_cycles"))
        window_x1 = figures.window(modulator.states_at(waves, TONE, modulator.X1))
        window_x2 = figures.window(modulator.states_at(waves, TONE, modulator.X2))
        x1 = modulator.states_at(waves, AFTER, modulator.X1)
        x2 = modulator.states_at(waves, AFTER, modulator.X2)
        recovery = figures.recovery_cycles(x1, x2, window_x1, window_x2)
        margin = modulator.selection_margin_ns(waves, *CHECKED)
    except (bench.BenchError, figures.FigureError, KeyError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    for cycle, (first, second) in enumerate(zip(x1, x2), 1):
        print(f"after {cycle:2d}: x1 {first:+.4f} V, x2 {second:+.4f} V")
    modulator.report({"window_x1_v": window_x1, "window_x2_v": window_x2, "recovery_cycles": recovery,
                      "sel_margin_ns": margin, **found})
    return 0


if __name__ == "__main__":
    sys.exit(main())
