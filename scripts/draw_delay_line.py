# Delay line array layout

import os
import re
import sys

import pya

ROOT = os.path.abspath(globals().get("root", os.getcwd()))
OUTPUT = os.path.join(ROOT, globals().get("output", "build/layout/delay_line.gds"))
PICTURE = globals().get("picture", "")

# GDS layers
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

# rules in nm
CONTACT = 160
CONTACT_PITCH = 340     # contact and its spacing
TO_GATE = 110           # contact on diffusion to a gate
ENCLOSE = 70            # diffusion and poly around a contact, contact pads off a gate
POLY_END = 180          # gate past its diffusion
NARROW = 300            # narrower channels get contact pads on their diffusion
GAP = 210               # between diffusions
WIRE = 200              # Metal2 to Metal5
CUT = 190               # Via1 to Via4
RAIL = 480
PAD1 = 300              # Metal1 square over a contact or under a via
PAD = 380               # Metal2 to Metal4 square of a via stack
FLAT = 720              # long side of a 200 nm wide via pad of minimum area

# channel plan
MARGIN = 330            # diffusion edge to the nearest track line
LINE_SPACING = 500      # line A on Metal2 near the N row, line B on Metal4 above it
CROSS_N = 500           # landing of the crossing into the top channel, right of the output strap
CROSS_P = 1500          # landing into the bottom channel; far from the other so the two couple little
DROP_SPACING = 2000     # fold: between its drops on Metal5
VIA_ROW = 500           # strap feet and heads this far into the rows, away from the track lines

# line order and floorplan
FIRST, LAST = -3, 36
END_DUMMIES = 2
RESET_CELL = 8
AUX_TAPS = {-1: "s", 11: "g11", 19: "g19", 27: "pre", 31: "e", 35: "post"}
ROW_DUMMIES = 4         # start dummies at the left end of the outward row
FOLD_CELL = 15          # last cell of the outward row
TRIMMED = (FOLD_CELL - 1, FOLD_CELL)    # their outputs carry the fold's drops
LEFT = 4000             # room for the end straps
P_TIERS = 2             # rows of the starved PMOS's fingers, stacked to narrow the column


# Read device sizes from a hand-written cell
def read_sizes(name):
    path = os.path.join(ROOT, "cells", name + ".sp")
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.+":
            continue
        words = line.split()
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if float(params.get("m", "1")) != 1:
            raise SystemExit(f"draw_delay_line: {words[0]} in {path} uses m, which the layout does not draw")
        devices[plain[0].lower()] = {"model": plain[-1].lower(), "nodes": plain[1:-1],
                                     "w": nanometres(params["w"]), "l": nanometres(params["l"]),
                                     "ng": int(params.get("ng", "1"))}
    print(f"draw_delay_line: read {len(devices)} devices from cells/{name}.sp")
    return devices


def nanometres(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", value)
    if not match:
        raise SystemExit(f"draw_delay_line: cannot read the size {value}")
    number = float(match[1]) * {"u": 1e3, "n": 1.0, None: 1e9}[match[2]]
    return int(round(number))


def snap(value, step=5):
    return int(round(value / step)) * step


def ceil_to(value, step=10):
    return -(-int(value) // step) * step


# Rectangles, vias and labels in a cell, through a transformation
class Pen:
    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell = layout, cell
        self.trans = trans or pya.Trans()

    def box(self, layer, x1, y1, x2, y2):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box.transformed(self.trans))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via(self, level, x, y):
        self.square(VIA[level], x, y, CUT)

    # Vias from Metal(low) up to Metal(high), with pads on the metals between; slim pads run along y
    def stack(self, low, high, x, y, slim=False):
        for level in range(low, high):
            self.via(level, x, y)
            if low < level and slim:
                self.box(METAL[level], x - WIRE // 2, y - FLAT // 2, x + WIRE // 2, y + FLAT // 2)
            elif low < level:
                self.square(METAL[level], x, y, PAD)

    def vertical(self, level, x, y1, y2):
        self.box(METAL[level], x - WIRE // 2, min(y1, y2) - 145, x + WIRE // 2, max(y1, y2) + 145)

    def horizontal(self, level, y, x1, x2):
        self.box(METAL[level], min(x1, x2) - 145, y - WIRE // 2, max(x1, x2) + 145, y + WIRE // 2)

    # Upright pad of minimum area, reaching from a via away from the channel
    def upright(self, level, x, y, away):
        far = y + away * (FLAT - 145)
        self.box(METAL[level], x - WIRE // 2, y - away * 145, x + WIRE // 2, far)

    def label(self, level, text, x, y):
        point = self.trans * pya.Point(x, y)
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(pya.Text(text, point.x, point.y))


# One gate position of a diffusion string, measured from the row's aligned edge
class Channel:
    def __init__(self, size, name):
        if size["w"] % size["ng"]:
            raise SystemExit(f"draw_delay_line: {name} has a width that its fingers do not divide")
        self.name = name
        self.length = size["l"]
        self.width = size["w"] // size["ng"]
        self.fingers = size["ng"]
        self.narrow = self.width < NARROW
        low = (NARROW - self.width) // 10 * 5 if self.narrow else 0
        self.band = (low, low + self.width)
        self.reach = NARROW if self.narrow else self.width


def contains(outer, inner):
    return outer[0] <= inner[0] and inner[1] <= outer[1]


# Contact clearances of a strip between gates left and right (None at a string end)
def strip_needs(left, right):
    big = max(gate.reach for gate in (left, right) if gate)

    def full(gate):
        return gate is not None and not gate.narrow and gate.band == (0, big)

    def clearance(gate):
        return ENCLOSE if gate is None else TO_GATE if full(gate) else 2 * ENCLOSE

    return big, full, clearance(left), clearance(right)


# A row of strips and gates sharing one diffusion
class String:
    def __init__(self, gates, nets, contacted=None):
        self.gates, self.nets = gates, nets
        self.contacted = contacted or [True] * len(nets)

    def needs(self, index):
        left = self.gates[index - 1] if index > 0 else None
        right = self.gates[index] if index < len(self.gates) else None
        big, full, clear_left, clear_right = strip_needs(left, right)
        if not self.contacted[index]:
            return big, 180, None
        return big, clear_left + CONTACT + clear_right, (clear_left, clear_right)


# Strings that share gate columns, placed from x0; a shared gate may differ in length between its
# two devices, so its columns share a centre and each string keeps its own strip edges.
class Layout1D:
    def __init__(self, strings, x0=0):
        self.strings = strings
        count = len(strings[0].nets)
        needs = [[ceil_to(string.needs(i)[1]) for string in strings] for i in range(count)]
        lengths = [[string.gates[i].length for string in strings] for i in range(count - 1)]
        self.centres = []
        for i in range(count - 1):
            if i == 0:
                step = max(need + length // 2 for need, length in zip(needs[0], lengths[0]))
                self.centres.append(x0 + step)
            else:
                step = max(before // 2 + need + after // 2
                           for before, need, after in zip(lengths[i - 1], needs[i], lengths[i]))
                self.centres.append(self.centres[-1] + step)
        self.end = self.centres[-1] + max(length // 2 + need for length, need in zip(lengths[-1], needs[-1]))
        self.x0 = x0
        self.contacts = []
        for i in range(count):
            low, high = -10 ** 9, 10 ** 9
            for string in strings:
                x1, x2 = self.strip(string, i)
                clear = string.needs(i)[2]
                if clear:
                    low, high = max(low, x1 + clear[0]), min(high, x2 - clear[1] - CONTACT)
            self.contacts.append(snap((low + high) / 2) + CONTACT // 2 if high >= low else None)

    def gate(self, string, i):
        half = string.gates[i].length // 2
        return self.centres[i] - half, self.centres[i] + half

    def strip(self, string, i):
        left = self.gate(string, i - 1)[1] if i > 0 else self.x0
        right = self.gate(string, i)[0] if i < len(self.centres) else self.end
        return left, right

    def gate_centre(self, i):
        return self.centres[i]


# Draw one string of a layout: diffusion, contacts and Metal1 strips; u runs from edge along sign.
# Windows limit a strip's contacts and Metal1 to a range of u.
def draw_string(pen, string, plan, edge, sign, stop=None, windows={}):
    def y(u):
        return edge + sign * u

    count = len(string.nets) if stop is None else stop
    strips = {}
    for i in range(count):
        left = string.gates[i - 1] if i > 0 else None
        right = string.gates[i] if i < count - 1 else None
        x1, x2 = plan.strip(string, i)
        big, full, clear_left, clear_right = strip_needs(left, right)
        if right is None and i < len(string.nets) - 1:
            x2 = plan.contacts[i] + CONTACT // 2 + ENCLOSE
        if left is not None:
            inset = 0 if right is None or contains(right.band, left.band) else ENCLOSE
            pen.box(ACTIV, x1, y(left.band[0]), x2 - inset, y(left.band[1]))
        if right is not None:
            inset = 0 if left is None or contains(left.band, right.band) else ENCLOSE
            pen.box(ACTIV, x1 + inset, y(right.band[0]), x2, y(right.band[1]))
        if not string.contacted[i]:
            continue
        inset_left = 0 if left is None or full(left) else ENCLOSE
        inset_right = 0 if right is None or full(right) else ENCLOSE
        pen.box(ACTIV, x1 + inset_left, y(0), x2 - inset_right, y(big))
        cx = plan.contacts[i]
        w0, w1 = windows.get(i, (0, big))
        span = w1 - w0
        rows = 1 + (span - 2 * ENCLOSE - CONTACT) // CONTACT_PITCH
        centres = [w0 + span // 2] if rows == 1 else [w0 + ENCLOSE + CONTACT // 2 + (span - 2 * ENCLOSE - CONTACT) * k // (rows - 1)
                                                      for k in range(rows)]
        for u in centres:
            pen.square(CONT, cx, y(snap(u)), CONTACT)
        low, high = (w0 + 20, w1 - 20) if span >= 600 else (w0, w1)
        half = max(CONTACT // 2, ceil_to(45000 / (high - low), 5))
        pen.box(METAL[1], cx - half, y(low), cx + half, y(high))
        strips[i] = (cx, big)
    for i in range(count - 1):
        gate = string.gates[i]
        x1, x2 = plan.gate(string, i)
        pen.box(ACTIV, x1, y(gate.band[0]), x2, y(gate.band[1]))
    return strips


# Vertical and horizontal plan of a column
class Plan:
    def __init__(self, cell, tap):
        for name, kind in (("xmps_p", "pmos"), ("xmpf_p", "pmos"), ("xmpm_p", "pmos"), ("xmkp_p", "pmos"),
                           ("xmns_p", "nmos"), ("xmnf_p", "nmos"), ("xmnm_p", "nmos"), ("xmkn_p", "nmos")):
            if not cell[name]["model"].endswith(kind):
                raise SystemExit(f"draw_delay_line: {name} is not an {kind}, as the floorplan expects")
            twin = name[:-1] + "n"
            if any(cell[name][key] != cell[twin][key] for key in ("model", "w", "l", "ng")):
                raise SystemExit(f"draw_delay_line: {name} and {twin} differ in size, but the two sides are drawn alike")
        for name in ("xmp", "xmn"):
            if any(tap[name + "_p"][key] != tap[name + "_n"][key] for key in ("w", "l", "ng")):
                raise SystemExit("draw_delay_line: the tap buffer's two inverters must have equal sizes")
        channel = {name: Channel(size, name) for name, size in {**cell, **tap}.items()}
        for name in ("xmpf_p", "xmpm_p", "xmkp_p", "xmnf_p", "xmnm_p", "xmkn_p", "xmp_p", "xmn_p"):
            if channel[name].fingers != 1:
                raise SystemExit(f"draw_delay_line: {name} has fingers, but the switch row draws single gates")
        self.channel = channel
        mps, mns = channel["xmps_p"], channel["xmns_p"]
        tap_p, tap_n = channel["xmp_p"], channel["xmn_p"]

        # diffusion strings
        if mps.fingers % P_TIERS:
            raise SystemExit(f"draw_delay_line: xmps_p has fingers that {P_TIERS} rows do not divide")
        tier = mps.fingers // P_TIERS
        self.mps = String([mps] * tier, [("vdd", "tp")[i % 2] for i in range(tier + 1)])
        self.mns = String([mns] * mns.fingers, [("vss", "tn")[i % 2] for i in range(mns.fingers + 1)])
        self.group_p = String([channel["xmpf_p"], channel["xmpm_p"], channel["xmkp_p"], tap_p],
                              ["out", "tp", "out", "vdd", "ph"])
        self.group_n = String([channel["xmnf_p"], channel["xmnm_p"], channel["xmkn_p"], tap_n],
                              ["tn", "mn", "out", "vss", "ph"], [True, False, True, True, True])
        self.aux_p = String([tap_p], ["vdd", "lab"])
        self.aux_n = String([tap_n], ["vss", "lab"])

        # columns of the group, starved devices left of it, auxiliary buffer right of it
        self.mps_x = Layout1D([self.mps])
        mns_width = Layout1D([self.mns]).end
        start = max(self.mps_x.end, mns_width) + GAP
        self.group_x = Layout1D([self.group_p, self.group_n], start)
        self.mns_x = Layout1D([self.mns], start - GAP - mns_width)
        self.aux_x = Layout1D([self.aux_p, self.aux_n], self.group_x.end + GAP)
        self.pitch = ceil_to(self.aux_x.end + GAP)

        g = self.group_x
        self.x_ff, self.x_in, self.x_kg, self.x_tap = (g.gate_centre(i) for i in range(4))
        self.x_s0, self.x_tp, self.x_out, self.x_s6, self.x_ph = g.contacts
        self.x_aux = self.aux_x.gate_centre(0)
        self.x_aux_rail, self.x_lab = self.aux_x.contacts
        self.land_n = self.x_out + CROSS_N
        self.land_p = self.x_out + CROSS_P
        self.riser = self.x_lab
        self.corner = self.x_kg - 145 - 210 - 145
        if self.corner < self.x_in or self.corner - 190 < self.x_ff + 145 + 210:
            raise SystemExit("draw_delay_line: the switch row leaves no room for a track's turn onto line B")

        # heights from the centre line up, for the top half
        n_height = max(mns.reach, *(gate.reach for gate in self.group_n.gates))
        self.tier_step = mps.reach + GAP
        mps_height = P_TIERS * self.tier_step - GAP
        p_height = max(mps_height, *(gate.reach for gate in self.group_p.gates))
        self.vbn_bar = (RAIL // 2 + 180, RAIL // 2 + 180 + 300)
        self.n_top = ceil_to(max(self.vbn_bar[1] + 200 + mns.reach, RAIL // 2 + 300 + n_height))
        self.line = (self.n_top + MARGIN, self.n_top + MARGIN + LINE_SPACING)
        self.p_bottom = self.line[1] + MARGIN
        self.well = snap((self.n_top + self.p_bottom) / 2)
        self.p_top = self.p_bottom + p_height
        self.mps_top = self.p_bottom + mps_height
        self.vbp_bar = (self.mps_top + 200, self.mps_top + 500)
        self.half = ceil_to(max(self.p_top + 500, self.vbp_bar[1] + 180 + RAIL // 2))
        self.height = 2 * self.half

        # vias on the strips
        out_big = strip_needs(channel["xmnm_p"], channel["xmkn_p"])[0]
        self.jog = self.n_top - out_big + 200
        self.foot = self.n_top - VIA_ROW
        self.head = self.p_bottom + VIA_ROW - 50
        self.tn_y = self.jog + 500
        self.tp_y = self.head + 500
        mpf = channel["xmpf_p"].reach
        self.trim = {0: (0, self.head - self.p_bottom + 550), 1: (self.tp_y - self.p_bottom - 150, mpf)}
        if self.jog + 310 > self.foot - 360 or self.tn_y + 170 > self.n_top - 20:
            raise SystemExit("draw_delay_line: the N output strip is too short for its crossing and strap vias")
        if self.tp_y + 170 > self.p_bottom + min(mps.reach, channel["xmpf_p"].reach):
            raise SystemExit("draw_delay_line: the starve PMOS is too short for its source bar")
        print(f"draw_delay_line: column is {self.pitch / 1000:.2f} x {self.height / 1000:.2f} um")


# One column: delay cell, tap buffer and auxiliary buffer slots, with the wiring inside them
# The fold cells strap on Metal3, which leaves Metal5 free for the fold's drops beside them.
# A trimmed column contacts the P switch's drain and source strips over halves of their height
# only, so their Metal1 strips do not run side by side; it offsets the fold's longer links.
def draw_column(layout, plan, kind, trim=False):
    cell = layout.create_cell(f"column_{kind}" + ("_trimmed" if trim else ""))
    tapped = kind in ("tap", "aux", "fold")
    line_a, line_b = plan.line
    for sign in (1, -1):
        pen = Pen(layout, cell, pya.Trans() if sign > 0 else pya.Trans(pya.Trans.M0, 0, 0))
        draw_half(pen, plan, tapped, kind == "aux", kind != "dummy", 3 if kind == "fold" else 5, trim)
    top = Pen(layout, cell)

    # crossings: output p from the top half down, output n from the bottom half up
    # The n side's jog runs back past the strap by as much as the p side's is longer.
    for sign, land in ((1, plan.land_p), (-1, plan.land_n)):
        jog = sign * plan.jog
        top.square(METAL[1], plan.x_out, jog, PAD1)
        top.via(1, plan.x_out, jog)
        top.horizontal(2, jog, plan.x_out - (CROSS_P - CROSS_N if sign < 0 else 0), land)
        top.via(2, land, jog)
        top.vertical(3, land, jog, -sign * line_a)
        top.via(2, land, -sign * line_a)
        top.horizontal(2, -sign * line_a, plan.x_kg, plan.land_p)

    # dummy inputs: the out_p side's to vdd, the out_n side's to vss
    if kind == "dummy":
        for sign in (1, -1):
            side = Pen(layout, cell, pya.Trans() if sign > 0 else pya.Trans(pya.Trans.M0, 0, 0))
            side.vertical(2, plan.x_in, line_a, line_b)
            side.horizontal(2, line_b, plan.x_ff, plan.riser)
            tie = plan.tp_y - 250 if sign > 0 else plan.foot + 50
            side.vertical(2, plan.riser, line_b, tie)
            side.horizontal(2, tie, plan.x_s6, plan.riser)
            side.square(METAL[1], plan.x_s6, tie, PAD1)
            side.via(1, plan.x_s6, tie)
    return cell


# Half of a column, drawn in the top half's frame
def draw_half(pen, plan, tapped, aux, live, strap_level, trim):
    ch = plan.channel
    n_top, p_bottom, half = plan.n_top, plan.p_bottom, plan.half
    line_a, line_b = plan.line

    # starved devices; the PMOS's rows share their strips' columns
    for tier in range(P_TIERS):
        mps = draw_string(pen, plan.mps, plan.mps_x, p_bottom + tier * plan.tier_step, 1)
    mns = draw_string(pen, plan.mns, plan.mns_x, n_top, -1)
    mps_gate, mns_gate = ch["xmps_p"], ch["xmns_p"]
    for i in range(len(plan.mps.gates)):
        x1, x2 = plan.mps_x.gate(plan.mps, i)
        pen.box(POLY, x1, p_bottom + mps_gate.band[0] - POLY_END, x2, plan.vbp_bar[1])
    for i in range(mns_gate.fingers):
        x1, x2 = plan.mns_x.gate(plan.mns, i)
        pen.box(POLY, x1, plan.vbn_bar[0], x2, n_top - mns_gate.band[0] + POLY_END)

    # bias bars, contacted over a tp or tn strip and brought to the rail's bias line
    for layout1d, string, bar, rail in ((plan.mps_x, plan.mps, plan.vbp_bar, half), (plan.mns_x, plan.mns, plan.vbn_bar, 0)):
        x = layout1d.contacts[1]
        y = (bar[0] + bar[1]) // 2
        first, last = layout1d.gate(string, 0)[0], layout1d.gate(string, len(string.gates) - 1)[1]
        pen.box(POLY, min(first, x - 150), bar[0], max(last, x + 150), bar[1])
        pen.square(CONT, x, y, CONTACT)
        pen.square(METAL[1], x, y, PAD1)
        pen.via(1, x, y)
        pen.vertical(2, x, y, rail)

    # supply strips to the rails, the starved PMOS's strips through all its rows
    for i, (cx, big) in mps.items():
        if plan.mps.nets[i] == "tp":
            pen.box(METAL[1], cx - 80, p_bottom + big - 20, cx + 80, plan.mps_top - big + 20)
    for strips, string, net, edge, rail in ((mps, plan.mps, "vdd", p_bottom, half), (mns, plan.mns, "vss", n_top, 0)):
        for i, (cx, big) in strips.items():
            if string.nets[i] == net:
                pen.box(METAL[1], cx - 80, edge + (big - 20 if net == "vdd" else -(big - 20)), cx + 80, rail)

    # switch row, tap buffer and keepers
    stop = None if tapped else 4
    group_p = draw_string(pen, plan.group_p, plan.group_x, p_bottom, 1, stop, plan.trim if trim else {})
    group_n = draw_string(pen, plan.group_n, plan.group_x, n_top, -1, stop)
    for i, row in ((0, line_b), (1, line_a), (2, line_a), (3, line_a))[:4 if tapped else 3]:
        shared_gate(pen, plan, plan.group_x, plan.group_p, plan.group_n, i, row)
    pen.box(METAL[1], plan.x_s6 - 80, p_bottom + group_p[3][1] - 20, plan.x_s6 + 80, half)
    pen.box(METAL[1], plan.x_s6 - 80, n_top - group_n[3][1] + 20, plan.x_s6 + 80, 0)

    # gate contacts: the feedforward on line B; the main input, keeper and tap gates on line A
    for x, y in ((plan.x_ff, line_b), (plan.x_in, line_a), (plan.x_kg, line_a)) + (((plan.x_tap, line_a),) if tapped else ()):
        gate_contact(pen, x, y)
        pen.via(1, x, y)
        if y == line_a:
            pen.box(METAL[2], x - 145, y - WIRE // 2, x + 145, y + WIRE // 2)
        elif live:
            # Metal4 pad along line B, on the side its track arrives from
            for level in (1, 2, 3):
                pen.via(level, x, y)
            for level in (2, 3):
                pen.box(METAL[level], x - 145, y - 145, x + 145, y + 355)
            pen.box(METAL[4], x - FLAT + 145, y - WIRE // 2, x + 145, y + WIRE // 2)
        else:
            pen.box(METAL[2], x - 145, y - WIRE // 2, x + 145, y + WIRE // 2)
    pen.horizontal(2, line_a, plan.x_kg, plan.x_tap if tapped else plan.x_kg)

    # source strips tn and tp joined on Metal2
    tn = [cx for i, (cx, big) in mns.items() if plan.mns.nets[i] == "tn"] + [plan.x_s0]
    tp = [cx for i, (cx, big) in mps.items() if plan.mps.nets[i] == "tp"] + [plan.x_tp]
    for xs, y in ((tn, plan.tn_y), (tp, plan.tp_y)):
        for x in xs:
            pen.square(METAL[1], x, y, PAD1)
            pen.via(1, x, y)
        pen.horizontal(2, y, min(xs), max(xs))

    # output: P drains joined on Metal2, Metal5 strap across the channel
    pen.box(METAL[1], plan.x_out - 80, p_bottom, plan.x_out + 80, plan.head + 150)
    for x in (plan.x_s0, plan.x_out):
        pen.square(METAL[1], x, plan.head, PAD1)
        pen.via(1, x, plan.head)
    pen.horizontal(2, plan.head, plan.x_s0, plan.x_out)
    strap(pen, plan, plan.x_out, plan.foot, plan.head, 2, strap_level)

    if tapped:
        # tap output strap; its N strip reaches down to the strap's foot
        pen.box(METAL[1], plan.x_ph - PAD1 // 2, plan.foot, plan.x_ph + PAD1 // 2, n_top - group_n[4][1])
        strap(pen, plan, plan.x_ph, plan.foot, plan.head, 1, strap_level)

    if aux:
        aux_p = draw_string(pen, plan.aux_p, plan.aux_x, p_bottom, 1)
        aux_n = draw_string(pen, plan.aux_n, plan.aux_x, n_top, -1)
        shared_gate(pen, plan, plan.aux_x, plan.aux_p, plan.aux_n, 0, line_b)
        pen.box(METAL[1], plan.x_aux_rail - 80, p_bottom + aux_p[0][1] - 20, plan.x_aux_rail + 80, half)
        pen.box(METAL[1], plan.x_aux_rail - 80, n_top - aux_n[0][1] + 20, plan.x_aux_rail + 80, 0)

        # auxiliary gate from the tap output's P strip, on Metal1 along line B
        gate_contact(pen, plan.x_aux, line_b)
        pen.box(METAL[1], plan.x_ph - 80, line_b, plan.x_ph + 80, p_bottom + 100)
        pen.box(METAL[1], plan.x_ph - 80, line_b - PAD1 // 2, plan.x_aux + PAD1 // 2, line_b + PAD1 // 2)
        pen.box(METAL[1], plan.x_lab - PAD1 // 2, plan.foot, plan.x_lab + PAD1 // 2, n_top - aux_n[1][1])
        strap(pen, plan, plan.x_lab, plan.foot, plan.head, 1, strap_level)


# Strap across the channel from an N strip's foot to a P strip's head, landing on Metal(low)
# The head's pads reach up, away from the feedforward and main input stacks below them.
def strap(pen, plan, x, foot, head, low, top=5):
    pen.square(METAL[1], x, foot, PAD1)
    pen.stack(1, top, x, foot, slim=True)
    if low == 1:
        pen.square(METAL[1], x, head, PAD1)
    for level in range(low, top):
        pen.via(level, x, head)
        if level > low:
            pen.upright(level, x, head, 1)
    pen.vertical(top, x, foot, head)


# Poly of a gate shared by a P and an N device, changing width under its contact pad at y
def shared_gate(pen, plan, layout1d, string_p, string_n, i, y):
    gp, gn = string_p.gates[i], string_n.gates[i]
    x1, x2 = layout1d.gate(string_n, i)
    pen.box(POLY, x1, plan.n_top - gn.band[1] - POLY_END, x2, y)
    x1, x2 = layout1d.gate(string_p, i)
    pen.box(POLY, x1, y, x2, plan.p_bottom + gp.band[1] + POLY_END)


# Contacted poly pad on a gate in the channel
def gate_contact(pen, x, y):
    pen.square(POLY, x, y, 300)
    pen.square(CONT, x, y, CONTACT)
    pen.square(METAL[1], x, y, PAD1)


# Whole array
def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell_sizes = read_sizes("delay_cell")
    tap_sizes = read_sizes("tap_buffer")
    plan = Plan(cell_sizes, tap_sizes)
    top = layout.create_cell("delay_line")
    pen = Pen(layout, top)
    pitch, height, half = plan.pitch, plan.height, plan.half

    # floorplan: outward row on top, the return row below it, mirrored left to right
    outward = [f"ds{n + 1}" for n in range(ROW_DUMMIES)] + [k for k in range(FIRST, FOLD_CELL + 1)] + ["ds5"]
    back = [k for k in range(FOLD_CELL + 1, LAST + END_DUMMIES + 1)]
    back = list(reversed(back)) + ["ds6"]
    if len(back) != len(outward):
        raise SystemExit(f"draw_delay_line: the rows hold {len(outward)} and {len(back)} columns")
    columns = len(outward)
    rows = {0: (outward, height), 1: (back, 0)}
    right = LEFT + columns * pitch

    # column cells in their variants
    variants = {}
    places = {}
    kinds = {}
    for row, (names, centre) in rows.items():
        for index, name in enumerate(names):
            if isinstance(name, str):
                kind = "dummy"
            else:
                kind = "aux" if name in AUX_TAPS else "tap" if name <= LAST else "plain"
                if name in (FOLD_CELL, FOLD_CELL + 1) and kind == "tap":
                    kind = "fold"
            trim = name in TRIMMED
            if (kind, trim) not in variants:
                variants[kind, trim] = draw_column(layout, plan, kind, trim)
            x = LEFT + index * pitch
            trans = pya.Trans(x, centre) if row == 0 else pya.Trans(pya.Trans.M90, x + pitch, centre)
            top.insert(pya.CellInstArray(variants[kind, trim].cell_index(), trans))
            places[name] = (row, trans)
            kinds[name] = kind

    # global x of a column's local x
    def gx(name, x):
        return (places[name][1] * pya.Point(x, 0)).x

    def same_row(name, step):
        return name + step in places and places[name + step][0] == places[name][0]

    # tracks: line A from the keeper to the next cell's input, line B on to the cell after's feedforward
    line_a, line_b = plan.line
    for name, (row, trans) in places.items():
        if isinstance(name, str) or not same_row(name, 1):
            continue
        centre = rows[row][1]
        corner = gx(name + 1, plan.corner)
        for sign in (1, -1):
            pen.horizontal(2, centre + sign * line_a, gx(name, plan.x_kg), corner)
            if same_row(name, 2):
                turn(pen, corner, centre + sign * line_a, centre + sign * line_b)
                pen.horizontal(4, centre + sign * line_b, corner, gx(name + 2, plan.x_ff))

    # line input on both inputs of the first cell and the feedforward of the second
    for sign, net in ((1, "ref_n"), (-1, "ref_p")):
        corner = gx(FIRST, plan.corner)
        pen.horizontal(2, height + sign * line_a, gx(FIRST, plan.x_in), corner)
        turn(pen, corner, height + sign * line_a, height + sign * line_b)
        pen.horizontal(4, height + sign * line_b, gx(FIRST, plan.x_ff), gx(FIRST + 1, plan.x_ff))
        pen.label(4, net, corner, height + sign * line_b)

    draw_fold(pen, plan, gx, height)

    # labels of the taps, the auxiliary outputs and the reset tap; each half's tap follows the other output
    for name, (row, trans) in places.items():
        if isinstance(name, str):
            continue
        column = Pen(layout, top, trans)
        level = 3 if kinds[name] == "fold" else 5
        for sign, side, other in ((1, "p", "n"), (-1, "n", "p")):
            if 0 <= name <= 31:
                column.label(level, f"ph_{side}{name}", plan.x_ph, sign * plan.line[0])
            if name in AUX_TAPS:
                column.label(level, f"{AUX_TAPS[name]}_{other}", plan.x_lab, sign * plan.line[0])
            if name == RESET_CELL:
                column.label(level, f"rst_{side}", plan.x_out, sign * plan.line[0])

    # rails, ties, wells and implants along both rows
    x_rail = (LEFT - 3400, right + 3400)
    x_tie = (LEFT - 3200, right + 3200)
    for row, (names, centre) in rows.items():
        for y, net in ((centre + half, "vdd"), (centre, "vss"), (centre - half, "vdd")):
            pen.box(METAL[1], x_rail[0], y - RAIL // 2, x_rail[1], y + RAIL // 2)
            pen.box(ACTIV, x_tie[0], y - 150, x_tie[1], y + 150)
            if net == "vss":
                pen.box(PSD, x_tie[0] - 180, y - 180, x_tie[1] + 180, y + 180)
            for x in range(x_tie[0] + 200, x_tie[1] - 160, 500):
                pen.square(CONT, x, y, CONTACT)
        for sign in (1, -1):
            low, high = centre + sign * (plan.p_bottom - 300), centre + sign * (plan.p_top + 300)
            pen.box(PSD, LEFT - 300, low, right + 300, high)
    well = (x_tie[0] - 600, x_tie[1] + 600)
    pen.box(NWELL, well[0], height + plan.well, well[1], height + half + 800)
    pen.box(NWELL, well[0], plan.well, well[1], height - plan.well)
    pen.box(NWELL, well[0], -half - 800, well[1], -plan.well)

    # bias lines over the rails, and end straps for them and the supplies
    vbn = [height, 0]
    vbp = [height + half, half, -half]
    bias = (LEFT - 1800, right + 1800)
    for y in vbn + vbp:
        pen.horizontal(2, y, bias[0], bias[1])
    for x, ys in ((LEFT - 1000, vbp), (LEFT - 1600, vbn), (right + 1000, vbp), (right + 1600, vbn)):
        pen.vertical(3, x, min(ys), max(ys))
        for y in ys:
            pen.via(2, x, y)
    for x, ys in ((LEFT - 2400, vbp), (LEFT - 3000, vbn), (right + 2400, vbp), (right + 3000, vbn)):
        pen.vertical(3, x, min(ys), max(ys))
        for y in ys:
            pen.stack(1, 3, x, y)
    pen.label(1, "vdd", x_rail[0] + 200, height + half)
    pen.label(1, "vss", x_rail[0] + 200, height)
    pen.label(3, "vbp", LEFT - 1000, half)
    pen.label(3, "vbn", LEFT - 1600, 0)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"draw_delay_line: wrote {os.path.relpath(OUTPUT, ROOT)}, {box.width():.2f} x {box.height():.2f} um, "
          f"{columns} columns a row of {pitch / 1000:.2f} um")
    if PICTURE:
        draw_picture(OUTPUT, os.path.join(ROOT, PICTURE))


# A track's turn from line A on Metal2 up to line B on Metal4
def turn(pen, x, y_a, y_b):
    pen.vertical(2, x, y_a, y_b)
    pen.stack(2, 4, x, y_b)


# Fold from the outward row down to the return row
# Four drops on Metal5 cross a full row, spread DROP_SPACING apart so that they couple little: the
# cell before the fold drops p onto the return row's first feedforward and n from its line A
# further left, then along line B; the fold cell drops n between those and its p landing, after a
# run back on Metal5, and p at that landing. Its outputs then run along the return row at line A's
# height on Metal4, past its first cell's input to the second cell's feedforward. Dead ends on the
# shorter side of each pair keep the two outputs' wiring equal.
def draw_fold(pen, plan, gx, height):
    last, first, second = FOLD_CELL, FOLD_CELL + 1, FOLD_CELL + 2
    line_a, line_b = plan.line
    entry = gx(first, plan.x_in) + 430
    far = gx(second, plan.x_ff)
    target = gx(first, plan.x_ff)
    land_n, land_p = gx(last, plan.land_n), gx(last, plan.land_p)
    drop_n14 = target - DROP_SPACING - 500
    drop_n15 = target + DROP_SPACING
    if not entry < drop_n15 < min(land_n, land_p - DROP_SPACING) or drop_n15 - DROP_SPACING < target:
        raise SystemExit("draw_delay_line: the fold cell leaves no room for its drops")

    # the cell before the fold
    pen.stack(2, 5, drop_n14, height + line_a)
    pen.vertical(5, drop_n14, height + line_a, line_b)
    pen.via(4, drop_n14, line_b)
    pen.horizontal(4, line_b, drop_n14, target)
    pen.stack(2, 5, target, height - line_a)
    pen.vertical(5, target, height - line_a, -line_b)
    pen.via(4, target, -line_b)
    longer = (target - drop_n14) - 2 * (line_b - line_a)
    pen.horizontal(4, -line_b, target - longer, target)

    # the fold cell's outputs
    pen.stack(3, 5, land_n, height + line_a)
    pen.horizontal(5, height + line_a, drop_n15, land_n)
    pen.vertical(5, drop_n15, height + line_a, line_a)
    pen.via(4, drop_n15, line_a)
    pen.stack(3, 5, land_p, height - line_a)
    pen.vertical(5, land_p, height - line_a, -line_a)
    pen.via(4, land_p, -line_a)
    pen.horizontal(4, line_a, far, drop_n15 + land_p - land_n)
    pen.horizontal(4, -line_a, far, land_p)
    for sign in (1, -1):
        y = sign * line_a
        pen.box(METAL[2], entry - 575, y - WIRE // 2, entry + 145, y + WIRE // 2)
        pen.via(2, entry, y)
        pen.via(3, entry, y)
        pen.box(METAL[3], entry - FLAT // 2, y - WIRE // 2, entry + FLAT // 2, y + WIRE // 2)
        pen.vertical(4, far, y, sign * line_b)


def draw_picture(gds, path):
    view = pya.LayoutView()
    view.load_layout(gds)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    view.save_image(path, 1600, int(1600 * box.height() / box.width() * 1.2) + 40)
    print(f"draw_delay_line: wrote {os.path.relpath(path, ROOT)}")


# KLayout's batch mode reports an exception but still exits with 0.
try:
    main()
except BaseException as error:
    import traceback
    traceback.print_exc()
    sys.stderr.write(f"draw_delay_line: failed: {error}\n")
    os._exit(1)
