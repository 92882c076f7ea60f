#!/usr/bin/env python3
import concurrent.futures
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import integrator_bench as bench  # noqa: E402

SEEDS = range(1, 11)
FULL_SCALE = 0.6  # differential amplitude of 0 dBFS, volts
UNITS = 7


def mismatch_header(text, seed):
    """A copy of the corner's header that draws the kit's mismatch with its own seed."""
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=[01]\s*$", text) or not re.search(r"(?m)^\.option seed=\d+", text):
        raise bench.BenchError("the header sets no MC_MM_SWITCH or seed to replace")
    text = re.sub(r"(?m)^\.param MC_MM_SWITCH=[01]\s*$", ".param MC_MM_SWITCH=1", text)
    return re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)


def summing_offset(names, rows, time):
    """The OTA's offset from the differential summing-node voltage that holds x1 in the hold phase.
    x1 = -A0 (vsum + Vos), so Vos = -vsum, read about 2% low at A0 near 60."""
    voltages = bench.at_time(names, rows, time)
    try:
        return -(voltages["xint1.sump"] - voltages["xint1.sumn"])
    except KeyError as error:
        raise bench.BenchError(f"no voltage for {error.args[0]}") from None


def referred(offsets, cs, cps):
    """Offsets at the OTA input referred to the modulator input: Vos (Cs + Cps) / Cs."""
    if cs <= 0 or cps < 0:
        raise bench.BenchError(f"Cs = {cs:.4g} F and Cps = {cps:.4g} F can't refer an offset")
    return [offset * (cs + cps) / cs for offset in offsets]


def summary(offsets, cs, cps):
    """Worst input-referred offset in mV and in per cent of the full-scale amplitude."""
    if not offsets:
        raise bench.BenchError("no offset was measured")
    worst = max(abs(value) for value in referred(offsets, cs, cps))
    return worst * 1e3, 100 * worst / FULL_SCALE


def one_seed(folder, header, seed):
    place = folder / f"seed{seed}"
    place.mkdir(exist_ok=True)
    (place / "header.spice").write_text(mismatch_header(header, seed))
    control = f"""
.options klu
.control
set num_threads=1
set filetype=ascii
tran 0.1n {bench.T_FIRST_HOLD + 0.2e-9:.4g} {bench.T_FIRST_HOLD - 0.2e-9:.4g} 0.1n
write hold.raw
.endc
.end
"""
    deck = bench.circuit(control, load=False, header=str(place / "header.spice"))
    bench.run(f"* ota_offset: seed {seed}\n" + deck, "hold", place)
    names, rows = bench.read_raw(place / "hold.raw")
    return names, rows


def plates(folder, names, rows):
    """Cs and Cps of int1 from the capacitance at its top plates in the hold phase, all else an AC ground."""
    voltages = bench.at_time(names, rows, bench.T_FIRST_HOLD)
    kept = {node: volts for node, volts in voltages.items()
            if node not in bench.DRIVEN and not re.search(r"(^|\.)brk_", node)}
    if "xint1.topp" not in kept:
        raise bench.BenchError("no settled voltage for xint1.topp")
    lines = [f"vpin{number} {node} 0 dc {volts:.9g} ac 0" for number, (node, volts) in enumerate(sorted(kept.items()))]
    probe = f"vpin{sorted(kept).index('xint1.topp')}"
    lines += ["vunit unit 0 dc 0 ac 0", "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"]
    control = ["set num_threads=1", "op"]
    for key, name in (("top", probe), ("unit", "vunit")):
        control += [f"alter @{name}[acmag] = 1", "ac lin 1 1e6 1e6", f"let c_{key} = -imag(i({name}))/(2*pi*1e6)",
                    f'echo "c_{key} = $&c_{key}"', f"alter @{name}[acmag] = 0"]
    deck = bench.circuit("\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n",
                         clock="vclk clk_s 0 0", reset="vrstn rstn_s 0 {vdd}", load=False)
    log = bench.run("* ota_offset: top-plate capacitance\n" + deck, "plates", folder)
    found = {key: float(value) for key, value in re.findall(r"(?m)^c_(top|unit) = (\S+)$", log)}
    if len(found) != 2:
        raise bench.BenchError("the capacitance probes found nothing")
    cs = UNITS * found["unit"]
    return cs, found["top"] - cs


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise bench.BenchError("no offset was measured")
    return max(values, key=abs)


def measure(folder, header, workers=1):
    """OTA offsets of every seed at the summing nodes, and Cs and Cps of int1, at the header's corner."""
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, os.cpu_count() or 1))) as pool:
        runs = list(pool.map(lambda seed: one_seed(folder, header, seed), SEEDS))
    offsets = [summing_offset(names, rows, bench.T_FIRST_HOLD) for names, rows in runs]
    cs, cps = plates(folder, *runs[0])
    return offsets, cs, cps


def seeded_offsets(folder, header=None, workers=1):
    """Input-referred offsets in volts of the seeded samples at the header's corner, signed as measured,
    and the worst of them. Raises BenchError when a simulation fails."""
    header = header if header is not None else Path(os.environ["SIGNOFF_HEADER"]).read_text()
    offsets, cs, cps = measure(folder, header, workers)
    values = dict(zip(SEEDS, referred(offsets, cs, cps)))
    return values, worst_signed(list(values.values()))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    try:
        offsets, cs, cps = measure(folder, header, int(os.environ.get("OTA_OFFSET_WORKERS", "1")))
        worst_mv, percent = summary(offsets, cs, cps)
    except bench.BenchError as error:
        print(f"ota_offset: {error}", file=sys.stderr)
        return 1

    for seed, offset in zip(SEEDS, offsets):
        print(f"ota1_offset_seed{seed}_mv = {offset * 1e3:.4g}")
    print(f"int1_cps_over_cs = {cps / cs:.4g}")
    print(f"ota1_offset_worst_mv = {worst_mv:.4g}")
    print(f"ota1_offset_pct_fs = {percent:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
