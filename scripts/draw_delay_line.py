# Delay line array layout

import os
import re
import sys

import pya

ROOT = os.path.abspath(globals().get("root", os.getcwd()))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from line_plan import AUX_TAPS, END_DUMMIES, FIRST, LAST, RESET_CELL, START_DUMMIES  # noqa: E402
OUTPUT = os.path.join(ROOT, globals().get("output", "build/layout/delay_line.gds"))
PICTURE = globals().get("picture", "")

# GDS layers
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

# rules and pitches in nm
WIRE = 200              # Metal2 to Metal4 wires and tracks
CUT = 190               # Via1 to Via3
PITCH = 420             # stubs of different nets
ROW_PITCH = 630         # channel tracks, apart: at the least spacing their coupling dominated each node
LINK_APART = 1260       # the two halves' Metal4 links, which carry complementary outputs
STUB = 410              # source stub column to the outer diffusion strip
DRAIN_STUB = 820        # drain stub column, kept apart from the gate's: the two swing against each other
RAIL = 600
GATE_CONTACT = 360      # gate contact centre beyond the active edge
SOURCE_BAR = (200, 460)  # source bar below the active edge, from and to
RAIL_SPACE = 260        # Metal1 beside a rail over more than 1 um (M1.e)
MARGIN = 250            # hard shapes to a subcell's edge
INSET = 300             # track ends to a subcell's edge
SPACE = 300             # hard shapes of neighbouring devices

# channel rows from the P side (row 0) to the N side; vbp and vbn run over the P and N devices
ROWS = 6
ROW = {"tp": 0, "out": 1, "a": 2, "b": 3, "mn": 4, "tn": 5}
BIAS = ("vbp", "vbn")

# line order and floorplan
ROW_DUMMIES = 4         # start dummies at the left end of the outward row
FOLD_CELL = 15          # last cell of the outward row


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


# Rectangles and vias in a cell, through a transformation
class Pen:
    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell = layout, cell
        self.trans = trans or pya.Trans()

    def moved(self, trans):
        return Pen(self.layout, self.cell, self.trans * trans)

    def box(self, layer, x1, y1, x2, y2):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box.transformed(self.trans))

    def via(self, level, x, y):
        half = CUT // 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)

    def pad(self, level, x, y, size=380):
        half = size // 2
        self.box(METAL[level], x - half, y - half, x + half, y + half)

    def vertical(self, level, x, y1, y2):
        self.box(METAL[level], x - WIRE // 2, min(y1, y2) - 145, x + WIRE // 2, max(y1, y2) + 145)

    def horizontal(self, level, y, x1, x2):
        self.box(METAL[level], min(x1, x2), y - WIRE // 2, max(x1, x2), y + WIRE // 2)

    def label(self, level, text, x, y):
        point = self.trans * pya.Point(x, y)
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(pya.Text(text, point.x, point.y))


# One transistor from the kit's PCell, with its gate, source and drain brought out
class Device:
    def __init__(self, layout, size):
        self.size = size
        kind = "pmos" if size["model"].endswith("pmos") else "nmos"
        finger = size["w"] / size["ng"]
        # IHP's PCell draws a finger under 0.3 um without contacts unless it is a multiple of 10 nm.
        if size["w"] % size["ng"] or finger < 300 and finger % 10:
            raise SystemExit(f"draw_delay_line: a finger of {finger:g} nm cannot be drawn by the kit's PCell")
        params = {"w": f"{size['w'] / 1000:g}u", "l": f"{size['l'] / 1000:g}u", "ng": str(size["ng"])}
        self.pcell = layout.create_cell(kind, "SG13_dev", params)
        if self.pcell is None:
            raise SystemExit("draw_delay_line: the kit's SG13_dev library is not loaded; set KLAYOUT_PATH")
        self.kind = kind
        region = lambda layer: pya.Region(self.pcell.begin_shapes_rec(layout.layer(*layer))).merged()
        active = region(ACTIV).bbox()
        self.width, self.height = active.right, active.top
        self.strips = sorted(((box.left + box.right) // 2, box.bottom, box.top)
                             for box in (polygon.bbox() for polygon in region(METAL[1]).each()))
        self.fingers = sorted(((box.left + box.right) // 2, box.left, box.right, box.top)
                              for box in (polygon.bbox() for polygon in region(POLY).each()))
        if len(self.strips) != size["ng"] + 1 or len(self.fingers) != size["ng"]:
            raise SystemExit(f"draw_delay_line: the {kind} PCell of {params} has no contacted strip on every side of its fingers")
        self.gate_y = self.height + GATE_CONTACT
        self.drain_y = self.height - 150
        self.source_x = self.strips[0][0] - STUB
        self.drain_x = self.strips[-1][0] + DRAIN_STUB
        self.gate_x = self.fingers[(size["ng"] - 1) // 2][0]

    # Device-frame x range of the shapes that neighbours must keep clear of
    def extent(self, source_stub):
        left = min(self.fingers[0][0] - 150, -70, self.source_x - 145 if source_stub else 0)
        return left, self.drain_x + WIRE // 2

    # Draw in the device frame: active from y = 0 up, rail below, channel above
    def draw(self, pen, source_row, drain_row, gate_row, rail_y, drain_to=None):
        layout = pen.layout
        pen.cell.insert(pya.CellInstArray(self.pcell.cell_index(), pen.trans))
        first, last = self.fingers[0][0], self.fingers[-1][0]

        # gate bar, contacts and landing
        gate_y = self.gate_y
        pen.box(POLY, first - 150, gate_y - 150, last + 150, gate_y + 150)
        for centre, left, right, top in self.fingers:
            pen.box(POLY, left, top - 5, right, gate_y)
            pen.box(CONT, centre - 80, gate_y - 80, centre + 80, gate_y + 80)
        pen.box(METAL[1], first - 155, gate_y - 155, last + 155, gate_y + 155)
        pen.via(1, self.gate_x, gate_y)
        if gate_row is not None and gate_row < gate_y:
            pen.pad(2, self.gate_x, gate_y)
            pen.via(2, self.gate_x, gate_y)
            pen.vertical(3, self.gate_x, gate_y, gate_row)
        elif gate_row is not None:
            pen.vertical(2, self.gate_x, gate_y, gate_row)

        # source strips to the rail or to a bar with its own stub
        sources = self.strips[0::2]
        if source_row is None:
            for centre, bottom, top in sources:
                pen.box(METAL[1], centre - 80, rail_y, centre + 80, bottom + 10)
        else:
            low, high = -SOURCE_BAR[1], -SOURCE_BAR[0]
            for centre, bottom, top in sources:
                pen.box(METAL[1], centre - 80, low, centre + 80, bottom + 10)
            pen.box(METAL[1], self.source_x - 145, low, sources[-1][0] + 80, high)
            pen.via(1, self.source_x, (low + high) // 2)
            pen.vertical(2, self.source_x, (low + high) // 2, source_row)

        # drain strips to a bar and its stub
        drains = self.strips[1::2]
        drain_x = self.drain_x if drain_to is None else drain_to
        for centre, bottom, top in drains:
            pen.box(METAL[1], centre - 160, self.drain_y - 145, centre + 160, self.drain_y + 145)
            pen.via(1, centre, self.drain_y)
        pen.box(METAL[2], drains[0][0] - 145, self.drain_y - 100, drain_x + 100, self.drain_y + 100)
        if drain_row is not None:
            pen.vertical(2, drain_x, self.drain_y, drain_row)


# Vertical plan of one half cell, shared by the delay cell and the tap buffer
class Plan:
    def __init__(self, devices):
        n_height = max(device.height for device in devices if device.kind == "nmos")
        p_height = max(device.height for device in devices if device.kind == "pmos")
        self.n_bottom = RAIL // 2 + RAIL_SPACE + SOURCE_BAR[1]
        top_of_n = self.n_bottom + n_height + GATE_CONTACT + 155
        self.rows = {}
        lowest = top_of_n + 300
        for row in range(ROWS):
            self.rows[row] = lowest + (ROWS - 1 - row) * ROW_PITCH
        self.p_top = self.rows[0] + 300 + p_height + GATE_CONTACT + 155
        self.rail = self.p_top + SOURCE_BAR[1] + RAIL_SPACE + RAIL // 2 + 10
        self.rail -= self.rail % 10
        self.height = 2 * self.rail
        self.bias = {"vbp": self.p_top - p_height // 2, "vbn": self.n_bottom + n_height // 2}
        self.bias = {net: y - y % 10 for net, y in self.bias.items()}

    def row(self, name):
        return self.bias[name] if name in BIAS else self.rows[ROW[name]]

    # Channel y of a row in an N device's and a P device's frame
    def n_local(self, y):
        return None if y is None else y - self.n_bottom

    def p_local(self, y):
        return None if y is None else self.p_top - y


# Half cells are drawn in the top half; the bottom half is their mirror image
def halves():
    return [pya.Trans(), pya.Trans(pya.Trans.M0, 0, 0)]


def device_trans(plan, device, x):
    if device.kind == "nmos":
        return pya.Trans(x, plan.n_bottom)
    return pya.Trans(pya.Trans.M0, x, plan.p_top)


def conflict(mine, others, p_row):
    """The shift that moves a device's M2 columns clear of the other row's, or 0. Columns of one net
    may share an x; columns of different nets may share one where the P stub ends on a row above
    the one that the N stub reaches up to."""
    for x1, net1, row1 in mine:
        for x2, net2, row2 in others:
            if abs(x1 - x2) >= PITCH or x1 == x2 and net1 == net2:
                continue
            if net1 == net2:
                return x2 - x1 if x2 > x1 else 50
            p, n = (row1, row2) if p_row else (row2, row1)
            if p >= n:
                return 50
    return 0


# Delay cell: per side a starved NAND and the keepers, placed in P and N rows
def draw_delay_cell(layout, sizes, plan, devices):
    cell = layout.create_cell("delay_cell")
    order = [("xmps_p", "xmns_p"), ("xmpf_p", "xmnf_p"), ("xmpm_p", "xmnm_p"), ("xmkp_p", "xmkn_p")]
    # nets of the out_p side as channel rows; the out_n side is the same in the mirror image
    roles = {
        "xmps_p": ("vdd", "tp", "vbp"), "xmpf_p": ("tp", "out", "b"), "xmpm_p": ("tp", "out", "a"),
        "xmkp_p": ("vdd", "out", "a"), "xmns_p": ("vss", "tn", "vbn"), "xmnf_p": ("tn", "mn", "b"),
        "xmnm_p": ("mn", "out", "a"), "xmkn_p": ("vss", "out", "a"),
    }
    # channel nets behind the rows a and b: left of their splits and right of them
    gate_nets = {"xmpf_p": "ff", "xmnf_p": "ff", "xmpm_p": "in", "xmnm_p": "in", "xmkp_p": "kg", "xmkn_p": "kg"}
    for p_name, n_name in order:
        if devices[p_name].kind != "pmos" or devices[n_name].kind != "nmos":
            raise SystemExit(f"draw_delay_line: {p_name} and {n_name} are not a PMOS and an NMOS, as the floorplan expects")

    # The out_n side is drawn as the mirror image of the out_p side.
    for name in roles:
        twin = name[:-1] + "n"
        if any(sizes[name][key] != sizes[twin][key] for key in ("model", "w", "l", "ng")):
            raise SystemExit(f"draw_delay_line: {name} and {twin} differ in size, but the two sides are drawn alike")

    # Place each P and N pair, keeping their M2 columns apart
    placed = {}
    columns = {"pmos": [], "nmos": []}
    cursor = {"pmos": MARGIN, "nmos": MARGIN}
    split = {}
    for index, pair in enumerate(order):
        if index == 3:
            split["b"] = max(placed[name][1] for name in ("xmpf_p", "xmnf_p")) + 145
            jog = split["b"] + 210 + WIRE // 2
            split["jog"] = jog
            split["a"] = max(max(placed[name][1] for name in ("xmpm_p", "xmnm_p")) + 145, jog + WIRE // 2)
        for name in pair:
            device = devices[name]
            source, drain, gate = roles[name]
            stub = source not in ("vdd", "vss")
            left, right = device.extent(stub)
            x = cursor[device.kind] - left
            while True:
                mine = [(x + device.drain_x, drain, ROW[drain])]
                if gate not in BIAS:
                    mine.append((x + device.gate_x, gate_nets.get(name, gate), ROW[gate]))
                if stub:
                    mine.append((x + device.source_x, source, ROW[source]))
                if index == 3:
                    low = split["a"] + 210 + 145
                    if x + device.gate_x < low:
                        x += low - (x + device.gate_x)
                        continue
                shift = conflict(mine, columns["nmos" if device.kind == "pmos" else "pmos"], device.kind == "pmos")
                if not shift:
                    break
                x += shift
            placed[name] = (x, x + device.gate_x)
            columns[device.kind] += mine
            cursor[device.kind] = x + right + SPACE

    # Draw the devices in both halves
    rows = {name: plan.row(name) for name in (*ROW, *BIAS)}
    for half in halves():
        half_pen = Pen(layout, cell, half)
        for name, (x, gate_x) in placed.items():
            device = devices[name]
            source, drain, gate = roles[name]
            local = plan.n_local if device.kind == "nmos" else plan.p_local
            rail_y = local(0 if device.kind == "nmos" else plan.rail)
            device.draw(half_pen.moved(device_trans(plan, device, x)), None if source in ("vdd", "vss") else local(rows[source]),
                        local(rows[drain]), local(rows[gate]), rail_y)

    # Tracks of each half
    links = [split["a"] + 210 + 145, split["a"] + 210 + 145 + LINK_APART]
    width = max(max(cursor.values()), links[1] + 145 + INSET + 100)
    width += (-width) % 10
    stubs = {}
    for name, (x, gate_x) in placed.items():
        device = devices[name]
        source, drain, gate = roles[name]
        stubs.setdefault(drain, []).append(x + device.drain_x)
        if source not in ("vdd", "vss"):
            stubs.setdefault(source, []).append(x + device.source_x)
    for index, half in enumerate(halves()):
        track = Pen(layout, cell, half)
        for net in ("tp", "mn", "tn"):
            track.horizontal(3, rows[net], min(stubs[net]) - 145, max(stubs[net]) + 145)
        track.horizontal(3, rows["out"], min(stubs["out"]) - 145, max(stubs["out"] + [links[index]]) + 145)
        for net in ("vbp", "vbn"):
            track.horizontal(3, rows[net], 0, width)
        for name, (x, gate_x) in placed.items():
            device = devices[name]
            source, drain, gate = roles[name]
            for stub_x, row in ((x + device.gate_x, gate), (x + device.drain_x, drain), (x + device.source_x, source)):
                if row in ROW and not (row == source and source in ("vdd", "vss")):
                    track.via(2, stub_x, rows[row])
        track.horizontal(3, rows["b"], INSET, split["b"])
        track.horizontal(3, rows["b"], split["b"] + 210, width - INSET)
        track.horizontal(3, rows["a"], INSET, split["a"])
        track.horizontal(3, rows["a"], split["a"] + 210, width - INSET)
        track.box(METAL[3], split["jog"] - WIRE // 2, rows["b"], split["jog"] + WIRE // 2, rows["a"])

        # out to the other half's row a, right of its split
        other = -rows["a"]
        track.via(3, links[index], rows["out"])
        track.via(3, links[index], other)
        track.vertical(4, links[index], rows["out"], other)

    draw_wells(layout, cell, plan, width)
    print(f"draw_delay_line: delay_cell is {width / 1000:.2f} x {plan.height / 1000:.2f} um")
    return cell, width


# P-row implant and well of a subcell, in both halves
def draw_wells(layout, cell, plan, width, devices=None):
    for half in halves():
        pen = Pen(layout, cell, half)
        pen.box(PSD, 0, plan.rows[0] + 300, width, plan.p_top + 300)


# Tap buffer: one inverter per half, with full-height gate and drain columns
def draw_tap_buffer(layout, sizes, plan, devices):
    cell = layout.create_cell("tap_buffer")
    p, n = devices["xmp_p"], devices["xmn_p"]
    same = lambda a, b: all(sizes[a][key] == sizes[b][key] for key in ("model", "w", "l", "ng"))
    if not same("xmp_n", "xmp_p") or not same("xmn_n", "xmn_p"):
        raise SystemExit("draw_delay_line: the tap buffer's two inverters must have equal sizes")
    p_left, p_right = p.extent(False)
    n_left, n_right = n.extent(False)
    p_x = MARGIN - p_left
    n_x = p_x + p.gate_x - n.gate_x
    if n_x + n_left < MARGIN:
        p_x += MARGIN - (n_x + n_left)
        n_x = p_x + p.gate_x - n.gate_x
    drain_x = max(p_x + p.drain_x, n_x + n.drain_x)
    gate_x = p_x + p.gate_x
    width = max(p_x + p_right, n_x + n_right, drain_x + WIRE // 2) + MARGIN
    width += (-width) % 10
    for half in halves():
        pen = Pen(layout, cell, half)
        p.draw(pen.moved(device_trans(plan, p, p_x)), None, None, None, plan.p_local(plan.rail), drain_x - p_x)
        n.draw(pen.moved(device_trans(plan, n, n_x)), None, None, None, plan.n_local(0), drain_x - n_x)
        pen.box(METAL[2], gate_x - WIRE // 2, plan.n_bottom + n.gate_y - 145, gate_x + WIRE // 2, plan.p_top - p.gate_y + 145)
        pen.box(METAL[2], drain_x - WIRE // 2, plan.n_bottom + n.drain_y - 100, drain_x + WIRE // 2, plan.p_top - p.drain_y + 100)
        for net in ("vbp", "vbn"):
            pen.horizontal(3, plan.row(net), 0, width)
    draw_wells(layout, cell, plan, width)
    print(f"draw_delay_line: tap_buffer is {width / 1000:.2f} x {plan.height / 1000:.2f} um")
    return cell, width, gate_x, drain_x


def cell_name(k):
    return f"c{k}"


# Whole array
def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    delay_sizes = read_sizes("delay_cell")
    tap_sizes = read_sizes("tap_buffer")
    devices = {name: Device(layout, size) for name, size in {**delay_sizes, **tap_sizes}.items()}
    plan = Plan(list(devices.values()))
    delay_cell, delay_width = draw_delay_cell(layout, delay_sizes, plan, devices)
    tap_cell, tap_width, tap_gate, tap_drain = draw_tap_buffer(layout, tap_sizes, plan, devices)
    top = layout.create_cell("delay_line")
    pen = Pen(layout, top)
    rows = {name: plan.row(name) for name in (*ROW, *BIAS)}
    column = delay_width + 2 * tap_width
    height = plan.height

    # Floorplan: outward row on top, the return row below it, mirrored
    outward = [f"ds{n + 1}" for n in range(ROW_DUMMIES)] + [cell_name(k) for k in range(FIRST, FOLD_CELL + 1)] + ["ds5"]
    back = [cell_name(k) for k in range(FOLD_CELL + 1, LAST + 1)] + [f"d{k}" for k in range(LAST + 1, LAST + 1 + END_DUMMIES)]
    back = list(reversed(back))
    columns = len(outward)
    back = back + ["ds6"]
    if len(back) != columns:
        raise SystemExit(f"draw_delay_line: the rows hold {len(outward)} and {len(back)} columns")
    left = 4000
    centre = {0: height, 1: 0}
    places = {}
    for index, name in enumerate(outward):
        places[name] = pya.Trans(left + index * column, centre[0])
    for index, name in enumerate(back):
        places[name] = pya.Trans(pya.Trans.M90, left + (index + 1) * column, centre[1])
    right = left + columns * column

    # Cells, tap buffers and auxiliary buffers
    line = [cell_name(k) for k in range(FIRST, LAST + 1)] + [f"d{k}" for k in range(LAST + 1, LAST + 1 + END_DUMMIES)]
    tapped = {cell_name(k): k for k in range(FIRST, LAST + 1)}
    aux_of = {cell_name(k): label for k, label in AUX_TAPS.items()}
    for name, trans in places.items():
        top.insert(pya.CellInstArray(delay_cell.cell_index(), trans))
        col = Pen(layout, top, trans)
        if name in tapped:
            top.insert(pya.CellInstArray(tap_cell.cell_index(), trans * pya.Trans(delay_width, 0)))
            for half in halves():
                side = col.moved(half)
                side.via(2, delay_width + tap_gate, rows["a"])
                side.via(2, delay_width + tap_drain, rows["out"])
                side.horizontal(3, rows["out"], delay_width + tap_drain - 145, column - INSET)
            k = tapped[name]
            if name in aux_of:
                label = aux_of[name]
                top.insert(pya.CellInstArray(tap_cell.cell_index(), trans * pya.Trans(pya.Trans.M0, delay_width + tap_width, 0)))
                for half in halves():
                    side = col.moved(half)
                    side.via(2, delay_width + tap_width + tap_gate, rows["out"])
                    side.via(2, delay_width + tap_width + tap_drain, rows["tp"])
                    side.horizontal(3, rows["tp"], delay_width + INSET, delay_width + tap_width + tap_drain + 145)
                col.label(3, f"{label}_n", delay_width + INSET + 100, rows["tp"])
                col.label(3, f"{label}_p", delay_width + INSET + 100, -rows["tp"])
            if 0 <= k <= 31:
                col.label(3, f"ph_p{k}", column - INSET - 100, rows["out"])
                col.label(3, f"ph_n{k}", column - INSET - 100, -rows["out"])

    # Links from each cell to the next along the line
    for name in line[:-1]:
        if name == cell_name(FOLD_CELL):
            continue
        col = Pen(layout, top, places[name])
        for half in halves():
            side = col.moved(half)
            for net in ("a", "b"):
                side.horizontal(3, rows[net], delay_width - INSET - 200, column + INSET + 200)
    col = Pen(layout, top, places[cell_name(RESET_CELL)])
    col.label(3, "rst_n", delay_width + 100, rows["a"])
    col.label(3, "rst_p", delay_width + 100, -rows["a"])

    # Fold from the outward row down to the return row
    # The drops of the b rows start at the cell's edge and those of the a rows just past the tap
    # buffer's input, so the fold's extra length is offset by shorter links. They alternate
    # between Metal4 and Metal5, so complementary outputs never share a layer side by side.
    fold = Pen(layout, top, places[cell_name(FOLD_CELL)])
    spacing = 2 * PITCH
    first_b = delay_width + MARGIN + WIRE // 2
    first_a = max(first_b + 2 * spacing, delay_width + tap_gate + 145 + 210 + WIRE // 2)
    drops = [("b", 0, first_b), ("b", 1, first_b + spacing), ("a", 0, first_a), ("a", 1, first_a + spacing)]
    if first_a + spacing + 145 > column - INSET:
        raise SystemExit("draw_delay_line: the tap and auxiliary slots are too narrow for the fold")
    below = Pen(layout, top, places[cell_name(FOLD_CELL + 1)])
    for index, (net, half_index, x) in enumerate(drops):
        level = 4 + index % 2
        y = rows[net] if half_index == 0 else -rows[net]
        fold.horizontal(3, y, delay_width - INSET - 200, x + 145)
        for end in (y, y - height):
            fold.via(3, x, end)
            if level == 5:
                fold.pad(4, x, end)
                fold.via(4, x, end)
        fold.vertical(level, x, y, y - height)
        below.horizontal(3, y, column - x - 145, INSET + 200)

    # Line input on both inputs of the first cell
    first = Pen(layout, top, places[cell_name(FIRST)])
    for half_index, half in enumerate(halves()):
        side = first.moved(half)
        side.box(METAL[3], INSET, rows["b"] - WIRE // 2, INSET + WIRE, rows["a"] + WIRE // 2)
    first.label(3, "ref_n", INSET + 100, rows["a"])
    first.label(3, "ref_p", INSET + 100, -rows["a"])

    # Tie the dummies' inputs: the out_p side's to vdd, the out_n side's to vss
    for name in [f"ds{n + 1}" for n in range(START_DUMMIES)]:
        dummy = Pen(layout, top, places[name])
        x = INSET + 400
        for half_index, half in enumerate(halves()):
            side = dummy.moved(half)
            side.box(METAL[3], INSET, rows["b"] - WIRE // 2, x + WIRE // 2, rows["a"] + WIRE // 2)
            rail = plan.rail if half_index == 0 else 0
            side.via(3, x, rows["a"])
            side.vertical(4, x, rows["a"], rail)
            stack(side, x, rail)

    # Rails, ties and wells along both rows
    for row_index in (0, 1):
        yc = centre[row_index]
        for y, net in ((yc + height // 2, "vdd"), (yc, "vss"), (yc - height // 2, "vdd")):
            pen.box(METAL[1], 0, y - RAIL // 2, right + 4000, y + RAIL // 2)
            pen.box(ACTIV, 1000, y - 150, right + 3000, y + 150)
            if net == "vss":
                pen.box(PSD, 1000 - 300, y - 300, right + 3000 + 300, y + 300)
            for x in range(1200, right + 2900, 500):
                pen.box(CONT, x - 80, y - 80, x + 80, y + 80)
        for sign in (1, -1):
            low = yc + sign * (plan.rows[0] + 300 - 310)
            high = yc + sign * (plan.rail + 600)
            pen.box(NWELL, 1000 - 400, low, right + 3000 + 400, high)
        for half in (1, -1):
            for net in ("vbp", "vbn"):
                y = yc + half * rows[net]
                pen.horizontal(3, y, 1500, right + 2500)

    # End straps for the supplies and the bias lines
    rails = {"vdd": [height + height // 2, height // 2, -height // 2], "vss": [height, 0]}
    for x, net in ((2700, "vdd"), (1500, "vss"), (right + 1300, "vdd"), (right + 2500, "vss")):
        pen.box(METAL[2], x - 400, -height // 2 - 300, x + 400, height + height // 2 + 300)
        for y in rails[net]:
            pen.via(1, x - 210, y)
            pen.via(1, x + 210, y)
    bias = {"vbp": [], "vbn": []}
    for yc in (height, 0):
        for half in (1, -1):
            for net in bias:
                bias[net].append(yc + half * rows[net])
    for x, net in ((3500, "vbp"), (3000, "vbn"), (right + 500, "vbp"), (right + 1000, "vbn")):
        low, high = min(bias[net]), max(bias[net])
        pen.vertical(4, x, low, high)
        for y in bias[net]:
            pen.via(3, x, y)

    # Port labels on the supplies and the bias lines
    pen.label(1, "vdd", 500, height + height // 2)
    pen.label(1, "vss", 500, height)
    pen.label(4, "vbp", 3500, bias["vbp"][0])
    pen.label(4, "vbn", 3000, bias["vbn"][0])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"draw_delay_line: wrote {os.path.relpath(OUTPUT, ROOT)}, {box.width():.2f} x {box.height():.2f} um, "
          f"{columns} columns a row of {column / 1000:.2f} um")
    if PICTURE:
        draw_picture(OUTPUT, os.path.join(ROOT, PICTURE))


# Via stack from Metal4 down to a Metal1 rail
def stack(pen, x, y):
    for level in (3, 2, 1):
        pen.via(level, x, y)
    for level in (2, 3):
        pen.pad(level, x, y)
    pen.box(METAL[4], x - WIRE // 2, y - 145, x + WIRE // 2, y + 145)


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
