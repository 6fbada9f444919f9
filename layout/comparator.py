# Comparator core layout

import os
import sys

import pya

OUTPUT = "build/layout/comparator.gds"
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21}

# Sizes from cells/comparator.spice (w and l in um)
PAIR = dict(w=25, l=0.5, ng=4)
TAIL = dict(w=100, l=0.5, ng=20)
LOAD = dict(w=2.2, l=12.7)             # two segments a load, 25.4 um in all
DIVIDER = dict(w=0.5, l=18)            # four segments a 72 um divider resistor, two for the 36 um xrt
OTA_TAIL = dict(w=1, l=0.5, ng=1)
OTA_PAIR = dict(w=2, l=4, ng=1)
OTA_MIRROR = dict(w=0.5, l=16, ng=1)
DRIVER = dict(w=8, l=0.5, ng=1)
DECAP = dict(w=10, l=5, ng=2)
COMPENSATION = dict(w=20, l=20)
UNIT = dict(w=0.5, l=5, ng=1)
SWITCHES = dict(w=0.3, l=0.13, ng=2)   # a unit's two 0.15 um switches as two fingers on its drain
INVERTER_P = dict(w=0.5, l=0.13, ng=1)
INVERTER_N = dict(w=0.3, l=0.13, ng=1)
LATCH_PAIR = dict(w=4, l=0.3, ng=2)
LATCH_TAIL = dict(w=4, l=0.13, ng=2)
CLOCK_P = dict(w=2, l=0.13, ng=2)
CLOCK_N = dict(w=1, l=0.13, ng=2)
CROSS_P = dict(w=2, l=0.13, ng=1)
GATE_1U = dict(w=1, l=0.13, ng=1)      # cross NMOS, NAND devices, set and buffer PMOS
GATE_HALF = dict(w=0.5, l=0.13, ng=1)  # reset switches, set and buffer NMOS
LATCH_CAP = dict(w=4, l=4)

# Mirrored nets, left one first. A name ending in ".g" is the far gate side of a cross-coupled net.
SWAP = {}
for left, right in [("inp", "inn"), ("outn", "outp"), ("xa", "xb"), ("oa", "ob"), ("oab", "obb"), ("hq", "hqb"),
                    ("n2", "n1"), ("cmpb", "cmp"), ("ob.g", "oa.g"), ("hqb.g", "hq.g")]:
    SWAP[left], SWAP[right] = right, left
EDGE = {"vdda": 40.0, "vss": 40.6}     # supply spines at both edges


def fail(message):
    # klayout -zz exits with status 0 on a SystemExit that carries a message, so exit with a number.
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def nm(value):
    return int(round(value * 200)) * 5


if os.path.exists(OUTPUT):
    os.remove(OUTPUT)
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
core = layout.create_cell("comparator")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
owned = {name: [] for name in SPACING}
lanes = {}
edges = {"vdda": set(), "vss": set()}
pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        values = {name: f"{value:g}u" if name in ("w", "l") else str(value) for name, value in params.items()}
        pcells[key] = layout.create_cell(kind, "SG13_dev", values)
        if pcells[key] is None:
            fail(f"PCell {kind} not found: is KLAYOUT_PATH set to the kit's klayout folder?")
    return pcells[key]


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def place(cell, x, y, rotation=pya.Trans.R0):
    core.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, nm(x), nm(y))))


def rect(name, x1, y1, x2, y2, net=None):
    box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    core.shapes(layer[name]).insert(box)
    if net and name in owned:
        owned[name].append((net.split(".")[0], box))


def cut(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(number, x, y, net, flat=False):
    # Metal1 and Metal2 pads sit on stubs and lanes. Upper pads are 0.5 um long for the area rule,
    # and lie along a Metal4 link when flat.
    cut(f"Via{number}", x, y, 0.19)
    for name in (f"Metal{number}", f"Metal{number + 1}"):
        if name in ("Metal1", "Metal2"):
            half = (0.145, 0.145)
        else:
            half = (0.25, 0.15) if flat and name == "Metal4" else (0.15, 0.25)
        rect(name, x - half[0], y - half[1], x + half[0], y + half[1], net)


def lane(net, y, *xs):
    lanes.setdefault((net, round(y, 3)), []).extend(xs)


def stub(net, x, y1, y2):
    rect("Metal1", x - 0.08, y1, x + 0.08, y2, net)
    via(1, x, y2, net)
    lane(net, y2, x)


def spine(net, x, ys, ends=()):
    # Metal3 with vias onto the net's lanes at ys; ends only stretch it
    rect("Metal3", x - 0.15, min([*ys, *ends]) - 0.25, x + 0.15, max([*ys, *ends]) + 0.25, net)
    for y in ys:
        via(2, x, y, net)
        lane(net, y, x)


def label(net, x, y):
    # outp and outn are probes, text only
    name = "Metal3.text" if net in ("outp", "outn") else "Metal3.pin"
    if name == "Metal3.pin":
        rect(name, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    core.shapes(layer[name]).insert(pya.Text(net, pya.Trans(nm(x), nm(y))))


def to_edges(net, y, rail=None):
    # Run a lane, or a Metal1 rail that spans rail, out to the supply's edge spines.
    for side in (-1, 1):
        if rail:
            rect("Metal1", side * rail, y - 0.18, side * (EDGE[net] - 0.2), y + 0.18, net)
            via(1, side * (EDGE[net] - 0.45), y, net)
        lane(net, y, side * EDGE[net])
        edges[net].add(y)


def tap(kind, net, x1, y1, x2, y2):
    # a substrate (p) or well (n) tie 0.48 um across, with a contact every 0.5 um along it
    rect("Activ", x1, y1, x2, y2)
    along = x2 - x1 >= y2 - y1
    length = x2 - x1 if along else y2 - y1
    count = int((length - 0.34) / 0.5) + 1
    for index in range(count):
        offset = (length - (count - 1) * 0.5) / 2 + index * 0.5
        cut("Cont", *((x1 + offset, (y1 + y2) / 2) if along else ((x1 + x2) / 2, y1 + offset)), 0.16)
    rect("Metal1", *((x1, y1 + 0.06, x2, y2 - 0.06) if along else (x1 + 0.06, y1 - 0.1, x2 - 0.06, y2 + 0.1)), net)
    if kind == "p":
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def mos(kind, size, x, y, gate, strips, sd_lanes, gate_lanes, flip=False, axis=None):
    # A MOS PCell with its active's lower left at (x, y), or its mirror image about x = axis. Each
    # strip runs to its lane, and a poly bar joins the fingers above (below when flipped).
    cell = pcell(kind, **size)
    height = boxes(cell, "Activ")[-1].height() / 1000
    metal, fingers = boxes(cell, "Metal1"), boxes(cell, "GatPoly")
    if len(strips) != len(metal):
        fail(f"{kind} at {x}, {y}: {len(strips)} nets for {len(metal)} strips")

    def along(offset):
        return 2 * axis - (x + offset) if axis is not None else x + offset

    def across(offset):
        return y + height - offset if flip else y + offset

    rotation = [[pya.Trans.R0, pya.Trans.M90], [pya.Trans.M0, pya.Trans.R180]][flip][axis is not None]
    place(cell, along(0), across(0), rotation)
    for box, net in zip(metal, strips):
        centre = along(box.center().x / 1000)
        rect("Metal1", centre - 0.08, across(box.bottom / 1000), centre + 0.08, across(box.top / 1000), net)
        stub(net, centre, across(height / 2), sd_lanes[net])

    # gate bar
    x1, x2 = fingers[0].left / 1000, fingers[-1].right / 1000
    if x2 - x1 < 0.3:
        x1, x2 = (x1 + x2) / 2 - 0.15, (x1 + x2) / 2 + 0.15
    rect("GatPoly", along(x1), across(height + 0.18), along(x2), across(height + 0.5))
    for finger in fingers:
        rect("GatPoly", along(finger.left / 1000), across(height), along(finger.right / 1000), across(height + 0.18))
    count = max(1, int((x2 - x1 + 0.04) / 0.34))
    first = (x1 + x2) / 2 - (count * 0.34 - 0.18) / 2
    for index in range(count):
        cut("Cont", along(first + index * 0.34 + 0.08), across(height + 0.34), 0.16)
    rect("Metal1", along(min(x1, first - 0.07)), across(height + 0.21),
         along(max(x2, first + count * 0.34 - 0.11)), across(height + 0.47), gate)
    stub(gate, along((x1 + x2) / 2), across(height + 0.34), gate_lanes[gate])


def row(kind, y, devices, sd_lanes, gate_lanes, flip=False, centre=(), swap=SWAP):
    # Draw the left half, then its mirror image with the names swapped, then the centre devices.
    for x, size, gate, strips in devices:
        mos(kind, size, x, y, gate, strips, sd_lanes, gate_lanes, flip)
        mos(kind, size, x, y, swap.get(gate, gate), [swap.get(net, net) for net in strips], sd_lanes, gate_lanes,
            flip, axis=0)
    for x, size, gate, strips in centre:
        mos(kind, size, x, y, gate, strips, sd_lanes, gate_lanes, flip)


def channel(base, step, groups):
    # lane heights, the first group of nets nearest the row
    return {net: round(base + step * index, 3) for index, group in enumerate(groups) for net in group}


def twist(left, right, spine_x, gate_x, low, high, level=4):
    # Join two mirrored nets to their far halves on two tracks, crossing once at the centre line. The
    # left net steps over in Metal3 at -0.7 um, the right one turns up on the centre line, so each
    # spends half its way on either track. Metal4 links get vias at their ends.
    straight, number, half = f"Metal{level}", 3 if level == 4 else 2, 0.15 if level == 4 else 0.145
    ends = [(-spine_x, low, left), (spine_x, low, right), (gate_x, high, left), (-gate_x, high, right)]
    for x, y, net in (ends if level == 4 else []) + [(-0.7, low, left), (0.7, high, left)]:
        via(number, x, y, net, flat=True)
    rect(straight, -spine_x, low - half, -0.7, low + half, left)
    rect("Metal3", -0.85, low, -0.55, high + half, left)
    rect("Metal3", -0.85, high - half, 0.85, high + half, left)
    rect(straight, 0.7, high - half, gate_x, high + half, left)
    rect(straight, 0, low - half, spine_x, low + half, right)
    rect(straight, -0.15, low - half, 0.15, high + half, right)
    rect(straight, -gate_x, high - half, 0, high + half, right)


# Reference tier: divider and xrt, compensation capacitor, amplifier and bit inverters
print("drawing the reference tier")
tap("p", "vss", -38.6, -1.2, 38.6, -0.72)
to_edges("vss", -0.96, rail=38.6)
BELOW_N = channel(24.0, 0.5, [["vref", "mir", "amp_out"], ["quarter"], ["sense"], ["unit_gate"],
                              [f"trimb{bit}" for bit in range(5)], ["vss"]])
BETWEEN = channel(36.0, 0.5, [[f"trim{bit}" for bit in range(5)] + ["unit_gate", "quarter", "sense", "amp_in"],
                              ["mir"], ["vbp"]])
ABOVE_P = channel(43.9, 0.5, [["vdda"], [f"trimb{bit}" for bit in range(5)] + ["ota"], ["mir", "amp_out"]])

# Resistor chain from vref: 12 segments to quarter, 4 to vss (the divider), then 2 for xrt to sense.
# Segments join at the bottom after an even segment and at the top after an odd one.
resistor = pcell("rhigh", w=DIVIDER["w"], l=DIVIDER["l"], b=0)
heads = sorted(boxes(resistor, "Metal1"), key=lambda box: box.bottom)
taps = {0: "vref", 12: "quarter", 16: "vss", 17: "sense"}
for index in range(18):
    x = -38.5 + index
    place(resistor, x, 1.0)
    if index < 17:
        head = heads[-1] if index % 2 else heads[0]
        rect("Metal1", x + head.left / 1000, 1.0 + head.bottom / 1000, x + 1 + head.right / 1000, 1.0 + head.top / 1000)
    if index in taps:
        stub(taps[index], x + 0.25, 1.0 + heads[-1].center().y / 1000, BELOW_N[taps[index]])
for name, margin in (("pSD", 0.18), ("nSD", 0.18), ("EXTBlock", 0.2)):
    rect(name, -38.5 - margin, 0.39, -21.0 + margin, 19.61)
rect("SalBlock", -38.7, 1.0, -20.8, 19.0)
spine("vref", -37.6, [BELOW_N["vref"]], ends=[BELOW_N["vref"] + 1.0])
label("vref", -37.6, BELOW_N["vref"] + 1.0)

# Compensation capacitor: bottom plate to vss at its corner, top plate up through a Metal5 island
place(pcell("cmim", **COMPENSATION), 17.5, 1.0)
rect("TopMetal1", 26.68, 20.0, 28.32, 23.2)
cut("TopVia1", 27.5, 22.5, 0.42)
rect("Metal5", 27.0, 22.0, 28.0, 23.0)
for x, y, net in ((17.2, 21.3, "vss"), (27.5, 22.5, "amp_out")):
    via(4, x, y, net)
    via(3, x, y, net)
    spine(net, x, [BELOW_N[net]] + ([ABOVE_P[net]] if net == "amp_out" else []), ends=[y])
label("amp_out", 27.5, 30.0)

# Bit inverters sit between their trim and trimb spines (centre + 0.9 and - 0.9 um), which keep
# 5.4 um or more from the outn spine.
INVERTERS = {4: -17.1, 3: -20.7, 2: -24.3, 1: -27.9, 0: -31.5}
for bit, centre in INVERTERS.items():
    mos("nmos", INVERTER_N, centre - 0.405, 27.2, f"trim{bit}", [f"trimb{bit}", "vss"], BELOW_N, BETWEEN)
    mos("pmos", INVERTER_P, centre - 0.405, 38.2, f"trim{bit}", [f"trimb{bit}", "vdda"], ABOVE_P, BETWEEN, flip=True)

# Amplifier: the pair and the mirror each mirrored about x = 17.48
mos("nmos", OTA_MIRROR, 0.5, 27.2, "mir", ["vss", "mir"], BELOW_N, BETWEEN)
mos("nmos", OTA_MIRROR, 0.5, 27.2, "mir", ["vss", "amp_out"], BELOW_N, BETWEEN, axis=17.48)
mos("nmos", DRIVER, 35.2, 27.2, "amp_in", ["sense", "unit_gate"], BELOW_N, BETWEEN)
mos("pmos", DECAP, -1.2, 38.2, "unit_gate", ["vdda"] * 3, ABOVE_P, BETWEEN, flip=True)
mos("pmos", OTA_TAIL, 10.5, 38.2, "vbp", ["vdda", "ota"], ABOVE_P, BETWEEN, flip=True)
mos("pmos", OTA_PAIR, 12.5, 38.2, "quarter", ["mir", "ota"], ABOVE_P, BETWEEN, flip=True)
mos("pmos", OTA_PAIR, 12.5, 38.2, "sense", ["amp_out", "ota"], ABOVE_P, BETWEEN, flip=True, axis=17.48)
rect("NWell", -33.0, 37.8, 23.0, 45.5)
rect("pSD", -1.38, 37.9, 22.64, 43.5)
for x in (-34.0, -15.0, -1.1, 36.9):
    tap("p", "vss", x, 27.2, x + 0.48, 28.2)
    stub("vss", x + 0.24, 27.7, BELOW_N["vss"])
spine("quarter", 14.0, [BELOW_N["quarter"], BETWEEN["quarter"]])
spine("sense", 21.0, [BELOW_N["sense"], BETWEEN["sense"]])
spine("mir", 12.0, [BELOW_N["mir"], BETWEEN["mir"], ABOVE_P["mir"]])
spine("amp_in", 36.6, [BETWEEN["amp_in"]], ends=[BETWEEN["amp_in"] + 1.0])
label("amp_in", 36.6, BETWEEN["amp_in"] + 1.0)
to_edges("vss", BELOW_N["vss"])
to_edges("vdda", ABOVE_P["vdda"])


# Trim unit array
# One row of 42 columns at a 1.8 um pitch, mirrored about the centre line, with spine gaps on the
# multiples of 1.8 um. Each group takes both columns at one distance from the centre line, so the
# centroids of every bit (bit 0 with the extra unit h) and of the reference units lie on it, and
# dummies close both ends. Every unit is drawn alike, with no metal over its gate but the unit_gate
# rail, which crosses every gate at the same place. The output lanes change places at the centre
# line, so that outp and outn see the same neighbours. They run 1.8 um apart with no shield: at
# 0.5 um between vss shields they put 30 fF between outp and outn and 26 fF on vss, which slowed
# the preamp's settling at ss_cold past its row.
print("drawing the unit array")
Yu = 47.0
Ys = Yu + 9.0
LOW, HIGH = Yu + 6.55, Yu + 8.35
ORDER = "04r3424r34143r4243r4"     # groups at x = +-(0.9 + 1.8 k), k = 0 to 19; 0 is bit 0 left, h right
for group, count in (("4", 8), ("3", 4), ("2", 2), ("1", 1), ("r", 4), ("0", 1)):
    if ORDER.count(group) != count:
        fail(f"unit order has {ORDER.count(group)} pairs of group {group}, not {count}")
UNIT_LANES = channel(Ys + 1.4, 0.5, [[name] for bit in (4, 3, 2, 1, 0) for name in (f"trim{bit}", f"trimb{bit}")]
                     + [["vdda"]])
OUTPUT_LANES = {"outn": LOW, "outp": LOW}     # the low lane on the side of each output's spine
unit, switches = pcell("pmos", **UNIT), pcell("nmos", **SWITCHES)
tap("n", "vdda", -37.3, Yu - 1.3, 37.3, Yu - 0.82)
rect("Metal1", -39.75, Yu - 1.24, 39.75, Yu + 0.3, "vdda")
for side in (-1, 1):
    via(1, side * 39.55, Yu - 0.5, "vdda")
to_edges("vdda", Yu - 0.5)
rect("NWell", -37.6, Yu - 1.6, 37.6, Yu + 6.0)

for side in (-1, 1):
    for distance in range(21):
        x0 = side * (0.9 + 1.8 * distance)
        group = "dummy" if distance == 20 else "h" if ORDER[distance] == "0" and side > 0 else ORDER[distance]
        place(unit, x0 + 0.25, Yu, pya.Trans.R90)

        # gate head, on the side away from the centre line
        head = x0 + side * 0.7
        net = "vdda" if group == "dummy" else "unit_gate"
        rect("GatPoly", x0 + side * 0.43, Yu + 2.69, x0 + side * 0.85, Yu + 2.99)
        cut("Cont", head, Yu + 2.84, 0.16)
        rect("Metal1", head - 0.145, Yu + 2.67, head + 0.145, Yu + 3.01, net)
        if group != "dummy":
            via(1, head, Yu + 2.84, net)
            lane("unit_gate", Yu + 2.84, head)
        if group in ("r", "dummy"):
            # drain to the gate (reference diode) or to vdda (dummy)
            rect("Metal1", x0 - side * 0.25, Yu + 5.45, head + side * 0.08, Yu + 5.61, net)
            rect("Metal1", head - 0.08, Yu + (0.2 if group == "dummy" else 2.9), head + 0.08, Yu + 5.61, net)
            continue

        # switch pair on the drain: the outp side towards the centre line
        rect("Metal1", x0 - 0.08, Yu + 5.45, x0 + 0.08, Ys + 0.2, f"d{side}_{distance}")
        place(switches, x0 - 0.72, Ys)
        stub("outp", x0 - side * 0.57, Ys + 0.15, LOW if side > 0 else HIGH)
        stub("outn", x0 + side * 0.57, Ys + 0.15, LOW if side < 0 else HIGH)
        gates = ("vss", "vdda") if group == "h" else (f"trim{group}", f"trimb{group}")
        for finger, net in zip((x0 - side * 0.285, x0 + side * 0.285), gates):
            rect("GatPoly", finger - 0.065, Ys + 0.3, finger + 0.065, Ys + 0.48)
            rect("GatPoly", finger - 0.15, Ys + 0.48, finger + 0.15, Ys + 0.8)
            cut("Cont", finger, Ys + 0.64, 0.16)
            rect("Metal1", finger - 0.13, Ys + 0.51, finger + 0.13, Ys + 0.77, net)
            if net == "vss":
                rect("Metal1", finger - 0.08, Ys + 0.6, finger + 0.08, Ys + 7.1, net)
            else:
                stub(net, finger, Ys + 0.64, UNIT_LANES[net])

twist("outn", "outp", 1.8, 1.8, LOW, HIGH, level=2)
lane("outn", HIGH, 37.47)
lane("outp", HIGH, -37.47)
tap("p", "vss", -37.3, Ys + 7.0, 37.3, Ys + 7.48)
to_edges("vss", Ys + 7.24, rail=37.3)
to_edges("vdda", UNIT_LANES["vdda"])
for bit, centre in INVERTERS.items():
    spine(f"trim{bit}", centre + 0.9, [BETWEEN[f"trim{bit}"], UNIT_LANES[f"trim{bit}"]])
    spine(f"trimb{bit}", centre - 0.9, [BELOW_N[f"trimb{bit}"], ABOVE_P[f"trimb{bit}"], UNIT_LANES[f"trimb{bit}"]])
    label(f"trim{bit}", centre + 0.9, BETWEEN[f"trim{bit}"])
spine("unit_gate", 3.6, [BELOW_N["unit_gate"], BETWEEN["unit_gate"], Yu + 2.84])


# Loads
# Each load is two 12.7 um segments in series, outn's at +-1.35 um and outp's at +-4.05 um, so both
# centroids lie on the centre line. They join under the row, the inner pair inside the outer one.
print("drawing the loads")
Yb = 67.1
LOADS = [(-6.75, "vss", "vss"), (-4.05, "outer", "vss"), (-1.35, "inner", "outn"),
         (1.35, "inner", "vss"), (4.05, "outer", "outp"), (6.75, "vss", "vss")]
LOAD_LANES = {"inner": Yb - 1.1, "outer": Yb - 1.6, "outn": Yb + 14.4, "outp": Yb + 14.4}
lane("outp", Yb + 14.4, 1.05)     # over as many vss stubs as outn
load = pcell("rhigh", w=LOAD["w"], l=LOAD["l"], b=0)
load_heads = sorted(boxes(load, "Metal1"), key=lambda box: box.bottom)
for centre, bottom, upper in LOADS:
    place(load, centre - 1.1, Yb)
    for net, head, tie in ((bottom, load_heads[0], Yb - 2.3), (upper, load_heads[-1], Yb + 15.2)):
        y = Yb + head.center().y / 1000
        rect("Metal1", centre - 1.08, Yb + head.bottom / 1000, centre + 1.08, Yb + head.top / 1000, net)
        if net == "vss":
            rect("Metal1", centre - 0.3, y, centre + 0.3, tie, net)
        else:
            stub(net, centre, y, LOAD_LANES[net])
for name, margin in (("pSD", 0.18), ("nSD", 0.18), ("EXTBlock", 0.2)):
    rect(name, -7.85 - margin, Yb - 0.61, 7.85 + margin, Yb + 13.31)
rect("SalBlock", -8.05, Yb, 8.05, Yb + 12.7)
tap("p", "vss", -9.33, Yb - 2.6, 9.33, Yb - 2.12)
tap("p", "vss", -9.33, Yb + 15.0, 9.33, Yb + 15.48)
for x in (-9.33, 8.85):
    tap("p", "vss", x, Yb - 2.12, x + 0.48, Yb + 15.0)
to_edges("vss", Yb + 15.24, rail=9.33)


# Input quad
# The upper row is the lower one with its halves exchanged, so each input's devices lie on a
# diagonal. Each row's drains take the two lanes nearest it, and every output lane runs the full
# width, beside the tail lane for the same length. The well (tail) is tapped at both ends.
print("drawing the input quad")
Yq = 85.7
QUAD_LOWER = [(-4.32, PAIR, "inp", ["tail", "outn", "tail", "outn", "tail"])]
QUAD_UPPER = [(-4.32, PAIR, "inn", ["tail", "outp", "tail", "outp", "tail"])]
QUAD_MIDDLE = {"outn": Yq + 6.85, "outp": Yq + 7.35, "tail": Yq + 7.85}
QUAD_MIDDLE_UPPER = {"outn": Yq + 8.35, "outp": Yq + 8.85, "tail": Yq + 7.85}
row("pmos", Yq, QUAD_LOWER, QUAD_MIDDLE, {"inp": Yq - 1.1, "inn": Yq - 1.1}, flip=True)
row("pmos", Yq + 9.45, QUAD_UPPER, QUAD_MIDDLE_UPPER, {"inp": Yq + 17.3, "inn": Yq + 17.3})
for net in ("outn", "outp"):
    for lanes_of_row in (QUAD_MIDDLE, QUAD_MIDDLE_UPPER):
        lane(net, lanes_of_row[net], -10.8, 10.8)
for side in (-1, 1):
    tap("n", "tail", side * 5.14 - 0.24, Yq, side * 5.14 + 0.24, Yq + 15.7)
    via(1, side * 5.14, QUAD_MIDDLE["tail"], "tail")
    lane("tail", QUAD_MIDDLE["tail"], side * 5.14)
rect("NWell", -5.7, Yq - 0.35, 5.7, Yq + 16.05)
tap("p", "vss", -7.18, Yq - 2.2, 7.18, Yq - 1.72)
tap("p", "vss", -7.18, Yq + 17.9, 7.18, Yq + 18.38)
for x in (-7.18, 6.7):
    tap("p", "vss", x, Yq - 1.72, x + 0.48, Yq + 17.9)
to_edges("vss", Yq + 18.14, rail=7.18)
spine("inp", -7.9, [Yq - 1.1, Yq + 16.7])
spine("inn", 7.9, [Yq - 1.1, Yq + 16.7])
twist("inp", "inn", 7.9, 2.41, Yq + 16.7, Yq + 17.3, level=2)
label("inp", -7.9, Yq - 1.1)
label("inn", 7.9, Yq - 1.1)

# Tie distances: the quad's well taps lie 0.58 um from its outer devices and its substrate ring
# 2.38 um beside, 1.72 um below and 2.2 um above them. The load ring lies 1.0 um beside the dummy
# segments, 2.12 um below and 2.3 um above the bodies. The unit well tap lies 0.82 um below the
# units and the substrate tie 6.7 um above the switches; the amplifier pair is 5.5 um from the
# unit well tap, the mirror within 2.5 um of a substrate tie.


# Preamplifier tail, 20 fingers centred on a vdda strip
print("drawing the tail")
Yt = 105.5
mos("pmos", TAIL, -8.95, Yt, "vbp", ["vdda" if index % 2 == 0 else "tail" for index in range(21)],
    {"tail": Yt - 0.6, "vdda": Yt - 1.1}, {"vbp": Yt + 6.1})
to_edges("vdda", Yt - 1.1)
tap("n", "vdda", -9.6, Yt + 6.8, 9.6, Yt + 7.28)
to_edges("vdda", Yt + 7.04, rail=9.6)
rect("NWell", -9.9, Yt - 0.35, 9.9, Yt + 7.6)
for side in (-1, 1):
    spine("tail", side * 5.8, [QUAD_MIDDLE["tail"], Yt - 0.6])
spine("vbp", 25.2, [BETWEEN["vbp"], Yt + 6.1])
label("vbp", 25.2, Yt + 6.1)


# Latch
# Rows from the bottom: StrongARM inputs (gates below), set inverters, NAND latch and buffers in PMOS,
# then every NMOS. Mirrored nets share a lane at one height, and their spines lie at equal distances
# from the centre line: oa 1.6, xa 2.8, ob.g 3.4, hq 4.0, hqb.g 4.6, oab 5.2 and cmpb 5.8 um to the
# left. clkb runs on the centre line and latch on two spines at +-0.6 um.
print("drawing the latch")
Yi = 115.0
INPUT_GATES = channel(Yi - 0.9, -0.5, [["outn", "outp"], ["ob.g", "oa.g"], ["clkb"]])
LATCH_LOW = channel(Yi + 2.6, 0.5, [["latch_tail"], ["xa", "xb"], ["oa", "ob"], ["vdda"], ["cmpb", "cmp"],
                                    ["hq", "hqb"], ["oab", "obb"], ["clkb"]])
LATCH_MIDDLE = channel(Yi + 8.9, 0.5, [["latch"], ["hqb.g", "hq.g"], ["oa", "ob"], ["oab", "obb"], ["hq", "hqb"]])
LATCH_NMOS = channel(Yi + 11.4, 0.5, [["oa", "ob"], ["oab", "obb"], ["hq", "hqb"], ["vss"], ["clkb"], ["xa", "xb"],
                                      ["cmpb", "cmp"], ["n2", "n1"]])
LATCH_HIGH = channel(Yi + 17.4, 0.5, [["latch"], ["clkb"], ["ob.g", "oa.g"], ["oa", "ob"], ["oab", "obb"],
                                      ["hqb.g", "hq.g"], ["hq", "hqb"]])
row("pmos", Yi, [(-4.33, CROSS_P, "ob.g", ["oa", "xa"]),
                 (-2.92, LATCH_PAIR, "outn", ["latch_tail", "xa", "latch_tail"])],
    LATCH_LOW, INPUT_GATES, flip=True, centre=[(-0.66, LATCH_TAIL, "clkb", ["vdda", "latch_tail", "vdda"])])
row("pmos", Yi + 6.8, [(-6.3, GATE_1U, "hq", ["vdda", "cmpb"]), (-4.89, GATE_1U, "hqb.g", ["hq", "vdda"]),
                       (-3.48, GATE_1U, "oab", ["vdda", "hq"]), (-2.07, GATE_1U, "oa", ["oab", "vdda"])],
    LATCH_LOW, LATCH_MIDDLE, centre=[(-0.66, CLOCK_P, "latch", ["vdda", "clkb", "vdda"])])
row("nmos", Yi + 15.5, [(-10.53, GATE_HALF, "hq", ["vss", "cmpb"]), (-9.12, GATE_1U, "hqb.g", ["vss", "n2"]),
                        (-7.71, GATE_1U, "oab", ["n2", "hq"]), (-6.3, GATE_HALF, "oa", ["oab", "vss"]),
                        (-4.89, GATE_HALF, "clkb", ["oa", "vss"]), (-3.48, GATE_1U, "ob.g", ["vss", "oa"]),
                        (-2.07, GATE_HALF, "clkb", ["xa", "vss"])],
    LATCH_NMOS, LATCH_HIGH, centre=[(-0.66, CLOCK_N, "latch", ["vss", "clkb", "vss"])])
rect("NWell", -7.7, Yi - 0.4, 7.7, Yi + 8.2)
rect("pSD", -4.51, Yi - 0.3, 4.51, Yi + 2.3)
rect("pSD", -6.48, Yi + 6.5, 6.48, Yi + 8.1)
for side in (-1, 1):
    tap("n", "vdda", side * 7.14 - 0.24, Yi, side * 7.14 + 0.24, Yi + 7.8)
    via(1, side * 7.14, LATCH_LOW["vdda"], "vdda")
    lane("vdda", LATCH_LOW["vdda"], side * 7.14)
to_edges("vdda", LATCH_LOW["vdda"])
to_edges("vss", LATCH_NMOS["vss"])
tap("p", "vss", -11.0, Yi + 21.1, 11.0, Yi + 21.58)
to_edges("vss", Yi + 21.34, rail=11.0)

# spines of the left half and their mirror images, and the links of the cross-coupled nets
LINKS = [Yi + 22.1, Yi + 22.8, Yi + 23.5, Yi + 24.2]
Yc = Yi + 25.4
for side, name in ((-1, lambda net: net), (1, lambda net: SWAP.get(net, net))):
    spine(name("xa"), side * 2.8, [LATCH_LOW["xa"], LATCH_NMOS["xa"]], ends=[Yc + 5.9])
    spine(name("oa"), side * 1.6, [grid["oa"] for grid in (LATCH_LOW, LATCH_MIDDLE, LATCH_NMOS, LATCH_HIGH)],
          ends=[LINKS[0]])
    spine(name("ob.g"), side * 3.4, [INPUT_GATES["ob.g"], LATCH_HIGH["ob.g"]], ends=[LINKS[1]])
    spine(name("hq"), side * 4.0, [grid["hq"] for grid in (LATCH_LOW, LATCH_MIDDLE, LATCH_NMOS, LATCH_HIGH)],
          ends=[LINKS[2]])
    spine(name("hqb.g"), side * 4.6, [LATCH_MIDDLE["hqb.g"], LATCH_HIGH["hqb.g"]], ends=[LINKS[3]])
    spine(name("oab"), side * 5.2, [grid["oab"] for grid in (LATCH_LOW, LATCH_MIDDLE, LATCH_NMOS, LATCH_HIGH)])
    spine(name("cmpb"), side * 5.8, [LATCH_LOW["cmpb"], LATCH_NMOS["cmpb"]])
    label(name("cmpb"), side * 5.8, LATCH_NMOS["cmpb"])
    spine("latch", side * 0.6, [LATCH_MIDDLE["latch"], LATCH_HIGH["latch"]])
spine("clkb", 0, [INPUT_GATES["clkb"], LATCH_LOW["clkb"], LATCH_NMOS["clkb"], LATCH_HIGH["clkb"]])
label("latch", -0.6, LATCH_HIGH["latch"])
twist("oa", "ob", 1.6, 3.4, LINKS[0], LINKS[1])
twist("hq", "hqb", 4.0, 4.6, LINKS[2], LINKS[3])
for net, x in (("outn", -10.8), ("outp", 10.8)):
    spine(net, x, [OUTPUT_LANES[net], LOAD_LANES[net], QUAD_MIDDLE[net], QUAD_MIDDLE_UPPER[net], INPUT_GATES[net]])
    label(net, x, QUAD_MIDDLE[net])

# Integration capacitors: top plates up to xa and xb, bottom plates out to the vss edge spines in Metal5
for side, net in ((-1, "xa"), (1, "xb")):
    place(pcell("cmim", **LATCH_CAP), side * 2.8 - 2.0, Yc)
    rect("TopMetal1", side * 2.8 - 0.82, Yc + 3.0, side * 2.8 + 0.82, Yc + 6.6)
    cut("TopVia1", side * 2.8, Yc + 5.9, 0.42)
    rect("Metal5", side * 2.8 - 0.5, Yc + 5.4, side * 2.8 + 0.5, Yc + 6.4)
    rect("Metal5", side * 4.6, Yc + 1.5, side * EDGE["vss"], Yc + 2.5)
    for x, y, owner in ((side * 2.8, Yc + 5.9, net), (side * EDGE["vss"], Yc + 2.0, "vss")):
        via(4, x, y, owner)
        via(3, x, y, owner)


# Supply spines, lanes at least 0.5 um long for the Metal2 area rule, and a check that no two nets
# touch or come closer than the spacing rule on the routing layers
for net, ys in edges.items():
    for side in (-1, 1):
        spine(net, side * EDGE[net], sorted(ys), ends=[Yc + 2.0])
    label(net, -EDGE[net], Yi + 20.0)
for (net, y), xs in lanes.items():
    low, high = min(xs) - 0.145, max(xs) + 0.145
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    rect("Metal2", low, y - 0.145, high, y + 0.145, net)

print("checking routing")
problems = []
for name, spacing in SPACING.items():
    nets = {}
    for net, box in owned[name]:
        nets.setdefault(net, pya.Region()).insert(box)
    for net, region in nets.items():
        halo = region.merged().sized(nm(spacing) - 1)
        others = [other for other, shapes in nets.items() if other != net and halo.interacting(shapes).count()]
        if others:
            box = halo.interacting(nets[others[0]]).bbox()
            problems.append(f"{name}: {net} meets {others} near ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")
if problems:
    fail("\n  ".join([f"{len(problems)} routing clashes"] + problems[:30]))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = core.dbbox()
print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
