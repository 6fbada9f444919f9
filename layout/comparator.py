# Comparator core layout

import os
import sys

import pya

# Device sizes, from cells/comparator.spice (w and l in um)

# preamp
PREAMP_TAIL = dict(w=100, l=0.5, ng=20)
PREAMP_PAIR = dict(w=25, l=0.5, ng=4)
PREAMP_LOAD = dict(w=2.2, l=25.4)
LOAD_SEGMENTS = 2
LOAD_DUMMIES = 1

# trim DAC: reference amplifier, units (sense is the reference branch, dh the extra unit), switches
OTA_TAIL = dict(w=0.5, l=8, ng=1)
OTA_PAIR = dict(w=1, l=1, ng=1)
OTA_MIRROR = dict(w=1, l=2, ng=1)
COMPENSATION = dict(w=10, l=5, ng=2)
TRIM_RESISTOR = dict(w=0.5, l=144)
TRIM_RESISTOR_SEGMENTS = 10
UNIT = dict(w=0.5, l=5, ng=1)
UNIT_COUNTS = {"sense": 8, "d0": 1, "d1": 2, "d2": 4, "d3": 8, "d4": 16, "dh": 1}
UNIT_ROWS = 2
SWITCH = dict(w=0.15, l=0.13, ng=1)
INVERTER_P = dict(w=0.5, l=0.13, ng=1)
INVERTER_N = dict(w=0.3, l=0.13, ng=1)
TRIM_BITS = 5

# latch
# The clock inverter is drawn in two fingers so that its clkb drain sits on the centre line.
LATCH_CLOCK_P = dict(w=2, l=0.13, ng=2)
LATCH_CLOCK_N = dict(w=1, l=0.13, ng=2)
LATCH_TAIL = dict(w=4, l=0.13, ng=2)
LATCH_PAIR = dict(w=4, l=0.3, ng=2)
LATCH_CROSS_P = dict(w=2, l=0.13, ng=1)
LATCH_CROSS_N = dict(w=1, l=0.13, ng=1)
LATCH_RESET = dict(w=0.5, l=0.13, ng=1)
LATCH_CAP = dict(w=4, l=4)
SET_P = dict(w=1, l=0.13, ng=1)
SET_N = dict(w=0.5, l=0.13, ng=1)
NAND_P = dict(w=1, l=0.13, ng=1)
NAND_N = dict(w=1, l=0.13, ng=1)
BUFFER_P = dict(w=1, l=0.13, ng=1)
BUFFER_N = dict(w=0.5, l=0.13, ng=1)

# ports of the comparator subcircuit, and inner nets labelled for the benches
PORTS = ["inp", "inn", "latch", "trim4", "trim3", "trim2", "trim1", "trim0", "vbp", "vbn",
         "vref", "amp_out", "unit_gate", "cmp", "cmpb", "vdda", "vss"]
PROBES = ["outp", "outn"]

# Mirrored nets, left one first, with the distance of their spines from the centre line (nm)
# A name ending in ".g" is the gate side of a cross-coupled net. It has its own spine on the far
# side, joined to the net's spine by a Metal4 link, so that every channel track stays on one side.
PAIRS = {("outn", "outp"): 1800, ("inp", "inn"): 4200, ("xa", "xb"): 2400, ("oa", "ob"): 1200,
         ("ob.g", "oa.g"): 3600, ("oab", "obb"): 2400, ("hq", "hqb"): 3000, ("hqb.g", "hq.g"): 4200,
         ("cmpb", "cmp"): 4800, ("n2", "n1"): 1800}
# nets that are their own mirror image, on the centre line or on two spines at the given distance
CENTRED = {"clkb": 0, "latch": 600, "pre_tail": 0, "vbp": 0, "latch_tail": 0, "vdda": 5400, "vss": 6000}
MIRROR = {**{a: b for a, b in PAIRS}, **{b: a for a, b in PAIRS}}
SIDE = {**{a: -1 for a, b in PAIRS}, **{b: 1 for a, b in PAIRS}}

OUTPUT = "build/layout/comparator.gds"

# Layers and rules (nm)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "pSD": (14, 0),
    "nSD": (7, 0), "EXTBlock": (111, 0), "SalBlock": (28, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
CONT = 160
VIA = 190
PAD = 290
TRACK = 290
TRACK_PITCH = 500
OUTPUT_TRACK = 200
SPINE = 300
SPINE_PITCH = 600
ROW_GAP = 600
WELL_GAP = 2000
LINK_GAP = 4000
COLUMN_GAP = 2000


def fail(message):
    # klayout -zz exits with status 0 on a SystemExit that carries a message, so exit with a number.
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def nm(value):
    return snap(value * 1000)


def snap(value):
    return int(round(value / 5)) * 5


# Layout and PCell set-up
if os.path.exists(OUTPUT):
    os.remove(OUTPUT)
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        values = {key: f"{round(value, 4):g}u" if key in ("w", "l") else str(value) for key, value in params.items()}
        cell = layout.create_cell(kind, "SG13_dev", values)
        if cell is None:
            fail(f"PCell {kind} not found: is KLAYOUT_PATH set to the kit's klayout folder?")
        pcells[key] = cell
    return pcells[key]


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


class Block:
    """Shapes in row coordinates, placed later by an offset and mirrored in y when flipped."""

    def __init__(self, name, flip=False):
        self.name = name
        self.flip = flip
        self.shapes = []
        self.instances = []
        self.rails = []
        self.channels = []
        self.taps = []
        self.wells = []
        self.obstacles = []
        self.low = 0
        self.high = 0
        self.left = 0
        self.right = 0
        self.offset = 0
        self.dx = 0
        self.trunk = True
        self.column = None

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.shapes.append((name, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.left = min(self.left, x1, x2)
        self.right = max(self.right, x1, x2)

    def inst(self, cell, trans):
        self.instances.append((cell, trans))
        box = trans * cell.bbox()
        self.left = min(self.left, box.left)
        self.right = max(self.right, box.right)

    def cut(self, name, size, x, y):
        self.rect(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via1(self, x, y):
        self.cut("Via1", VIA, x, y)
        self.cut("Metal1", PAD, x, y)
        self.cut("Metal2", PAD, x, y)

    def place(self, bottom, centre=0):
        self.offset = bottom + self.high if self.flip else bottom - self.low
        self.dx = snap(centre - (self.left + self.right) / 2)

    def gy(self, y):
        return self.offset - y if self.flip else self.offset + y

    def gbox(self, x1, y1, x2, y2):
        y1, y2 = self.gy(y1), self.gy(y2)
        return pya.Box(x1 + self.dx, min(y1, y2), x2 + self.dx, max(y1, y2))

    def span(self):
        return self.left + self.dx, self.right + self.dx

    def emit(self):
        for name, x1, y1, x2, y2 in self.shapes:
            top.shapes(layer[name]).insert(self.gbox(x1, y1, x2, y2))
        for cell, trans in self.instances:
            mirror = pya.Trans(pya.Trans.M0, self.dx, self.offset) if self.flip else pya.Trans(self.dx, self.offset)
            top.insert(pya.CellInstArray(cell.cell_index(), mirror * trans))


class Channel:
    """Metal2 tracks beside a row, one lane per net, reached by Metal1 stubs (None in order is an empty lane).

    Two mirrored nets share a lane when each has its pins on its own side of the centre line. When
    each has them on the other side, they cross over at the centre line between two lanes.
    """

    def __init__(self, block, edge, direction, pins, order=()):
        self.block = block
        self.tracks = {}
        self.shared = []
        names = [net for net in order if net is None or any(pin[0] == net for pin in pins)]
        for net, x, y, width in pins:
            if net not in names:
                names.append(net)

        # sort mirrored pairs by the side of their pins
        sides = {}
        for net, x, y, width in pins:
            sides.setdefault(net, set()).add((x > 0) - (x < 0))
        lanes = []
        crossed = None
        for net in names:
            if net is not None and any(net in lane for lane in lanes):
                continue
            twin = MIRROR.get(net)
            if net is None or twin not in sides:
                lanes.append([net])
            elif sides[net] == {SIDE[net]} and sides[twin] == {SIDE[twin]}:
                lanes.append([net, twin])
                self.shared.append((net, twin))
            elif sides[net] == {-SIDE[net]} and sides[twin] == {-SIDE[twin]} and crossed is None:
                crossed = (len(lanes), net, twin)
                lanes += [[], [net, twin]]
                self.shared.append((net, twin))
            else:
                lanes.append([net])
        heights = [edge + direction * (300 + TRACK // 2 + index * TRACK_PITCH) for index in range(len(lanes))]
        for lane, y in zip(lanes, heights):
            for net in lane:
                if net is not None:
                    self.tracks[net] = [y, None, None]
        for net, x, y, width in pins:
            lane = self.tracks[net][0]
            if crossed and net in crossed[1:]:
                lane = heights[crossed[0]]
            block.rect("Metal1", x - width // 2, y, x + width // 2, lane)
            block.via1(x, lane)
            if not (crossed and net in crossed[1:]):
                self.extend(net, x)
        if crossed:
            self.cross(pins, heights[crossed[0]], heights[crossed[0] + 1], *crossed[1:])
        self.height = 300 + len(lanes) * TRACK_PITCH
        block.channels.append(self)

    def cross(self, pins, pin_lane, spine_lane, first, second):
        # The net with pins on the left steps over in Metal2 on the centre line, and the other
        # passes under it in Metal1 between two vias 0.6 um either side.
        left, right = (first, second) if SIDE[first] > 0 else (second, first)
        block = self.block
        step = 600
        low = min(x - width // 2 for net, x, y, width in pins if net == left)
        high = max(x + width // 2 for net, x, y, width in pins if net == right)
        block.rect("Metal2", low, pin_lane - TRACK // 2, PAD // 2, pin_lane + TRACK // 2)
        block.rect("Metal2", -PAD // 2, min(pin_lane, spine_lane), PAD // 2, max(pin_lane, spine_lane))
        self.extend(left, 0)
        block.rect("Metal2", step - PAD // 2, pin_lane - TRACK // 2, high, pin_lane + TRACK // 2)
        block.via1(step, pin_lane)
        block.rect("Metal1", step - PAD // 2, min(pin_lane, spine_lane), step + PAD // 2, max(pin_lane, spine_lane))
        block.rect("Metal1", -step - PAD // 2, spine_lane - PAD // 2, step + PAD // 2, spine_lane + PAD // 2)
        block.via1(-step, spine_lane)
        self.extend(right, -step)

    def extend(self, net, x):
        track = self.tracks[net]
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)

    def draw(self):
        # Tracks are at least 0.5 um long, for the Metal2 area rule. The output tracks are drawn at
        # the minimum width to cut their capacitance, and keep the full pad at each via.
        spans = {}
        for net, (y, x1, x2) in self.tracks.items():
            x1, x2 = min(x1, (x1 + x2) // 2 - 250), max(x2, (x1 + x2) // 2 + 250)
            spans[net] = (x1 - PAD // 2, x2 + PAD // 2)
            half = OUTPUT_TRACK // 2 if net in PROBES else TRACK // 2
            self.block.rect("Metal2", x1 - PAD // 2, y - half, x2 + PAD // 2, y + half)
        for first, second in self.shared:
            left, right = sorted((spans[first], spans[second]))
            if left[1] + 210 > right[0]:
                fail(f"{self.block.name}: {first} and {second} meet in their shared lane")


def tap_strip(block, kind, net, y):
    # drawn once the block's width is known
    block.taps.append((kind, net, y))
    return y + 480


def draw_taps(block):
    left, right = block.left, block.right
    for kind, net, y in block.taps:
        block.rect("Activ", left, y, right, y + 480)
        for x in range(left + 170, right - 330, 500):
            block.rect("Cont", x, y + 160, x + CONT, y + 320)
        block.rect("Metal1", left, y + 60, right, y + 420)
        if kind == "p":
            block.rect("pSD", left - 100, y - 100, right + 100, y + 580)
        block.rails.append((net, left, y + 60, right, y + 420, "Metal1"))


# Transistor rows
def mos_row(name, kind, devices, flip=False, tap=None, well=None, order=(), gate_order=()):
    """devices: (size, gate net, diffusion nets left to right) or a gap in um."""
    block = Block(name, flip)
    placed = []
    x = 0
    for item in devices:
        if not isinstance(item, tuple):
            x += nm(item)
            continue
        size, gate, strips = item
        cell = pcell(kind, w=size["w"], l=size["l"], ng=size["ng"])
        active = boxes(cell, "Activ")[-1]
        metal = [box for box in boxes(cell, "Metal1") if box.height() > 0]
        fingers = boxes(cell, "GatPoly")
        if len(strips) != len(metal):
            fail(f"{name}: {len(strips)} nets for {len(metal)} diffusion strips")
        placed.append((cell, x - active.left, active, metal, fingers, gate, strips))
        x += active.width() + 500
    shift = -(x - 500) // 2
    height = max(item[2].height() for item in placed)
    down, up = [], []
    for cell, origin, active, metal, fingers, gate, strips in placed:
        origin += shift
        block.inst(cell, pya.Trans(origin, 0))
        for box, net in zip(metal, strips):
            down.append((net, origin + box.center().x, 0, box.width()))
        # gate bar and contacts
        top_y = active.height()
        x1 = origin + fingers[0].left
        x2 = origin + fingers[-1].right
        if x2 - x1 < 300:
            middle = (x1 + x2) // 2
            x1, x2 = middle - 150, middle + 150
        block.rect("GatPoly", x1, top_y + 180, x2, top_y + 500)
        for finger in fingers:
            block.rect("GatPoly", origin + finger.left, top_y, origin + finger.right, top_y + 180)
        count = max(1, (x2 - x1 - 140 + 180) // 340)
        start = (x1 + x2) // 2 - (count * 340 - 180) // 2
        for index in range(count):
            block.rect("Cont", start + index * 340, top_y + 260, start + index * 340 + CONT, top_y + 420)
        block.rect("Metal1", min(x1, start - 70), top_y + 210, max(x2, start + count * 340 - 180 + 70), top_y + 470)
        up.append((gate, (x1 + x2) // 2, top_y + 400, PAD))
    Channel(block, -180, -1, down, order)
    upper = Channel(block, height + 500, 1, up, gate_order)
    block.low = -180 - block.channels[0].height
    block.high = height + 500 + upper.height
    if tap:
        block.high = tap_strip(block, tap, well if tap == "n" else "vss", block.high + 400) + 100
    if kind == "pmos":
        block.wells.append([block.low, block.high + (300 if tap else 0)])
        block.rect("pSD", block.left - 180, -300, block.right + 180, height + 300)
    block.kind = kind
    return block


# Resistor rows
def resistor_row(name, size, ends, jumpers=(), order=()):
    """ends: (bottom net, top net) per segment, None where a jumper joins it to its neighbour."""
    block = Block(name)
    cell = pcell("rhigh", w=size["w"], l=size["l"], b=0)
    heads = sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom)
    pitch = nm(size["w"]) + 500
    shift = -((len(ends) - 1) * pitch) // 2
    down, up = [], []
    for index, (bottom, top) in enumerate(ends):
        x = shift + index * pitch
        block.inst(cell, pya.Trans(x, 0))
        centre = x + heads[0].center().x
        if bottom:
            down.append((bottom, centre, heads[0].bottom + 10, PAD))
        if top:
            up.append((top, centre, heads[-1].top - 10, PAD))
    for index, side in jumpers:
        head = heads[0] if side == "bottom" else heads[-1]
        block.rect("Metal1", shift + index * pitch + head.left, head.bottom,
                   shift + (index + 1) * pitch + head.right, head.top)
    length = nm(size["l"])
    width = nm(size["w"])
    last = shift + (len(ends) - 1) * pitch
    # implants and blocks over the row
    block.rect("pSD", shift - 180, -610, last + width + 180, length + 610)
    block.rect("nSD", shift - 180, -610, last + width + 180, length + 610)
    block.rect("EXTBlock", shift - 200, -610, last + width + 200, length + 610)
    block.rect("SalBlock", shift - 200, 0, last + width + 200, length)
    lower = Channel(block, -610, -1, down, order)
    block.low = -610 - lower.height
    block.high = length + 610
    if up:
        upper = Channel(block, length + 610, 1, up)
        block.high += upper.height
    block.kind = "res"
    return block


def series(start, end, segments, prefix):
    ends = []
    node = start
    for index in range(segments):
        following = end if index == segments - 1 else f"{prefix}{index + 1}"
        ends.append((node, following) if index % 2 == 0 else (following, node))
        node = following
    return ends


# Trim DAC unit array
def unit_half(row, grid, flip):
    """One row of unit cells with its dummies, drawn as the lower half and mirrored for the upper one.

    From the bottom: tap, dummy row, units (sources down, drains up), output bus, the switch pairs
    (shared drain node in the middle), switch gate bus and substrate tap.
    """
    block = Block(f"units_{row}", flip)
    unit = pcell("pmos", w=UNIT["w"], l=UNIT["l"], ng=1)
    active = boxes(unit, "Activ")[-1]
    finger = boxes(unit, "GatPoly")[0]
    width = active.height()
    length = active.width()
    switch = pcell("nmos", w=SWITCH["w"], l=SWITCH["l"], ng=1)
    switch_active = boxes(switch, "Activ")[-1]
    switch_strips = [box for box in boxes(switch, "Metal1") if box.height() > 0]
    switch_finger = boxes(switch, "GatPoly")[0]
    strip_pitch = switch_strips[1].center().x - switch_strips[0].center().x
    pitch = max(width + 1000, strip_pitch + switch_active.width() + 400)
    columns = len(grid[row])
    centres = [snap((column - (columns - 1) / 2) * pitch) for column in range(-1, columns + 1)]
    left_x = centres[0] - width // 2
    right_x = centres[-1] + width // 2
    gate_low, gate_high = finger.left, finger.right
    middle = snap((gate_low + gate_high) / 2)

    def unit_row(base, dummy):
        for x in centres:
            block.inst(unit, pya.Trans(pya.Trans.R90, x + width // 2, base))
        block.rect("Metal1", left_x - 450, base - 30, right_x + 450, base + 280)
        block.rails.append(("vdda", left_x, base - 30, right_x, base + 280, "Metal1"))
        if dummy:
            block.rect("GatPoly", left_x - 450, base + gate_low, right_x + 450, base + gate_high)
            block.rect("Metal1", left_x - 450, base + length - 280, right_x + 450, base + length + 30)
        else:
            # dummy columns, gates contacted outside
            for x, outward in ((centres[0], -1), (centres[-1], 1)):
                edge = x + outward * (width // 2)
                block.rect("GatPoly", x - width // 2 - 180, base + gate_low, x + width // 2 + 180, base + gate_high)
                block.rect("GatPoly", edge, base + gate_low, edge + outward * 450, base + gate_high)
                block.rect("Metal1", x - outward * (width // 2), base + length - 280,
                           edge + outward * 450, base + length - 90)
            block.rect("GatPoly", centres[1] - width // 2 - 180, base + gate_low,
                       centres[-2] + width // 2 + 180, base + gate_high)
            gaps = [snap((a + b) / 2) for a, b in zip(centres[1:-2], centres[2:-1])]
            for x in gaps:
                block.cut("Cont", CONT, x, base + middle)
            block.rect("Metal1", gaps[0] - PAD // 2, base + middle - PAD // 2, gaps[-1] + PAD // 2, base + middle + PAD // 2)
            block.rails.append(("unit_gate", gaps[0] - PAD // 2, base + middle - PAD // 2,
                                gaps[-1] + PAD // 2, base + middle + PAD // 2, "Metal1"))
        for edge, outward in ((left_x, -1), (right_x, 1)):
            contact = edge + outward * 300
            block.cut("Cont", CONT, contact, base + middle)
            block.rect("Metal1", contact - 130, base - 30, contact + 130, base + length - 90)

    # tap and dummy row
    tap_strip(block, "n", "vdda", 0)
    dummy_base = 1080
    unit_row(dummy_base, True)

    # units
    base = dummy_base + length + 600
    unit_row(base, False)
    block.rect("pSD", left_x - 300, dummy_base - 300, right_x + 300, base + length + 300)
    block.wells.append([-300, base + length + 500])

    # output bus and switch pairs
    edge = base + length + 100
    nets = {grid[row][column] for column in range(columns)}
    # Sense runs next to the units, two empty lanes from the outputs, and empty lanes keep the
    # outputs apart. The upper row swaps the outputs so that each lies nearer to sense once.
    outputs = ["outn", None, None, "outp"] if row % 2 == 0 else ["outp", None, None, "outn"]
    bus = ["sense" if "sense" in nets else None, None, None] + outputs
    switch_base = edge + 300 + len(bus) * TRACK_PITCH + 400
    offset = switch_strips[0].center().x + strip_pitch
    pins, gate_pins = [], []
    for column, net in enumerate(grid[row]):
        x = centres[column + 1]
        drain = base + length - 150
        if net == "sense":
            pins.append(("sense", x, drain, 160))
            continue
        block.rect("Metal1", x - 80, drain, x + 80, switch_base + switch_active.height() // 2)
        # Alternate columns swap the two switches, so that neighbouring columns face each other
        # with the same output. The halves are mirror images, so the outputs meet only at the centre.
        switches = [("outp", f"trim{net[1:]}"), ("outn", f"trimb{net[1:]}")]
        if min(column, columns - 1 - column) % 2:
            switches.reverse()
        for index, (output, gate) in enumerate(switches):
            origin = x - offset + index * strip_pitch
            block.inst(switch, pya.Trans(origin, switch_base))
            if net == "dh":
                gate = "vss" if output == "outp" else "vdda"
            outer = origin + switch_strips[0 if index == 0 else 1].center().x
            pins.append((output, outer, switch_base + switch_strips[0].bottom + 10, 160))
            # gate contact
            gx = origin + switch_finger.center().x
            top_y = switch_base + switch_active.height()
            block.rect("GatPoly", gx - 150, top_y + 180, gx + 150, top_y + 520)
            block.rect("GatPoly", origin + switch_finger.left, top_y, origin + switch_finger.right, top_y + 180)
            block.cut("Cont", CONT, gx, top_y + 370)
            block.rect("Metal1", gx - 130, top_y + 240, gx + 130, top_y + 500)
            gate_pins.append((gate, gx, top_y + 450, 200))
    Channel(block, edge, 1, pins, bus)
    top_y = switch_base + switch_active.height() + 500
    gates = Channel(block, top_y, 1, gate_pins, [f"trim{bit}" for bit in range(TRIM_BITS)] +
                    [f"trimb{bit}" for bit in range(TRIM_BITS)] + ["vss", "vdda"])
    block.high = tap_strip(block, "p", "vss", top_y + gates.height + 400) + 100
    block.low = -300
    block.kind = "units"
    return block


def common_centroid(rows, columns):
    """Each net's units in pairs mirrored through the array centre, the two odd ones at the centre."""
    positions = [(r, c) for r in range(rows) for c in range(columns)]
    pairs = []
    for r, c in positions:
        mate = (rows - 1 - r, columns - 1 - c)
        if (r, c) < mate:
            pairs.append(((r, c), mate))
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs.sort(key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2, pair[0]))
    singles = sorted(net for net, count in UNIT_COUNTS.items() if count % 2)
    if len(singles) % 2:
        fail("an odd number of single units cannot be mirrored")
    groups = [[singles[i], singles[i + 1]] for i in range(0, len(singles), 2)]
    remaining = {net: count // 2 for net, count in UNIT_COUNTS.items() if count // 2}
    share = dict(remaining)
    grid = [[None] * columns for _ in range(rows)]
    for first, second in pairs:
        if groups:
            a, b = groups.pop(0)
        else:
            a = max(remaining, key=lambda net: (remaining[net] / share[net], -share[net]))
            b = a
            remaining[a] -= 1
            if remaining[a] == 0:
                del remaining[a]
        grid[first[0]][first[1]] = a
        grid[second[0]][second[1]] = b
    return grid


# Rows
def trim_chain():
    ends = [(None, None)] * TRIM_RESISTOR_SEGMENTS
    ends[0] = ("sense", None)
    ends[-1] = ("vss", None) if TRIM_RESISTOR_SEGMENTS % 2 == 0 else (None, "vss")
    jumpers = [(i, "top" if i % 2 == 0 else "bottom") for i in range(TRIM_RESISTOR_SEGMENTS - 1)]
    size = dict(w=TRIM_RESISTOR["w"], l=TRIM_RESISTOR["l"] / TRIM_RESISTOR_SEGMENTS)
    return resistor_row("trim_resistor", size, ends, jumpers)


def trim_n_row():
    devices = [(OTA_TAIL, "vbn", ["vss", "ota"]), (OTA_PAIR, "vref", ["amp_out", "ota"]),
               (OTA_PAIR, "sense", ["ota", "mir"])]
    for bit in range(TRIM_BITS):
        devices.append((INVERTER_N, f"trim{bit}", ["vss", f"trimb{bit}"]))
    return mos_row("trim_n", "nmos", devices, tap="p")


def trim_p_row():
    devices = [(COMPENSATION, "unit_gate", ["vdda"] * (COMPENSATION["ng"] + 1)),
               (OTA_MIRROR, "mir", ["mir", "vdda"]), (OTA_MIRROR, "mir", ["vdda", "amp_out"])]
    for bit in range(TRIM_BITS):
        devices.append((INVERTER_P, f"trim{bit}", ["vdda", f"trimb{bit}"]))
    return mos_row("trim_p", "pmos", devices, tap="n", well="vdda")


def load_row():
    a = series("outn", "vss", LOAD_SEGMENTS, "load_n")
    b = series("outp", "vss", LOAD_SEGMENTS, "load_p")
    order = []
    for index in range(LOAD_SEGMENTS):
        order += [a[index], b[index]] if index % 2 == 0 else [b[index], a[index]]
    dummy = [("vss", "vss")] * LOAD_DUMMIES
    size = dict(w=PREAMP_LOAD["w"], l=PREAMP_LOAD["l"] / LOAD_SEGMENTS)
    return resistor_row("loads", size, dummy + order + dummy, order=["outn", "vss", "outp"])


def quad_rows():
    pair = PREAMP_PAIR

    def strips(drain):
        return [("pre_tail" if i % 2 == 0 else drain) for i in range(pair["ng"] + 1)]

    # The lower row has each output on the far side from its spine, so they cross over at the centre.
    # An empty lane keeps the outputs off the tail track.
    order = ["pre_tail", None, "outn"]
    lower = mos_row("quad_lower", "pmos", [(pair, "inn", strips("outp")), (pair, "inp", strips("outn"))],
                    flip=True, order=order)
    upper = mos_row("quad_upper", "pmos", [(pair, "inp", strips("outn")), (pair, "inn", strips("outp"))],
                    tap="n", well="pre_tail", order=order)
    return lower, upper


def tail_row():
    strips = [("vdda" if i % 2 == 0 else "pre_tail") for i in range(PREAMP_TAIL["ng"] + 1)]
    return mos_row("preamp_tail", "pmos", [(PREAMP_TAIL, "vbp", strips)], tap="n", well="vdda")


def latch_rows():
    pair = [("latch_tail" if i % 2 == 0 else "xa") for i in range(LATCH_PAIR["ng"] + 1)]
    pair_b = [("latch_tail" if i % 2 == 0 else "xb") for i in range(LATCH_PAIR["ng"] + 1)]
    tail = [("vdda" if i % 2 == 0 else "latch_tail") for i in range(LATCH_TAIL["ng"] + 1)]
    clock_p = [("vdda" if i % 2 == 0 else "clkb") for i in range(LATCH_CLOCK_P["ng"] + 1)]
    clock_n = [("vss" if i % 2 == 0 else "clkb") for i in range(LATCH_CLOCK_N["ng"] + 1)]

    # Each row reads the same from either end once its nets are mirrored.
    inputs = mos_row("latch_inputs", "pmos", [
        (LATCH_CROSS_P, "ob.g", ["oa", "xa"]), (LATCH_PAIR, "outn", pair), (LATCH_TAIL, "clkb", tail),
        (LATCH_PAIR, "outp", pair_b), (LATCH_CROSS_P, "oa.g", ["xb", "ob"])], flip=True,
        order=["latch_tail", "xa", "oa", "vdda"], gate_order=["clkb", "outn", "ob.g"])
    # The NAND latch that oa sets lies on the left, so cmpb is drawn on the left and cmp on the right.
    logic_p = mos_row("latch_logic_p", "pmos", [
        (BUFFER_P, "hq", ["vdda", "cmpb"]), (NAND_P, "hqb.g", ["hq", "vdda"]), (NAND_P, "oab", ["vdda", "hq"]),
        (SET_P, "oa", ["oab", "vdda"]),
        (LATCH_CLOCK_P, "latch", clock_p),
        (SET_P, "ob", ["vdda", "obb"]),
        (NAND_P, "obb", ["hqb", "vdda"]), (NAND_P, "hq.g", ["vdda", "hqb"]), (BUFFER_P, "hqb", ["cmp", "vdda"])],
        tap="n", well="vdda", order=["vdda", "clkb", "oab", "hq", "cmpb"], gate_order=["latch", "oa", "oab", "hqb.g", "hq"])
    logic_n = mos_row("latch_n", "nmos", [
        (BUFFER_N, "hq", ["vss", "cmpb"]), (NAND_N, "hqb.g", ["vss", "n2"]), (NAND_N, "oab", ["n2", "hq"]),
        (SET_N, "oa", ["oab", "vss"]),
        (LATCH_RESET, "clkb", ["oa", "vss"]), (LATCH_CROSS_N, "ob.g", ["vss", "oa"]),
        (LATCH_RESET, "clkb", ["xa", "vss"]),
        (LATCH_CLOCK_N, "latch", clock_n),
        (LATCH_RESET, "clkb", ["vss", "xb"]), (LATCH_CROSS_N, "oa.g", ["ob", "vss"]),
        (LATCH_RESET, "clkb", ["vss", "ob"]),
        (SET_N, "ob", ["vss", "obb"]),
        (NAND_N, "obb", ["hqb", "n1"]), (NAND_N, "hq.g", ["n1", "vss"]), (BUFFER_N, "hqb", ["cmp", "vss"])],
        tap="p", order=["vss", "clkb", "xa", "oa", "oab", "hq", "cmpb"],
        gate_order=["latch", "clkb", "ob.g", "oa", "oab", "hqb.g", "hq"])
    return inputs, logic_p, logic_n


def cap_block():
    """The two integration capacitors side by side, each plate brought down to a Metal2 rail."""
    block = Block("latch_caps")
    cell = pcell("cmim", w=LATCH_CAP["w"], l=LATCH_CAP["l"])
    mim = boxes(cell, "MIM")[0]
    plate = boxes(cell, "Metal5")[0]
    top_plate = boxes(cell, "TopMetal1")[0]
    spacing = 800 - 2 * plate.left
    for net, origin in (("xa", -spacing // 2 - mim.width()), ("xb", spacing // 2)):
        block.inst(cell, pya.Trans(origin, 0))
        centre = origin + mim.width() // 2

        # Bottom plate vias go down the outer margin, leaving the inner side to the spines.
        x = origin + plate.left // 2 if net == "xa" else origin + mim.width() + (plate.right - mim.width()) // 2
        heights = [snap(mim.height() * (2 * index + 1) / 8) for index in range(4)]
        for y in heights:
            via_stack(block, x, y, "vss", ("Via4", "Metal4", "Via3", "Metal3", "Via2"))
        block.rect("Metal2", x - PAD // 2, plate.bottom // 2, x + PAD // 2, heights[-1] + 250)

        # top plate over a Metal5 island
        y = mim.top + 1400
        block.rect("TopMetal1", centre - 820, top_plate.top - 800, centre + 820, y + 900)
        block.cut("TopVia1", 420, centre, y)
        block.rect("Metal5", centre - 500, y - 500, centre + 500, y + 500)
        via_stack(block, centre, y, net, ("Via4", "Metal4", "Via3", "Metal3", "Via2"))
        block.rect("Metal2", origin + plate.left, y - PAD // 2, origin + plate.right, y + PAD // 2)
        block.rails.append((net, origin + plate.left, y - PAD // 2, origin + plate.right, y + PAD // 2, "Metal2"))
    y = plate.bottom // 2
    ends = (-spacing // 2 - mim.width() + plate.left, spacing // 2 + plate.right)
    block.rect("Metal2", ends[0], y - PAD // 2, ends[1], y + PAD // 2)
    block.rails.append(("vss", ends[0], y - PAD // 2, ends[1], y + PAD // 2, "Metal2"))
    block.low = plate.bottom - 300
    block.high = mim.top + 1400 + 900
    block.kind = "caps"
    return block


def via_stack(block, x, y, net, layers):
    # pads tall enough for the area rules
    for name in layers:
        if name.startswith("Via"):
            block.cut(name, VIA, x, y)
        else:
            block.rect(name, x - PAD // 2, y - 250, x + PAD // 2, y + 250)
            if name == "Metal3":
                block.obstacles.append((net, x - PAD // 2, y - 250, x + PAD // 2, y + 250))


print("building rows")
quad_lower, quad_upper = quad_rows()
latch_inputs, latch_logic_p, latch_n = latch_rows()

# Floorplan in tiers, bottom to top
# A block that shares its tier with another is joined to the full-width blocks by its own spines,
# which stay over it, so that no track crosses into its neighbour.
total = sum(UNIT_COUNTS.values())
if UNIT_ROWS != 2 or total % 2:
    fail("the unit array is built as two mirrored rows of an even count")
grid = common_centroid(UNIT_ROWS, total // UNIT_ROWS)
for line in reversed(grid):
    print("  units " + " ".join(f"{net:>5s}" for net in line))
tiers = [
    [[(trim_chain(), 0)], [(trim_n_row(), 0), (trim_p_row(), ROW_GAP)]],
    [[(unit_half(0, grid, False), 0), (unit_half(1, grid, True), ROW_GAP)]],
    [[(load_row(), 0)]],
    [[(quad_lower, 0), (quad_upper, 0)]],
    [[(tail_row(), 0)]],
    [[(latch_inputs, 0), (latch_logic_p, 0), (latch_n, ROW_GAP)]],
    [[(cap_block(), 0)]],
]
# the latch's Metal4 links run in a wider gap above it, clear of every track
gaps = [LINK_GAP if any(block is latch_n for column in tier for block, gap in column) else WELL_GAP
        for tier in tiers]
blocks = [block for tier in tiers for column in tier for block, gap in column]
for block in blocks:
    draw_taps(block)
    for low, high in block.wells:
        block.rect("NWell", block.left - 300, low, block.right + 300, high)

y = 0
for number, (tier, tier_gap) in enumerate(zip(tiers, gaps)):
    widths = [max(block.right - block.left for block, gap in column) for column in tier]
    x = -(sum(widths) + COLUMN_GAP * (len(tier) - 1)) // 2
    top_y = y
    for index, (column, width) in enumerate(zip(tier, widths)):
        bottom = y
        for block, gap in column:
            block.place(bottom + gap, x + width // 2)
            block.trunk = len(tier) == 1
            block.column = (number, index)
            bottom += gap + block.high - block.low
            print(f"  {block.name:14s} {(block.right - block.left) / 1000:6.2f} um wide, top at {bottom / 1000:7.2f} um")
        top_y = max(top_y, bottom)
        x += width + COLUMN_GAP
    if tier_gap == LINK_GAP:
        link_band = (top_y, top_y + tier_gap)
    y = top_y + tier_gap

# Spines
# A trunk block's tracks and rails may run out to any spine over the core, because no other
# block shares their height.
core = (min(block.span()[0] for block in blocks), max(block.span()[1] for block in blocks))
anchors = {}
for block in blocks:
    low_x, high_x = core if block.trunk else block.span()
    for channel in block.channels:
        for net, track in channel.tracks.items():
            anchors.setdefault(net, []).append(dict(
                kind="track", y=block.gy(track[0]), owner=channel, block=block,
                x=(track[1] + track[2]) // 2 + block.dx, low=low_x + 300, high=high_x - 300))
    for net, x1, y1, x2, y2, rail_layer in block.rails:
        box = block.gbox(x1, y1, x2, y2)
        reach = (box.left + 300, box.right - 300)
        anchors.setdefault(net, []).append(dict(
            kind=rail_layer, y=box.center().y, owner=box, block=block, x=box.center().x, reach=reach,
            low=low_x + 300 if block.trunk else reach[0], high=high_x - 300 if block.trunk else reach[1]))
obstacles = [(net, block.gbox(x1, y1, x2, y2)) for block in blocks for net, x1, y1, x2, y2 in block.obstacles]


def room(span):
    return max(point["low"] for point in span), min(point["high"] for point in span)


# one for the full-width blocks, one per side column
plans = []
for net, points in anchors.items():
    trunk = [point for point in points if point["block"].trunk]
    groups = {}
    for point in points:
        if not point["block"].trunk:
            groups.setdefault(point["block"].column, []).append(point)
    if not trunk and len(groups) > 1:
        fail(f"{net} joins side columns only")
    spans = []
    if trunk and (len(trunk) > 1 or not groups):
        spans.append(trunk)
    for group in groups.values():
        if trunk:
            # nearest full-width anchor with room
            low, high = room(group)
            nearest = min(trunk, key=lambda point: (min(high, point["high"]) - max(low, point["low"]) < 2000,
                                                    min(abs(point["y"] - other["y"]) for other in group)))
            group = group + [nearest]
        spans.append(group)
    labelled = net in PORTS or net in PROBES
    for index, span in enumerate(spans):
        # A gate side gets a spine even with one anchor, for its link.
        if len(span) > 1 or labelled or net.endswith(".g"):
            plans.append(dict(net=net, points=span, labelled=labelled and index == 0,
                              trunk=index == 0 and all(point["block"].trunk for point in span)))
spines = []


def extent(plan):
    low = snap(min(point["y"] for point in plan["points"]))
    high = snap(max(point["y"] for point in plan["points"]))
    return low, max(high, low + 1500) if len(plan["points"]) == 1 else high


def free(net, x, low, high):
    # The outputs keep an empty place on either side, so that no neighbour couples into one only.
    line = pya.Box(x - SPINE // 2, low - PAD // 2, x + SPINE // 2, high + PAD // 2).enlarged(300, 300)
    return (all(owner == net or abs(x - other) >= SPINE_PITCH * (2 if PROBES.count(net) + PROBES.count(owner) else 1)
                or high + 500 < other_low or low - 500 > other_high
                for owner, other, other_low, other_high in spines)
            and all(owner == net or not line.overlaps(box) for owner, box in obstacles))


def fits(plan, x):
    low, high = extent(plan)
    x_min, x_max = room(plan["points"])
    return x_min <= x <= x_max and free(plan["net"], x, low, high)


def draw_spine(plan, x, labelled):
    net, points = plan["net"], plan["points"]
    low, high = extent(plan)
    spines.append((net, x, low, high))

    # The output spines run in Metal4 at the minimum width, further from the rows, with Metal3
    # and Metal4 pads at each anchor.
    raised = net in PROBES
    spine_layer, width = ("Metal4", OUTPUT_TRACK) if raised else ("Metal3", SPINE)
    top.shapes(layer[spine_layer]).insert(pya.Box(x - width // 2, low - PAD // 2, x + width // 2, high + PAD // 2))
    for point in points:
        y = snap(point["y"])
        top.shapes(layer["Via2"]).insert(pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
        if raised:
            top.shapes(layer["Via3"]).insert(pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
            for name in ("Metal3", "Metal4"):
                top.shapes(layer[name]).insert(pya.Box(x - SPINE // 2, y - 250, x + SPINE // 2, y + 250))
        if point["kind"] == "track":
            top.shapes(layer["Metal2"]).insert(pya.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))
            point["owner"].extend(net, x - point["block"].dx)
            continue

        # A rail that ends short of the spine is reached by Metal2 from its last contact.
        contact = min(max(x, point["reach"][0]), point["reach"][1])
        half = 250 if point["kind"] == "Metal1" else PAD // 2
        top.shapes(layer["Metal2"]).insert(pya.Box(min(x, contact) - PAD // 2, y - half, max(x, contact) + PAD // 2, y + half))
        if point["kind"] == "Metal1":
            top.shapes(layer["Via1"]).insert(pya.Box(contact - VIA // 2, y - VIA // 2, contact + VIA // 2, y + VIA // 2))
    if labelled:
        label = "Metal3.pin" if net in PORTS else "Metal3.text"
        if net in PORTS:
            top.shapes(layer[label]).insert(pya.Box(x - SPINE // 2, high - 300, x + SPINE // 2, high + PAD // 2))
        top.shapes(layer[label]).insert(pya.Text(net, pya.Trans(x, high)))


def search(start, test):
    for step in range(60):
        distance = start + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
        if distance >= 0 and test(distance):
            return distance
    return None


# Mirrored nets are placed first, nearest the centre line first. A pair takes one distance on either
# side, and a net that is its own image takes the centre line or two spines at one distance.
trunks = {plan["net"]: plan for plan in plans if plan["trunk"]}
placed = set()
for distance, group in sorted([(d, pair) for pair, d in PAIRS.items()] + [(d, (net,)) for net, d in CENTRED.items()]):
    group = [trunks[net] for net in group if net in trunks]
    if not group:
        continue
    if len(group) == 2:
        left, right = group
        found = search(distance, lambda d: d > 0 and fits(left, -d) and fits(right, d))
        if found is None:
            fail(f"no mirrored places for {left['net']} and {right['net']}")
        draw_spine(left, -found, left["labelled"])
        draw_spine(right, found, right["labelled"])
    else:
        plan = group[0]
        found = search(distance, lambda d: fits(plan, -d) and fits(plan, d))
        if found is None:
            fail(f"no mirrored place for {plan['net']}")
        draw_spine(plan, -found, plan["labelled"])
        if found:
            draw_spine(plan, found, False)
    placed.update(id(plan) for plan in group)

# then the rest, least room first
rest = [plan for plan in plans if id(plan) not in placed]
rest.sort(key=lambda plan: room(plan["points"])[1] - room(plan["points"])[0])
for plan in rest:
    x_min, x_max = room(plan["points"])
    preferred = sum(point["x"] for point in plan["points"]) // len(plan["points"])
    preferred = round(min(max(preferred, x_min), x_max) / SPINE_PITCH) * SPINE_PITCH
    for step in range(400):
        x = preferred + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
        if fits(plan, x):
            break
    else:
        low, high = extent(plan)
        fail(f"no room for a {plan['net']} spine between {x_min} and {x_max}, {low} to {high}: "
             f"{[(n, x) for n, x, l, h in spines if not (high + 500 < l or low - 500 > h)]}")
    draw_spine(plan, x, plan["labelled"])

# Metal4 links
# Each gate side is joined to its net in the gap above the latch. The oa and ob links lie in the
# middle, each between two other links, and the hqb and hq links outside them, each between a link
# and a vss shield. All their spines rise to the top link, so that mirrored links cross mirrored
# spines.
middle = snap(sum(link_band) / 2)
heights = {"hqb": middle - 900, "oa": middle - 300, "ob": middle + 300, "hq": middle + 900}
summit = max(heights.values())
for index, (owner, x, low, high) in enumerate(spines):
    if owner.removesuffix(".g") in heights:
        if not all(abs(x - other) >= SPINE_PITCH or other_high + 500 < high or other_low - 500 > summit
                   for net, other, other_low, other_high in spines if net != owner):
            fail(f"the {owner} spine at {x} meets another on its way up to the links")
        top.shapes(layer["Metal3"]).insert(pya.Box(x - SPINE // 2, high, x + SPINE // 2, summit + PAD // 2))
        spines[index] = (owner, x, low, summit)
crossings = {}
for net, y in heights.items():
    ends = sorted(x for owner, x, low, high in spines if owner in (net, net + ".g"))
    if len(ends) != 2:
        fail(f"{net} has {len(ends)} spines to link")
    for x in ends:
        top.shapes(layer["Via3"]).insert(pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
    top.shapes(layer["Metal4"]).insert(pya.Box(ends[0] - PAD // 2, y - SPINE // 2, ends[1] + PAD // 2, y + SPINE // 2))
    crossings[net] = {(x, owner) for owner, x, low, high in spines
                      if ends[0] - SPINE_PITCH <= x <= ends[1] + SPINE_PITCH and low - PAD // 2 <= y <= high + PAD // 2}
for net in ("ob", "hq"):
    if crossings[net] != {(-x, MIRROR.get(owner, owner)) for x, owner in crossings[MIRROR[net]]}:
        fail(f"the {net} link crosses other spines than its mirror image")

# The shields hide the outer links from the tap below and the capacitors above, which differ.
shields = (middle - 1500, middle + 1500)
ties = sorted(x for owner, x, low, high in spines if owner == "vss" and low <= shields[0] and high >= shields[1])
if len(ties) < 2:
    fail("no vss spines pass the links for their shields")
for y in shields:
    top.shapes(layer["Metal4"]).insert(pya.Box(ties[0] - PAD // 2, y - SPINE // 2, ties[-1] + PAD // 2, y + SPINE // 2))
    for x in ties:
        top.shapes(layer["Via3"]).insert(pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

missing = [net for net in PORTS if net not in anchors]
if missing:
    fail(f"ports with nothing drawn: {missing}")

for block in blocks:
    for channel in block.channels:
        channel.draw()
    block.emit()

# Close the Metal2 notches that the via pads leave along the narrow output tracks.
closed = pya.Region(top.shapes(layer["Metal2"])).merged().sized(104).sized(-104)
top.shapes(layer["Metal2"]).clear()
top.shapes(layer["Metal2"]).insert(closed)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
