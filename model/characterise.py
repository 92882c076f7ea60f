#!/usr/bin/env python3
import ast
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import integrator_bench as bench  # noqa: E402
import modulator  # noqa: E402
from leak import integrator as leak  # noqa: E402

CharacteriseError = bench.BenchError
MODEL = ROOT / "model"
OSR = 20
FULL_SCALE = 0.6
BOLTZMANN = 1.380649e-23
STAGES = ("int1", "int2")

# DECKS
# the phases bench is run as it stands, with the header alone
DECKS = {"integrators": MODEL / "integrators.sp", "input_switch": MODEL / "input_switch.sp",
         "quantizer": MODEL / "quantizer.sp", "phases": ROOT / "benches" / "phases.sp"}
WITH_NETLIST = {"integrators", "input_switch", "quantizer"}
INT1_PARTS = ("integrators", "phases")

# STATES OF THE LOOP BENCH
GRID = {"grid_hold": 23e-9, "grid_integrate": 37e-9}
CAP_LABELS = ("sum_sum", "sum_top", "sum_out", "top_top", "top_out")
UNITS = 7

# AMPLIFIER FIT
FIT_LOW_HZ = 100e3
FIT_SPAN = 3                      # times the unity crossing
FIT_MAX_DB = 1.0
FIT_MAX_DEG = 5.0

# QUANTIZER SEARCH
SEARCH_STEPS = 7
SEARCH_HALF_WIDTH = FULL_SCALE / 7

# CLOCK EDGES AFTER P1'S FALL
PHASES = {"phase_p2_rise_s": "p2_rise_ns", "phase_p2d_rise_s": "p2d_rise_ns", "phase_p2_fall_s": "p2_fall_ns",
          "phase_p1_rise_s": "p1_rise_ns", "phase_p1e_fall_s": "p1e_fall_ns"}

# ngspice falls back to a transient operating point when gmin and source stepping fail, and the pins'
# 1 MH then holds nothing, so that operating point is refused
FALLBACK = re.compile(r"(?i)transient op started")


# RUNS

def top_file(deck, header, netlist):
    """The deck's top level: a title and the includes. The phases bench is made runnable from any
    folder as the whole-modulator benches are, since its includes name the project's root."""
    if deck == "phases":
        return modulator.whole_deck(DECKS[deck], header, netlist, {}, [])
    lines = [f"* FLATS model characterisation: {DECKS[deck].stem}", f'.include "{header}"']
    if deck in WITH_NETLIST:
        lines.append(f'.include "{netlist}"')
    lines += [f'.include "{DECKS[deck]}"', ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, header, netlist, costs):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = bench.run(top_file(deck, header, netlist), deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    costs[deck] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    fallback = [line for line in log.splitlines() if FALLBACK.search(line)]
    if fallback:
        raise CharacteriseError(f"{deck}: an operating point fell back to a transient one")
    return figures(log)


def figures(log):
    """name = number lines of a log; a repeated name or a value that is not a finite number raises."""
    found = {}
    for name, value in re.findall(r"(?m)^([a-z]\w*) = (\S+)\s*$", log):
        try:
            number = float(value)
        except ValueError:
            raise CharacteriseError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise CharacteriseError(f"{name} = {value} is not finite")
        if name in found:
            raise CharacteriseError(f"{name} is printed twice")
        found[name] = number
    return found


def need(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"the log gives no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return [found[name] for name in names]


# HEADER

def mismatch_state(header):
    """MC_MM_SWITCH and the seed of a header."""
    switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header)
    if len(switches) != 1:
        raise CharacteriseError(f"the header sets MC_MM_SWITCH {len(switches)} times")
    seeds = re.findall(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)", header)
    if len(seeds) > 1:
        raise CharacteriseError("the header sets the seed more than once")
    return int(float(switches[0])), (int(seeds[0]) if seeds else None)


def check_sample(header, seed):
    """A sample run must come with the kit's mismatch on and its own seed, a corner run with it off."""
    switch, header_seed = mismatch_state(header)
    if seed:
        if switch != 1 or header_seed != int(seed):
            raise CharacteriseError(f"sample {seed}, but the header has MC_MM_SWITCH={switch} and seed {header_seed}")
    elif switch != 0:
        raise CharacteriseError("no sample, but the header has the kit's mismatch on")


def temperature(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header)
    if len(found) != 1:
        raise CharacteriseError(f"the header sets the temperature {len(found)} times")
    return float(found[0]) + 273.15


# INTEGRATORS

def slew(rise, fall):
    """The slower of a rising (positive) and a falling (negative) slope."""
    if not rise > 0 or not fall < 0:
        raise CharacteriseError(f"rising slope {rise:.4g} V/s and falling slope {fall:.4g} V/s have the wrong signs")
    return min(rise, -fall)


def parasitics(caps, cs):
    """Ci, Cpi and Cps from the charges of the two driven pairs, as ota_char takes them."""
    ci = -(caps["sum_out"] + caps["top_out"])
    cpi = caps["sum_sum"] + caps["sum_top"] - ci
    cps = caps["top_top"] + caps["sum_top"] - cs
    if not all(value > 0 for value in (ci, cs, caps["sum_sum"], caps["top_top"])):
        raise CharacteriseError(f"Ci {ci:.4g} F, Cs {cs:.4g} F, and the self terms must be positive")
    return ci, cpi, cps


def series_resistance(reference, top):
    """One side: its reference (or bottom-plate) switches in parallel, then its top-plate switch. Each is
    given as conductances; the worse side is taken."""
    sides = []
    for units, switch in zip(reference, top):
        if not all(value > 0 for value in (*units, switch)):
            raise CharacteriseError(f"a switch conducts {min((*units, switch)):.4g} S")
        sides.append(1 / sum(units) + 1 / switch)
    return max(sides)


def gain(sum_path, out_path):
    """Frequencies and the gain of an amplifier into its load, from wrdata files of vx and vo with the
    current into the summing nodes and into the outputs. The two runs give the two-port Y of summing node
    and output. The coupling back from the output (-y12, mostly Ci) is taken out of the forward transfer,
    and the load is the output with the summing node held: A = (y21 - y12) / y22."""
    driven = bench.read_columns(sum_path, 2)
    loaded = bench.read_columns(out_path, 2)
    if [row[0] for row in driven] != [row[0] for row in loaded]:
        raise CharacteriseError(f"{Path(sum_path).name} and {Path(out_path).name} hold other frequencies")
    values = []
    for (_, first), (_, second) in zip(driven, loaded):
        y = numpy.linalg.inv(numpy.array([first, second]).T)
        values.append((y[1, 0] - y[0, 1]) / y[1, 1])
    return numpy.array([row[0] for row in driven]), numpy.array(values)


def unity(frequencies, values):
    """The frequency where |A| first falls through 1."""
    return bench.crossing(list(zip(frequencies, values)))[0]


def model_response(frequencies, a0, pole1, pole2, zero):
    jf = 1j * numpy.asarray(frequencies)
    return a0 * (1 + jf / zero) / ((1 + jf / pole1) * (1 + jf / pole2))


def phase(values):
    return numpy.unwrap(numpy.angle(values))


def fit_amplifier(frequencies, values):
    """A0, pole1, pole2 and zero of A0 (1 + jf/zero) / ((1 + jf/pole1)(1 + jf/pole2)), fitted by least
    squares to log magnitude and phase from 100 kHz to three times the unity crossing, and the fit's
    worst errors in dB and degrees below the crossing. The zero is tried in either half-plane, and the
    better fit is kept: OTA1's feedforward through its output devices puts it in the right half near
    1 GHz (a negative zero)."""
    crossing = unity(frequencies, values)
    kept = (frequencies >= FIT_LOW_HZ * (1 - 1e-9)) & (frequencies <= FIT_SPAN * crossing)
    if kept.sum() < 8:
        raise CharacteriseError(f"{kept.sum()} frequencies between {FIT_LOW_HZ:g} Hz and {FIT_SPAN} times the unity crossing")
    frequencies, values = frequencies[kept], values[kept]
    measured = numpy.concatenate([numpy.log(numpy.abs(values)), phase(values)])

    def fitted(sign):
        def residual(x):
            a0, pole1, pole2, zero = numpy.exp(x)
            response = model_response(frequencies, a0, pole1, pole2, sign * zero)
            return numpy.concatenate([numpy.log(numpy.abs(response)), phase(response)]) - measured
        x, error = levenberg_marquardt(residual, values, crossing)
        a0, pole1, pole2, zero = numpy.exp(x)
        return error @ error, a0, pole1, pole2, sign * zero

    _, a0, pole1, pole2, zero = min(fitted(1.0), fitted(-1.0))
    pole1, pole2 = sorted((pole1, pole2))
    response = model_response(frequencies, a0, pole1, pole2, zero)
    below = frequencies <= crossing
    worst_db = float(numpy.max(numpy.abs(20 * numpy.log10(numpy.abs(response[below]) / numpy.abs(values[below])))))
    worst_deg = float(numpy.max(numpy.abs(numpy.degrees(phase(response) - phase(values))[below])))
    return {"a0": a0, "pole1_hz": pole1, "pole2_hz": pole2, "zero_hz": zero}, crossing, worst_db, worst_deg


def levenberg_marquardt(residual, values, crossing):
    """Levenberg-Marquardt on the logarithms of A0, the poles and the zero's size, which keeps each of
    them positive; the bounds keep a zero that the data do not need from running off to infinity."""
    a0 = abs(values[0])
    lower, upper = numpy.log([1.0, 1e3, 1e3, 1e3]), numpy.log([1e7, 1e13, 1e13, 1e13])
    x = numpy.log([a0, crossing / a0, 2 * crossing, 10 * crossing])
    damping = 1e-3
    error = residual(x)
    for _ in range(300):
        jacobian = numpy.empty((error.size, x.size))
        for k in range(x.size):
            step = numpy.zeros(x.size)
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        move = numpy.linalg.lstsq(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -jacobian.T @ error,
                                  rcond=None)[0]
        trial_x = numpy.clip(x + move, lower, upper)
        trial = residual(trial_x)
        if trial @ trial < error @ error:
            done = numpy.max(numpy.abs(trial_x - x)) < 1e-10
            x, error, damping = trial_x, trial, damping / 3
            if done:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    return x, error


def amplifier(folder, stage, moment, checks):
    """The fitted amplifier of one stage in the integrating or the tracking (hold) phase; a poor fit raises."""
    frequencies, values = gain(folder / f"{stage}_{moment}_sum.dat", folder / f"{stage}_{moment}_out.dat")
    label = "" if moment == "integrate" else f"{moment}_"
    fitted, crossing, worst_db, worst_deg = fit_amplifier(frequencies, values)
    checks[f"{stage}_{label}fit_error_db"] = worst_db
    checks[f"{stage}_{label}fit_error_deg"] = worst_deg
    if worst_db > FIT_MAX_DB or worst_deg > FIT_MAX_DEG:
        raise CharacteriseError(f"{stage}'s fit in the {moment} phase misses by {worst_db:.2f} dB and {worst_deg:.1f} deg "
                         "below the unity crossing")
    return fitted, crossing


def integrators(found, folder, checks):
    params = {}
    for moment, time in GRID.items():
        if abs(need(found, [moment])[0] - time) > 1e-12:
            raise CharacteriseError(f"{moment} fell at {found[moment]:.4g} s, not {time:.4g} s")

    # CAPACITANCES AND UNITS
    units = {side: need(found, [f"unit_int1_{side}{unit}" for unit in range(UNITS)]) for side in "pn"}
    sampling = {"int1": (sum(units["p"]) + sum(units["n"])) / 2,
                "int2": sum(need(found, ["units_int2_p", "units_int2_n"])) / 2}
    if not all(value > 0 for side in "pn" for value in units[side]):
        raise CharacteriseError("int1 has a unit capacitance that is not positive")
    for side in "pn":
        for unit, value in enumerate(units[side]):
            params[f"dac_{side}_{unit}"] = value

    # SLOPES
    rates = {"int1": slew(*need(found, ["int1_rise", "int1_fall"]))}
    rise_b, fall_b, rise_c, fall_c = need(found, ["int2_rise_b", "int2_fall_b", "int2_rise_c", "int2_fall_c"])
    rates["int2"] = slew(max(rise_b, rise_c), min(fall_b, fall_c))

    # SWITCHES
    reference = {"int1": [need(found, [f"gds_int1_ref_{side}{unit}" for unit in range(UNITS)]) for side in "pn"],
                 "int2": [need(found, [f"gds_int2_bot_{side}"]) for side in "pn"]}

    for stage in STAGES:
        caps = dict(zip(CAP_LABELS, need(found, [f"cap_{stage}_{label}" for label in CAP_LABELS])))
        ci, cpi, cps = parasitics(caps, sampling[stage])
        integrate, crossing = amplifier(folder, stage, "integrate", checks)
        hold, _ = amplifier(folder, stage, "hold", checks)
        out_hold, out_integrate = need(found, [f"cap_{stage}_out_hold", f"cap_{stage}_out_integrate"])
        top = need(found, [f"gds_{stage}_top_{side}" for side in "pn"])
        params.update({f"{stage}_a0": integrate["a0"], f"{stage}_gbw_hz": crossing,
                       f"{stage}_slew_v_per_s": rates[stage], f"{stage}_ci_f": ci, f"{stage}_cs_f": sampling[stage],
                       f"{stage}_cpi_f": cpi, f"{stage}_cps_f": cps,
                       f"{stage}_rs_ohm": series_resistance(reference[stage], top)})
        params.update({f"{stage}_{name}": value for name, value in integrate.items() if name != "a0"})
        params.update({f"{stage}_hold_{name}": value for name, value in hold.items()})
        params[f"{stage}_out_hold_f"] = out_hold
        params[f"{stage}_join_f"] = out_hold - out_integrate

    # REFERENCE AND TRACKING
    on_vrefp, on_vrefn = need(found, ["plates_on_vrefp", "plates_on_vrefn"])
    params["vref_v"] = on_vrefp - on_vrefn
    if not 0.5 < params["vref_v"] < 0.7:
        raise CharacteriseError(f"the plates see {params['vref_v']:.4g} V between the references")
    params["track_c_f"], conductance = need(found, ["cap_track", "gds_track_in_p0"])
    if not params["track_c_f"] > 0 or not conductance > 0:
        raise CharacteriseError(f"unit 0's plate gives {params['track_c_f']:.4g} F and {conductance:.4g} S")
    checks["track_gds_r_ohm_p0"] = 1 / conductance
    return params


# NOISE

def thermal_variance(path):
    """Integrated output noise of a noise2 raw file less every flicker term, V^2."""
    names, rows = bench.read_raw(path)
    if len(rows) != 1:
        raise CharacteriseError(f"{Path(path).name} holds {len(rows)} rows, not one")
    values = {re.sub(r"^v\((.*)\)$", r"\1", name): value for name, value in zip(names, rows[0])}
    if "onoise_total" not in values:
        raise CharacteriseError(f"{Path(path).name} has no onoise_total")
    flicker = sum(value * value for name, value in values.items() if re.fullmatch(r"onoise_total\..+\.1overf", name))
    total = values["onoise_total"] ** 2
    if not total > 0 or flicker > total:
        raise CharacteriseError(f"{Path(path).name}: total {total:.4g} V^2 and flicker {flicker:.4g} V^2")
    return total - flicker


def noise(params, folder, kelvin, checks):
    """Input-referred thermal noise in the band of the tracking phase and of int1's integrating phase."""
    track = thermal_variance(folder / "noise_track.raw")
    kept = thermal_variance(folder / "noise_integrate.raw")
    _, gain_int1 = leak(*(params[f"int1_{name}"] for name in ("a0", "ci_f", "cs_f", "cps_f", "cpi_f")))
    referred = kept / gain_int1 ** 2
    checks["noise_ktc_rms_v"] = math.sqrt(4 * BOLTZMANN * kelvin / (params["int1_cs_f"] * OSR))
    return {"noise_track_rms_v": math.sqrt(track / OSR), "noise_int_rms_v": math.sqrt(referred / OSR),
            "noise_in_rms_v": math.sqrt((track + referred) / OSR)}


# INPUT SWITCH

def input_switch(found, kelvin, checks):
    params = {}
    for level in range(9):
        volts, ohms = need(found, [f"track_v_{level}", f"track_r_{level}"])
        if not ohms > 0:
            raise CharacteriseError(f"the input switch gives {ohms:.4g} Ohm at {volts:.4g} V")
        params[f"track_vin_v_{level}"], params[f"track_r_ohm_{level}"] = volts, ohms
    for probe in ("poly", "switch"):
        volts, farads = need(found, [f"probe_{probe}_v", f"probe_{probe}_c"])
        ratio = volts * volts * farads / (BOLTZMANN * kelvin)
        checks[f"probe_{probe}_ktc_ratio"] = ratio
        if not (0.9 if probe == "poly" else 0.5) < ratio < 1.1:
            raise CharacteriseError(f"the {probe} probe gives {ratio:.3g} kT/C, so its noise is wrong")
    return params


# QUANTIZER

def ideal_threshold(level):
    return (2 * level - 6) / 7 * FULL_SCALE


def thresholds(levels):
    """Thresholds in full scale from the searched levels of u, each of which must lie inside its window."""
    if len(levels) != 7:
        raise CharacteriseError(f"{len(levels)} thresholds, not 7")
    result = []
    for level, value in enumerate(levels):
        centre = ideal_threshold(level)
        edge = SEARCH_HALF_WIDTH * (1 - 2 ** (1 - SEARCH_STEPS))
        if not abs(value - centre) < edge:
            raise CharacteriseError(f"comparator {level} settles at {value:.5g} V, at the edge of its window about {centre:.4g} V")
        result.append(value / FULL_SCALE)
    return result


def logical_lines(text):
    """Lines of a SPICE text in lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", line)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise CharacteriseError("a continuation line opens the text")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def spice_number(text):
    """A SPICE number with its scale suffix, or None for anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)


def safe_eval(expression, names):
    """Value of an arithmetic expression over the given names, with sqrt; anything else raises."""
    functions = {"sqrt": math.sqrt}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.inf, ast.Pow: left ** right}[type(node.op)]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in functions
                and len(node.args) == 1):
            return functions[node.func.id](value(node.args[0]))
        raise CharacteriseError(f"cannot evaluate {ast.dump(node)[:60]} in {expression}")

    try:
        tree = ast.parse(expression.replace("^", "**"), mode="eval")
    except SyntaxError:
        raise CharacteriseError(f"{expression} is not an expression") from None
    result = value(tree)
    if not math.isfinite(result):
        raise CharacteriseError(f"{expression} is not finite")
    return result


def summer_ratios(text):
    """c1 and c2 of the netlist's flats_summer: its a1, a2, b1, b2 defaults put into its own formulas."""
    found = re.findall(r"(?ims)^\.subckt[ \t]+flats_summer\b(.*?)^\.ends\b", text)
    if len(found) != 1:
        raise CharacteriseError(f"the netlist defines flats_summer {len(found)} times")
    lines = logical_lines(".subckt flats_summer" + found[0] + "\n.ends")
    names = {}
    for word in lines[0].split()[2:]:
        if "=" in word:
            key, _, value = word.partition("=")
            names[key] = spice_number(value)
    for key in ("a1", "a2", "b1", "b2"):
        if names.get(key) is None:
            raise CharacteriseError(f"flats_summer has no default for {key}")
    formulas = dict(re.fullmatch(r"\.param\s+(\w+)=\{?(.+?)\}?", line).groups() for line in lines[1:]
                    if re.fullmatch(r"\.param\s+(\w+)=\{?(.+?)\}?", line))
    for key in ("c1", "c2"):
        if key not in formulas:
            raise CharacteriseError(f"flats_summer gives no {key}")
    known = {key: value for key, value in names.items() if value is not None}
    return safe_eval(formulas["c1"], known), safe_eval(formulas["c2"], known)


def quantizer(found, netlist):
    params = {f"thr_{level}": value
              for level, value in enumerate(thresholds(need(found, [f"level_{level}" for level in range(7)])))}
    params["c1"], params["c2"] = summer_ratios(bench.expanded(netlist))
    return params


# PHASES

def phases(found):
    params = {}
    for name, printed in PHASES.items():
        nanoseconds = need(found, [printed])[0]
        if not 0 < nanoseconds < 25:
            raise CharacteriseError(f"{printed} = {nanoseconds:.4g} ns lies outside the clock period")
        params[name] = nanoseconds * 1e-9
    edges = [params[name] for name in PHASES]
    if edges != sorted(edges):
        raise CharacteriseError("the clock edges after p1's fall are out of order")
    return params


# CHARACTERISATION

def characterise(folder, header, netlist, seed=None, parts=None, costs=None, checks=None):
    """Model parameters from the block runs at the header's corner and sample. seed is the sample that
    signoff runs (SIGNOFF_SEED unless given), which the header's mismatch must match. parts names the
    decks to run (all unless given); INT1_PARTS gives what int1 needs. Costs and checks are written to
    model_checks.txt in the folder."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    parts = tuple(DECKS) if parts is None else tuple(parts)
    unknown = sorted(set(parts) - set(DECKS))
    if unknown or not parts:
        raise CharacteriseError(f"parts {unknown or 'none'}, not some of {', '.join(DECKS)}")
    costs = {} if costs is None else costs
    checks = {} if checks is None else checks
    text = header.read_text()
    check_sample(text, os.environ.get("SIGNOFF_SEED", "") if seed is None else seed)
    kelvin = temperature(text)

    # the checks are written whatever happens, so a failed fit leaves its errors on record
    params = {}
    try:
        if "integrators" in parts:
            params.update(integrators(run("integrators", folder, header, netlist, costs), folder, checks))
            params.update(noise(params, folder, kelvin, checks))
        if "input_switch" in parts:
            params.update(input_switch(run("input_switch", folder, header, netlist, costs), kelvin, checks))
        if "quantizer" in parts:
            params.update(quantizer(run("quantizer", folder, header, netlist, costs), netlist))
        if "phases" in parts:
            params.update(phases(run("phases", folder, header, netlist, costs)))
    finally:
        report = [f"cpu_{name}_s = {seconds:.3f}" for name, seconds in costs.items()]
        report += [f"{name} = {value:.6g}" for name, value in checks.items()]
        (folder / "model_checks.txt").write_text("\n".join(report) + "\n")
    return params


# PARAMETER FILE

AMPLIFIER = ("a0", "gbw_hz", "slew_v_per_s", "ci_f", "cs_f", "cpi_f", "cps_f", "rs_ohm")
ADDED = ("pole1_hz", "pole2_hz", "zero_hz", "hold_a0", "hold_pole1_hz", "hold_pole2_hz", "hold_zero_hz",
         "out_hold_f", "join_f")
ORDER = ([f"{stage}_{name}" for stage in STAGES for name in AMPLIFIER]
         + [f"track_vin_v_{k}" for k in range(9)] + [f"track_r_ohm_{k}" for k in range(9)] + ["track_c_f"]
         + [f"thr_{k}" for k in range(7)] + [f"dac_p_{k}" for k in range(7)] + [f"dac_n_{k}" for k in range(7)]
         + ["c1", "c2", "noise_in_rms_v", "noise_track_rms_v", "noise_int_rms_v"]
         + [f"{stage}_{name}" for stage in STAGES for name in ADDED] + ["vref_v"] + list(PHASES))


PART_NAMES = {
    "integrators": ([f"{stage}_{name}" for stage in STAGES for name in AMPLIFIER + ADDED] + ["track_c_f", "vref_v"]
                    + [f"dac_{side}_{k}" for side in "pn" for k in range(7)]
                    + ["noise_in_rms_v", "noise_track_rms_v", "noise_int_rms_v"]),
    "input_switch": [f"track_vin_v_{k}" for k in range(9)] + [f"track_r_ohm_{k}" for k in range(9)],
    "quantizer": [f"thr_{k}" for k in range(7)] + ["c1", "c2"],
    "phases": list(PHASES),
}


def lines(params):
    """The lines of a parameter file: every part, or whole parts that hold at least what int1 needs."""
    extra = sorted(set(params) - set(ORDER))
    parts = [part for part, names in PART_NAMES.items() if set(names) <= set(params)]
    covered = {name for part in parts for name in PART_NAMES[part]}
    wanted = [name for part in INT1_PARTS for name in PART_NAMES[part]]
    wanted += [name for name in ORDER if name in covered or not set(INT1_PARTS) <= set(parts)]
    missing = [name for name in dict.fromkeys(wanted) if name not in params]
    loose = sorted(set(params) - covered - set(extra))
    if missing or extra or loose:
        raise CharacteriseError(f"parameters missing {missing[:3]}, unknown {extra[:3]}, without their part {loose[:3]}")
    for name in params:
        if not math.isfinite(params[name]):
            raise CharacteriseError(f"{name} is not finite")
    return [f"{name} = {params[name]:.9g}" for name in ORDER if name in params]


def write_params(path, params):
    Path(path).write_text("\n".join(lines(params)) + "\n")


def read_params(text):
    """The parameters of a model_params.txt; a missing, repeated, unknown or garbled line raises."""
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise CharacteriseError(f"line {number} is not name = value: {line[:60]}")
        name, value = match.groups()
        if name in params:
            raise CharacteriseError(f"{name} is given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise CharacteriseError(f"{name} = {value} is not a number") from None
    lines(params)
    return params


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        params = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        write_params(folder / "model_params.txt", params)
    except (CharacteriseError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(params)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
