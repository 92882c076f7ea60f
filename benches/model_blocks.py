#!/usr/bin/env python3
import ast
import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import integrator_bench as bench  # noqa: E402
from leak import integrator as leak  # noqa: E402

BenchError = bench.BenchError
ROOT = bench.ROOT
FULL_SCALE = 0.6                  # differential amplitude, V
OSR = 20
BOLTZMANN = 1.380649e-23
INTEGRATORS = {
    "int1": {"instance": "xint1", "outputs": ("x1p", "x1n"), "units": 7},
    "int2": {"instance": "xint2", "outputs": ("x2p", "x2n"), "units": 3},
}

# TIMING OF THE MAIN TRANSIENT
# ota_char's steps b and c, from an operating point in p1 that holds x1 at +0.3 V with the CMFB settled
# and no reset. The integrating phases start near 0.7 and 25.7 ns. In the first, 0 V in with all units
# high takes x1 down 0.6 V and x2 up about 0.3 V; in the second, -0.3 V in with no unit high brings
# both back near zero, so the amplifiers are measured late in it, as ota_char does in its step c. The
# tracking phase is taken in the p1 between them: its capacitances came within 0.4% of those of the
# p1 after the second step, and its noise equal.
X1_START = 0.3
STEP_NS = 18
T_SAVE_NS = 0
T_INTEGRATE_NS = 37
T_HOLD_NS = 23
T_STOP_NS = 37.5
MAX_STEP_NS = 0.1
WINDOWS_NS = {"fall": (3, 15), "rise": (28, 40)}  # int1, as ota_char's 178 to 190 ns after its p2 starts
P2_RISES_NS = {"b": 0, "c": 25}                   # int2 steps: windows open after these p2 rises

CLOCK = "vclk clk_s 0 dc {vdd} pulse(0 {vdd} 0 100p 100p 12.4n 25n)"
RESET = "vrstn rstn_s 0 {vdd}"
STIMULUS = f"""\
vinp inp_s 0 dc 0.75 pwl(0 0.9 {STEP_NS}n 0.9 {STEP_NS + 0.2:g}n 0.75)
vinn inn_s 0 dc 1.05 pwl(0 0.9 {STEP_NS}n 0.9 {STEP_NS + 0.2:g}n 1.05)"""
SELECTION = (f"vsel sel_s 0 dc 0 pwl(0 {{vddd}} {STEP_NS}n {{vddd}} {STEP_NS + 0.1:g}n 0)\n"
             + "\n".join(f"rsel{unit} sel_s sel{unit} 100" for unit in range(7)))
START = {"x1p": 0.9 + X1_START / 2, "x1n": 0.9 - X1_START / 2, "x2p": 0.9, "x2n": 0.9,
         "xint1.sump": 0.3, "xint1.sumn": 0.3, "xint2.sump": 0.3, "xint2.sumn": 0.3}

# PINS
# Every free node gets an inductor to a node of its own that a resistor and a current source hold.
# In the transient the resistor is 1 TOhm and the source off, so the pin is idle (L/R of 1 us, far
# slower than a step). For AC and noise the resistor drops to 1 mOhm and the source sets the settled
# voltage, so the inductor pins the node at DC and leaves it free above 100 kHz, without noise. For
# the capacitances the inductor drops to 1 pH as well, which makes every node an AC ground.
PIN_HENRY = 1e6
PIN_IDLE_OHM = 1e12
PIN_HELD_OHM = 1e-3
PIN_SHORT_HENRY = 1e-12
EXTRA_DRIVEN = {"trk", "qint", "cps", "cpi", "nz", "inp_s", "inn_s", "sel_s", "clk_s", "rstn_s"}

# the operating point of the loop bench takes some 1700 Newton iterations with ngspice's dynamic gmin
# stepping, which often fails first, and some 500 with ten fixed steps
OPTIONS = ".options klu gminsteps=10"
FREQUENCIES = "dec 10 100k 20g"
CAP_FREQUENCY = 1e6
NOISE_FREQUENCIES = "dec 5 1meg 1t"          # 0.4% low in rms against 20 a decade

# INPUT SWITCH
# switch_ron.sp's bench, with the nine source voltages in one transient of 16 ns slots: ph is high for
# 10 ns from 1 ns, the 20 uA test current runs from 7 to 10.5 ns, and the source moves to the next
# level at 12 ns, while ph is low. Slots of 20 ns gave the same Ron within 0.05 Ohm.
TRACK_VOLTS = [0.45 + 0.1125 * k for k in range(9)]
SLOT_NS = 16
PH_HIGH_NS = 10
CURRENT_NS = (7, 10.5)
READ_NS = (6.9, 10.4)
CHANGE_NS = 12
TEST_AMPS = 20e-6
SWITCH_STEP_NS = 0.05              # a 0.1 ns step moves Ron by up to 3%

# QUANTIZER
# One transient from an operating point in p2 searches all seven thresholds. Each round of the search
# takes seven clock cycles, 175 ns: comparator k decides at the fall of p1 near 13.5 + 25 k ns into the
# round, read 4 ns later, and its u is switched in from 25 k - 4 ns, in the middle of the p2 before its
# sample. The transient stops after each round to set the next u, and resumes, so it keeps its state
# and needs no new operating point. Each search starts 0.5 LSB either side of the ideal threshold and
# halves 7 times, which leaves the midpoint within 0.67 mV of u of the threshold: 0.09 mV at the summing
# node for gs = 0.137. 0.2 ns is the step of the loop benches.
SEARCH_STEPS = 7
SEARCH_HALF_WIDTH = FULL_SCALE / 7
QUANTIZER_STEP_NS = 0.2
QUANTIZER_CLOCK = "vclk clk_s 0 dc {vdd} pulse({vdd} 0 0.1n 100p 100p 12.4n 25n)"
ROUND_NS = 7 * 25
DECISION_NS = 13.5
READ_AFTER_NS = 4


# NETLIST FLATTENING

def logical_lines(text):
    """Lines of a SPICE text in lower case, continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
            continue
        if line.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        line = re.split(r"\s[;$]", line)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def positional(words):
    return [word for word in words if "=" not in word and not word.startswith("{")]


def subcircuits(lines):
    """Ports and element lines of each .subckt, and the top-level lines."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = positional(words[2:])
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found, top


NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "m": 4, "e": 4, "g": 4, "f": 2, "h": 2}


def flatten(text):
    """Nodes and leaf devices of a netlist as ngspice names them. Subcircuits defined in the text are
    expanded; calls of any other (the kit's devices) are leaves, given as (path, subcircuit, nodes)."""
    found, top = subcircuits(logical_lines(text))
    nodes, devices = set(), []

    def walk(lines, path, ports, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nest too deep at {path}")

        def name(node):
            if node in ("0", "gnd"):
                return "0"
            if node in ports:
                return ports[node]
            return f"{path}.{node}" if path else node

        for line in lines:
            words = line.split()
            kind = words[0][0]
            if kind == ".":
                continue
            if kind == "x":
                words = positional(words)
                if len(words) < 2:
                    raise BenchError(f"instance line without a subcircuit: {line[:60]}")
                cell, connected = words[-1], [name(node) for node in words[1:-1]]
                nodes.update(connected)
                where = f"{path}.{words[0]}" if path else words[0]
                if cell in found:
                    formal = found[cell][0]
                    if len(formal) != len(connected):
                        raise BenchError(f"{where} gives {len(connected)} nodes to {cell}, "
                                         f"which has {len(formal)} ports")
                    walk(found[cell][1], where, dict(zip(formal, connected)), depth + 1)
                else:
                    devices.append((where, cell, connected))
                continue
            count = NODE_COUNTS.get(kind)
            if count is None:
                raise BenchError(f"element {words[0]} of an unknown kind")
            if kind in "eg" and len(words) > 3 and re.match(r"(vol|cur|value|poly)", words[3]):
                count = 2
            if len(words) < count + 1:
                raise BenchError(f"element {words[0]} has fewer than {count} nodes")
            nodes.update(name(node) for node in words[1:count + 1])

    walk(top, "", {}, 0)
    nodes.discard("0")
    return nodes, devices


def mos_name(path, cell):
    return f"m.{path}.m{cell}"


def mim_name(path):
    return f"c.{path}.c1"


def between(devices, first, second, kind="fet"):
    """Kit transistors whose drain and source are the two nodes, either way round."""
    return [device for device in devices if kind in device[1] and "cap" not in device[1]
            and {device[2][0], device[2][2]} == {first, second}]


def units_of(devices, instance, units):
    """The MIM units of one integrator's sampling capacitors, by side: int1's DAC units by their bottom
    plate, int2's by the plates topp and botp."""
    found = {"p": [], "n": []}
    for path, cell, nodes in devices:
        if "cap_mim" not in cell or not path.startswith(instance + "."):
            continue
        plates = set(nodes)
        for side in "pn":
            top = f"{instance}.top{side}"
            if top not in plates:
                continue
            other = (plates - {top}).pop() if len(plates) == 2 else ""
            if instance == "xint1":
                match = re.fullmatch(rf"{instance}\.xdac[._]xu(\d)[._]bot{side}", other)
                if match:
                    found[side].append((int(match[1]), path, other))
            elif other == f"{instance}.bot{side}":
                found[side].append((len(found[side]), path, other))
    # the DAC must have its seven units; the second integrator's count is measured as it stands
    if instance != "xint1":
        units = len(found["p"]) if found["p"] else units
    for side in "pn":
        found[side].sort()
        if [entry[0] for entry in found[side]] != list(range(units)):
            raise BenchError(f"{instance} has sampling units {[entry[0] for entry in found[side]]} on side {side}, "
                             f"not 0 to {units - 1}")
    return found


# MAIN DECK

def cells_text(netlist):
    """The cells as integrator_bench opens them, with a netlist that it only includes read in."""
    parts = bench.cells(netlist)
    return "\n".join(bench.expanded(netlist) if part == f'.include "{netlist}"' else part for part in parts)


def circuit_body(netlist, stimulus=STIMULUS, selection=SELECTION):
    """Cells and top level of the loop bench, as integrator_bench assembles them, without the header
    and solver options."""
    top = bench.SOURCES.format(clock=CLOCK, reset=RESET, stimulus=stimulus, selection=selection,
                               vdd="{vdd}", vddd="{vddd}")
    parts = [cells_text(netlist)]
    parts += [(ROOT / "spice" / name).read_text() for name in bench.LEVELS]
    parts += [top, bench.INT1, bench.LOAD]
    return "\n".join(parts)


def pinned_nodes(nodes):
    driven = bench.DRIVEN | EXTRA_DRIVEN
    return sorted(node for node in nodes if node not in driven and not re.search(r"(^|\.)brk_", node))


class Layout:
    """Everything the main deck needs to name: pins, units, switches and probes."""

    def __init__(self, body):
        nodes, devices = flatten(body)
        self.nodes = pinned_nodes(nodes)
        self.pin = {node: number for number, node in enumerate(self.nodes)}
        self.devices = devices
        self.units = {name: units_of(devices, entry["instance"], entry["units"]) for name, entry in INTEGRATORS.items()}
        for name, entry in INTEGRATORS.items():
            instance, (outp, outn) = entry["instance"], entry["outputs"]
            wanted = [f"{instance}.{node}" for node in ("sump", "sumn", "topp", "topn")] + [outp, outn]
            missing = [node for node in wanted if node not in self.pin]
            if missing:
                raise BenchError(f"{name} has no node {', '.join(missing)}")
        self.track_node = self.units["int1"]["p"][0][2]
        self.switches = self.find_switches()

    def find_switches(self):
        """Transistors of the switches that are on in the integrating phase (sel low: p plates to vrefn,
        n plates to vrefp), and of int1's input and top-plate switches that are on while it tracks."""
        switches = {}
        for side, reference in (("p", "vrefn"), ("n", "vrefp")):
            for unit, _, plate in self.units["int1"][side]:
                switches[f"int1_ref_{side}{unit}"] = between(self.devices, plate, reference)
                switches[f"int1_in_{side}{unit}"] = between(self.devices, plate, "inp" if side == "p" else "inn")
            switches[f"int1_top_{side}"] = between(self.devices, f"xint1.top{side}", f"xint1.sum{side}")
            switches[f"int1_tv_{side}"] = between(self.devices, f"xint1.top{side}", "vcmi")
            switches[f"int2_bot_{side}"] = between(self.devices, f"xint2.bot{side}", "vcm")
            switches[f"int2_top_{side}"] = between(self.devices, f"xint2.top{side}", f"xint2.sum{side}")
        empty = [name for name, found in switches.items() if not found]
        if empty:
            raise BenchError(f"no transistor found for the switches {', '.join(empty)}")
        return switches


def grid_index(time_ns):
    return round(time_ns - T_SAVE_NS)


def alters(layout, index, resistance=None, inductance=None):
    lines = []
    for number, node in enumerate(layout.nodes):
        if resistance is not None:
            lines.append(f"alter rq{number} = {resistance:g}")
        if inductance is not None:
            lines.append(f"alter lq{number} = {inductance:g}")
        if index is not None:
            lines.append(f"alter iq{number} dc = v({node})[{index}]/{PIN_HELD_OHM:g}")
    return lines


def main_deck(header, body, layout, switch_deck):
    """Transient, AC, switch conductances, noise and capacitances of the loop bench, then the input
    switch bench, all in one ngspice start."""
    pins = []
    for number, node in enumerate(layout.nodes):
        pins += [f"lq{number} {node} q{number} {PIN_HENRY:g}",
                 f"rq{number} q{number} 0 {PIN_IDLE_OHM:g} noisy=0",
                 f"iq{number} 0 q{number} dc 0 ac 0"]

    # charge that int1's top plates keep when p1e opens, over Cs: mean bottom plate less top plate, less
    # Cps/Cs of the top plate, p less n. vcps carries Cps/Cs once the capacitances are known.
    sides = []
    for side in "pn":
        plates = " + ".join(f"v({entry[2]})" for entry in layout.units["int1"][side])
        sides.append(f"(({plates})/{len(layout.units['int1'][side])} - (1 + v(cps))*v(xint1.top{side}))")
    # charge that int1 keeps at the end of p2, over Ci: Ci (vsum - vout) + Cpi vsum, p less n. vcpi
    # carries Cpi/Ci once the capacitances are known.
    kept = ("(v(xint1.sump) - v(x1p)) - (v(xint1.sumn) - v(x1n)) + v(cpi)*(v(xint1.sump) - v(xint1.sumn))")
    # ngspice's noise analysis names an input source; vnoise drives nothing of the circuit
    measures = "\n".join([f"btrk trk 0 v = {sides[0]} - {sides[1]}", f"bqint qint 0 v = {kept}", "vcps cps 0 dc 0",
                          "vcpi cpi 0 dc 0", "vnoise nz 0 dc 0 ac 1", "rnz nz 0 1k"])

    # INITIAL STATE
    # .ic holds the integrators' outputs and summing nodes for the operating point of the transient. Each
    # vcmfb is tied to vbc, where a settled vcmfb sits, through 1 MH, which is open within the transient
    # and carries no current, since vcmfb has no DC path. The ties are cut before any other analysis.
    start = ".ic " + " ".join(f"v({node})={volts:g}" for node, volts in START.items())
    targets = [("xint1.vcmfb", "vbc"), ("xint2.vcmfb", "vbc")]
    ties = [start] + [line for number, (node, target) in enumerate(targets)
                      for line in (f"rtie{number} {node} tie{number} 1m noisy=0",
                                   f"ltie{number} tie{number} {target} {PIN_HENRY:g}")]
    cuts = [f"alter rtie{number} = {PIN_IDLE_OHM * 1e3:g}" for number in range(len(targets))]

    keys = {}
    for name, entry in INTEGRATORS.items():
        instance, (outp, outn) = entry["instance"], entry["outputs"]
        for node in ("sump", "sumn", "topp", "topn"):
            keys[f"{name}_{node}"] = layout.pin[f"{instance}.{node}"]
        keys[f"{name}_outp"], keys[f"{name}_outn"] = layout.pin[outp], layout.pin[outn]
    keys["track"] = layout.pin[layout.track_node]

    saved = [f"v({node})" for node in layout.nodes]
    saved += ["v(xint1.brk_p)", "v(xint1.brk_n)", "v(xint2.brk_p)", "v(xint2.brk_n)", "v(trk)", "v(vdda)"]
    saved += [f"i(lq{number})" for number in sorted(set(keys.values()))]
    save = [".save " + " ".join(saved[k:k + 20]) for k in range(0, len(saved), 20)]

    control = ["set num_threads=1", "set filetype=ascii", "set wr_singlescale", "set wr_vecnames"]

    # TRANSIENT AND SLEW
    control.append(f"tran 1n {T_STOP_NS}n {T_SAVE_NS}n {MAX_STEP_NS}n")
    for number, (name, entry) in enumerate(INTEGRATORS.items(), start=1):
        outp, outn = entry["outputs"]
        control += [f"let vd{number} = v({outp}) - v({outn})", f"let sd{number} = deriv(vd{number})"]
    for label, extreme in (("fall", "min"), ("rise", "max")):
        low, high = WINDOWS_NS[label]
        control += [f"meas tran int1_{label} {extreme} sd1 from={low}n to={high}n",
                    f'echo "slope_int1_{label} = $&int1_{label}"']

    # int2 settles within 2 ns of the rise of p2, whose edge moves both outputs, so its windows open
    # 0.3 ns after p2 reaches 90%
    control.append("let edge = 0.9*v(vdda)[0]")
    for step, after in P2_RISES_NS.items():
        control += [f"meas tran p2_{step} when v(p2)=$&edge rise=1 td={after:g}n", f"let low = p2_{step} + 0.3n",
                    f"let high = p2_{step} + 13n"]
        for label, extreme in (("rise", "max"), ("fall", "min")):
            control += [f"meas tran int2_{label}_{step} {extreme} sd2 from=$&low to=$&high",
                        f'echo "slope_int2_{label}_{step} = $&int2_{label}_{step}"']

    # SETTLED STATES
    integrate, hold = grid_index(T_INTEGRATE_NS), grid_index(T_HOLD_NS)
    control += ["let vdd = v(vdda)[0]", 'set vdd = "$&vdd"', "linearize", "set states = $curplot",
                f"let t = time[{integrate}]", 'echo "grid_integrate = $&t"',
                f"let t = time[{hold}]", 'echo "grid_hold = $&t"']

    # TRACKING PHASE
    control += cuts + alters(layout, hold, resistance=PIN_HELD_OHM) + ["alter vclk dc = 0", "op"]
    for name, found in layout.switches.items():
        if name.startswith(("int1_in_", "int1_tv_")):
            for finger, (path, cell, _) in enumerate(found):
                control += [f"let g = @{mos_name(path, cell)}[gds]", f'echo "gds_track_{name}_{finger} = $&g"']

    # CAPACITANCES
    # every node an AC ground, one pair driven differentially at a time
    control += alters(layout, None, inductance=PIN_SHORT_HENRY)
    sweep = f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"
    drive_amps = 1 / PIN_HELD_OHM

    def read(label, key):
        # set keeps the figure for the Cpi/Ci of later sweeps, which have plots of their own
        return [f"let cap_{label} = -imag(i(lq{keys[key]}))/(2*pi*{CAP_FREQUENCY:g})",
                f'echo "cap_{label} = $&cap_{label}"', f'set cap_{label} = "$&cap_{label}"']

    for name in INTEGRATORS:
        for pair, reads in (("sum", ("sum", "top", "out")), ("top", ("top", "out"))):
            plus, minus = keys[f"{name}_{pair}p"], keys[f"{name}_{pair}n"]
            control += [f"alter @iq{plus}[acmag] = {drive_amps:g}", f"alter @iq{minus}[acmag] = {drive_amps:g}",
                        f"alter @iq{minus}[acphase] = 180", sweep]
            for target in reads:
                control += read(f"{name}_{pair}_{target}", f"{name}_{target}p")
            control += [f"alter @iq{plus}[acmag] = 0", f"alter @iq{minus}[acmag] = 0", f"alter @iq{minus}[acphase] = 0"]
            if name == "int1" and pair == "top":
                control += ["let ci = -($cap_int1_sum_out + $cap_int1_top_out)",
                            "let ratio = ($cap_int1_sum_sum + $cap_int1_sum_top - ci)/ci", "alter vcpi dc = $&ratio",
                            'echo "cpi_over_ci = $&ratio"']
    control += [f"alter @iq{keys['track']}[acmag] = {drive_amps:g}", sweep, *read("track", "track"),
                f"alter @iq{keys['track']}[acmag] = 0"]
    for name, units in layout.units.items():
        for side in "pn":
            for unit, path, _ in units[side]:
                control += [f"let c = @{mim_name(path)}[capacitance]", f'echo "unit_{name}_{side}{unit} = $&c"']
    total = " + ".join(f"@{mim_name(path)}[capacitance]" for side in "pn" for _, path, _ in layout.units["int1"][side])
    control += [f"let cs = ({total})/2", "let ratio = ($cap_int1_top_top + $cap_int1_sum_top - cs)/cs",
                "alter vcps dc = $&ratio", 'echo "cps_over_cs = $&ratio"']

    # KLU breaks .noise, and .save would leave the noise analysis nothing to keep
    control += alters(layout, None, inductance=PIN_HENRY)
    control += ["option sparse", "save all", f"noise v(trk) vnoise {NOISE_FREQUENCIES} 1", "write noise_track.raw"]

    # INTEGRATING PHASE
    control += ["setplot $states"] + alters(layout, integrate) + ["alter vclk dc = $vdd", "option klu", "op"]
    for name, found in layout.switches.items():
        if not name.startswith(("int1_in_", "int1_tv_")):
            for finger, (path, cell, _) in enumerate(found):
                control += [f"let g = @{mos_name(path, cell)}[gds]", f'echo "gds_{name}_{finger} = $&g"']
    for name, entry in INTEGRATORS.items():
        instance, (outp, outn) = entry["instance"], entry["outputs"]
        control += [f"alter @v.{instance}.vzp[acmag] = 0.5", f"alter @v.{instance}.vzn[acmag] = 0.5",
                    f"ac {FREQUENCIES}",
                    f"let vx = v({instance}.brk_p) - v({instance}.brk_n)", f"let vo = v({outp}) - v({outn})",
                    f"wrdata {name}_ac.dat vx vo",
                    f"alter @v.{instance}.vzp[acmag] = 0", f"alter @v.{instance}.vzn[acmag] = 0"]
    control += ["option sparse", f"noise v(qint) vnoise {NOISE_FREQUENCIES} 1", "write noise_integrate.raw"]

    # INPUT SWITCH
    # the switch probe takes the gate-source voltage of int1's top-plate switch in the tracking phase
    control += ["setplot $states", f"let vgs = v(p1e)[{hold}] - v(vcmi)[{hold}]", 'echo "probe_vgs = $&vgs"',
                'set probe = "$&vgs"', f"source {switch_deck}", "alter vswg dc = $probe"] + switch_control()

    deck = ["* model_blocks: integrators", f'.include "{header}"', body, measures, *ties, *pins, *save, OPTIONS,
            ".control", *control, ".endc", ".end"]
    return "\n".join(deck) + "\n"


def switch_circuit(header, netlist):
    """switch_ron.sp's circuit with the source stepped over the nine voltages, and two kT/C probes: a poly
    resistor and an LVT switch, each onto a MIM capacitor."""
    source = f"vin vin0 0 dc {TRACK_VOLTS[0]:g} pwl(" + " ".join(pwl_steps(TRACK_VOLTS)) + ")"
    current = "itest xdac.xu0.botp 0 pwl(" + " ".join(current_steps()) + ")"
    lines = ["* model_blocks: input switch", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice" / "flats_dac.spice"}"',
             "vdd vdda 0 {vdd}", "vdd2 vddd 0 {vddd}", source, "rin vin0 inp 50",
             f"vph ph0 0 pulse(0 {{vdd}} 1n 100p 100p {PH_HIGH_NS}n {SLOT_NS}n)",
             f"vphb phb0 0 dc {{vdd}} pulse({{vdd}} 0 1n 100p 100p {PH_HIGH_NS}n {SLOT_NS}n)",
             "rph ph0 ph 100", "rphb phb0 phb 100", "vp2d p2d 0 0", "vp2db p2db 0 {vdd}",
             "vrp vrefp 0 1.2", "vrn vrefn 0 0.6",
             "xbs inp g_inp ph phb vdda 0 flats_bootstrap",
             "xdac inp inn topp topn g_inp g_inn 0 0 0 0 0 0 0 vrefp vrefn p2d p2db vdda 0 vddd 0 flats_dac",
             "vin2 inn 0 0.9", "vg2 g_inn 0 0", "vtp topp 0 0.3", "vtn topn 0 0.3", current,
             "* NOISE PROBES",
             "vpr pr0 0 dc 0.9 ac 1", "xpr pr0 prc 0 sky130_fd_pr__res_high_po w=5.73 l=10",
             "xcpr prc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             "vsw sw0 0 dc 0.9 ac 1", "vswg swg sw0 {vdd}",
             "xsw swc swg sw0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xcsw swc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             ".options klu", ".end"]
    return "\n".join(lines) + "\n"


def pwl_steps(levels):
    points = [f"0 {levels[0]:.6g}"]
    for k in range(1, len(levels)):
        change = (k - 1) * SLOT_NS + CHANGE_NS
        points += [f"{change}n {levels[k - 1]:.6g}", f"{change + 0.5:g}n {levels[k]:.6g}"]
    return points


def current_steps():
    points = ["0 0"]
    on, off = CURRENT_NS
    for k in range(len(TRACK_VOLTS)):
        start = k * SLOT_NS
        points += [f"{start + on:g}n 0", f"{start + on + 0.1:g}n {TEST_AMPS:g}", f"{start + off:g}n {TEST_AMPS:g}",
                   f"{start + off + 0.1:g}n 0"]
    return points


def switch_control():
    """Ron at each level as switch_ron.sp takes it: the drop across the switch with the current on, less
    the drop of the 50 Ohm source, over the test current."""
    lines = [f"tran 0.1n {len(TRACK_VOLTS) * SLOT_NS}n 0 {SWITCH_STEP_NS:g}n"]
    for k in range(len(TRACK_VOLTS)):
        before, during = (k * SLOT_NS + read for read in READ_NS)
        lines += [f"meas tran va{k} find v(xdac.xu0.botp) at={before:g}n",
                  f"meas tran vb{k} find v(xdac.xu0.botp) at={during:g}n",
                  f"meas tran vi0{k} find v(inp) at={before:g}n",
                  f"meas tran vi{k} find v(inp) at={during:g}n",
                  f"let ron = ((va{k} - vb{k}) - (vi0{k} - vi{k}))/{TEST_AMPS:g}",
                  f'echo "track_r_{k} = $&ron"', f'echo "track_v_{k} = $&vi0{k}"']
    lines += ["option sparse", "save all"]
    for probe, source, cap in (("poly", "vpr", "xcpr"), ("switch", "vsw", "xcsw")):
        node = "prc" if probe == "poly" else "swc"
        lines += [f"noise v({node}) {source} {NOISE_FREQUENCIES}", "let n = onoise_total",
                  f'echo "probe_{probe}_v = $&n"', f"let c = @{mim_name(cap)}[capacitance]",
                  f'echo "probe_{probe}_c = $&c"']
    return lines


# QUANTIZER DECK

def ideal_threshold(level):
    return (2 * level - 6) / 7 * FULL_SCALE


def quantizer_deck(header, netlist):
    """The summer and quantizer with clock and bootstraps, as in quantizer_step.sp, with x1 = x2 = 0 and u
    searched for every comparator in turn. u is held by a DC source for each comparator, switched in by
    a window that repeats every round."""
    lines = ["* model_blocks: quantizer thresholds", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice" / "flats_quantizer.spice"}"',
             "vdda vdda 0 {vdd}",
             "vvcm vcm_s 0 0.9", "rvcm vcm_s vcm 50",
             "vvrefp vrefp_s 0 1.2", "rvrefp vrefp_s vrefp 10",
             "vvrefn vrefn_s 0 0.6", "rvrefn vrefn_s vrefn 10",
             QUANTIZER_CLOCK, "rclk clk_s clk 50", "vrstn rst_n 0 {vdd}",
             "xclock clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda 0 flats_clockgen"]
    terms = []
    for level in range(7):
        if level:
            window = f"pulse(0 1 {level * 25 - 4}n 0.2n 0.2n 24.8n {ROUND_NS}n)"
        else:
            window = f"dc 1 pulse(1 0 21n 0.2n 0.2n {ROUND_NS - 25.2:g}n {ROUND_NS}n)"
        lines += [f"vm{level} m{level} 0 dc 0", f"vw{level} w{level} 0 {window}"]
        terms.append(f"v(m{level})*v(w{level})")
    total = " + ".join(terms)
    lines += [f"binp inp_s 0 v = 0.9 + ({total})/2", f"binn inn_s 0 v = 0.9 - ({total})/2",
              "rinp inp_s inp 300", "rinn inn_s inn 300",
              "vx1 x1_s 0 0.9", "rx1p x1_s x1p 1000", "rx1n x1_s x1n 1000",
              "vx2 x2_s 0 0.9", "rx2p x2_s x2p 1000", "rx2n x2_s x2n 1000"]
    for node in ("inp", "inn", "x1p", "x1n", "x2p", "x2n"):
        lines.append(f"xboot_{node} {node} g_{node} p1 p1b vdda 0 flats_bootstrap")
    lines += ["* gates of the DAC units and of the second integrator's sampling switches",
              "cw_dac_inp g_inp 0 40f", "cw_dac_inn g_inn 0 40f", "cw_int2_x1p g_x1p 0 10f", "cw_int2_x1n g_x1n 0 10f",
              "xsummer inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda 0 flats_summer",
              "xquant ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda 0 flats_quantizer"]
    lines += [f"cl{level} t{level} 0 8f" for level in range(7)]
    lines += [".save v(vdda) " + " ".join(f"v(t{level})" for level in range(7)), ".options klu"]

    control = ["set num_threads=1"]
    for level in range(7):
        centre = ideal_threshold(level)
        control += [f"let lo{level} = {centre - SEARCH_HALF_WIDTH:.6f}",
                    f"let hi{level} = {centre + SEARCH_HALF_WIDTH:.6f}"]
    for round_ in range(SEARCH_STEPS):
        start = round_ * ROUND_NS
        for level in range(7):
            control += [f"let mid{level} = (lo{level} + hi{level})/2", f"alter vm{level} dc = $&mid{level}"]
        if round_ + 1 < SEARCH_STEPS:
            control.append(f"stop when time = {start + 6 * 25 + DECISION_NS + READ_AFTER_NS + 0.5:g}n")
        if round_ == 0:
            stop = (SEARCH_STEPS - 1) * ROUND_NS + 6 * 25 + DECISION_NS + READ_AFTER_NS + 0.5
            control += [f"tran 1n {stop:g}n 0 {QUANTIZER_STEP_NS:g}n", "let half = v(vdda)[0]/2"]
        else:
            control.append("resume")
        for level in range(7):
            read = start + level * 25 + DECISION_NS + READ_AFTER_NS
            control += [f"meas tran q{round_}{level} find v(t{level}) at={read:g}n",
                        f"if q{round_}{level} > half", f"let hi{level} = mid{level}", "else", f"let lo{level} = mid{level}",
                        "end"]
        control.append("delete all")
    for level in range(7):
        control += [f"let level = (lo{level} + hi{level})/2", f'echo "level_{level} = $&level"']
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


# PARSING

def figures(log, pattern=r"[a-z]\w*"):
    """name = number lines of a log; a value that is not a finite number raises."""
    found = {}
    for name, value in re.findall(rf"(?m)^({pattern}) = (\S+)\s*$", log):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        found[name] = number
    return found


def need(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log gives no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return [found[name] for name in names]


def slew(rise, fall):
    """The slower of a rising (positive) and a falling (negative) slope."""
    if not rise > 0 or not fall < 0:
        raise BenchError(f"rising slope {rise:.4g} V/s and falling slope {fall:.4g} V/s have the wrong signs")
    return min(rise, -fall)


def amplifier(path):
    """A0 and unity-gain frequency of -vo/vx from a wrdata file of vx and vo."""
    rows = bench.read_columns(path, 2)
    gain = [(frequency, -vo / vx) for frequency, (vx, vo) in rows]
    unity, _ = bench.crossing(gain)
    return abs(gain[0][1]), unity


def parasitics(caps, name, cs):
    """Ci, Cpi and Cps as ota_char takes them from the charges of the two driven pairs."""
    ci = -(caps[f"{name}_sum_out"] + caps[f"{name}_top_out"])
    cpi = caps[f"{name}_sum_sum"] + caps[f"{name}_sum_top"] - ci
    cps = caps[f"{name}_top_top"] + caps[f"{name}_sum_top"] - cs
    if not all(value > 0 for value in (ci, cs, caps[f"{name}_sum_sum"], caps[f"{name}_top_top"])):
        raise BenchError(f"{name}: Ci {ci:.4g} F, Cs {cs:.4g} F, and the self terms must be positive")
    return ci, cpi, cps


def conductance(found, prefix):
    """Sum of the gds of every finger of one switch."""
    values = [value for name, value in found.items() if re.fullmatch(rf"gds_{prefix}_\d+", name)]
    if not values:
        raise BenchError(f"no conductance for {prefix}")
    total = sum(values)
    if not total > 0:
        raise BenchError(f"{prefix} conducts {total:.4g} S")
    return total


def series_resistance(reference, top):
    """One side: the reference (or bottom-plate) switches of all its units in parallel, then the top-plate
    switch. Each is a list of conductances; the worse side is taken."""
    sides = []
    for units, switch in zip(reference, top):
        sides.append(1 / sum(units) + 1 / switch)
    return max(sides)


def thermal_variance(path):
    """Integrated output noise of a noise2 raw file less every flicker term, V^2, and the whole table."""
    names, rows = bench.read_raw(path)
    if len(rows) != 1:
        raise BenchError(f"{Path(path).name} holds {len(rows)} rows, not one")
    values = {re.sub(r"^v\((.*)\)$", r"\1", name): value for name, value in zip(names, rows[0])}
    if "onoise_total" not in values:
        raise BenchError(f"{Path(path).name} has no onoise_total")
    flicker = sum(value * value for name, value in values.items() if re.fullmatch(r"onoise_total\..+\.1overf", name))
    total = values["onoise_total"] ** 2
    if not total > 0 or flicker > total:
        raise BenchError(f"{Path(path).name}: total {total:.4g} V^2 and flicker {flicker:.4g} V^2")
    return total - flicker, values


def contribution(values, device):
    """Integrated output noise of one device, V^2."""
    name = f"onoise_total.{device}"
    if name not in values:
        raise BenchError(f"the noise breakdown has no {device}")
    return values[name] ** 2


def thresholds(levels):
    """Thresholds in full scale from the searched levels of u, each of which must lie inside its window."""
    if len(levels) != 7:
        raise BenchError(f"{len(levels)} thresholds, not 7")
    result = []
    for level, value in enumerate(levels):
        centre = ideal_threshold(level)
        edge = SEARCH_HALF_WIDTH * (1 - 2 ** (1 - SEARCH_STEPS))
        if not abs(value - centre) < edge:
            raise BenchError(f"comparator {level} settles at {value:.5g} V, "
                             f"at the edge of its window about {centre:.4g} V")
        result.append(value / FULL_SCALE)
    return result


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
        raise BenchError(f"cannot evaluate {ast.dump(node)[:60]} in {expression}")

    try:
        tree = ast.parse(expression.replace("^", "**"), mode="eval")
    except SyntaxError:
        raise BenchError(f"{expression} is not an expression") from None
    result = value(tree)
    if not math.isfinite(result):
        raise BenchError(f"{expression} is not finite")
    return result


def summer_ratios(text):
    """c1 and c2 of the netlist's flats_summer: its a1, a2, b1, b2 defaults put into its own formulas."""
    found = re.findall(r"(?ims)^\.subckt[ \t]+flats_summer\b(.*?)^\.ends\b", text)
    if len(found) != 1:
        raise BenchError(f"the netlist defines flats_summer {len(found)} times")
    lines = logical_lines(".subckt flats_summer" + found[0] + "\n.ends")
    names = {}
    for word in lines[0].split()[2:]:
        if "=" in word:
            key, _, value = word.partition("=")
            names[key] = spice_number(value)
    for key in ("a1", "a2", "b1", "b2"):
        if names.get(key) is None:
            raise BenchError(f"flats_summer has no default for {key}")
    formulas = dict(re.fullmatch(r"\.param\s+(\w+)=\{?(.+?)\}?", line).groups() for line in lines[1:]
                    if re.fullmatch(r"\.param\s+(\w+)=\{?(.+?)\}?", line))
    for key in ("c1", "c2"):
        if key not in formulas:
            raise BenchError(f"flats_summer gives no {key}")
    known = {key: value for key, value in names.items() if value is not None}
    return safe_eval(formulas["c1"], known), safe_eval(formulas["c2"], known)


def spice_number(text):
    """A SPICE number with its scale suffix, or None for anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)


def mismatch_state(header):
    """MC_MM_SWITCH and the seed of a header."""
    switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header)
    if len(switches) != 1:
        raise BenchError(f"the header sets MC_MM_SWITCH {len(switches)} times")
    seeds = re.findall(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)", header)
    if len(seeds) > 1:
        raise BenchError("the header sets the seed more than once")
    return int(float(switches[0])), (int(seeds[0]) if seeds else None)


def check_sample(header, seed):
    """A sample run must come with the kit's mismatch on and its own seed, a corner run with it off."""
    switch, header_seed = mismatch_state(header)
    if seed:
        if switch != 1 or header_seed != int(seed):
            raise BenchError(f"sample {seed}, but the header has MC_MM_SWITCH={switch} and seed {header_seed}")
    elif switch != 0:
        raise BenchError("no sample, but the header has the kit's mismatch on")


# CHARACTERISATION

def run(deck, name, folder, costs):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = bench.run(deck, name, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    costs[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log


def temperature(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header)
    if len(found) != 1:
        raise BenchError(f"the header sets the temperature {len(found)} times")
    return float(found[0]) + 273.15


CHARGES = ("sum_sum", "sum_top", "sum_out", "top_top", "top_out")


def integrators(found, folder):
    """Amplifier, slope, capacitances, series resistance and units of both integrators."""
    params, units = {}, {}
    for name, entry in INTEGRATORS.items():
        a0, gbw = amplifier(folder / f"{name}_ac.dat")
        if name == "int1":
            rate = slew(*need(found, ["slope_int1_rise", "slope_int1_fall"]))
        else:
            rise_b, fall_b, rise_c, fall_c = need(found, [f"slope_int2_{label}_{step}" for step in "bc"
                                                          for label in ("rise", "fall")])
            rate = slew(max(rise_b, rise_c), min(fall_b, fall_c))
        caps = dict(zip((f"{name}_{label}" for label in CHARGES),
                        need(found, [f"cap_{name}_{label}" for label in CHARGES])))
        count = entry["units"] if name == "int1" else len([key for key in found if re.fullmatch(rf"unit_{name}_p\d+", key)])
        units[name] = {side: need(found, [f"unit_{name}_{side}{unit}" for unit in range(count)]) for side in "pn"}
        if not all(value > 0 for side in "pn" for value in units[name][side]):
            raise BenchError(f"{name} has a unit capacitance that is not positive")
        cs = (sum(units[name]["p"]) + sum(units[name]["n"])) / 2
        ci, cpi, cps = parasitics(caps, name, cs)
        if name == "int1":
            reference = [[conductance(found, f"int1_ref_{side}{unit}") for unit in range(entry["units"])]
                         for side in "pn"]
        else:
            reference = [[conductance(found, f"int2_bot_{side}")] for side in "pn"]
        top = [conductance(found, f"{name}_top_{side}") for side in "pn"]
        params.update({f"{name}_a0": a0, f"{name}_gbw_hz": gbw, f"{name}_slew_v_per_s": rate, f"{name}_ci_f": ci,
                       f"{name}_cs_f": cs, f"{name}_cpi_f": cpi, f"{name}_cps_f": cps,
                       f"{name}_rs_ohm": series_resistance(reference, top)})
    return params, units


def characterise(folder, header, netlist, seed=None, costs=None, checks=None):
    """Model parameters from the block runs at the header's corner and sample. seed is the sample that
    signoff runs (SIGNOFF_SEED unless given), which the header's mismatch must match."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    costs = {} if costs is None else costs
    checks = {} if checks is None else checks
    check_sample(header.read_text(), os.environ.get("SIGNOFF_SEED", "") if seed is None else seed)
    kelvin = temperature(header.read_text())

    # INTEGRATORS, NOISE AND INPUT SWITCH
    body = circuit_body(netlist)
    layout = Layout(body)
    switch_deck = folder / "switch.cir"
    switch_deck.write_text(switch_circuit(header, netlist))
    log = run(main_deck(header, body, layout, switch_deck), "integrators", folder, costs)
    found = figures(log)
    integrate, hold = need(found, ["grid_integrate", "grid_hold"])
    if abs(integrate - T_INTEGRATE_NS * 1e-9) > 1e-12 or abs(hold - T_HOLD_NS * 1e-9) > 1e-12:
        raise BenchError(f"the states were taken at {integrate:.4g} s and {hold:.4g} s")
    params, units = integrators(found, folder)

    for k in range(len(TRACK_VOLTS)):
        volts, ohms = need(found, [f"track_v_{k}", f"track_r_{k}"])
        if not ohms > 0:
            raise BenchError(f"the input switch gives {ohms:.4g} Ohm at {volts:.4g} V")
        params[f"track_vin_v_{k}"], params[f"track_r_ohm_{k}"] = volts, ohms
    params["track_c_f"] = need(found, ["cap_track"])[0]
    for side in "pn":
        for unit, value in enumerate(units["int1"][side]):
            params[f"dac_{side}_{unit}"] = value
    checks["track_gds_r_ohm_p0"] = 1 / sum(value for name, value in found.items()
                                           if re.fullmatch(r"gds_track_int1_in_p0_\d+", name))

    # NOISE
    for probe in ("poly", "switch"):
        volts, farads = need(found, [f"probe_{probe}_v", f"probe_{probe}_c"])
        ratio = volts * volts * farads / (BOLTZMANN * kelvin)
        checks[f"probe_{probe}_ktc_ratio"] = ratio
        if not (0.9 if probe == "poly" else 0.5) < ratio < 1.1:
            raise BenchError(f"the {probe} probe gives {ratio:.3g} kT/C, so its noise is wrong")
    kept, _ = thermal_variance(folder / "noise_integrate.raw")
    track, breakdown = thermal_variance(folder / "noise_track.raw")
    _, gain = leak(*(params[f"int1_{name}"] for name in ("a0", "ci_f", "cs_f", "cps_f", "cpi_f")))
    referred = kept / gain ** 2
    params["noise_track_rms_v"] = math.sqrt(track / OSR)
    params["noise_int_rms_v"] = math.sqrt(referred / OSR)
    params["noise_in_rms_v"] = math.sqrt((track + referred) / OSR)
    checks["noise_ktc_rms_v"] = math.sqrt(4 * BOLTZMANN * kelvin / (params["int1_cs_f"] * OSR))
    for group in ("int1_in_", "int1_tv_"):
        share = sum(contribution(breakdown, mos_name(path, cell))
                    for name, found_switch in layout.switches.items() if name.startswith(group)
                    for path, cell, _ in found_switch)
        checks[f"track_share_{group.strip('_')}"] = share / track
    checks["probe_vgs_v"] = need(found, ["probe_vgs"])[0]

    # QUANTIZER
    log = run(quantizer_deck(header, netlist), "quantizer", folder, costs)
    levels = need(figures(log), [f"level_{level}" for level in range(7)])
    for level, value in enumerate(thresholds(levels)):
        params[f"thr_{level}"] = value
    params["c1"], params["c2"] = summer_ratios(bench.expanded(netlist))
    return params


# OUTPUT

AMPLIFIER = ("a0", "gbw_hz", "slew_v_per_s", "ci_f", "cs_f", "cpi_f", "cps_f", "rs_ohm")
ORDER = ([f"int{k}_{name}" for k in (1, 2) for name in AMPLIFIER]
         + [f"track_vin_v_{k}" for k in range(9)] + [f"track_r_ohm_{k}" for k in range(9)] + ["track_c_f"]
         + [f"thr_{k}" for k in range(7)] + [f"dac_p_{k}" for k in range(7)] + [f"dac_n_{k}" for k in range(7)]
         + ["c1", "c2", "noise_in_rms_v", "noise_track_rms_v", "noise_int_rms_v"])


def lines(params):
    missing = [name for name in ORDER if name not in params]
    extra = sorted(set(params) - set(ORDER))
    if missing or extra:
        raise BenchError(f"parameters missing {missing[:3]}, unknown {extra[:3]}")
    for name in ORDER:
        if not math.isfinite(params[name]):
            raise BenchError(f"{name} is not finite")
    return [f"{name} = {params[name]:.9g}" for name in ORDER]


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
            raise BenchError(f"line {number} is not name = value: {line[:60]}")
        name, value = match.groups()
        if name in params:
            raise BenchError(f"{name} is given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    lines(params)
    return params


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    costs, checks = {}, {}
    try:
        params = characterise(folder, header, netlist, costs=costs, checks=checks)
        write_params(folder / "model_params.txt", params)
    except (BenchError, OSError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(params)))
    report = [f"cpu_{name}_s = {seconds:.3f}" for name, seconds in costs.items()]
    report += [f"{name} = {value:.6g}" for name, value in checks.items()]
    (folder / "model_checks.txt").write_text("\n".join(report) + "\n")
    print("model_blocks: " + ", ".join(report), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
