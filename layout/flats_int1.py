import sys
from pathlib import Path

import klayout.db as db

# DEVICE SIZES (w and l in um, nf fingers)
OTA = dict(wi=480, li=0.18, nfi=48, wt=160, lt=0.5, nft=16, wd=42, wm=63, lnd=0.7, nfd=3, nfm=5, wp=48, lp=0.5, nfp=6)
TOP_VCMI = (4, 0.15)
TOP_SUM = (6, 0.15)
TOP_DUMMY = (3, 0.15)
RESET_SUM = (1, 0.15)
RESET_OUT_N = (2, 0.15)
RESET_OUT_P = (2, 0.35)
CMFB_N = (1, 0.15)
CMFB_P = (1, 0.35)
DAC_INPUT = (2, 0.15)
DAC_REF_P = (4, 0.35)
DAC_REF_N = (2, 0.15)
LOGIC = dict(inv_p=0.84, inv_n=0.42, nand_p=1, nand_n=1, nor_p=2, nor_n=0.5, l=0.15)
CAP_UNIT = 4.85
CMFB_CAP = 3

LAYERS = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
              li=(67, 20), mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44),
              met3=(70, 20), via3=(70, 44), met4=(71, 20), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20),
              lvtn=(125, 44), capm=(89, 44), subcut=(81, 53), met3_label=(70, 5))

PORTS = ("inp inn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 outp outn vrefp vrefn vcm vcmi vbp vbc "
         "p1 p1b p1e p1eb p2 p2b p2d p2db rst rstb vdda vssa vddd vssd").split()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("flats_int1")
current = [top]
mirror = [None]
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def flipped(x):
    return x if mirror[0] is None else 2 * mirror[0] - x


def box(layer, x0, y0, x1, y1):
    x0, x1 = flipped(x0), flipped(x1)
    current[0].shapes(index[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x0, y0, x1, y1, width):
    half = width / 2
    box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# CONTACT STACKS
def via2(x, y):
    square("via2", x, y, 0.2)
    square("met3", x, y, 0.5)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.5)
    square("met4", x, y, 0.5)


def contact_column(y0, y1, pitch=0.36):
    count = max(1, int((y1 - y0 - 0.17) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


# TRANSISTOR
# fingers run in y; sources join on a met1 bar below the gate bar, drains on one above the diffusion
SD = 0.31


class Mos:
    def __init__(self, name, kind, w, l, nf, d, g, s, b, flip=False):
        self.name, self.kind, self.w, self.l, self.nf = name, kind, w, l, nf
        self.d, self.g, self.s, self.b = d, g, s, b
        self.flip = flip
        self.finger = w / nf
        self.length = nf * l + (nf + 1) * SD
        self.width = self.length + 0.75
        self.height = self.finger + 1.82

    def draw(self, x, y, source_pin=True):
        """Lower left corner of the source bar at (x, y); returns the pins as (x, y, net).
        A flipped device is drawn mirrored in its own width, with its gate pad on the left."""
        mirror[0] = x + self.width / 2 if self.flip else None
        self.bar = tuple(sorted((flipped(x), flipped(x + self.length))))
        pins = self.draw_plain(x, y, source_pin)
        pins = [(flipped(px), py, net) for px, py, net in pins]
        mirror[0] = None
        return pins

    def draw_plain(self, x, y, source_pin):
        wf, l = self.finger, self.l
        base = y + 1.13
        box("diff", x, base, x + self.length, base + wf)
        implant = "psdm" if self.kind[0] == "p" else "nsdm"
        box(implant, x - 0.125, base - 0.125, x + self.length + 0.125, base + wf + 0.125)
        if "lvt" in self.kind:
            box("lvtn", x - 0.2, y - 0.1, x + self.width + 0.25, y + self.height + 0.1)

        bar_top, bar_bottom = base - 0.30, base - 0.63
        for k in range(self.nf):
            left = x + SD + k * (l + SD)
            box("poly", left, bar_bottom, left + l, base + wf + 0.13)
        box("poly", x + SD, bar_bottom, x + self.length + 0.6, bar_top)
        gx, gy = x + self.length + 0.435, (bar_top + bar_bottom) / 2
        square("licon", gx, gy, 0.17)
        square("npc", gx, gy, 0.37)
        square("li", gx, gy, 0.33)
        square("mcon", gx, gy, 0.17)
        square("met1", gx, gy, 0.36)
        square("via1", gx, gy, 0.15)

        drain_bar = (base + wf + 0.35, base + wf + 0.67)
        source_bar = (y, y + 0.32)
        box("met1", x, source_bar[0], x + self.length, source_bar[1])
        box("met1", x, drain_bar[0], x + self.length, drain_bar[1])
        rows = contact_column(base + 0.06, base + wf - 0.06)
        columns = []
        for k in range(self.nf + 1):
            cx = x + SD / 2 + k * (l + SD)
            columns.append(cx)
            for cy in rows:
                square("licon", cx, cy, 0.17)
                square("mcon", cx, cy, 0.17)
            box("li", cx - 0.085, rows[0] - 0.165, cx + 0.085, rows[-1] + 0.165)
            if k % 2:
                box("met1", cx - 0.115, rows[0] - 0.145, cx + 0.115, drain_bar[1])
            else:
                box("met1", cx - 0.115, source_bar[0], cx + 0.115, rows[-1] + 0.145)
        sx, dx = columns[0], columns[1 + 2 * ((self.nf - 1) // 4)]
        square("via1", dx, sum(drain_bar) / 2, 0.15)
        pins = [(dx, sum(drain_bar) / 2, self.d), (gx, gy, self.g)]
        if source_pin:
            square("via1", sx, sum(source_bar) / 2, 0.15)
            pins.append((sx, sum(source_bar) / 2, self.s))
        return pins


# GUARD RING
def ring(x0, y0, x1, y1, kind):
    """Tap ring on li and met1 with its inner edge on the given box; returns the outer box."""
    t = 0.41
    for left, bottom, right, top_ in ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
                                       (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)):
        box("tap", left, bottom, right, top_)
        box("li", left, bottom, right, top_)
        box("met1", left, bottom, right, top_)
        horizontal = right - left > top_ - bottom
        span = (left, right) if horizontal else (bottom, top_)
        count = int((span[1] - span[0] - 0.5) / 0.5) + 1
        for k in range(count):
            along = (span[0] + span[1]) / 2 + (k - (count - 1) / 2) * 0.5
            cx, cy = (along, (bottom + top_) / 2) if horizontal else ((left + right) / 2, along)
            square("licon", cx, cy, 0.17)
            square("mcon", cx, cy, 0.17)
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, x0 - t - 0.125, y0 - t - 0.125, x1 + t + 0.125, y0 + 0.125)
    box(implant, x0 - t - 0.125, y1 - 0.125, x1 + t + 0.125, y1 + t + 0.125)
    box(implant, x0 - t - 0.125, y0 - t - 0.125, x0 + 0.125, y1 + t + 0.125)
    box(implant, x1 - 0.125, y0 - t - 0.125, x1 + t + 0.125, y1 + t + 0.125)
    return x0 - t, y0 - t, x1 + t, y1 + t


# ISLANDS
# a group of devices that share one body, in its own ring; kinds: p (n-well), n (substrate),
# n_iso (p-well cut out of the substrate by 81/53), n_dnw (p-well in deep n-well)
# Neighbours with one source net share a source bar under the gate pads, and only the first has a pin
# (the last, in a run of flipped devices, so that a mirrored half has its pins where the other has).
GAP = 0.45
MARGIN = 0.9


class Island:
    def __init__(self, kind, body, devices, well_net=None):
        self.kind, self.body, self.devices, self.well_net = kind, body, devices, well_net
        inner = sum(one.width for one in devices) + GAP * (len(devices) - 1)
        inner += sum(1.0 for a, b in zip(devices, devices[1:]) if ("lvt" in a.kind) != ("lvt" in b.kind))
        self.pad = {"p": 0.3, "n": 0.0, "n_iso": 0.3, "n_dnw": 2.6}[kind]
        self.width = inner + 2 * (MARGIN + 0.41 + self.pad)
        self.height = max(one.height for one in devices) + 2 * (MARGIN + 0.41 + self.pad)

    def draw(self, x, y):
        pins = []
        left, bottom = x + self.pad + 0.41 + MARGIN, y + self.pad + 0.41 + MARGIN
        position = left
        for k, one in enumerate(self.devices):
            before = self.devices[k - 1] if k else None
            if before and ("lvt" in one.kind) != ("lvt" in before.kind):
                position += 1.0
            after = self.devices[k + 1] if k + 1 < len(self.devices) else None
            shared = before and before.s == one.s
            if one.flip:
                pin = not (after and after.flip and after.s == one.s)
            else:
                pin = not shared
            pins += one.draw(position, bottom, source_pin=pin)
            if shared:
                box("met1", before.bar[1], bottom, one.bar[0], bottom + 0.32)
            position += one.width + GAP
        x0, y0 = left - MARGIN, bottom - MARGIN
        x1, y1 = position - GAP + MARGIN, bottom + self.height - 2 * (self.pad + 0.41) - MARGIN
        outer = ring(x0, y0, x1, y1, "n" if self.kind == "p" else "p")
        pins.append(self.ring_pin(x0 - 0.205, y1 + 0.205, self.body))
        if self.kind == "p":
            box("nwell", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
        if self.kind == "n_iso":
            box("subcut", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
        if self.kind == "n_dnw":
            hole = (outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4)
            wall = 2.2
            for part in ((hole[0] - wall, hole[1] - wall, hole[2] + wall, hole[1]),
                         (hole[0] - wall, hole[3], hole[2] + wall, hole[3] + wall),
                         (hole[0] - wall, hole[1], hole[0], hole[3]), (hole[2], hole[1], hole[2] + wall, hole[3])):
                box("nwell", *part)
            box("dnwell", hole[0] - 1.5, hole[1] - 1.5, hole[2] + 1.5, hole[3] + 1.5)
            ring(hole[0] - 0.9, hole[1] - 0.9, hole[2] + 0.9, hole[3] + 0.9, "n")
            pins.append(self.ring_pin(hole[0] - 1.105, hole[3] + 1.105, self.well_net))
        return pins

    @staticmethod
    def ring_pin(x, y, net):
        square("via1", x, y, 0.15)
        return (x, y, net)


# MIM ARRAYS
# every unit of a column shares its top plate net; bottom plates leave on met2 under the array
class CapArray:
    def __init__(self, units, size=CAP_UNIT, ring_of_dummies=True):
        """units: rows from the top, each a list of (top net, bottom net) or None for a dummy."""
        if ring_of_dummies:
            columns = len(units[0]) + 2
            units = [[None] * columns] + [[None] + row + [None] for row in units] + [[None] * columns]
        self.units, self.size = units, size
        self.pitch_x, self.pitch_y = size + 0.28 + 1.4, size + 0.74 + 1.4
        self.width = len(units[0]) * self.pitch_x
        self.height = len(units) * self.pitch_y + 2.4

    def draw(self, x, y, dummy_net):
        pins = []
        size, rows = self.size, len(self.units)
        top_y = y + rows * self.pitch_y
        for c in range(len(self.units[0])):
            cx = x + 0.84 + c * self.pitch_x
            nets = {unit[0] for unit in (row[c] for row in self.units) if unit}
            if len(nets) > 1:
                raise ValueError(f"column {c} mixes top plates {nets}")
            for r, row in enumerate(self.units):
                unit = row[c]
                cy = top_y - (r + 1) * self.pitch_y + 0.6 + 0.7
                box("met3", cx - 0.14, cy - 0.6, cx + size + 0.14, cy + size + 0.14)
                box("capm", cx, cy, cx + size, cy + size)
                exit_x = cx + 1.6 + 0.5 * r if size > 4 else cx + 0.3 + 0.5 * r
                via2(exit_x, cy - 0.3)
                box("met2", exit_x - 0.15, cy - 0.5, exit_x + 0.15, top_y + 2.4)
                pins.append((exit_x, top_y + 2.4, unit[1] if unit else dummy_net))
                if unit:
                    for vx in self.grid(cx + size - 1.6, cx + size - 0.14):
                        for vy in self.grid(cy + 0.14, cy + size - 0.14):
                            square("via3", vx, vy, 0.2)
                else:
                    box("met4", cx + 0.15, cy - 0.5, cx + 1.35, cy + size - 0.15)
                    for vx in self.grid(cx + 0.15, cx + 1.35):
                        for vy in self.grid(cy + 0.14, cy + size - 0.14):
                            square("via3", vx, vy, 0.2)
                        square("via3", vx, cy - 0.3, 0.2)
            if nets:
                strip = (cx + size - 1.7, cx + size - 0.1)
                last = max(r for r, row in enumerate(self.units) if row[c])
                low = top_y - (last + 1) * self.pitch_y + 1.3
                box("met4", strip[0], low, strip[1], top_y + 1.9)
                sx = (strip[0] + strip[1]) / 2
                via3(sx, top_y + 1.6)
                via2(sx, top_y + 1.6)
                box("met2", sx - 0.15, top_y + 1.4, sx + 0.15, top_y + 2.4)
                pins.append((sx, top_y + 2.4, nets.pop()))
        return pins

    @staticmethod
    def grid(low, high, pitch=0.4):
        count = int((high - low - 0.2) / pitch) + 1
        return [(low + high) / 2 + (k - (count - 1) / 2) * pitch for k in range(count)]


# NETLIST
def split(name, kind, w, l, nf, d, g, s, b):
    """A device as units of two fingers with a shared drain, or of one finger when nf is odd."""
    per = 2 if nf % 2 == 0 else 1
    return [Mos(f"{name}.{k}", kind, w * per / nf, l, per, d, g, s, b) for k in range(nf // per)]


def interleave(first, second):
    units = []
    for k, pair in enumerate(zip(first, second)):
        units += pair if k % 2 == 0 else pair[::-1]
    return units


def dummy(like, net):
    return Mos("dummy", like.kind, like.finger, like.l, 1, net, net, net, net)


def matched(*groups, net):
    """Interleaved units with a dummy finger at each end of the group."""
    units = interleave(*groups) if len(groups) == 2 else groups[0]
    return [dummy(units[0], net)] + units + [dummy(units[-1], net)]


o = OTA
ota_n = (matched(split("xdp", "n", o["wd"], o["lnd"], o["nfd"], "dp", "dp", "vssa", "vssa"),
                 split("xdn", "n", o["wd"], o["lnd"], o["nfd"], "dn", "dn", "vssa", "vssa"), net="vssa")
         + matched(split("xmp", "n", o["wm"], o["lnd"], o["nfm"], "outp", "dn", "vssa", "vssa"),
                   split("xmn", "n", o["wm"], o["lnd"], o["nfm"], "outn", "dp", "vssa", "vssa"), net="vssa"))
# the input pair has its own n-well on the tail node
ota_pair = matched(split("xinp", "p", o["wi"], o["li"], o["nfi"], "dp", "sump", "tail", "tail"),
                   split("xinn", "p", o["wi"], o["li"], o["nfi"], "dn", "sumn", "tail", "tail"), net="tail")
ota_p = (matched(split("xtail", "p", o["wt"], o["lt"], o["nft"], "tail", "vbp", "vdda", "vdda"), net="vdda")
         + matched(split("xpp", "p", o["wp"], o["lp"], o["nfp"], "outp", "vcmfb", "vdda", "vdda"),
                   split("xpn", "p", o["wp"], o["lp"], o["nfp"], "outn", "vcmfb", "vdda", "vdda"), net="vdda"))

# CMFB switches: (plate, phase of the n device, other end); the p device takes the complement phase
cmfb_switches = []
for side, out in (("p", "outp"), ("n", "outn")):
    for group, sample, share in (("a", "p1", "p2"), ("b", "p2", "p1")):
        plate, far = f"cm_o{group}{side}", f"cm_f{group}{side}"
        cmfb_switches += [(plate, sample, "vcm"), (far, sample, "vbc"), (plate, share, out), (far, share, "vcmfb")]
cmfb_n = [Mos("xcmfb", "nlvt", *CMFB_N, 1, plate, phase, end, "vssa") for plate, phase, end in cmfb_switches]
cmfb_p = [Mos("xcmfb", "plvt", *CMFB_P, 1, plate, phase + "b", end, "vdda") for plate, phase, end in cmfb_switches]

# The n half is the mirror image of the p half, so every clock pad faces the same net on both sides.
# Drawn as a translated copy, the p2b pad of xdsn sat next to topn only (1.02 fF against 0.005 fF on
# topp), and p2b's edge then left a different charge on each top plate every cycle.
top_switches = [Mos("xtvp", "nlvt", *TOP_VCMI, 1, "topp", "p1e", "vcmi", "vcmi"),
                Mos("xtsp", "nlvt", *TOP_SUM, 1, "topp", "p2", "sump", "vcmi"),
                Mos("xdsp", "nlvt", *TOP_DUMMY, 1, "sump", "p2b", "sump", "vcmi"),
                Mos("xrsp", "nlvt", *RESET_SUM, 1, "sump", "rst", "vcmi", "vcmi"),
                Mos("xrsn", "nlvt", *RESET_SUM, 1, "sumn", "rst", "vcmi", "vcmi", flip=True),
                Mos("xdsn", "nlvt", *TOP_DUMMY, 1, "sumn", "p2b", "sumn", "vcmi", flip=True),
                Mos("xtsn", "nlvt", *TOP_SUM, 1, "topn", "p2", "sumn", "vcmi", flip=True),
                Mos("xtvn", "nlvt", *TOP_VCMI, 1, "topn", "p1e", "vcmi", "vcmi", flip=True)]
reset_n = [Mos("xron", "nlvt", *RESET_OUT_N, 1, "outp", "rst", "outn", "vssa")]
reset_p = [Mos("xrop", "plvt", *RESET_OUT_P, 1, "outp", "rstb", "outn", "vdda")]

dac_n, dac_p, logic_n, logic_p = [], [], [], []
for k in range(7):
    u = lambda net: f"u{k}_{net}"
    sel, selb, w = f"sel{k}", u("selb"), LOGIC
    dac_n += [Mos("xinp", "nlvt", *DAC_INPUT, 1, u("botp"), "g_inp", "inp", "vssa"),
              Mos("xrnp", "nlvt", *DAC_REF_N, 1, u("botp"), u("gnp"), "vrefn", "vssa"),
              Mos("xrnn", "nlvt", *DAC_REF_N, 1, u("botn"), u("gnn"), "vrefn", "vssa"),
              Mos("xinn", "nlvt", *DAC_INPUT, 1, u("botn"), "g_inn", "inn", "vssa")]
    dac_p += [Mos("xrpp", "plvt", *DAC_REF_P, 1, u("botp"), u("gpp"), "vrefp", "vdda"),
              Mos("xrpn", "plvt", *DAC_REF_P, 1, u("botn"), u("gpn"), "vrefp", "vdda")]
    logic_p += [Mos("xsi_p", "p", w["inv_p"], w["l"], 1, selb, sel, "vddd", "vddd"),
                Mos("xa1p", "p", w["nand_p"], w["l"], 1, u("gpp"), sel, "vddd", "vddd"),
                Mos("xa2p", "p", w["nand_p"], w["l"], 1, u("gpp"), "p2d", "vddd", "vddd"),
                Mos("xb1p", "p", w["nor_p"], w["l"], 1, u("b"), sel, "vddd", "vddd"),
                Mos("xb2p", "p", w["nor_p"], w["l"], 1, u("gnp"), "p2db", u("b"), "vddd"),
                Mos("xc1p", "p", w["nand_p"], w["l"], 1, u("gpn"), selb, "vddd", "vddd"),
                Mos("xc2p", "p", w["nand_p"], w["l"], 1, u("gpn"), "p2d", "vddd", "vddd"),
                Mos("xd1p", "p", w["nor_p"], w["l"], 1, u("d"), selb, "vddd", "vddd"),
                Mos("xd2p", "p", w["nor_p"], w["l"], 1, u("gnn"), "p2db", u("d"), "vddd")]
    logic_n += [Mos("xsi_n", "n", w["inv_n"], w["l"], 1, selb, sel, "vssd", "vssd"),
                Mos("xa1n", "n", w["nand_n"], w["l"], 1, u("gpp"), sel, u("a"), "vssd"),
                Mos("xa2n", "n", w["nand_n"], w["l"], 1, u("a"), "p2d", "vssd", "vssd"),
                Mos("xb1n", "n", w["nor_n"], w["l"], 1, u("gnp"), sel, "vssd", "vssd"),
                Mos("xb2n", "n", w["nor_n"], w["l"], 1, u("gnp"), "p2db", "vssd", "vssd"),
                Mos("xc1n", "n", w["nand_n"], w["l"], 1, u("gpn"), selb, u("c"), "vssd"),
                Mos("xc2n", "n", w["nand_n"], w["l"], 1, u("c"), "p2d", "vssd", "vssd"),
                Mos("xd1n", "n", w["nor_n"], w["l"], 1, u("gnn"), selb, "vssd", "vssd"),
                Mos("xd2n", "n", w["nor_n"], w["l"], 1, u("gnn"), "p2db", "vssd", "vssd")]

# CAPACITOR ARRAYS
# common centroid: the core is point-symmetric with p and n swapped, so both sides share one centroid;
# its two corner positions are dummies
CORE = ["-pnpnpnp", "npnpnpn-"]


def core_units(p_unit, n_unit):
    count = {"p": 0, "n": 0}
    rows = []
    for pattern in CORE:
        row = []
        for side in pattern:
            if side == "-":
                row.append(None)
                continue
            row.append((p_unit if side == "p" else n_unit)(count[side]))
            count[side] += 1
        rows.append(row)
    return rows


dac_caps = CapArray(core_units(lambda k: ("topp", f"u{k}_botp"), lambda k: ("topn", f"u{k}_botn")))
ci_caps = CapArray(core_units(lambda k: ("sump", "outp"), lambda k: ("sumn", "outn")))
cmfb_caps = CapArray([[("vcmfb", "outp"), ("cm_fap", "cm_oap"), ("cm_fbp", "cm_obp"),
                       ("cm_fbn", "cm_obn"), ("cm_fan", "cm_oan"), ("vcmfb", "outn")]],
                     size=CMFB_CAP, ring_of_dummies=False)

# FLOORPLAN
# rows from the bottom; the capacitors sit lowest, so no met4 strap crosses them
ROWS = [[cmfb_caps, ci_caps, dac_caps],
        [Island("n_dnw", "vcmi", top_switches, well_net="vdda"),
         Island("n", "vssa", cmfb_n + reset_n + ota_n + dac_n)],
        [Island("p", "vdda", ota_p), Island("p", "tail", ota_pair)],
        [Island("p", "vdda", reset_p + cmfb_p), Island("p", "vddd", logic_p)],
        [Island("n_iso", "vssd", logic_n), Island("p", "vdda", dac_p)]]
ITEM_GAP = {CapArray: 3.0, Island: 6.0}
TRACK = 0.8


def place():
    """Draw each row in a cell of its own, then stack the rows with room for their channels."""
    drawn = []
    for number, items in enumerate(ROWS):
        current[0] = layout.create_cell(f"row{number}")
        x, pins = 0.0, []
        for item in items:
            pins += item.draw(x, 0.0, "vssa") if isinstance(item, CapArray) else item.draw(x, 0.0)
            x += item.width + ITEM_GAP[type(item)]
        drawn.append((current[0], pins, max(item.height for item in items)))
    current[0] = top
    straps = strap_places([pins for _, pins, _ in drawn])
    rows, y = [], 0.0
    for cell, pins, height in drawn:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(0, nm(y)))))
        rows.append(([(x, py + y, net) for x, py, net in pins], y + height))
        y += height + 1.0 + len(pack(pins, straps)) * TRACK + 2.0
    return rows, straps


# CHANNELS
# each row's pins rise on met2 into the channel above it; a net gets a met3 track there, and nets that
# reach more than one channel join on a vertical met4 strap
# The top plates and summing nodes take the top tracks between vssa shields, and their straps run left
# of the rows, because any clock or DAC gate line next to them adds charge to Ci every cycle. The two
# sides, and outp and outn, are kept apart by a shield, since a capacitor across a differential pair
# loads each side twice.
# The CMFB plates that join vcmfb (cm_f*) are shielded the same way. A clock line beside one of them
# leaves (C(p1) - C(p2) - C(p1b) + C(p2b)) x VDDA of charge on vcmfb each cycle, of opposite sign for
# the two sets, and the loop answers with an output common-mode shift of that charge over 4 x 18 fF
# (about 25 mV a femtofarad); shielded, the four plates match to 0.02 fF (design notes).
QUIET = [["sump", "topp"], ["topn", "sumn"], ["cm_fap"], ["cm_fbp"], ["cm_fbn"], ["cm_fan"]]
OUTPUTS = ["outp", "outn"]
SHIELD = "vssa"
LEFT = {net: -1.0 - 0.9 * k for k, net in enumerate(sum(QUIET, []) + [SHIELD])}


def pack(pins, straps):
    spans = {}
    for x, _, net in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in straps.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    tracks = []
    outputs = [net for net in OUTPUTS if net in spans]
    if len(outputs) == 2:
        ends = [spans[net] for net in outputs]
        shield = (SHIELD, straps[SHIELD] - 0.4, max(high for _, high in ends) + 0.4, False)
        tracks = [[shield], [(outputs[0], ends[0][0] - 0.4, ends[0][1] + 0.4, True)], [shield],
                  [(outputs[1], ends[1][0] - 0.4, ends[1][1] + 0.4, True)], [shield]]
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in LEFT and net != SHIELD or len(outputs) == 2 and net in outputs:
            continue
        low, high = low - 0.4, max(high + 0.4, low + 1.0)
        for track in tracks:
            if track[-1][2] + 0.6 <= low:
                track.append((net, low, high, True))
                break
        else:
            tracks.append([(net, low, high, True)])
    quiet = [[net for net in group if net in spans] for group in QUIET]
    if any(quiet):
        shield = (SHIELD, straps[SHIELD] - 0.4, max(spans[net][1] for net in sum(quiet, [])) + 0.4, False)
        tracks.append([shield])
        for group in quiet:
            tracks += [[(net, spans[net][0] - 0.4, spans[net][1] + 0.4, True)] for net in group] + [[shield]]
    return tracks


def strap_places(all_pins):
    """Straps sit near the middle of their pins, apart where they share a channel."""
    channels = [{net for _, _, net in pins} for pins in all_pins]
    shared = sorted({net for nets in channels for net in nets if sum(net in other for other in channels) > 1})
    shared = [net for net in shared if net not in LEFT]
    straps, spans = dict(LEFT), {net: (0, len(all_pins)) for net in LEFT}
    for net in shared:
        xs = sorted(x for pins in all_pins for x, _, name in pins if name == net)
        wanted = xs[len(xs) // 2]
        reached = [number for number, nets in enumerate(channels) if net in nets]
        first, last = reached[0], reached[-1]
        near = [straps[other] for other, (low, high) in spans.items() if low <= last and first <= high]
        for step in range(8000):
            x = wanted + 0.05 * (step // 2 + 1) * (1 if step % 2 else -1)
            if x > 0 and all(abs(x - other) >= 0.9 for other in near):
                straps[net], spans[net] = x, (first, last)
                break
        else:
            raise ValueError(f"no room for the strap of {net}")
    return straps


def route(rows, straps):
    reach, labelled = {}, {}
    for pins, top_edge in rows:
        tracks = pack(pins, straps)

        for number, track in enumerate(tracks):
            ty = top_edge + 1.0 + number * TRACK
            for net, low, high, joined in track:
                box("met3", low, ty - 0.2, high, ty + 0.2)
                labelled.setdefault(net, ((low + high) / 2, ty))
                for x, y, name in pins:
                    if name == net and joined:
                        box("met2", x - 0.15, y - 0.2, x + 0.15, ty + 0.2)
                        square("via2", x, ty, 0.2)
                if net in straps:
                    via3(straps[net], ty)
                    low_y, high_y = reach.get(net, (ty, ty))
                    reach[net] = (min(low_y, ty), max(high_y, ty))
    for net, (low_y, high_y) in reach.items():
        wire("met4", straps[net], low_y, straps[net], high_y, 0.4)
    return labelled


def label(labelled):
    spare = max(y for _, y in labelled.values()) + 2.0
    for number, port in enumerate(PORTS):
        if port not in labelled:
            labelled[port] = (1.0 + 2.0 * number, spare)
            wire("met3", 0.5 + 2.0 * number, spare, 1.5 + 2.0 * number, spare, 0.4)
        x, y = labelled[port]
        top.shapes(index["met3_label"]).insert(db.Text(port, db.Trans(db.Point(nm(x), nm(y)))))


def main(path):
    rows, straps = place()
    label(route(rows, straps))
    top.flatten(True)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    bounds = top.dbbox()
    print(f"flats_int1: {bounds.width():.1f} x {bounds.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/flats_int1.gds")
