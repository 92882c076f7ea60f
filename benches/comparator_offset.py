#!/usr/bin/env python3
"""Threshold offset sigma of the seven comparators on their ladder, from a fixed-seed mismatch run."""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

SEEDS = range(1, 11)
LEVELS = 7                     # comparators
CM = 0.9
WIDE_MV = 150.0                # window of the nominal search, beyond the outer threshold at any gs
WIDE_STEPS = 15                # 300 mV / 2^15 = 9 uV resolution
SPAN_MV = 24.0                 # window of the seeded search about each nominal threshold
STEPS = 11                     # 48 mV / 2^11 = 23 uV resolution
TAPS = ["ref_m3", "ref_m2", "ref_m1", "tap_0", "ref_p1", "ref_p2", "ref_p3"]

# STROBE
# The ladder's reference dividers are reset while the strobe is high, so every search step starts
# in that reset, tracks the taps while the strobe is low and decides at its next rise.
STROBE = "pwl(0 {vdd} 8n {vdd} 8.05n 0 16n 0 16.05n {vdd})"
STOP_NS = 19.5


def lsb_volts(thresholds):
    """Threshold spacing at the summing node, from the outer nominal thresholds."""
    if len(thresholds) != LEVELS:
        raise ValueError(f"expected {LEVELS} thresholds, got {len(thresholds)}")
    lsb = (thresholds[-1] - thresholds[0]) / (LEVELS - 1)
    if not lsb > 0.0:
        raise ValueError(f"thresholds do not ascend: {thresholds}")
    return lsb


def parse_levels(log, windows):
    """Threshold of each comparator in V from the simulator log; anything short, garbled or at a window's edge raises."""
    levels = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*level_(\d+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if found:
            levels[int(found.group(1))] = float(found.group(2))
    if sorted(levels) != list(range(len(windows))):
        raise ValueError(f"expected level_0..level_{len(windows) - 1}, got {sorted(levels)}")
    for k, (low, high) in enumerate(windows):
        value = levels[k]
        margin = (high - low) * 1e-3
        if value != value or not low + margin < value < high - margin:
            raise ValueError(f"comparator {k} at {value} V, at the edge of its window {low} to {high} V")
    return [levels[k] for k in range(len(windows))]


def sigma(values):
    if len(values) < 2:
        raise ValueError("need at least two offsets")
    return statistics.stdev(values)


def sample_header(header, seed=None):
    """A copy of the corner header, with the kit's mismatch on and its own seed, or off without a seed."""
    switch = 0 if seed is None else 1
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", f".param MC_MM_SWITCH={switch}", header, flags=re.M)
    if switched != 1:
        raise ValueError("header has no MC_MM_SWITCH parameter")
    # only the seed goes; the header's other options on that line stay
    text = re.sub(r"^(\.option\b.*?)\s+seed\s*=\s*\S+", r"\1", text, flags=re.M)
    text = re.sub(r"^\.option\s*$", "", text, flags=re.M)
    if seed is not None:
        text += f"\n.option seed={seed}\n"
    return text


def deck(header_path, netlist_path, windows, steps):
    lines = ["* comparator offset", f".include {header_path}", f".include {netlist_path}",
             "vdd vdda 0 {vdd}",
             "vrefp refp_src 0 1.2",
             "rrefp refp_src vrefp 10",
             "vrefn refn_src 0 0.6",
             "rrefn refn_src vrefn 10",
             f"vstrb strb_src 0 {STROBE}",
             "rstrb strb_src strb 100",
             "xladder vrefp vrefn strb " + " ".join(TAPS) + " nbias vdda 0 flats_ladder"]
    for k in range(len(windows)):
        lines += [f"vd{k} d{k} 0 0",
                  f"eip{k} inp{k} 0 vol='{CM} + v(d{k})/2'",
                  f"ein{k} inn{k} 0 vol='{CM} - v(d{k})/2'",
                  f"x{k} inp{k} inn{k} {TAPS[k]} {TAPS[6 - k]} strb nbias vrefp outp{k} outn{k} vdda 0 flats_strongarm",
                  f"cl{k}p outp{k} 0 8f",
                  f"cl{k}n outn{k} 0 8f"]
    lines.append(".options klu")
    control = [".control", "set num_threads=1"]
    for k, (low, high) in enumerate(windows):
        control += [f"let lo{k} = {low}", f"let hi{k} = {high}"]
    control.append(f"repeat {steps}")
    for k in range(len(windows)):
        control += [f"let mid{k} = (lo{k} + hi{k}) / 2", f"alter vd{k} dc = $&mid{k}"]
    control += [f"tran 20p {STOP_NS}n", "let half = v(vdda)[0] / 2"]
    for k in range(len(windows)):
        control += [f"let q{k} = v(outp{k})[length(time) - 1]",
                    f"if q{k} > half", f"let hi{k} = mid{k}", "else", f"let lo{k} = mid{k}", "end"]
    control += ["destroy all", "end"]
    for k in range(len(windows)):
        control += [f"let level_{k} = (lo{k} + hi{k}) / 2", f"print level_{k}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run(workdir, header, netlist, windows, steps, seed=None):
    name = "nominal" if seed is None else f"seed{seed}"
    header_path = workdir / f"header_{name}.spice"
    header_path.write_text(sample_header(header, seed))
    deck_path = workdir / f"offset_{name}.sp"
    deck_path.write_text(deck(header_path, netlist, windows, steps))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=workdir)
    (workdir / f"offset_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"ngspice failed on the {name} run")
    return parse_levels(result.stdout, windows)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))

    # NOMINAL THRESHOLDS
    wide = [(-WIDE_MV * 1e-3, WIDE_MV * 1e-3)] * LEVELS
    nominal = run(workdir, header, netlist, wide, WIDE_STEPS)
    lsb = lsb_volts(nominal)
    for k, value in enumerate(nominal):
        print(f"threshold_{k}_mv = {value * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")

    # SEEDED SAMPLES
    windows = [(value - SPAN_MV * 1e-3, value + SPAN_MV * 1e-3) for value in nominal]
    offsets = []
    for seed in SEEDS:
        levels = run(workdir, header, netlist, windows, STEPS, seed)
        sample = [(level - value) * 1e3 for level, value in zip(levels, nominal)]
        for k, value in enumerate(sample):
            print(f"offset_seed{seed}_{k}_mv = {value:.4f}")
        offsets += sample

    sigma_mv = sigma(offsets)
    print(f"offset_mean_mv = {statistics.mean(offsets):.4f}")
    print(f"offset_sigma_mv = {sigma_mv:.4f}")
    print(f"offset_sigma_lsb = {sigma_mv * 1e-3 / lsb:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        sys.exit(1)
