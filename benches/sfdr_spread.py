#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import characterise  # noqa: E402
import comparator_offset  # noqa: E402
import dac_units  # noqa: E402
import integrator_bench as bench  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402

# SAMPLES
# Each seed gets its own threshold search and its own DAC units. The integrators, the input switch and
# the phases are the corner's nominal blocks, since the comparators and the units set the spurs.
SEEDS = range(1, 21)
SIDES = ("p", "n")
UNITS = 7
LSB = 2 / 7                     # threshold spacing in FS, the unit of thr_k


def unit_capacitances(folder, header_text, size, seed):
    """The MIM of each DAC unit of a sample, keyed by side and unit (p0 to n6), or of the nominal kit
    without a seed."""
    name = "nominal" if seed is None else f"seed{seed}"
    header = folder / f"units_header_{name}.spice"
    header.write_text(comparator_offset.sample_header(header_text, seed))
    deck, names = dac_units.deck(header, size, samples=1)
    found = dac_units.parse(bench.run(deck, f"units_{name}", folder), names)
    return {name[2:]: value for name, value in found.items()}


def sample_params(nominal, thresholds, units, nominal_unit):
    """The nominal block figures with a sample's thresholds, and its units' MIM scaled onto the
    nominal units, which also hold their wiring to the top plate."""
    params = dict(nominal)
    for level in range(7):
        params[f"thr_{level}"] = thresholds[f"thr_{level}"]
    for side in SIDES:
        for unit in range(UNITS):
            params[f"dac_{side}_{unit}"] = nominal[f"dac_{side}_{unit}"] * units[f"{side}{unit}"] / nominal_unit
    return params


def sfdr_of(folder, params, seed):
    path = folder / "model_params.txt"
    characterise.write_params(path, params)
    record = model.simulate(path, folder / "tone_-6dbfs.txt", samples=model.SAMPLES, warmup=model.WARMUP,
                            bin=model.TONE_BIN, amplitude_dbfs=f"{model.SFDR_DBFS:g}", noise=1, noise_seed=seed)
    return spectrum.measure_record(record, samples=model.SAMPLES, tone_bin=model.TONE_BIN).sfdr_dbc


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    header_text = header.read_text()

    # NOMINAL BLOCKS
    (folder / "nominal").mkdir(exist_ok=True)
    nominal = characterise.characterise(folder / "nominal", header, netlist, seed="")
    characterise.write_params(folder / "nominal" / "model_params.txt", nominal)
    size = dac_units.unit_size(bench.expanded(netlist))
    units = unit_capacitances(folder / "nominal", header_text, size, None)
    nominal_unit = sum(units.values()) / len(units)

    # SEEDED THRESHOLDS AND UNITS
    sfdrs = []
    for seed in SEEDS:
        work = folder / f"seed{seed}"
        work.mkdir(exist_ok=True)
        seeded = work / "header.spice"
        seeded.write_text(comparator_offset.sample_header(header_text, seed))
        thresholds = characterise.characterise(work, seeded, netlist, seed=seed, parts=("quantizer",))
        sample = sample_params(nominal, thresholds, unit_capacitances(work, header_text, size, seed), nominal_unit)
        sfdrs.append(sfdr_of(work, sample, seed))
        print(f"sfdr_seed{seed}_dbc = {sfdrs[-1]:.4g}")
        for level in range(7):
            print(f"thr_shift_seed{seed}_{level}_lsb = {(thresholds[f'thr_{level}'] - nominal[f'thr_{level}']) / LSB:.4g}")

    worst = spectrum.worst_sfdr(sfdrs)
    print(f"sfdr_worst_seed = {list(SEEDS)[sfdrs.index(worst)]}")
    print(f"sfdr_min_dbc = {worst:.4g}")
    print("note: thermal noise in these figures is a .noise estimate of the first integrator")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, spectrum.SpectrumError, KeyError, OSError, ValueError) as error:
        print(f"sfdr_spread: {error}", file=sys.stderr)
        sys.exit(1)
