#!/usr/bin/env python3
import math
import sys
import tomllib

FIGURES = ("a0", "ci_ff", "cs_ff", "cps_ff", "cpi_ff")
INTEGRATORS = ("int1", "int2")
USAGE = "usage: leak.py FIGURES.toml (design_corner, and [corner.NAME.int1] and [corner.NAME.int2] with a0 and ci_ff, cs_ff, cps_ff, cpi_ff in fF)"


class FiguresError(Exception):
    pass


def integrator(a0, ci, cs, cps, cpi):
    """x[n+1] = a x[n] + b w[n] for an OTA of DC gain a0; Cps is switched, Cpi stays on the virtual ground."""
    d = (a0 + 1) * ci + cs + cps + cpi
    a = ((a0 + 1) * ci + cpi) / d
    b = a0 * cs / d
    return a, b


def feedforward(a1, b1, a2, b2):
    """Coefficients that put both NTF poles at the origin: y = u + c1 x1 + c2 x2."""
    c1 = (a1 + a2) / b1
    c2 = a2**2 / (b1 * b2)
    return c1, c2


def read_figures(path):
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise FiguresError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise FiguresError(f"{path}: {error}") from error

    unknown = set(document) - {"design_corner", "corner"}
    if unknown:
        raise FiguresError(f"{path}: unknown key {sorted(unknown)[0]}")
    corners = document.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise FiguresError(f"{path}: no [corner.NAME] tables")
    design_corner = document.get("design_corner")
    if design_corner not in corners:
        raise FiguresError(f"{path}: design_corner {design_corner!r} is not one of the corners")

    figures = {}
    for corner, stages in corners.items():
        if not isinstance(stages, dict) or set(stages) != set(INTEGRATORS):
            raise FiguresError(f"{path}: corner {corner} needs exactly the tables int1 and int2")
        figures[corner] = {}
        for stage in INTEGRATORS:
            figures[corner][stage] = read_stage(path, corner, stage, stages[stage])
    return design_corner, figures


def read_stage(path, corner, stage, table):
    where = f"{path}: corner.{corner}.{stage}"
    if not isinstance(table, dict):
        raise FiguresError(f"{where} is not a table")
    if set(table) != set(FIGURES):
        missing = sorted(set(FIGURES) - set(table))
        extra = sorted(set(table) - set(FIGURES))
        raise FiguresError(f"{where}: missing {missing}, unknown {extra}")
    values = {}
    for name in FIGURES:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FiguresError(f"{where}.{name} = {value!r} is not a number")
        if value < 0:
            raise FiguresError(f"{where}.{name} = {value} is negative")
        values[name] = float(value)
    if values["a0"] <= 0 or values["ci_ff"] <= 0:
        raise FiguresError(f"{where}: a0 and ci_ff must be above zero")
    return values


def coefficients(design_corner, figures):
    lines = []
    stages = {}
    for corner, corner_stages in figures.items():
        for index, stage in enumerate(INTEGRATORS, start=1):
            f = corner_stages[stage]
            a, b = integrator(f["a0"], f["ci_ff"], f["cs_ff"], f["cps_ff"], f["cpi_ff"])
            stages[corner, index] = (a, b)
            lines += [(f"a{index}_{corner}", a), (f"b{index}_{corner}", b), (f"leak{index}_{corner}", 1 - a)]

    # SUMMER RATIO
    a1, b1 = stages[design_corner, 1]
    a2, b2 = stages[design_corner, 2]
    if b1 <= 0 or b2 <= 0:
        raise FiguresError(f"corner {design_corner}: b is zero (cs_ff = 0), so no feedforward ratio")
    c1, c2 = feedforward(a1, b1, a2, b2)
    lines += [("c1", c1), ("c2", c2), ("summer_c0", 1.0), ("summer_c1", c1), ("summer_c2", c2)]

    # WORST LEAK
    for index in (1, 2):
        lines.append((f"leak{index}_worst", max(1 - stages[corner, index][0] for corner in figures)))
    return lines


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        design_corner, figures = read_figures(argv[1])
        lines = coefficients(design_corner, figures)
    except FiguresError as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
