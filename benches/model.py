#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import spectrum  # noqa: E402
from integrator_bench import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "flats_model_tb"
SOURCES = [ROOT / "model" / name for name in ("flats_model_pkg.sv", "flats_model.sv", "flats_model_tb.sv")]
SOURCES.append(ROOT / "rtl" / "flats_dwa.sv")

# RECORDS
# 32768 samples hold 819 bins in the band, so an 8192-sample record's scatter of about 1 dB in SNDR
# drops below 0.5 dB. Bin 271 (331 kHz) keeps the second and third harmonics in the band.
SAMPLES = 32768
WARMUP = 256
TONE_BIN = 271
AMPLITUDES_DBFS = (-20.0, -10.0, -6.0, -4.0, -3.0, -2.0, -1.0)
SFDR_DBFS = -6.0

# DC POINT
# as the transistor bench: the mean of 128 codes after 16
DC_WARMUP = 16
DC_SAMPLES = 128


# LONG RECORDS
RECORD_AMPLITUDES_DBFS = tuple(float(level) for level in range(-60, 1, 2))
RECORD_DC_POINTS = tuple(round(-1.0 + 0.025 * step, 3) for step in range(81))
RECORD_DC_SAMPLES = 4096


class ModelError(Exception):
    pass


def binary():
    """The model's simulator, which `make build` compiles; a stale one would judge other sources."""
    if not BINARY.exists():
        raise ModelError(f"{BINARY.relative_to(ROOT)} is missing: run make build")
    built = BINARY.stat().st_mtime
    stale = [path.name for path in SOURCES if path.stat().st_mtime > built]
    if stale:
        raise ModelError(f"{BINARY.relative_to(ROOT)} is older than {', '.join(stale)}: run make build")
    return BINARY


def simulate(params, record, **plusargs):
    """One record of the model; any error of the simulator, or no record, fails."""
    arguments = [str(binary()), f"+params={params}", f"+out={record}"]
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(arguments, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(record).with_suffix(".log").write_text(log)
    if done.returncode != 0 or "%Error" in log or "%Fatal" in log:
        lines = [line for line in log.splitlines() if "Fatal" in line or "Error" in line]
        raise ModelError(f"the model failed on {Path(record).name}: {(lines or [f'exit code {done.returncode}'])[0]}")
    if not Path(record).exists():
        raise ModelError(f"the model wrote no {Path(record).name}")
    return Path(record)


def sweep(folder, params, seed, noise=True):
    """SNDR, SFDR and read amplitude of each tone of the sweep, DWA on."""
    results = []
    for amplitude in AMPLITUDES_DBFS:
        record = Path(folder) / f"tone_{amplitude:+.0f}dbfs.txt"
        simulate(params, record, samples=SAMPLES, warmup=WARMUP, bin=TONE_BIN, amplitude_dbfs=f"{amplitude:g}",
                 noise=int(noise), noise_seed=seed)
        found = spectrum.measure_record(record, samples=SAMPLES, tone_bin=TONE_BIN)
        results.append((amplitude, found))
    return results


def dc_mean_code(folder, params, xin):
    """Mean output code at a DC input, noise off as in the transistor run."""
    record = simulate(params, Path(folder) / f"dc_{xin:+g}.txt", samples=DC_SAMPLES, warmup=DC_WARMUP, dc=f"{xin:g}",
                      noise=0)
    codes = spectrum.read_record(record, samples=DC_SAMPLES).codes
    return float(codes.mean())


def seed_of(environment):
    """The noise seed follows the mismatch sample, so that each sample draws its own noise."""
    value = environment.get("SIGNOFF_SEED", "") or "1"
    try:
        seed = int(value)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED {value!r} is no integer") from None
    return seed if seed > 0 else 1


def report(results):
    peak_amplitude, peak = spectrum.peak_sndr([(amplitude, found.sndr_db) for amplitude, found in results])
    at_sfdr = [found for amplitude, found in results if amplitude == SFDR_DBFS]
    if len(at_sfdr) != 1:
        raise ModelError(f"the sweep holds no single {SFDR_DBFS:g} dBFS record")
    for amplitude, found in results:
        tag = f"{-amplitude:g}".replace(".", "p")
        print(f"sndr_m{tag}dbfs_db = {found.sndr_db:.4g}")
        print(f"sfdr_m{tag}dbfs_dbc = {found.sfdr_dbc:.4g}")
        print(f"amplitude_m{tag}dbfs_read = {found.amplitude_dbfs:.4g}")
    print(f"sndr_peak_at_dbfs = {peak_amplitude:g}")
    print(f"sndr_peak_db = {peak:.4g}")
    print(f"sfdr_dbc = {at_sfdr[0].sfdr_dbc:.4g}")
    print("note: thermal noise in these figures is a .noise estimate of the first integrator")


def revision():
    """The checked-out revision, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if changed else "")


def long_records(params, folder, corner):
    """SNDR and SFDR from -60 to 0 dBFS and the DC transfer over the whole range; writes CSV files and
    the page doc/model_records_CORNER.md."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tones = []
    for amplitude in RECORD_AMPLITUDES_DBFS:
        record = folder / f"tone_{amplitude:+.0f}dbfs.txt"
        simulate(params, record, samples=SAMPLES, warmup=WARMUP, bin=TONE_BIN, amplitude_dbfs=f"{amplitude:g}",
                 noise=1, noise_seed=1)
        tones.append((amplitude, spectrum.measure_record(record, samples=SAMPLES, tone_bin=TONE_BIN)))
    transfer = []
    for xin in RECORD_DC_POINTS:
        record = simulate(params, folder / f"dc_{xin:+.3f}.txt", samples=RECORD_DC_SAMPLES, warmup=WARMUP,
                          dc=f"{xin:g}", noise=1, noise_seed=1)
        codes = spectrum.read_record(record, samples=RECORD_DC_SAMPLES).codes
        transfer.append((xin, (2 * float(codes.mean()) - 7) / 7))

    (folder / "sweep.csv").write_text("amplitude_dbfs,sndr_db,sfdr_dbc,amplitude_read_dbfs\n" + "".join(
        f"{amplitude:g},{found.sndr_db:.4f},{found.sfdr_dbc:.4f},{found.amplitude_dbfs:.4f}\n" for amplitude, found in tones))
    (folder / "dc.csv").write_text("x_in,x_out\n" + "".join(f"{xin:g},{out:.6f}\n" for xin, out in transfer))

    peak_amplitude, peak = spectrum.peak_sndr([(amplitude, found.sndr_db) for amplitude, found in tones])
    lines = [f"# Model records at {corner}", "",
             f"Generated by `make model-records CORNER={corner}` (benches/model.py) on revision {revision()} from the",
             f"block figures in {Path(params).resolve().relative_to(ROOT) if Path(params).resolve().is_relative_to(ROOT) else params}.",
             f"Thermal noise is the .noise estimate of the first integrator, seed 1. Records of {SAMPLES} samples,",
             f"tone on bin {TONE_BIN} ({TONE_BIN * 40e6 / SAMPLES / 1e3:.0f} kHz), DWA on, 1 MHz band.", "",
             f"Peak SNDR {peak:.2f} dB at {peak_amplitude:g} dBFS.", "",
             "| input (dBFS) | SNDR (dB) | SFDR (dBc) |", "|---|---|---|"]
    lines += [f"| {amplitude:g} | {found.sndr_db:.2f} | {found.sfdr_dbc:.2f} |" for amplitude, found in tones]
    worst = max(transfer, key=lambda pair: abs(pair[1] - pair[0]) if abs(pair[0]) <= 0.9 else -1)
    lines += ["", f"DC transfer, mean of {RECORD_DC_SAMPLES} codes after {WARMUP}, x from -1 to +1 in steps of 0.025.",
              f"The largest error within +-0.9 FS is {100 * abs(worst[1] - worst[0]):.3f}% of FS at x = {worst[0]:g}.", "",
              "| x in | x out | error (% of FS) |", "|---|---|---|"]
    lines += [f"| {xin:g} | {out:.5f} | {100 * (out - xin):+.3f} |" for xin, out in transfer]
    page = ROOT / "doc" / f"model_records_{corner}.md"
    page.write_text("\n".join(lines) + "\n")
    print(f"wrote {page.relative_to(ROOT)}, {folder / 'sweep.csv'} and {folder / 'dc.csv'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of the FLATS model from its block runs")
    parser.add_argument("--params", type=Path, help="a parameter file in place of the block runs")
    parser.add_argument("--records", type=Path, help="write the long records into this folder instead")
    parser.add_argument("--corner", default="tt", help="corner named on the long records' page")
    args = parser.parse_args(argv)
    try:
        if args.records:
            if not args.params:
                raise ModelError("--records needs --params")
            long_records(args.params.resolve(), args.records, args.corner)
            return 0
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        if args.params:
            params = args.params.resolve()
        else:
            import characterise
            figures = characterise.characterise(folder, Path(os.environ["SIGNOFF_HEADER"]),
                                                Path(os.environ["SIGNOFF_NETLIST"]))
            params = folder / "model_params.txt"
            characterise.write_params(params, figures)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
        report(sweep(folder, params, seed_of(os.environ)))
    except (ModelError, BenchError, spectrum.SpectrumError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
