#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import integrator_bench as bench  # noqa: E402
from leak import integrator as leak  # noqa: E402

# STEPS
# cycle a: no unit high, input -0.3 V, so x1 rises 0.3 V; cycle b: all units high, input 0, x1 falls 0.6 V;
# cycle c: as a, x1 back near zero. The integrating phases start near 175.7, 200.7 and 225.7 ns.
STIMULUS = """\
vinp inp_s 0 pwl(0 0.75 193n 0.75 193.2n 0.9 218n 0.9 218.2n 0.75)
vinn inn_s 0 pwl(0 1.05 193n 1.05 193.2n 0.9 218n 0.9 218.2n 1.05)"""
SELECTION = "vsel sel_s 0 pwl(0 0 193n 0 193.1n {vddd} 218n {vddd} 218.1n 0)\n" + "\n".join(
    f"rsel{unit} sel_s sel{unit} 100" for unit in range(7))
T_INTEGRATE = 237e-9
T_HOLD = 249e-9
FREQUENCY = 1e6

INTEGRATORS = {
    "int1": {"instance": "xint1", "outputs": ("x1p", "x1n"), "units": 7},
    "int2": {"instance": "xint2", "outputs": ("x2p", "x2n"), "units": 3},
}


def transient(folder):
    """The three steps; the slew rate of x1, then node voltages on the 0.25 ns grid of tstep (steps of at most 40 ps)."""
    control = f"""
.control
set num_threads=1
set filetype=ascii
* 40 ps steps read every figure as 10 ps steps do at tt and ff_hot, to 0.05%. At ff_hot 20 ps steps read
* int1's Cps 0.9 fF above both, and 60 ps steps read it 0.9 fF low at tt.
tran 0.25n {T_HOLD + 0.3e-9:.4g} 178n 40p
let vd = v(x1p) - v(x1n)
let slope = deriv(vd)
meas tran fall_rate min slope from=203n to=215n
meas tran rise_rate max slope from=178n to=190n
echo "fall_v_per_s = $&fall_rate"
echo "rise_v_per_s = $&rise_rate"
linearize
write steps.raw
.endc
.end
"""
    log = bench.run("* ota_char: steps\n" + bench.circuit(control, stimulus=STIMULUS, selection=SELECTION), "steps", folder)
    rates = {name: float(value) for name, value in re.findall(r"(?m)^(fall|rise)_v_per_s = (\S+)$", log)}
    if len(rates) != 2:
        raise bench.BenchError("the slew measures found nothing")
    names, rows = bench.read_raw(folder / "steps.raw")
    return rates, names, rows


def amplifier(folder, voltages):
    """Loop gain and the OTA's own gain into its real load, integrating phase."""
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for name, entry in INTEGRATORS.items():
        lines += bench.injections(entry["instance"], entry["outputs"], "differential", name)
    control = "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    body = bench.circuit(bench.pins(voltages) + control, clock="vclk clk_s 0 {vdd}", reset="vrstn rstn_s 0 {vdd}",
                         stimulus=STIMULUS, selection=SELECTION)
    bench.run("* ota_char: AC in p2\n" + body, "ac_p2", folder)
    figures = {}
    for name in INTEGRATORS:
        gains, gain = bench.loop_gain(folder, name)
        frequency, degrees, _ = bench.margin(gains)
        unity, _ = bench.crossing(gain)
        figures[name] = {"a0": abs(gain[0][1]), "gbw": unity, "fc": frequency, "pm": degrees}
    return figures


def capacitances(folder, voltages):
    """Charges in the hold phase, every node held by a source and so an AC ground, with one pair of nodes
    driven differentially (p at +1, n at -1): the summing nodes, then the Cs top plates. Q = -Im(i)/(2 pi f)
    of the source that holds each node."""
    pairs, reads = {}, {}
    for name, entry in INTEGRATORS.items():
        instance, (outp, outn) = entry["instance"], entry["outputs"]
        pairs[f"{name}_sum"] = (f"{instance}.sump", f"{instance}.sumn")
        pairs[f"{name}_top"] = (f"{instance}.topp", f"{instance}.topn")
        reads[f"{name}_sum"] = {"sum": f"{instance}.sump", "top": f"{instance}.topp", "out": outp}
        reads[f"{name}_top"] = {"top": f"{instance}.topp", "out": outp}
    kept = {node: volts for node, volts in voltages.items()
            if node not in bench.DRIVEN and not re.search(r"(^|\.)brk_", node)}
    wanted = {node for pair in pairs.values() for node in pair} | {node for read in reads.values() for node in read.values()}
    missing = sorted(wanted - set(kept))
    if missing:
        raise bench.BenchError(f"no settled voltage for {', '.join(missing)}")

    lines, control = [], ["set num_threads=1", "op"]
    for number, (node, volts) in enumerate(sorted(kept.items())):
        lines.append(f"vpin{number} {node} 0 dc {volts:.9g} ac 0")
    source = {node: f"vpin{number}" for number, node in enumerate(sorted(kept))}
    lines.append("vunit unit 0 dc 0 ac 0")
    lines.append("xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85")
    sweep = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"

    def echo(key, name):
        return [f"let c_{key} = -imag(i({name}))/(2*pi*{FREQUENCY:g})", f'echo "c_{key} = $&c_{key}"']

    for drive, (positive, negative) in pairs.items():
        plus, minus = source[positive], source[negative]
        control += [f"alter @{plus}[acmag] = 1", f"alter @{minus}[acmag] = 1", f"alter @{minus}[acphase] = 180", sweep]
        for read, node in reads[drive].items():
            control += echo(f"{drive}_{read}", source[node])
        control += [f"alter @{plus}[acmag] = 0", f"alter @{minus}[acmag] = 0", f"alter @{minus}[acphase] = 0"]
    control += ["alter @vunit[acmag] = 1", sweep, *echo("unit", "vunit")]
    deck = bench.circuit("\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n",
                         clock="vclk clk_s 0 0", reset="vrstn rstn_s 0 {vdd}", stimulus=STIMULUS, selection=SELECTION)
    log = bench.run("* ota_char: capacitances in p1\n" + deck, "caps_p1", folder)
    found = {name: float(value) for name, value in re.findall(r"(?m)^c_(\w+) = (\S+)$", log)}
    expected = {f"{drive}_{read}" for drive in pairs for read in reads[drive]} | {"unit"}
    if set(found) != expected:
        raise bench.BenchError(f"capacitance probes gave {sorted(found)}, not {sorted(expected)}")
    return found


def parasitics(caps, name, units):
    """Ci, Cs, Cpi and Cps of one integrator as the charge balance from p1 to p2 sees them. Ci is all that
    couples the summing node and top plate to outp less what couples them to outn, so wiring in parallel
    with Ci counts as Ci. Coupling between the summing node and its own top plate is left out of Cpi and
    Cps, since p2 joins the two plates; coupling to the other side counts twice."""
    ci = -(caps[f"{name}_sum_out"] + caps[f"{name}_top_out"])
    cs = units * caps["unit"]
    cpi = caps[f"{name}_sum_sum"] + caps[f"{name}_sum_top"] - ci
    cps = caps[f"{name}_top_top"] + caps[f"{name}_sum_top"] - cs
    if not all(value > 0 for value in (ci, cs, caps[f"{name}_sum_sum"], caps[f"{name}_top_top"])):
        raise bench.BenchError(f"{name}: Ci {ci:.4g} F, Cs {cs:.4g} F, and the self terms must be positive")
    return ci, cs, cpi, cps


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        rates, names, rows = transient(folder)
        gains = amplifier(folder, bench.at_time(names, rows, T_INTEGRATE))
        caps = capacitances(folder, bench.at_time(names, rows, T_HOLD))
        plates = {name: parasitics(caps, name, entry["units"]) for name, entry in INTEGRATORS.items()}
    except bench.BenchError as error:
        print(f"ota_char: {error}", file=sys.stderr)
        return 1

    slew = min(abs(rates["fall"]), abs(rates["rise"]))
    print(f"ota1_slew_v_per_us = {slew / 1e6:.4g}")
    for number, name in enumerate(INTEGRATORS, start=1):
        figure = gains[name]
        ci, cs, cpi, cps = plates[name]
        a, b = leak(figure["a0"], ci, cs, cps, cpi)
        print(f"ota{number}_a0_db = {20 * math.log10(figure['a0']):.4g}")
        print(f"ota{number}_gbw_mhz = {figure['gbw'] / 1e6:.4g}")
        print(f"{name}_fc_mhz = {figure['fc'] / 1e6:.4g}")
        print(f"{name}_pm_deg = {figure['pm']:.4g}")
        print(f"{name}_ci_ff = {ci * 1e15:.4g}")
        print(f"{name}_cs_ff = {cs * 1e15:.4g}")
        print(f"{name}_cpi_ff = {cpi * 1e15:.4g}")
        print(f"{name}_cps_ff = {cps * 1e15:.4g}")
        print(f"{name}_cp_ratio = {(cpi + cps) / ci:.4g}")
        print(f"{name}_leak_a = {a:.5g}")
        print(f"{name}_gain_b = {b:.5g}")
        print(f"{name}_one_minus_a = {1 - a:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
