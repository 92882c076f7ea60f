#!/usr/bin/env python3
"""Routed delays of flats_dwa as SPICE parameters for the d_cosim bridges of the whole modulator."""

import argparse
import math
import re
import sys
from pathlib import Path

# Liberty corners of sky130_fd_sc_hd, and those at which the flow reports routed delays
KIT_CORNERS = ("tt_025C_1v80", "tt_100C_1v80",
               "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76",
               "ss_100C_1v40", "ss_100C_1v60",
               "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
               "ff_100C_1v65", "ff_100C_1v95")
DELAY_CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ff_100C_1v95", "ff_100C_1v65")

BRIDGE_PARAMETERS = ("dwa_logic_delay", "dwa_bridge_clock_delay",
                     "dwa_bridge_select_rise", "dwa_bridge_select_fall",
                     "dwa_bridge_register_rise", "dwa_bridge_register_fall",
                     "dwa_bridge_reset_rise", "dwa_bridge_reset_fall")

EDGES = ("rise", "fall")
COMMAND = "make flow-bridges"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
CORNER_NAME = re.compile(r"^(tt|ss|ff)_(n?)(\d{2,3})C_(\d)v(\d{2})$")


def corner_conditions(name):
    """Process, supply (V) and temperature (C) of a Liberty corner name such as ss_n40C_1v60."""
    match = CORNER_NAME.match(name)
    if not match:
        raise ValueError(f"{name!r} is not a Liberty corner name")
    process, minus, degrees, volts, hundredths = match.groups()
    return process, int(volts) + int(hundredths) / 100, -int(degrees) if minus else int(degrees)


def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not finite")
    return value


def nearest_corner(process, vdd, temp, corners):
    """Corner of the same process at the nearest temperature, then the nearest supply; a tie fails."""
    vdd = number(vdd, "supply")
    temp = number(temp, "temperature")
    candidates = [(name, *corner_conditions(name)[1:]) for name in corners
                  if corner_conditions(name)[0] == process]
    if not candidates:
        raise ValueError(f"no Liberty corner of process {process!r}")
    for position, target in ((2, temp), (1, vdd)):
        distance = min(abs(candidate[position] - target) for candidate in candidates)
        candidates = [candidate for candidate in candidates if math.isclose(abs(candidate[position] - target), distance,
                                                                             abs_tol=1e-9)]
    if len(candidates) != 1:
        raise ValueError(f"{process} at {vdd} V and {temp} C lies halfway between "
                         f"{' and '.join(candidate[0] for candidate in candidates)}")
    return candidates[0][0]


def liberty_corner(process, vdd, temp):
    """Liberty corner whose routed delays stand for an analog corner."""
    corner = nearest_corner(process, vdd, temp, KIT_CORNERS)
    if corner not in DELAY_CORNERS:
        raise ValueError(f"the flow reports no routed delays at {corner}, the corner of {process}, {vdd} V, {temp} C")
    return corner


def read_figures(text):
    """Reads 'name = number' lines; anything else, a repeated name or a non-finite value fails."""
    figures = {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"line {count} is not 'name = number': {line!r}")
        name, value = match.groups()
        value = number(value, f"line {count}:")
        if name in figures:
            raise ValueError(f"{name} is given twice")
        figures[name] = value
    return figures


def delay(figures, name):
    if name not in figures:
        raise ValueError(f"no {name} in the flow's figures")
    value = figures[name]
    if value <= 0:
        raise ValueError(f"{name} = {value} is not a positive time")
    return value


def corner_parameters(figures, corner):
    """Routed delays of one Liberty corner and the bridge values that follow from them, in ns."""
    key = corner.lower()
    routed = {}
    for name, figure, edges in (("sel_delay", "sel_delay", EDGES), ("clk_sel_delay", "clk_sel_delay", EDGES),
                                ("clk_d_delay", "d_delay", EDGES), ("clk_rst_sync_delay", "clk_rst_sync_delay", ("rise",)),
                                ("sel_transition", "sel_transition", EDGES), ("d_transition", "d_transition", EDGES),
                                ("rst_sync_transition", "rst_sync_transition", EDGES)):
        for edge in edges:
            routed[f"dwa_{name}_{edge}"] = delay(figures, f"{figure}_{edge}_{key}_ns")

    # d_cosim delays every output by one figure, so the clock bridge carries the rest of clk to sel
    logic = max(routed["dwa_sel_delay_rise"], routed["dwa_sel_delay_fall"])
    clock = max(routed["dwa_clk_sel_delay_rise"], routed["dwa_clk_sel_delay_fall"]) - logic
    if clock <= 0:
        raise ValueError(f"clk to sel is not longer than t to sel at {corner}")
    bridges = dict(zip(BRIDGE_PARAMETERS, (
        logic, clock,
        routed["dwa_sel_transition_rise"], routed["dwa_sel_transition_fall"],
        routed["dwa_d_transition_rise"], routed["dwa_d_transition_fall"],
        routed["dwa_rst_sync_transition_rise"], routed["dwa_rst_sync_transition_fall"])))
    return routed, bridges


def render(figures):
    lines = [f"* Generated by '{COMMAND}' (tools/bridge_delays.py) from the routed flats_dwa. Do not edit.",
             "* Bridge values and routed delays in ns for each Liberty corner, transitions 20 to 80%, without the",
             "* sign-off derate. A bench sets each bridge name to the value of its own corner.",
             ""]
    for corner in DELAY_CORNERS:
        routed, bridges = corner_parameters(figures, corner)
        lines.append(f"* SKY130_FD_SC_HD {corner.upper()}")
        lines += [f".param {name}_{corner} = {value:.4f}n" for name, value in bridges.items()]
        lines += [f".param {name}_{corner} = {value:.4f}n" for name, value in routed.items()]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", type=Path, nargs="?", help="the flow's figures, 'name = number' a line")
    parser.add_argument("output", type=Path, nargs="?", help="SPICE include to write")
    parser.add_argument("--corners", action="store_true", help="print the Liberty corners of the delays and stop")
    arguments = parser.parse_args(argv)
    if arguments.corners:
        print(" ".join(DELAY_CORNERS))
        return 0
    if arguments.figures is None or arguments.output is None:
        parser.error("the figures and the output are needed")
    try:
        text = render(read_figures(arguments.figures.read_text()))
    except (OSError, ValueError) as error:
        print(f"bridge_delays: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
