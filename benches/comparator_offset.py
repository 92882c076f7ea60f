#!/usr/bin/env python3
"""Threshold offset sigma of the seven comparators on their ladder, from a fixed-seed mismatch run."""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

SEEDS = range(1, 11)
STEPS = 11                     # bisection steps, 48 mV / 2^11 = 23 uV resolution
SPAN_MV = 24.0                 # search window, about 8 sigma of the expected offset
FULL_SCALE = 0.6               # differential input amplitude at 0 dBFS
LEVELS = 7                     # comparators
CM = 0.9


def lsb_volts(gs):
    """Threshold spacing at the summing node."""
    if not 0.0 < gs < 1.0:
        raise ValueError(f"summing gain {gs} out of range")
    return 2.0 * FULL_SCALE / LEVELS * gs


def ladder_gain(text):
    """The summing gain the ladder is built for, from its subcircuit line."""
    found = re.search(r"^\.subckt\s+flats_ladder\b.*?\bgs\s*=\s*([0-9.eE+-]+)", text, re.M | re.S)
    if not found:
        raise ValueError("no gs parameter on .subckt flats_ladder")
    return float(found.group(1))


def thresholds(gs):
    """Nominal reference difference of each comparator at the summing node."""
    return [(2 * k - 6) / LEVELS * FULL_SCALE * gs for k in range(LEVELS)]


def parse_offsets(log, count=LEVELS):
    """Offsets in mV from the simulator log; anything short or garbled raises."""
    offsets = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*offset_(\d+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if found:
            offsets[int(found.group(1))] = float(found.group(2)) * 1e3
    if sorted(offsets) != list(range(count)):
        raise ValueError(f"expected offset_0..offset_{count - 1}, got {sorted(offsets)}")
    for value in offsets.values():
        if value != value or abs(value) >= SPAN_MV:
            raise ValueError(f"offset {value} mV at the edge of the search window")
    return [offsets[k] for k in range(count)]


def sigma(values):
    if len(values) < 2:
        raise ValueError("need at least two offsets")
    return statistics.stdev(values)


def sample_header(header, seed):
    """A copy of the corner header with the kit's mismatch on and its own seed."""
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", header, flags=re.M)
    if switched != 1:
        raise ValueError("header has no MC_MM_SWITCH parameter")
    text = re.sub(r"^\.option\s+seed\s*=.*$", "", text, flags=re.M)
    return text + f"\n.option seed={seed}\n"


def deck(header_path, netlist_path, refs):
    lines = ["* comparator offset", f".include {header_path}", f".include {netlist_path}",
             "vdd vdda 0 {vdd}",
             "vrefp refp_src 0 1.2",
             "rrefp refp_src vrefp 10",
             "vrefn refn_src 0 0.6",
             "rrefn refn_src vrefn 10",
             "xladder vrefp vrefn tm3 tm2 tm1 t0 tp1 tp2 tp3 nbias 0 flats_ladder",
             "vstrb strb_src 0 pwl(0 0 2n 0 2.05n {vdd})",
             "rstrb strb_src strb 100"]
    taps = ["tm3", "tm2", "tm1", "t0", "tp1", "tp2", "tp3"]
    for k, ref in enumerate(refs):
        lines += [f"vd{k} d{k} 0 0",
                  f"eip{k} inp{k} 0 vol='{CM} + v(d{k})/2'",
                  f"ein{k} inn{k} 0 vol='{CM} - v(d{k})/2'",
                  f"x{k} inp{k} inn{k} {taps[k]} {taps[6 - k]} strb nbias vrefp outp{k} outn{k} vdda 0 flats_strongarm",
                  f"cl{k}p outp{k} 0 8f",
                  f"cl{k}n outn{k} 0 8f"]
    control = [".control", "set num_threads=1"]
    for k, ref in enumerate(refs):
        control += [f"let lo{k} = {ref - SPAN_MV * 1e-3}", f"let hi{k} = {ref + SPAN_MV * 1e-3}"]
    control.append(f"repeat {STEPS}")
    for k in range(len(refs)):
        control += [f"let mid{k} = (lo{k} + hi{k}) / 2", f"alter vd{k} dc = $&mid{k}"]
    control += ["tran 20p 4.5n", "let half = v(vdda)[0] / 2"]
    for k in range(len(refs)):
        control += [f"let q{k} = v(outp{k})[length(time) - 1]",
                    f"if q{k} > half", f"let hi{k} = mid{k}", "else", f"let lo{k} = mid{k}", "end"]
    control += ["destroy all", "end"]
    for k, ref in enumerate(refs):
        control += [f"let offset_{k} = (lo{k} + hi{k}) / 2 - {ref}", f"print offset_{k}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_seed(workdir, header, netlist, refs, seed):
    header_path = workdir / f"header_seed{seed}.spice"
    header_path.write_text(sample_header(header, seed))
    deck_path = workdir / f"offset_seed{seed}.sp"
    deck_path.write_text(deck(header_path, netlist, refs))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=workdir)
    (workdir / f"offset_seed{seed}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"ngspice failed on seed {seed}")
    return parse_offsets(result.stdout, len(refs))


def main():
    root = Path(__file__).resolve().parent.parent
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    gs = ladder_gain((root / "spice" / "flats_ladder.spice").read_text())
    refs = thresholds(gs)

    offsets = []
    for seed in SEEDS:
        offsets += run_seed(workdir, header, netlist, refs, seed)

    sigma_mv = sigma(offsets)
    print(f"offset_mean_mv = {statistics.mean(offsets):.4f}")
    print(f"offset_sigma_mv = {sigma_mv:.4f}")
    print(f"offset_sigma_lsb = {sigma_mv * 1e-3 / lsb_volts(gs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        sys.exit(1)
