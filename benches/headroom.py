#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import integrator_bench as bench  # noqa: E402

SIGNAL_RULE = 0.3
FIXED_RULE = 0.1
SIGNAL_RANGE = [round(0.45 + 0.05 * step, 2) for step in range(19)]  # 0.45 to 1.35 V
SIGNAL_NETS = {"inp", "inn", "x1p", "x1n", "x2p", "x2n"}
FIXED_NETS = {"vcmi", "vcm", "vrefp", "vrefn"}

# SWITCHES BY CELL
SWITCHES = {
    "flats_int1": r"x(tv|ts|rs|ro)\w*",
    "flats_int2": r"x(bi|bv|tv|ts|rs|ro)\w*",
    "flats_cmfb": r"xs\w+",
    "flats_dac_unit": r"x(in|r[pn])[pn]",
    "flats_summer": r"x(s[u12]|r[u12t])[pn]",
    "flats_bootstrap": r"x(nin|pch|nbot)",
}

# PROBE TIMES
# late in p1 and in p2, during the reset and after it (p2d is high at both p2 times)
PROBES = {"reset_p1": 149e-9, "reset_p2": 161e-9, "p1": bench.T_HOLD, "p2": bench.T_INTEGRATE}
STOP = bench.T_INTEGRATE + 0.5e-9

# the DAC units' other reference switches close with the selection and the input reversed
REVERSED_STIMULUS = bench.BALANCED.replace("inp_s", "inx_s").replace("inn_s", "inp_s").replace("inx_s", "inn_s")
REVERSED_SELECTION = bench.BALANCED_SELECTION.replace("sel_hi sel", "sel_xx sel").replace(
    "sel_lo sel", "sel_hi sel").replace("sel_xx sel", "sel_lo sel")


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_instance(words):
    """Nodes, subcircuit name and parameter text of an x line."""
    plain = [word for word in words[1:] if "=" not in word]
    params = " ".join(word for word in words[1:] if "=" in word)
    if not plain:
        raise bench.BenchError(f"{words[0]} names no subcircuit")
    return plain[:-1], plain[-1].lower(), params


def parse(text):
    """Subcircuits (ports and body) and the top-level instance lines of a netlist."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells[words[1].lower()] = {"ports": ports, "body": []}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (current["body"] if current else top).append(words)
    return cells, top


def flatten(cells, top):
    """Every kit MOS below the top, with its path, cell, model, d g s b nets and parameters."""
    devices = []

    def walk(lines, prefix, nets, cell):
        for words in lines:
            nodes, name, params = split_instance(words)
            path = prefix + words[0].lower()
            mapped = [nets.get(node.lower(), (prefix + node).lower()) if node != "0" else "0" for node in nodes]
            if name.startswith("sky130_fd_pr__") and "fet" in name:
                if len(mapped) != 4:
                    raise bench.BenchError(f"{path} has {len(mapped)} nodes, not 4")
                devices.append({"path": path, "cell": cell, "name": words[0].lower(), "model": name,
                                "nets": mapped, "params": params})
            elif name in cells:
                ports = cells[name]["ports"]
                if len(ports) != len(mapped):
                    raise bench.BenchError(f"{path} gives {len(mapped)} nodes to {name} of {len(ports)} ports")
                inner = {port.lower(): net for port, net in zip(ports, mapped)}
                walk(cells[name]["body"], path + ".", inner, name)

    walk(top, "", {}, "")
    return devices


def switches(devices):
    """Switches grouped by parent and the pair of nets that they join; a transmission gate is one switch."""
    groups = {}
    for device in devices:
        pattern = SWITCHES.get(re.sub(r"_core$", "", device["cell"]))
        if not pattern or not re.fullmatch(pattern, device["name"]):
            continue
        drain, _, source, _ = device["nets"]
        parent = device["path"].rsplit(".", 1)[0]
        groups.setdefault((parent, frozenset((drain, source))), []).append(device)
    return list(groups.values())


def is_nmos(device):
    return "nfet" in device["model"]


def rule_of(members):
    """Signal rule if the switch touches a signal net and no fixed net, else the fixed-node rule.
    A switch with one side on a fixed net always has a gate whose source is that net or better."""
    nets = {net for device in members for net in device["nets"][::2]}
    if nets & FIXED_NETS:
        return "fixed"
    return "signal" if nets & SIGNAL_NETS else "fixed"


def is_on(device, volts, vdd):
    gate = volts[device["nets"][1]]
    return gate > vdd / 2 if is_nmos(device) else gate < vdd / 2


def bias_points(group, volts, vdd):
    """Gate, source and body voltages at which each member's threshold is wanted, one probe time.
    A bootstrapped gate (a g_ net) keeps its measured Vgs over the signal range."""
    rule = rule_of(group)
    points = []
    for device in group:
        if any(net not in volts for net in device["nets"]) or not is_on(device, volts, vdd):
            continue
        drain, gate, source, body = (volts[net] for net in device["nets"])
        low, high = min(drain, source), max(drain, source)
        origin = low if is_nmos(device) else high
        boosted = device["nets"][1].rsplit(".", 1)[-1].startswith("g_")
        if rule == "signal":
            for level in SIGNAL_RANGE:
                points.append((device, level, level + (gate - origin) if boosted else gate, level, body))
        else:
            points.append((device, None, gate, origin, body))
    return points


def needed_nets(groups):
    return sorted({net for group in groups for device in group for net in device["nets"]} - {"0"})


def transient(folder):
    """Node voltages of every switch terminal at each probe time, from one settled transient."""
    cells, top = netlist_text()
    groups = switches(flatten(cells, top))
    if not groups:
        raise bench.BenchError("no switch was found in the netlist")
    saved = " ".join(f"v({net})" for net in needed_nets(groups) + ["p1", "p2", "rst"])
    control = f"""
.options klu
.control
set num_threads=1
set filetype=ascii
tran 0.1n {STOP:.4g} 140n 0.1n
write probe.raw {saved}
.endc
.end
"""
    bench.run("* headroom: settled transient\n" + bench.circuit(control), "probe", folder)
    names, rows = bench.read_raw(Path(folder) / "probe.raw")
    states = {state: bench.at_time(names, rows, time) for state, time in PROBES.items()}

    # the first integrator alone, for the reference switches left open above
    dac = [group for group in groups if group[0]["path"].startswith("xint1.xdac.")]
    control = control.replace(f"probe.raw {saved}", "reversed.raw " + " ".join(f"v({net})" for net in needed_nets(dac)))
    deck = bench.circuit(control, stimulus=REVERSED_STIMULUS, selection=REVERSED_SELECTION, load=False)
    bench.run("* headroom: reversed selection\n" + deck, "reversed", folder)
    names, rows = bench.read_raw(Path(folder) / "reversed.raw")
    states["reversed_p2"] = bench.at_time(names, rows, bench.T_INTEGRATE)
    return groups, states


def netlist_text():
    """The deck's circuit with every included netlist read in, parsed. The integrators come last and so
    stand over any copy in the netlist, because their switches are found by their schematic names."""
    parts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    parts += [(bench.ROOT / "spice" / name).read_text() for name in bench.LEVELS]
    parts += [bench.with_break(bench.ROOT / "spice" / name) for name in ("flats_int1.spice", "flats_int2.spice")]
    parts += [bench.INT1, bench.LOAD]
    return parse("\n".join(parts))


def thresholds(folder, points):
    """|Vt| of each replica, biased at its point with Vds = 0, from one operating point."""
    lines, probes = [], []
    for number, (device, _, gate, source, body) in enumerate(points):
        lines += [f"xr{number} s{number} g{number} s{number} b{number} {device['model']} {device['params']}",
                  f"vg{number} g{number} 0 {gate:.6g}", f"vs{number} s{number} 0 {source:.6g}",
                  f"vb{number} b{number} 0 {body:.6g}"]
        probes.append(f"@m.xr{number}.m{device['model']}[vth]")
    control = ["set num_threads=1", "op"] + [f'echo "vth{k} = $&{probe}"' for k, probe in enumerate(probes)]
    deck = "\n".join([f'.include "{os.environ["SIGNOFF_HEADER"]}"'] + lines + [".control"] + control + [".endc", ".end"])
    log = bench.run("* headroom: replica thresholds\n" + deck, "replicas", folder)
    found = {int(key): abs(float(value)) for key, value in re.findall(r"(?m)^vth(\d+) = (\S+)$", log)}
    if len(found) != len(points):
        raise bench.BenchError(f"{len(found)} thresholds read of {len(points)}")
    return [found[k] for k in range(len(points))]


def margins(groups, states, vdd, folder):
    """Worst margin of each switch over its on states, less its rule."""
    points, owners = [], []
    for index, group in enumerate(groups):
        for state, volts in states.items():
            for point in bias_points(group, volts, vdd):
                points.append(point)
                owners.append((index, state))
    vth = thresholds(folder, points)

    # best member at each level, worst level and state
    best = {}
    for (index, state), (device, level, gate, source, _), threshold in zip(owners, points, vth):
        drive = gate - source if is_nmos(device) else source - gate
        key = (index, state, level)
        best[key] = max(best.get(key, -9.0), drive - threshold)
    results = []
    for index, group in enumerate(groups):
        found = [value for (owner, _, _), value in best.items() if owner == index]
        if not found:
            raise bench.BenchError(f"{label(group)} is never on")
        rule = rule_of(group)
        results.append((group, rule, min(found) - (SIGNAL_RULE if rule == "signal" else FIXED_RULE)))
    return results


def label(group):
    parent = group[0]["path"].rsplit(".", 1)[0]
    return "_".join([parent.replace(".", "_")] + sorted(device["name"] for device in group))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    try:
        if vdd <= 0:
            raise bench.BenchError("SIGNOFF_VDD is not set")
        groups, states = transient(folder)
        results = margins(groups, states, vdd, folder)
    except (bench.BenchError, KeyError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    table = [f"{'switch':48} {'rule':6} {'margin less rule (V)':>20}"]
    for group, rule, value in sorted(results, key=lambda item: item[2]):
        table.append(f"{label(group):48} {rule:6} {value:20.4f}")
    (folder / "headroom.txt").write_text("\n".join(table) + "\n")
    for group, rule, value in results:
        print(f"{label(group)}_{rule}_v = {value:.4g}")
    for rule in ("signal", "fixed"):
        values = [value for _, kind, value in results if kind == rule]
        if not values:
            print(f"headroom: no {rule}-node switch", file=sys.stderr)
            return 1
        print(f"worst_{rule}_margin_v = {min(values):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
