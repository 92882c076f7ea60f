#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import integrator_bench as bench  # noqa: E402
import model  # noqa: E402
import model_compare  # noqa: E402
import modulator  # noqa: E402
from modulator import figures as loop  # noqa: E402
import ota_offset  # noqa: E402

ROOT = bench.ROOT
DECK = ROOT / "benches" / "dc.sp"
FIGURES = ("mean_code", "x_out", "err_pct", "power_mw", "vdda_mw", "dac_mismatch_cycles", "late_selection_cycles")
# the 128 cycles of the mean code, and the cycle before them, from which the model predicts the first
LEAK_CYCLES = range(16, 144)
TRACE_CYCLES = range(15, 144)
CHECKED = (4, 143)


def figures(log):
    """The deck's printed figures; a missing or repeated one is an error."""
    return modulator.printed(log, FIGURES)


def int2_figures(waves):
    """int2's leak and gain in the loop, and the lowest level of its summing nodes against VCMI."""
    x1 = modulator.states_at(waves, LEAK_CYCLES, modulator.X1)
    x2 = modulator.states_at(waves, LEAK_CYCLES, modulator.X2)
    leak, gain = loop.loop_leak(x1, x2)
    times = modulator.column(waves, "time")
    running = times >= LEAK_CYCLES[0] * modulator.PERIOD
    lowest = numpy.minimum(modulator.column(waves, "v(xmod.xint2.sump)"), modulator.column(waves, "v(xmod.xint2.sumn)"))
    lowest = float(numpy.min(lowest[running] - modulator.column(waves, "v(vcmi)")[running]))
    return {"int2_one_minus_a": 1 - leak, "int2_loop_gain": gain, "int2_sum_to_vcmi_v": lowest}


def with_offset(error_pct, worst_offset_pct):
    """DC error with OTA1's worst seeded offset added in the unfavourable direction."""
    if error_pct < 0 or worst_offset_pct < 0:
        raise bench.BenchError("an error or offset magnitude can't be negative")
    return error_pct + worst_offset_pct


def model_difference(transistor_code, model_code):
    """Difference of two mean output codes in per cent of FS, a code step being 2/7 of FS."""
    for code in (transistor_code, model_code):
        if not 0.0 <= code <= 7.0:
            raise bench.BenchError(f"a mean code of {code} lies outside 0 to 7")
    return abs(model_code - transistor_code) * 2 / 7 * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        xin = float(os.environ["SIGNOFF_XIN"])
        log, waves = modulator.run(DECK.name, {"xin": xin})
        found = figures(log)
        found.update(int2_figures(waves))
        found["sel_margin_ns"] = modulator.selection_margin_ns(waves, *CHECKED)
        (folder / "offset").mkdir(exist_ok=True)
        offsets, worst = ota_offset.seeded_offsets(folder / "offset", header.read_text(), workers=1)
        worst_pct = 100 * abs(worst) / ota_offset.FULL_SCALE
        total = with_offset(found["err_pct"], worst_pct)

        # MODEL AT THE SAME POINT
        # its own block runs at this corner, no mismatch and no noise, as the transistor run
        (folder / "model").mkdir(exist_ok=True)
        params = folder / "model" / "model_params.txt"
        characterise.write_params(params, characterise.characterise(folder / "model", header, netlist))
        model_code = model.dc_mean_code(folder / "model", params, xin)
        difference = model_difference(found["mean_code"], model_code)

        # CYCLE BY CYCLE
        # from the transistors' states, input and D of each cycle, the model's states at the next
        trace = model_compare.transistor_trace(waves, TRACE_CYCLES, xin, folder / "model" / "cycles.txt")
        x1_rms, x2_rms = model_compare.cycle_differences(params, trace, folder / "model")
    except (bench.BenchError, model.ModelError, model_compare.CompareError, characterise.CharacteriseError,
            loop.FigureError, KeyError, ValueError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        if name != "err_pct":
            print(f"{name} = {value:.6g}")
    for seed, offset in offsets.items():
        print(f"ota1_offset_seed{seed}_mv = {offset * 1e3:.4g}")
    print(f"err_no_mismatch_pct = {found['err_pct']:.4g}")
    print(f"ota1_offset_pct = {worst_pct:.4g}")
    print(f"err_pct = {total:.4g}")
    print(f"model_mean_code = {model_code:.6g}")
    print(f"model_diff_pct = {difference:.4g}")
    print(f"x1_cycle_rms_mv = {x1_rms:.4g}")
    print(f"x2_cycle_rms_mv = {x2_rms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
