#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import integrator_bench as bench  # noqa: E402

LOOPS = {
    "int1": ("xint1", ("x1p", "x1n"), "differential"),
    "int2": ("xint2", ("x2p", "x2n"), "differential"),
    "cm_int1": ("xint1", ("x1p", "x1n"), "common"),
    "cm_int2": ("xint2", ("x2p", "x2n"), "common"),
}


def settle(folder):
    """A clocked transient with x1 near zero, saved over the hold and integrating phases that follow."""
    control = f"""
.control
set num_threads=1
set filetype=ascii
* int2's common-mode loop gain in the hold phase reads 0.1 dB high with 30 ps steps at ss_cold and 0.2 dB
* with 40 ps, so the step stays capped at 30 ps
tran 20p {bench.T_INTEGRATE + 0.2e-9:.4g} {bench.T_HOLD - 0.2e-9:.4g} 30p
write settled.raw
.endc
.end
"""
    bench.run("* stab: settled transient\n" + bench.circuit(control), "settled", folder)
    return bench.read_raw(folder / "settled.raw")


def phase_margins(folder, names, rows):
    """AC around the settled point of each phase, with the clock held: p1 with clk low, p2 with clk high."""
    figures = {}
    for phase, time, level in (("p1", bench.T_HOLD, "0"), ("p2", bench.T_INTEGRATE, "{vdd}")):
        voltages = bench.at_time(names, rows, time)
        lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
        for loop, (instance, outputs, mode) in LOOPS.items():
            lines += bench.injections(instance, outputs, mode, f"{loop}_{phase}")
        control = "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
        body = bench.circuit(bench.pins(voltages) + control, clock=f"vclk clk_s 0 {level}", reset="vrstn rstn_s 0 {vdd}")
        bench.run(f"* stab: AC in {phase}\n" + body, f"ac_{phase}", folder)
        for loop in LOOPS:
            gains, _ = bench.loop_gain(folder, f"{loop}_{phase}")
            try:
                figures[f"{loop}_{phase}"] = bench.margin(gains)
            except bench.BenchError as error:
                raise bench.BenchError(f"{loop} in {phase}: {error}") from None
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = phase_margins(folder, *settle(folder))
    except bench.BenchError as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1

    for key, (frequency, degrees, low) in figures.items():
        print(f"fc_{key}_mhz = {frequency / 1e6:.4g}")
        print(f"pm_{key}_deg = {degrees:.4g}")
        print(f"t0_{key}_db = {20 * math.log10(low):.4g}")
    print(f"pm_int1_deg = {min(figures['int1_p1'][1], figures['int1_p2'][1]):.4g}")
    print(f"pm_int2_deg = {min(figures['int2_p1'][1], figures['int2_p2'][1]):.4g}")
    print(f"pm_cm_deg = {min(value[1] for key, value in figures.items() if key.startswith('cm_')):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
