#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


def run_minutes(folder):
    """From the first file written to the last. A run is one ngspice thread, so with a core for every run
    its wall time is its CPU time."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return (max(times) - min(times)) / 60


def table(spec):
    """Bench name to (runs, minutes), from SPEC/BENCH/RUN folders."""
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run")
        benches[bench.name] = (len(runs), sum(run_minutes(run) for run in runs))
    if not benches:
        raise ValueError(f"{spec} holds no bench")
    return benches


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, such as build/signoff/flats/spec")
    arguments = parser.parse_args()
    try:
        benches = table(arguments.spec)
    except (OSError, ValueError) as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | CPU-minutes |")
    print("|---|---|---|")
    for name, (runs, minutes) in benches.items():
        print(f"| {name} | {runs} | {minutes:.1f} |")
    print(f"| total | {sum(runs for runs, _ in benches.values())} | {sum(m for _, m in benches.values()):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
