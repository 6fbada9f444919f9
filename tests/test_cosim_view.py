"""Pins of the co-simulation view against the transistor view of the logic."""

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build/logic"
sys.path.insert(0, str(ROOT / "scripts"))

import cosim_view  # noqa: E402


def subckt_ports(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert match, f"no .subckt {name} in {path}"
    return match.group(1).split()


def device_lists(path, name):
    line = next(line for line in Path(path).read_text().splitlines() if line.startswith(f"{name} "))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


@pytest.fixture(scope="module")
def built():
    view = LOGIC / "sar_logic_cosim.spice"
    assert view.is_file() and (LOGIC / "sar_logic.spice").is_file(), "run make logic first"
    return view


def test_views_have_the_same_pins(built):
    print("co-simulation view and transistor view pins")
    assert subckt_ports(built, "sar_logic_cosim") == subckt_ports(LOGIC / "sar_logic.spice", "sar_logic")


def test_digital_pins_follow_the_verilog_ports(built):
    print("d_cosim vectors in Verilog port order, ts inverted back")
    wrapper = (LOGIC / "sar_logic_cosim.v").read_text()
    declared = re.findall(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+)", wrapper, re.M)
    expected = {"input": [], "output": []}
    for direction, high, name in declared:
        for index in range(int(high), -1, -1) if high else [None]:
            bit = name if index is None else f"{name}{index}"
            expected[direction].append("~d_ts" if bit == "ts_n" else f"d_{bit}")
    inputs, outputs = device_lists(built, "alogic")
    assert inputs == expected["input"] and outputs == expected["output"]
    assert "~d_ts" in outputs and "d_ts" not in outputs
    _, analog = device_lists(built, "aout")
    assert len(analog) == len(outputs) == 28


def test_every_output_has_a_driver_and_every_input_a_load(built):
    print("kit buffers on the analog-facing outputs, the bridge on the word pins, one kit cell on each input")
    text = built.read_text()
    _, bridged = device_lists(built, "aout")
    inputs = ["clk", "rst_n", "start", "rng", "cmp"]
    for pin in subckt_ports(built, "sar_logic_cosim"):
        if pin in ("vddd", "vss"):
            continue
        if pin in inputs:
            loads = re.findall(rf"^xload_{pin}_\d+ .* {pin} .*$", text, re.M)
            assert len(loads) == 1, f"{pin} should drive one kit cell, the logic's input buffer: {loads}"
        elif pin.startswith("dout") or pin == "valid":
            assert pin in bridged and f"xdrive_{pin} " not in text, f"{pin} should take the bridge directly"
        else:
            assert re.search(rf"^xdrive_{pin} {pin} a_{pin} vddd vss sg13g2_buf_2$", text, re.M), \
                f"{pin} has no kit driver"
    vvp = re.search(r'sim_args=\["([^"]+)"\]', text).group(1)
    assert Path(vvp).is_absolute() and Path(vvp).is_file()


def test_missing_module_fails(tmp_path):
    print("a synthesis without the top module")
    design = tmp_path / "design.json"
    design.write_text(json.dumps({"modules": {}}))
    with pytest.raises(cosim_view.NetlistError, match="not in"):
        cosim_view.write_view(design, "cells.spice", "sar_logic", "/x.vvp", "w.v", tmp_path / "out.spice")
