#!/usr/bin/env python3
import os
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import integrator_bench as bench  # noqa: E402
import ota_offset  # noqa: E402

SAMPLES = 10
SIDES = ("p", "n")
UNITS = 7
FREQUENCY = 1e6


def unit_size(netlist):
    """Width and length of the unit capacitor in flats_dac_unit, which must have exactly two of one size."""
    found = re.search(r"(?ims)^\.subckt\s+flats_dac_unit\b(.*?)^\.ends", netlist)
    if not found:
        raise bench.BenchError("the netlist holds no flats_dac_unit")
    body = re.sub(r"\n\+", " ", found.group(1))
    sizes = set(re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", body))
    count = len(re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\b", body))
    if count != 2 or len(sizes) != 1:
        raise bench.BenchError(f"flats_dac_unit holds {count} MIM capacitors of {len(sizes)} sizes, not two of one")
    width, length = sizes.pop()
    return float(width), float(length)


def deck(header, size, samples=SAMPLES):
    """Every unit of every sample in one start; each instance draws its own mismatch."""
    lines = ["* dac_units: unit capacitances of the seeded samples", f'.include "{header}"']
    names = []
    for sample in range(samples):
        for side in SIDES:
            for unit in range(UNITS):
                name = f"s{sample}{side}{unit}"
                names.append(name)
                lines.append(f"v{name} top_{name} 0 dc 0 ac 1")
                lines.append(f"x{name} top_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={size[0]:g} l={size[1]:g}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let c_{name} = -imag(i(v{name}))/(2*pi*{FREQUENCY:g})" for name in names]
    lines += [f'echo "c_{name} = $&c_{name}"' for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def parse(log, names):
    found = {name: float(value) for name, value in re.findall(r"(?m)^c_(\w+) = (\S+)$", log) if name in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise bench.BenchError(f"no capacitance for {len(missing)} units, the first {missing[0]}")
    if any(not value > 0 for value in found.values()):
        raise bench.BenchError("a unit capacitance is not positive")
    return found


def errors(capacitances):
    """Each unit's deviation from the mean of its own side and sample, in per cent."""
    deviations = {}
    for sample in range(SAMPLES):
        for side in SIDES:
            group = [capacitances[f"s{sample}{side}{unit}"] for unit in range(UNITS)]
            mean = statistics.fmean(group)
            for unit, value in enumerate(group):
                deviations[f"s{sample}{side}{unit}"] = 100 * (value / mean - 1)
    return deviations


def spread(deviations):
    """Pooled sigma of the units about their side's mean (7 units give 6 degrees of freedom) and the worst."""
    values = list(deviations.values())
    if len(values) < 2:
        raise bench.BenchError("too few units for a sigma")
    groups = len(values) // UNITS
    pooled = (sum(value * value for value in values) / (len(values) - groups)) ** 0.5
    return pooled, max(abs(value) for value in values)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = ota_offset.mismatch_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), 1)
    (folder / "mismatch_header.spice").write_text(header)
    try:
        size = unit_size(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        text, names = deck(folder / "mismatch_header.spice", size)
        capacitances = parse(bench.run(text, "units", folder), names)
        deviations = errors(capacitances)
        sigma, worst = spread(deviations)
    except bench.BenchError as error:
        print(f"dac_units: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(f"unit_{name}_ff = {capacitances[name] * 1e15:.6g}")
    print(f"unit_mean_ff = {statistics.fmean(capacitances.values()) * 1e15:.5g}")
    print(f"unit_sigma_pct = {sigma:.4g}")
    print(f"unit_worst_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
