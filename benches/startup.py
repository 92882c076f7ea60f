#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import integrator_bench as bench  # noqa: E402
import modulator  # noqa: E402
from modulator import figures  # noqa: E402

# CYCLES
# RST_N is released in cycle 4 after the ramp and again in cycle 33 after the mid-run reset
RUNNING = ((8, 29), (37, 55))
AFTER_RELEASE = range(33, 41)
FIGURES = ("ramp_cycles", "reset_cycles", "cycles", "dac_mismatch_cycles", "late_selection_cycles")


def main():
    try:
        log, waves = modulator.run("startup.sp", {})
        found = modulator.printed(log, FIGURES)
        margin = min(modulator.selection_margin_ns(waves, *span) for span in RUNNING)
        codes = modulator.codes_at(waves, AFTER_RELEASE)
    except (bench.BenchError, figures.FigureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print("codes after the mid-run release of RST_N: " + " ".join(str(code) for code in codes))
    modulator.report({**found, "sel_margin_ns": margin})
    return 0


if __name__ == "__main__":
    sys.exit(main())
