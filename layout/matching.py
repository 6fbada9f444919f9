# Matching of the drawn core

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import couplings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout" / "comparator.gds"
KIT_LVS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# The kit's deck names nets from text on the .text purpose (datatype 25) only, while the core's
# ports are labelled on the pin purpose (datatype 2), so the labels are copied across first.
PIN, TEXT = 2, 25

UNIT_SIZE = (0.5e-6, 5e-6)
TRIM_PORTS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
# groups of the unit array whose centroid must sit on the array's, with their unit counts
TRIM_GROUPS = {"bit0_extra": 2, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16, "reference": 8}

FLOATING = "unnamed"
CENTRE_UNITS = [("xtrim_d0_0", "xtrim_dh")]
MAGIC_NAME = re.compile(r"net_n?\d+_")

DEVICE = re.compile(r"^\*\s+device instance \$(\d+)\s+\S+\s+\S+\s+(-?[\d.]+),(-?[\d.]+)\s+(\S+)")


class MatchingError(Exception):
    pass


def copy_labels(source, target):
    """Write a copy of the layout with every pin-purpose text also on the text purpose."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    copied = 0
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.datatype != PIN:
            continue
        text_layer = layout.layer(info.layer, TEXT)
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    cell.shapes(text_layer).insert(shape.text)
                    copied += 1
    layout.write(str(target))
    return copied


def extract(layout, folder):
    """Run the kit's KLayout extraction and return the text of its netlist, with device positions."""
    if not layout.exists():
        raise MatchingError(f"no layout at {layout}")
    if not KIT_LVS.exists():
        raise MatchingError(f"no kit LVS script at {KIT_LVS}")
    labelled = folder / "labelled.gds"
    copied = subprocess.run([PYTHON, __file__, "--copy-labels", str(layout), str(labelled)],
                            capture_output=True, text=True)
    if copied.returncode != 0:
        raise MatchingError(f"copying labels failed: {copied.stderr.strip()}")
    print(copied.stdout.strip(), flush=True)

    run = folder / "extraction"
    command = [PYTHON, str(KIT_LVS), f"--layout={labelled}", f"--run_dir={run}", "--topcell=comparator",
               "--net_only", "--spice_comments", "--no_simplify"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "extraction.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MatchingError(f"kit extraction exited with {result.returncode}, see {folder / 'extraction.log'}")
    netlist = run / f"{labelled.stem}_extracted.cir"
    if not netlist.exists():
        raise MatchingError(f"kit extraction wrote no netlist in {run}")
    return netlist.read_text()


def number(text):
    return couplings.value(text)


def read_devices(text):
    """Devices of the flat extraction: kind, model, nets, w, l and position (um)."""
    positions = {}
    devices = []
    lines = couplings.lines_of(text)
    for line_number, line in lines:
        match = DEVICE.match(line)
        if match:
            positions[match.group(1)] = (float(match.group(2)), float(match.group(3)))
            continue
        if line.startswith("*") or line.startswith("."):
            continue
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            raise MatchingError(f"line {line_number}: hierarchy in a flat extraction: {line}")
        if kind not in "MRC" or not fields[0][1:].startswith("$"):
            raise MatchingError(f"line {line_number}: unread line: {line}")
        identifier = fields[0][2:]
        if identifier not in positions:
            raise MatchingError(f"line {line_number}: device {fields[0]} has no position comment")
        terminals = {"M": 4, "R": 3, "C": 2}[kind]
        nets = [net.replace("\\", "") for net in fields[1:1 + terminals]]
        model = fields[1 + terminals]
        values = dict(field.lower().split("=", 1) for field in fields[2 + terminals:] if "=" in field)
        size = (number(values["w"]) if "w" in values else 0.0, number(values["l"]) if "l" in values else 0.0)
        devices.append(dict(kind=kind, model=model, nets=nets, w=size[0], l=size[1],
                            at=positions[identifier], name=fields[0]))
    if not devices:
        raise MatchingError("no devices in the extraction")
    return devices


def centroid(devices):
    """Centroid weighted by width, so that fingers and segments count by their size."""
    total = sum(device["w"] for device in devices)
    if total <= 0:
        raise MatchingError("a group has no width")
    x = sum(device["w"] * device["at"][0] for device in devices) / total
    y = sum(device["w"] * device["at"][1] for device in devices) / total
    return x, y


def distance(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def need_nets(devices, names):
    present = {net for device in devices for net in device["nets"]}
    missing = [name for name in names if name not in present]
    if missing:
        raise MatchingError(f"nets not named in the extraction: {', '.join(missing)}")


def quad(devices):
    need_nets(devices, ["inp", "inn"])
    sides = {net: [d for d in devices if d["model"] == "sg13_lv_pmos" and d["nets"][1] == net] for net in ("inp", "inn")}
    widths = {net: sum(d["w"] for d in group) for net, group in sides.items()}
    if abs(widths["inp"] - widths["inn"]) > 1e-9:
        raise MatchingError(f"input pair widths differ: {widths}")
    return distance(centroid(sides["inp"]), centroid(sides["inn"])), sides


def load_chain(devices, start):
    """The rhigh segments in series from start, through nets that carry only resistor ends."""
    resistors = [d for d in devices if d["kind"] == "R"]
    users = {}
    for device in devices:
        for net in device["nets"][:2] if device["kind"] == "R" else device["nets"]:
            users.setdefault(net, []).append(device)
    chain, frontier, seen = [], [start], {start}
    while frontier:
        net = frontier.pop()
        for device in resistors:
            if net not in device["nets"][:2] or device in chain:
                continue
            chain.append(device)
            for other in device["nets"][:2]:
                inner = all(user["kind"] == "R" for user in users.get(other, []))
                if other not in seen and inner and len(users.get(other, [])) == 2:
                    seen.add(other)
                    frontier.append(other)
    return chain


def loads(devices):
    need_nets(devices, ["outp", "outn"])
    sides = {net: load_chain(devices, net) for net in ("outp", "outn")}
    lengths = {net: sum(d["l"] for d in group) for net, group in sides.items()}
    if not sides["outp"] or abs(lengths["outp"] - lengths["outn"]) > 1e-9:
        raise MatchingError(f"load resistor lengths differ or are missing: {lengths}")
    return distance(centroid(sides["outp"]), centroid(sides["outn"])), sides


def trim_groups(devices):
    need_nets(devices, TRIM_PORTS + ["vdda", "vss"])
    units = [d for d in devices if d["model"] == "sg13_lv_pmos"
             and abs(d["w"] - UNIT_SIZE[0]) < 1e-9 and abs(d["l"] - UNIT_SIZE[1]) < 1e-9]
    gates = {}
    for unit in units:
        gates[unit["nets"][1]] = gates.get(unit["nets"][1], 0) + 1
    if not gates:
        raise MatchingError("no trim units found")
    gate = max(gates, key=gates.get)
    switches = [d for d in devices if d["model"] == "sg13_lv_nmos"]
    groups = {name: [] for name in TRIM_GROUPS}
    for unit in units:
        # the extraction does not tell source from drain
        ends = [net for net in (unit["nets"][0], unit["nets"][2]) if net != "vdda"]
        if unit["nets"][1] != gate or not ends:
            continue
        drain = ends[0]
        if drain == gate:
            groups["reference"].append(unit)
            continue
        steering = {s["nets"][1] for s in switches if drain in (s["nets"][0], s["nets"][2])}
        bits = [port for port in TRIM_PORTS if port in steering]
        if len(bits) == 1:
            bit = int(bits[0][-1])
            groups["bit0_extra" if bit == 0 else f"bit{bit}"].append(unit)
        elif not bits and steering == {"vdda", "vss"}:
            groups["bit0_extra"].append(unit)
        elif steering:
            raise MatchingError(f"unit {unit['name']} is steered by {sorted(steering)}")
    counts = {name: len(group) for name, group in groups.items()}
    if counts != TRIM_GROUPS:
        raise MatchingError(f"trim unit counts {counts}, expected {TRIM_GROUPS}")
    array = centroid([unit for group in groups.values() for unit in group])
    return {name: distance(centroid(group), array) for name, group in groups.items()}


def device_nets(text):
    """Nets on a device terminal or a port of the extraction."""
    nets = set()
    for _, line in couplings.lines_of(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            nets.update(fields[2:])
        elif head[0] in "xm" or (head[0] == "r" and not head.startswith("rfloat")):
            nets.update(field for field in fields[1:] if "=" not in field)
    return nets


def merge_floating(found, connected):
    """Couplings with every net that no device touches, or that Magic named, taken as one net.

    Magic leaves each rhigh body as a net of its own with no terminal, and names a net that no
    label names (a trim unit's drain) by a corner of its shape, so such a net and its mirror image
    carry unrelated names. Taken together they are their own mirror image, and each side's coupling
    to all of them is still compared.
    """
    def name(net):
        return net if net in connected and not MAGIC_NAME.match(net) else FLOATING

    merged = {}
    for (first, second), value in found.items():
        first, second = name(first), name(second)
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        merged[key] = merged.get(key, 0.0) + value
    return merged


def mirror_coupling(netlist):
    """Largest difference in fF between a mirrored pair's couplings to mirrored nets."""
    text = Path(netlist).read_text()
    found = merge_floating(couplings.read_couplings(text), device_nets(text))
    # The trim lines run the full width of the unit row, so each is its own mirror image, and the
    # drains of bit 0's unit and of the extra unit sit on the two centre columns.
    mirror = couplings.mirror_map(couplings.PAIRS + CENTRE_UNITS)
    worst = (0.0, None)
    for a, b in couplings.PAIRS:
        rows, _ = couplings.pair_table(found, a, b, mirror)
        row = couplings.largest(rows)
        if row and abs(row[2] - row[3]) > abs(worst[0]):
            worst = (row[2] - row[3], f"{couplings.short(a, b)} to {couplings.short(row[0], row[1])}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid errors and mirrored couplings of the drawn core.")
    parser.add_argument("--layout", default=str(LAYOUT))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist with capacitors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--copy-labels", nargs=2, metavar=("SOURCE", "TARGET"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    if args.copy_labels:
        print(f"matching: {copy_labels(*args.copy_labels)} port labels copied to the text purpose")
        return 0
    if not args.netlist:
        print("error: no extracted netlist (SIGNOFF_NETLIST or --netlist)", file=sys.stderr)
        return 1

    try:
        folder = Path(args.folder) if args.folder else Path(tempfile.mkdtemp(prefix="matching-"))
        folder.mkdir(parents=True, exist_ok=True)

        # extract the drawn core with the kit's own device recognition
        print(f"matching: kit extraction of {args.layout}", flush=True)
        devices = read_devices(extract(Path(args.layout), folder))
        print(f"matching: {len(devices)} devices with positions", flush=True)

        # centroid of each half of each matched group
        quad_um, _ = quad(devices)
        loads_um, _ = loads(devices)
        trim = trim_groups(devices)
        for name, value in trim.items():
            print(f"matching: {name} centroid {value:.4f} um from the array's", flush=True)

        # mirrored couplings of the core's own extraction
        coupling, where = mirror_coupling(args.netlist)
        print(f"matching: largest mirrored coupling difference {coupling:+.4f} fF, {where}", flush=True)
    except (OSError, KeyError, ValueError, couplings.NetlistError, MatchingError) as error:
        print(f"error: matching: {error}", file=sys.stderr)
        return 1

    print(f"quad_um = {quad_um:.4f}")
    print(f"loads_um = {loads_um:.4f}")
    print(f"trim_um = {max(trim.values()):.4f}")
    print(f"coupling_ff = {abs(coupling):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
