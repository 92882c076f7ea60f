import cmath
import itertools
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQ = "dec 20 100k 20g"
PIN_HENRY = "1e3"
# nodes that a voltage source drives, which a pin would short into a loop of sources
DRIVEN = {"0", "gnd", "vdda", "vssa", "vddd", "vssd", "vrefp_s", "vrefn_s", "vcm_s", "vcmi_s", "clk_s", "rstn_s",
          "inp_s", "inn_s", "sel_s", "sel_hi", "sel_lo"}

# TIMING OF THE TRANSIENTS
# clk rises every 25 ns and p1 falls just after it. The reset ends at 162 ns, in a hold phase, so 174 ns is
# late in the first hold phase after it, 199 ns late in the second and 212 ns late in the integrating phase
# between them (p2d high for about 8 ns).
RESET_END = 162e-9
T_FIRST_HOLD = 174e-9
T_HOLD = 199e-9
T_INTEGRATE = 212e-9

# LOOP BREAKS
# the differential loop is opened at the OTA inputs, the CM loop at its vcmfb pin
BREAK = """\
vzp brk_p {inp} dc 0 ac 0 0
vzn brk_n {inn} dc 0 ac 0 180
izp 0 brk_p dc 0 ac 0 0
izn 0 brk_n dc 0 ac 0 180
vzc brk_cm {vcmfb} dc 0 ac 0 0
izc 0 brk_cm dc 0 ac 0 0
"""
SUMMING = ("sump", "sumn")
OPENED = {"sump": "brk_p", "sumn": "brk_n", "vcmfb": "brk_cm"}

SOURCES = """\
* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
vrefp_s vrefp_s 0 1.2
rrefp vrefp_s vrefp 20
vrefn_s vrefn_s 0 0.6
rrefn vrefn_s vrefn 20
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 50
vcmi_s vcmi_s 0 0.3
rcmi vcmi_s vcmi 50
ibias vdda ibias 20u

* CLOCK AND RESET
{clock}
rclk clk_s clk 50
{reset}
rrstn rstn_s rst_n 50

* INPUT AND DAC SELECTION
{stimulus}
rinp inp_s inp 100
rinn inn_s inn 100
{selection}
"""

# three units high and -0.6/7 V at the input put no charge into int1, so x1 stays near zero
BALANCED = """\
vinp inp_s 0 0.857143
vinn inn_s 0 0.942857"""
BALANCED_SELECTION = """\
vhigh sel_hi 0 {vddd}
vlow sel_lo 0 0
rsel0 sel_hi sel0 100
rsel1 sel_hi sel1 100
rsel2 sel_hi sel2 100
rsel3 sel_lo sel3 100
rsel4 sel_lo sel4 100
rsel5 sel_lo sel5 100
rsel6 sel_lo sel6 100"""

INT1 = """\
* FIRST INTEGRATOR
xck clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda vssa flats_clockgen
xbias ibias vbp1 vbp2 vbc vdda vssa flats_bias
xbsip inp g_inp p1 p1b vdda vssa flats_bootstrap
xbsin inn g_inn p1 p1b vdda vssa flats_bootstrap
xint1 inp inn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n vrefp vrefn vcm vcmi vbp1 vbc
+ p1 p1b p1e p1eb p2 p2b p2d p2db rst rstb vdda vssa vddd vssd flats_int1
"""

LOAD = """\
* SECOND INTEGRATOR, SUMMER AND QUANTIZER
xbsx1p x1p g_x1p p1 p1b vdda vssa flats_bootstrap
xbsx1n x1n g_x1n p1 p1b vdda vssa flats_bootstrap
xbsx2p x2p g_x2p p1 p1b vdda vssa flats_bootstrap
xbsx2n x2n g_x2n p1 p1b vdda vssa flats_bootstrap
xint2 x1p x1n g_x1p g_x1n x2p x2n vcm vcmi vbp2 vbc p1 p1b p1e p1eb p2 p2b rst rstb vdda vssa flats_int2
xsum inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda vssa flats_summer
xq ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda vssa flats_quantizer
"""

CLOCK = "vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)"
RESET = f"vrstn rstn_s 0 pwl(0 0 {RESET_END * 1e9:g}n 0 {RESET_END * 1e9 + 0.1:g}n {{vdd}})"


# levels above the leaf cells that signoff's netlist supplies
LEVELS = ("flats_dac.spice", "flats_quantizer.spice")


class BenchError(Exception):
    pass


def with_break(path):
    """The integrator's subcircuit with its OTA instance opened for injection."""
    return opened_instance(Path(path).read_text(), Path(path).name)


def opened_instance(text, where):
    text = re.sub(r"\n\+", " ", text)
    pattern = r"(?im)^(x\S*)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(.*\bflats_ota(?:_core)?\b.*)$"
    found = list(re.finditer(pattern, text))
    if len(found) != 1:
        raise BenchError(f"{where} must hold exactly one flats_ota instance, found {len(found)}")
    name, inp, inn, outp, outn, vcmfb, rest = found[0].groups()
    opened = f"{name} brk_p brk_n {outp} {outn} brk_cm {rest}\n" + BREAK.format(inp=inp, inn=inn, vcmfb=vcmfb).rstrip("\n")
    return text[:found[0].start()] + opened + text[found[0].end():]


def opened_flat(block):
    """An extracted, flat flats_int1 opened at the same points: every finger gated by sump or sumn moves to
    brk_p or brk_n, every gate on vcmfb to brk_cm, and the sources of BREAK go in before .ends."""
    lines = re.sub(r"\n\+", " ", block).splitlines()
    moved = {"sump": [], "sumn": [], "vcmfb": []}
    tails = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not re.match(r"(?i)[xm]", words[0]):
            continue
        positional = list(itertools.takewhile(lambda word: "=" not in word, words))
        model, nodes = positional[-1].lower(), [node.lower() for node in positional[1:-1]]
        if not model.startswith("sky130_fd_pr__"):
            if set(nodes) & set(moved):
                raise BenchError(f"{words[0]} of flats_int1 is an instance of {positional[-1]}, so the netlist is not flat")
            continue
        if len(nodes) != 4 or not re.search(r"__[np]fet", model) or nodes[1] not in moved:
            continue
        drain, gate, source, body = nodes
        if gate in SUMMING:
            if "pfet" not in model or body not in (drain, source):
                raise BenchError(f"{words[0]} of flats_int1 has its gate on {gate} but is a {model} from {drain} to "
                                 f"{source} with body {body}, not a PMOS input finger")
            tails.add(body)
        moved[gate].append(words[0])
        words[2] = OPENED[gate]
        lines[index] = " ".join(words)

    for net in (*SUMMING, "vcmfb"):
        if not moved[net]:
            raise BenchError(f"no device of the extracted flats_int1 has its gate on {net}")
    if len(moved["sump"]) != len(moved["sumn"]):
        raise BenchError(f"the extracted flats_int1 has {len(moved['sump'])} input fingers on sump and "
                         f"{len(moved['sumn'])} on sumn")
    if len(tails) != 1:
        raise BenchError(f"the input fingers of the extracted flats_int1 sit on {len(tails)} tails ({', '.join(sorted(tails))})")

    end = next((k for k in range(len(lines) - 1, -1, -1) if re.match(r"(?i)\.ends\b", lines[k])), None)
    if end is None:
        raise BenchError("the extracted flats_int1 has no .ends")
    sources = BREAK.format(inp="sump", inn="sumn", vcmfb="vcmfb").splitlines()
    return "\n".join(lines[:end] + sources + lines[end:])


def expanded(path, seen=()):
    """A netlist with every .include read in, so that a cell defined in an included file is found too."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.exists():
        raise BenchError(f"the netlist {path} is missing")

    def read(found):
        name = Path(found[2])
        return expanded(name if name.is_absolute() else path.parent / name, (*seen, path))

    return re.sub(r"(?im)^\.include[ \t]+([\"']?)(\S+?)\1[ \t]*$", read, path.read_text())


def cells(netlist):
    """The deck's cells with int1 opened: the netlist's own flats_int1, extracted or schematic, else
    spice/flats_int1.spice. Int2 always comes from its schematic."""
    text = expanded(netlist)
    second = with_break(ROOT / "spice" / "flats_int2.spice")
    found = list(re.finditer(r"(?ims)^\.subckt[ \t]+flats_int1\b.*?^\.ends\b[^\n]*", text))
    if not found:
        return [f'.include "{netlist}"', with_break(ROOT / "spice" / "flats_int1.spice"), second]
    if len(found) > 1:
        raise BenchError(f"{Path(netlist).name} defines flats_int1 {len(found)} times")

    # ngspice keeps the first definition of a subcircuit, so an opened copy placed after the netlist's
    # own would be ignored; the netlist's flats_int1 is opened where it stands
    block = found[0][0]
    schematic = re.search(r"(?im)^x.*\bflats_ota(?:_core)?\b", re.sub(r"\n\+", " ", block))
    opened = opened_instance(block, "flats_int1 of the netlist") if schematic else opened_flat(block)
    return [text[:found[0].start()] + opened + text[found[0].end():], second]


def circuit(extra, clock=CLOCK, reset=RESET, stimulus=BALANCED, selection=BALANCED_SELECTION, load=True, header=None):
    """A deck body: models, cells, both integrators with their loops opened (sources at zero), and the bench."""
    header = header or os.environ["SIGNOFF_HEADER"]
    parts = [f'.include "{header}"', *cells(os.environ["SIGNOFF_NETLIST"])]
    parts += [f'.include "{ROOT / "spice" / name}"' for name in LEVELS]
    top = SOURCES.format(clock=clock, reset=reset, stimulus=stimulus, selection=selection, vdd="{vdd}", vddd="{vddd}")
    # KLU for the transients and the AC sweeps alike; no noise analysis runs on this circuit
    parts += [top, INT1, LOAD if load else "", ".options klu", extra]
    return "\n".join(parts)


def run(deck, name, folder):
    """Run ngspice in batch on one thread; any error line or a bad exit raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|no such vector", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}: {(bad or [f'exit code {done.returncode}'])[0]}")
    return log


def read_raw(path):
    """Names and rows of an ASCII raw file; the first column is the scale."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path.name} is not an ASCII raw file ({error})") from None
    try:
        rows = [[float(word) for word in numbers[position + 1:position + 1 + count]]
                for position in range(0, len(numbers), count + 1)]
    except ValueError as error:
        raise BenchError(f"{path.name} holds a value that is no number ({error})") from None
    if not rows or len(rows[-1]) != count:
        raise BenchError(f"{path.name} holds no whole point")
    return names, rows


def at_time(names, rows, time):
    """Node voltages at one time, interpolated between the two nearest points."""
    times = [row[0] for row in rows]
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"the transient holds {times[0]:.4g} to {times[-1]:.4g} s, not {time:.4g} s")
    index = next(k for k, value in enumerate(times) if value >= time)
    before = max(index - 1, 0)
    share = 0 if times[index] == times[before] else (time - times[before]) / (times[index] - times[before])
    voltages = {}
    for column, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and "#" not in name:
            voltages[name[2:-1]] = rows[before][column] + share * (rows[index][column] - rows[before][column])
    return voltages


def pins(voltages, hard=()):
    """Every free node held at its settled value by an inductor: exact at DC, open in the loop's band.
    Nodes in hard get a plain source instead, which is an AC ground."""
    lines = []
    kept = {node: volts for node, volts in voltages.items()
            if node not in DRIVEN and not re.search(r"(^|\.)brk_", node)}
    for number, (node, volts) in enumerate(sorted(kept.items())):
        if node in hard:
            lines.append(f"vpin{number} {node} 0 {volts:.9g}")
        else:
            lines.append(f"vpin{number} pin{number} 0 {volts:.9g}")
            lines.append(f"lpin{number} {node} pin{number} {PIN_HENRY}")
    return "\n".join(lines)


def injections(instance, outputs, mode, tag):
    """Control lines for one loop: a voltage run and a current run, each written to its own file."""
    volts, currents = {"differential": (("vzp", "vzn"), ("izp", "izn")), "common": (("vzc",), ("izc",))}[mode]
    share = 0.5 if mode == "differential" else 1
    lines = []

    def set_all(sources, kind, value):
        lines.extend(f"alter @{kind}.{instance}.{source}[acmag] = {value}" for source in sources)

    set_all(volts, "v", share)
    lines.append(f"ac {FREQ}")
    if mode == "differential":
        lines += [f"let vx = v({instance}.brk_p) - v({instance}.brk_n)", f"let vy = v({instance}.sump) - v({instance}.sumn)",
                  f"let vo = v({outputs[0]}) - v({outputs[1]})"]
    else:
        lines += [f"let vx = v({instance}.brk_cm)", f"let vy = v({instance}.vcmfb)",
                  f"let vo = (v({outputs[0]}) + v({outputs[1]}))/2"]
    lines.append(f"wrdata {tag}_v.dat vx vy vo")
    set_all(volts, "v", 0)
    set_all(currents, "i", share)
    lines.append(f"ac {FREQ}")
    if mode == "differential":
        lines.append(f"let iy = i(v.{instance}.vzp) - i(v.{instance}.vzn)")
    else:
        lines.append(f"let iy = i(v.{instance}.vzc)")
    lines.append(f"wrdata {tag}_i.dat iy")
    set_all(currents, "i", 0)
    return lines


def read_columns(path, count):
    """Frequency and count complex columns of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"^[-+]?\d", words[0]):
            continue
        if len(words) != 1 + 2 * count:
            raise BenchError(f"{path.name}: a row of {len(words)} numbers, not {1 + 2 * count}")
        numbers = [float(word) for word in words]
        rows.append((numbers[0], [complex(numbers[1 + 2 * k], numbers[2 + 2 * k]) for k in range(count)]))
    if len(rows) < 10:
        raise BenchError(f"{path.name} holds {len(rows)} frequencies")
    return rows


def loop_gain(folder, tag):
    """Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), and the OTA's own gain vo/vx."""
    voltage = read_columns(Path(folder) / f"{tag}_v.dat", 3)
    current = read_columns(Path(folder) / f"{tag}_i.dat", 1)
    if [row[0] for row in voltage] != [row[0] for row in current]:
        raise BenchError(f"{tag}: the two runs have other frequencies")
    gains, amplifier = [], []
    for (frequency, (vx, vy, vo)), (_, (iy,)) in zip(voltage, current):
        tv = -vy / vx
        ti = iy / (1 - iy)
        gains.append((frequency, (tv * ti - 1) / (tv + ti + 2)))
        amplifier.append((frequency, -vo / vx))
    return gains, amplifier


def unwrap(gains):
    phase, last = [], None
    for _, gain in gains:
        angle = math.degrees(cmath.phase(gain))
        if last is not None:
            angle -= 360 * round((angle - last) / 360)
        phase.append(angle)
        last = angle
    return phase


def crossing(gains):
    """Frequency and unwrapped phase where |gain| first falls through 1."""
    phase = unwrap(gains)
    if abs(gains[0][1]) <= 1:
        raise BenchError(f"the gain is {abs(gains[0][1]):.3g} at {gains[0][0]:.3g} Hz, below 1 already")
    for k in range(1, len(gains)):
        low, high = abs(gains[k - 1][1]), abs(gains[k][1])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = gains[k - 1][0] * (gains[k][0] / gains[k - 1][0]) ** share
            return frequency, phase[k - 1] + share * (phase[k] - phase[k - 1])
    raise BenchError("the gain never falls through 1")


def margin(gains):
    """Crossover frequency, phase margin and low-frequency |T| of a loop gain."""
    phase = unwrap(gains)
    if abs(phase[0]) > 150 and abs(gains[0][1]) > 1:
        # regenerative at low frequency: the loop latches, so it has no margin at all
        return gains[0][0], -180.0, abs(gains[0][1])
    if abs(phase[0]) > 30:
        raise BenchError(f"T has a phase of {phase[0]:.0f} deg at {gains[0][0]:.3g} Hz, so the loop is not negative feedback there")
    frequency, angle = crossing(gains)
    return frequency, 180 + angle, abs(gains[0][1])
