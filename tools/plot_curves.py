#!/usr/bin/env python3
import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402


def simulate(bench, corner):
    """Runs one bench at one corner through signoff and returns its run folder."""
    subprocess.run(["signoff", "sim", "signoff/flats.toml", bench, "--corner", corner], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return RUNS / f"flats.sim.{bench}" / "spec" / bench / corner


def columns(path, count):
    """wrdata writes a time column before every vector; keep the first time and the values."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def read_csv(path):
    if not Path(path).exists():
        raise SystemExit(f"{path} is missing: run make model-records first")
    with open(path, newline="") as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


# TRANSISTOR CURVES
def phases(outdir):
    time, waves = columns(simulate("phases", "tt") / "phases_wave", 5)
    names = ["p1", "p1e", "p2", "p2d", "strb"]
    window = (time > 25e-9) & (time < 52e-9)
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(6, 4))
    for axis, name, wave in zip(axes, names, waves):
        axis.plot(time[window] * 1e9, wave[window], linewidth=1)
        axis.set_ylabel(name, rotation=0, labelpad=18)
        axis.set_yticks([])
    axes[-1].set_xlabel("time (ns), tt")
    figure.tight_layout()
    figure.savefig(outdir / "phases_tt.png", dpi=90)


def settle(outdir, corner, run=None):
    """From a settle run folder (such as CI's build/signoff/flats/spec/settle/CORNER), or a new run."""
    folder = Path(run) if run else simulate("settle", corner)
    time, (x1, p2d) = columns(folder / "settle_wave", 2)
    window = (time > 195e-9) & (time < 230e-9)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time[window] * 1e9, x1[window], linewidth=1, label="x1 (differential)")
    axis.plot(time[window] * 1e9, 0.3 * p2d[window] / p2d.max() - 0.45, linewidth=1, label="p2d (scaled)")
    axis.set_xlabel(f"time (ns), {corner}, extracted flats_int1")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(outdir / f"settle_{corner}.png", dpi=90)


# MODEL CURVES
def output_spectrum(outdir, records, corner):
    record = spectrum.read_record(records / "tone_-6dbfs.txt")
    power = spectrum.spectrum(spectrum.levels(record.codes))
    frequency = np.arange(len(power)) * record.fs_hz / len(record.codes)
    found = spectrum.measure(spectrum.levels(record.codes), record.tone_bin, fs_hz=record.fs_hz)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.6)
    axis.axvline(1.0, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlim(frequency[1] / 1e6, frequency[-1] / 1e6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel(f"frequency (MHz), model at {corner}")
    axis.set_ylabel("dBFS per bin")
    axis.set_title(f"-6 dBFS, {len(record.codes)} points: SNDR {found.sndr_db:.1f} dB, SFDR {found.sfdr_dbc:.1f} dBc",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(outdir / f"spectrum_{corner}.png", dpi=90)


def sndr_sweep(outdir, records, corner):
    rows = read_csv(records / "sweep.csv")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot([row["amplitude_dbfs"] for row in rows], [row["sndr_db"] for row in rows], marker="o", markersize=3,
              linewidth=1, label="SNDR")
    axis.plot([row["amplitude_dbfs"] for row in rows], [row["sfdr_dbc"] for row in rows], marker="s", markersize=3,
              linewidth=1, label="SFDR")
    axis.axhline(62, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel(f"input (dBFS), model at {corner}")
    axis.set_ylabel("dB")
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(outdir / f"sndr_{corner}.png", dpi=90)


def dc_transfer(outdir, records, corner):
    rows = read_csv(records / "dc.csv")
    x_in = np.array([row["x_in"] for row in rows])
    x_out = np.array([row["x_out"] for row in rows])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    upper.plot(x_in, x_out, marker=".", linewidth=1)
    upper.set_ylabel("mean output (FS)")
    upper.grid(linewidth=0.3)
    lower.plot(x_in, 100 * (x_out - x_in), marker=".", linewidth=1)
    lower.set_ylabel("error (% of FS)")
    lower.set_xlabel(f"DC input (FS), model at {corner}")
    lower.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(outdir / f"dc_transfer_{corner}.png", dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="the datasheet's curves")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--records", type=Path, help="folder of make model-records, for the model's curves")
    parser.add_argument("--corner", default="tt", help="corner of those records")
    parser.add_argument("--settle-corner", default="tt", help="corner of the settling run")
    parser.add_argument("--settle-run", type=Path, help="an existing settle run folder to draw from")
    parser.add_argument("--transistors", action="store_true", help="also redraw the phases and the settling")
    args = parser.parse_args()
    args.outdir.mkdir(parents=True, exist_ok=True)
    if args.transistors:
        phases(args.outdir)
        settle(args.outdir, args.settle_corner)
    elif args.settle_run:
        settle(args.outdir, args.settle_corner, args.settle_run)
    if args.records:
        output_spectrum(args.outdir, args.records, args.corner)
        sndr_sweep(args.outdir, args.records, args.corner)
        dc_transfer(args.outdir, args.records, args.corner)
