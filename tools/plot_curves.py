#!/usr/bin/env python3
# Plots the datasheet's curves from the phases and settle benches at tt: python3 tools/plot_curves.py OUTDIR
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def simulate(bench):
    """Runs one bench at tt through signoff and returns its run folder."""
    subprocess.run(["signoff", "sim", "signoff/flats.toml", bench, "--corner", "tt"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return RUNS / f"flats.sim.{bench}" / "spec" / bench / "tt"


def columns(path, count):
    """wrdata writes a time column before every vector; keep the first time and the values."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def phases(outdir):
    time, waves = columns(simulate("phases") / "phases_wave", 5)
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


def settle(outdir):
    time, (x1, p2d) = columns(simulate("settle") / "settle_wave", 2)
    window = (time > 195e-9) & (time < 216e-9)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time[window] * 1e9, x1[window], linewidth=1, label="x1 (differential)")
    axis.plot(time[window] * 1e9, 0.3 * p2d[window] / p2d.max() - 0.45, linewidth=1, label="p2d (scaled)")
    axis.set_xlabel("time (ns), tt")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(outdir / "settle_tt.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_curves.py OUTDIR")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    phases(out)
    settle(out)
