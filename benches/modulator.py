#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bridge_delays  # noqa: E402
import integrator_bench as bench  # noqa: E402
import modulator_figures as figures  # noqa: E402

ROOT = bench.ROOT
PERIOD = 25e-9
STATE_TIME = 1.3e-9        # after the clock's rise, while both integrators hold their last p2 result
WAVES = "waves.txt"
BRIDGES = ROOT / "spice" / "flats_dwa_bridges.spice"

# NAMES IN THE WAVE FILE
P2D = "v(xmod.p2d)"
SELECTIONS = [f"v(xmod.sel{k})" for k in range(7)]
X1 = ("v(xmod.x1p)", "v(xmod.x1n)")
X2 = ("v(xmod.x2p)", "v(xmod.x2n)")


def subcircuits(text):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))


def bridge_lines(process, vdd, temp, include=BRIDGES):
    """The d_cosim bridges' routed delays at the Liberty corner nearest the analog corner.

    The values are copied from the generated include, so that no parameter refers to one defined later."""
    try:
        corner = bridge_delays.liberty_corner(process, float(vdd), float(temp))
    except ValueError as error:
        raise bench.BenchError(f"no Liberty corner for the bridges: {error}") from None
    if not Path(include).exists():
        raise bench.BenchError(f"{Path(include).name} is missing: run make flow-bridges")
    text = Path(include).read_text()
    lines = [f"* bridges at {corner}, from {Path(include).name}"]
    for name in bridge_delays.BRIDGE_PARAMETERS:
        found = re.findall(rf"(?im)^\.param\s+{name}_{corner}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise bench.BenchError(f"{Path(include).name} gives {name}_{corner} {len(found)} times")
        lines.append(f".param {name} = {found[0]}")
    return lines


def whole_deck(deck, header, netlist, params, bridges):
    """A plain whole-modulator deck made runnable from any folder.

    Levels above the leaf cells are pasted in with $ROOT filled in, since d_cosim needs an absolute path.
    A level that the netlist already holds (a drawn block) is left out, as signoff does for plain decks.
    Each of params that the header does not set is set here, and the bridge lines follow the header."""
    given = subcircuits(Path(netlist).read_text())
    header_text = Path(header).read_text()
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise bench.BenchError(f"{deck.name} has no title line")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for name, value in params.items():
        if not re.search(rf"(?im)^\.param\s+{name}\s*=", header_text):
            body.append(f".param {name}={value}")
    body += bridges
    for line in lines[1:]:
        included = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.I)
        sourced = re.fullmatch(r"(\s*)source\s+(\S+)\s*", line)
        if included:
            path = deck.parent / included.group(1)
            if not path.exists():
                path = ROOT / included.group(1)
            if not path.exists():
                raise bench.BenchError(f"{deck.name} includes {included.group(1)}, which is missing")
            text = path.read_text()
            if subcircuits(text) and subcircuits(text) <= given:
                continue
            body.append(text.replace("$ROOT", str(ROOT)))
        elif sourced:
            path = ROOT / sourced.group(2)
            if not path.exists():
                raise bench.BenchError(f"{deck.name} sources {sourced.group(2)}, which is missing")
            body.append(f"{sourced.group(1)}source {path}")
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def printed(log, names):
    """Figures that the deck printed as 'name = number'; a missing or repeated one is an error."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", log):
        if name in names:
            if name in found:
                raise bench.BenchError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise bench.BenchError(f"{name} = {value} is no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise bench.BenchError(f"the deck printed no {', '.join(missing)}")
    return found


def read_waves(path):
    """Columns of a wrdata file written with one scale and vector names, by name."""
    path = Path(path)
    if not path.exists():
        raise bench.BenchError(f"{path.name} was not written")
    with path.open() as stream:
        names = stream.readline().split()
        try:
            values = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise bench.BenchError(f"{path.name} holds a value that is no number ({error})") from None
    if not names or values.shape[0] < 2 or values.shape[1] != len(names):
        raise bench.BenchError(f"{path.name} holds {values.shape[1] if values.size else 0} columns "
                               f"under {len(names)} names")
    if not np.all(np.diff(values[:, 0]) >= 0):
        raise bench.BenchError(f"{path.name} does not run forward in time")
    return {name: values[:, column] for column, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise bench.BenchError(f"the wave file holds no {name}")
    return waves[name]


def states_at(waves, cycles, pair):
    """A differential state once a cycle, at STATE_TIME after each listed cycle's clock edge."""
    times = column(waves, "time")
    instants = STATE_TIME + np.asarray(cycles, dtype=float) * PERIOD
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise bench.BenchError("a cycle lies outside the simulated time")
    return np.interp(instants, times, column(waves, pair[0]) - column(waves, pair[1]))


def selection_margin_ns(waves, first_cycle, last_cycle):
    """Least time from the last selection edge to p2d's rise, over the rises in the listed cycles."""
    vdd = column(waves, "v(level_vdd)")[0]
    vddd = column(waves, "v(level_vddd)")[0]
    margin, judged = figures.selection_margin(
        column(waves, "time"), column(waves, P2D), [column(waves, name) for name in SELECTIONS],
        vdd / 2, vddd / 2, first_cycle * PERIOD, (last_cycle + 1) * PERIOD)
    if not np.isfinite(margin):
        raise bench.BenchError(f"no selection changed in the {judged} cycles judged")
    return margin * 1e9


def environment(names):
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    except KeyError as error:
        raise bench.BenchError(f"{error.args[0]} is not set") from None


def run(deck_name, params):
    """Assembles and runs one whole-modulator deck at signoff's corner; returns the log and the waves."""
    found = environment(("dir", "header", "netlist", "process", "vdd", "temp"))
    folder = Path(found["dir"])
    deck = whole_deck(ROOT / "benches" / deck_name, Path(found["header"]), Path(found["netlist"]), params,
                      bridge_lines(found["process"], found["vdd"], found["temp"]))
    log = bench.run(deck, "modulator", folder)
    return log, read_waves(folder / WAVES)


def codes_at(waves, cycles):
    """D once a cycle, read after the rise of p1 that registers it."""
    times = column(waves, "time")
    half = column(waves, "v(level_vddd)")[0] / 2
    instants = 25.5e-9 + np.asarray(cycles, dtype=float) * PERIOD
    bits = [np.interp(instants, times, column(waves, f"v(d{bit})")) > half for bit in range(3)]
    return [int(value) for value in bits[0] + 2 * bits[1] + 4 * bits[2]]


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
