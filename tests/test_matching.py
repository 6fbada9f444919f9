# Matching bench of the drawn core

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("matching", ROOT / "layout" / "matching.py")
matching = importlib.util.module_from_spec(spec)
spec.loader.exec_module(matching)


class Netlist:
    """A flat extraction in the kit deck's form, with a position comment above each device."""

    def __init__(self):
        self.lines = ["* Extracted by KLayout", ".SUBCKT comparator"]
        self.count = 0

    def add(self, kind, nets, model, at, **sizes):
        self.count += 1
        values = " ".join(f"{key.upper()}={value}" for key, value in sizes.items())
        self.lines.append(f"* device instance ${self.count} r0 *1 {at[0]},{at[1]} {model}")
        self.lines.append(f"{kind}${self.count} {' '.join(nets)} {model} {values}")

    def text(self):
        return "\n".join(self.lines + [".ENDS comparator", ""])


def core(quad_places=None, load_places=None, move_bit=None):
    """A small core: the input quad, two loads with a dummy, and the trim unit array."""
    netlist = Netlist()
    quad_places = quad_places or {"inp": [(-1, 0), (1, 2)], "inn": [(1, 0), (-1, 2)]}
    for net, places in quad_places.items():
        drain = "outn" if net == "inp" else "outp"
        for place in places:
            netlist.add("M", [drain, net, "tail", "tail"], "sg13_lv_pmos", place, w="25u", l="0.5u")
    load_places = load_places or {"outp": [(-1, 10), (1, 10)], "outn": [(-3, 10), (3, 10)]}
    for net, places in load_places.items():
        for index, place in enumerate(places):
            netlist.add("R", [net, "vss", "vss"] if index == 0 else [f"{net}_mid", "vss", "vss"], "rhigh", place,
                        w="2.2u", l="12.7u")
        # join the second segment to the output through a net with resistor ends only
        netlist.lines[-1] = netlist.lines[-1].replace(f"{net}_mid vss", f"{net}_mid {net}")
    netlist.add("R", ["vss", "vss", "vss"], "rhigh", (5, 10), w="2.2u", l="12.7u")

    # units on a 10 x 4 grid, each group point-mirrored about the array's centre
    half = [("reference", 4), ("bit4", 8), ("bit3", 4), ("bit2", 2), ("bit1", 1), ("bit0", 1)]
    sites = iter([(x, y) for y in range(2) for x in range(10)])
    places = {}
    for name, count in half:
        twin = "extra" if name == "bit0" else name
        for _ in range(count):
            x, y = next(sites)
            places.setdefault(name, []).append((x, y))
            places.setdefault(twin, []).append((9 - x, 3 - y))
    if move_bit:
        places[move_bit][0] = (places[move_bit][0][0] + 2, places[move_bit][0][1])
    unit = 0
    for name, sites in places.items():
        for x, y in sites:
            unit += 1
            at = (x * 2.0, 40 + y * 3.0)
            if name == "reference":
                netlist.add("M", ["unit_gate", "unit_gate", "vdda", "vdda"], "sg13_lv_pmos", at, w="0.5u", l="5u")
                continue
            drain = f"d{unit}"
            netlist.add("M", [drain, "unit_gate", "vdda", "vdda"], "sg13_lv_pmos", at, w="0.5u", l="5u")
            if name == "extra":
                gates = ("vss", "vdda")
            else:
                gates = (f"trim{name[-1]}", f"trimb{name[-1]}")
            netlist.add("M", ["outp", gates[0], drain, "vss"], "sg13_lv_nmos", (at[0], at[1] - 1), w="0.15u", l="0.13u")
            netlist.add("M", [drain, gates[1], "outn", "vss"], "sg13_lv_nmos", (at[0], at[1] - 1.5), w="0.15u",
                        l="0.13u")
    # a dummy unit, source and drain on vdda
    netlist.add("M", ["vdda", "unit_gate", "vdda", "vdda"], "sg13_lv_pmos", (-2, 40), w="0.5u", l="5u")
    return netlist.text()


def test_centred_core():
    print("matching: a core with every group centred reads zero")
    devices = matching.read_devices(core())
    assert matching.quad(devices)[0] == pytest.approx(0.0, abs=1e-9)
    assert matching.loads(devices)[0] == pytest.approx(0.0, abs=1e-9)
    trim = matching.trim_groups(devices)
    assert max(trim.values()) == pytest.approx(0.0, abs=1e-9)


def test_side_by_side_quad():
    print("matching: the upper row of the quad copied from the lower one reads its spacing")
    slipped = {"inp": [(-1, 0), (-1, 2)], "inn": [(1, 0), (1, 2)]}
    devices = matching.read_devices(core(quad_places=slipped))
    assert matching.quad(devices)[0] == pytest.approx(2.0)


def test_loads_one_sided():
    print("matching: loads placed A A B B read the distance between their centroids")
    places = {"outp": [(-3, 10), (-1, 10)], "outn": [(1, 10), (3, 10)]}
    devices = matching.read_devices(core(load_places=places))
    assert matching.loads(devices)[0] == pytest.approx(4.0)


def test_trim_unit_moved():
    print("matching: one bit-2 unit moved by 2 grid columns moves that bit's centroid")
    devices = matching.read_devices(core(move_bit="bit2"))
    trim = matching.trim_groups(devices)
    assert trim["bit2"] > 0.5
    assert trim["bit4"] < trim["bit2"]


def test_missing_position():
    print("matching: a device with no position comment is refused")
    text = core().replace("* device instance $1 ", "* note $1 ", 1)
    with pytest.raises(matching.MatchingError, match="no position"):
        matching.read_devices(text)


def test_unread_line():
    print("matching: an unknown line is refused")
    with pytest.raises(matching.MatchingError, match="unread"):
        matching.read_devices(core() + "Q$99 a b c npn13G2\n")


def test_hierarchy_refused():
    print("matching: a subcircuit call in the flat extraction is refused")
    with pytest.raises(matching.MatchingError, match="hierarchy"):
        matching.read_devices(core() + "X$1 a b latch\n")


def test_missing_unit():
    print("matching: a bit with a unit short fails the count")
    text = core()
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if "trim3" in line)
    # drop the unit above that switch, with its position comment
    unit_line = index - 2
    del lines[unit_line - 1:unit_line + 1]
    with pytest.raises(matching.MatchingError, match="counts"):
        matching.trim_groups(matching.read_devices("\n".join(lines)))


def test_unlabelled_ports():
    print("matching: ports that the extraction did not name are refused")
    with pytest.raises(matching.MatchingError, match="not named"):
        matching.quad(matching.read_devices(core().replace(" inp ", " $7 ")))


def test_coupling_known_answer():
    print("matching: outp 2.0 fF and outn 1.7 fF to vss, their resistor bodies alike")
    worst, where = matching.mirror_coupling(CASES / "matching_couplings.spice")
    print(f"  {worst:+.4f} fF, {where}")
    assert abs(worst) == pytest.approx(0.3)
    assert "vss" in where


def test_coupling_floating_bodies(tmp_path):
    print("matching: one resistor body coupled to outp only is still seen, through the merged floating nets")
    text = (CASES / "matching_couplings.spice").read_text().replace("Cw3 outn net_n2_45_67_1 0.2f", "Cw3 outn net_n2_45_67_1 0.9f")
    text = text.replace("Cw1 outn vss 1.7f", "Cw1 outn vss 2.0f")
    case = tmp_path / "bodies.spice"
    case.write_text(text)
    worst, where = matching.mirror_coupling(case)
    print(f"  {worst:+.4f} fF, {where}")
    assert abs(worst) == pytest.approx(0.7)
    assert matching.FLOATING in where


def test_coupling_magic_named_drains(tmp_path):
    print("matching: unit drains named by Magic count as one net, so a mirrored pair of them balances")
    text = (CASES / "matching_couplings.spice").read_text().replace("Cw1 outn vss 1.7f", "Cw1 outn vss 2.0f")
    extra = ["X20 net_9_65_52_34 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u",
             "X21 net_n11_95_52_34 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u",
             "Cw30 outp net_9_65_52_34 0.3f", "Cw31 outn net_9_65_52_34 0.1f",
             "Cw32 outp net_n11_95_52_34 0.1f", "Cw33 outn net_n11_95_52_34 0.3f"]
    case = tmp_path / "drains.spice"
    case.write_text(text.replace(".ends comparator", "\n".join(extra) + "\n.ends comparator"))
    worst, where = matching.mirror_coupling(case)
    print(f"  balanced: {worst:+.4f} fF, {where}")
    assert abs(worst) < 1e-9
    case.write_text(case.read_text().replace("Cw33 outn net_n11_95_52_34 0.3f", "Cw33 outn net_n11_95_52_34 0.6f"))
    worst, where = matching.mirror_coupling(case)
    print(f"  one drain 0.3 fF heavier on outn: {worst:+.4f} fF, {where}")
    assert abs(worst) == pytest.approx(0.3)
