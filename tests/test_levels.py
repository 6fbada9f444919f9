"""Deck text and trim-word choice of the levels benches."""

import re
from pathlib import Path

import pytest

from slaqo.decks import LEAF_CELLS, BenchError, pwl, signoff_float, trim_sources
from slaqo.frontend import frontend_deck, parse_offsets
from slaqo.levels import main, model_errors, whole_deck
from slaqo.readout import Word


def test_table_deck_measures_the_superposition_words():
    print("trim table: offsets at 16, 17, 18, 20, 24 and 0, 9 steps each")
    text = frontend_deck("hg", "h.spice", "n.spice", "/root", 1.2, 0.8, search="table")
    assert "foreach code 16 17 18 20 24 0" in text and "while $step < 9" in text
    offset = frontend_deck("hg", "h.spice", "n.spice", "/root", 1.2, 0.8)
    assert "set code = 16" in offset and "while $step < 8" in offset and "foreach code" not in offset
    with pytest.raises(ValueError, match="not offset or table"):
        frontend_deck("hg", "h.spice", "n.spice", "/root", 1.2, 0.8, search="trim")


def test_model_errors_count_codes_and_flags():
    print("model against transistors: code difference, a wrong flag is 1024")
    transistor = [(0.0, 0, 40), (1.0, 0, 65), (2.0, 1, 100)]
    model = [Word(0, 41), Word(0, 62), Word(1, 100)]
    assert model_errors(transistor, model) == [1, 3, 0]
    assert model_errors(transistor, [Word(0, 41), Word(0, 62), Word(0, 100)])[2] == 1024
    with pytest.raises(BenchError, match="2 model words"):
        model_errors(transistor, model[:2])


def test_parse_offsets_reads_every_word():
    print("front-end offsets from ngspice output")
    text = "noise\nfrontend trim 8 offset_mv 4.5\nfrontend trim 16 offset_mv -0.25\nother 3\n"
    assert parse_offsets(text) == {8: 4.5, 16: -0.25}
    assert parse_offsets("frontend trim 8 offset_mv\n") == {}


def test_trim_sources_bit_order():
    print("trim word 18 drives trim4 and trim1")
    lines = trim_sources(18, 1.2)
    assert lines[0].startswith("vtrim4") and lines[0].endswith("1.2")
    assert lines[3].startswith("vtrim1") and lines[3].endswith("1.2")
    assert lines[4].startswith("vtrim0") and lines[4].endswith(" 0")


def test_pwl_moves_after_sampling():
    print("inputs change 600 ns into the previous frame")
    text = pwl([0.1, 0.2, 0.3], 0.1)
    assert text == "pwl(0 0.1 850.0n 0.1 851.0n 0.2 1850.0n 0.2 1851.0n 0.3)"
    assert pwl([0.4], 0.4) == "dc 0.4"


def test_whole_deck_holds_high_gain_at_vdda_for_low_gain():
    print("levels_lg holds vin_hg at vdda")
    text, codes, end_ns = whole_deck("lg", 16, "h.spice", "n.spice", "/root", 1.32, 0.8)
    assert "vhg src_hg 0 dc 1.32" in text
    assert codes[0] == 40 and len(codes) == 7
    assert end_ns == 250 + 7 * 1000 + 50
    text, _, _ = whole_deck("hg", 16, "h.spice", "n.spice", "/root", 1.2, 0.8)
    assert "vth src_th 0 dc 0.75" in text


def test_decks_take_leaf_cells_from_the_netlist():
    print("only the header, the netlist and the levels above the leaf cells are included")
    text, _, _ = whole_deck("hg", 16, "h.spice", "n.spice", "/root", 1.2, 0.8)
    includes = re.findall(r"^\.include (\S+)", text, re.M)
    assert includes == ["h.spice", "n.spice", "/root/cells/slaqo.spice", "/root/cells/slaqo_cosim.spice",
                        "/root/benches/sources.inc"]
    assert re.search(r"^\+ .* valid slaqo_cosim$", text, re.M)
    includes = re.findall(r"^\.include (\S+)", frontend_deck("hg", "h.spice", "n.spice", "/root", 1.2, 0.8), re.M)
    assert includes == ["h.spice", "n.spice", "/root/cells/slaqo.spice"]
    assert not any(f"cells/{cell}.spice" in text for cell in LEAF_CELLS)


def test_signoff_numbers_must_be_set(monkeypatch, tmp_path):
    print("a missing or garbled SIGNOFF_VREF stops the bench")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")
    assert signoff_float("SIGNOFF_VREF") == 0.8
    monkeypatch.setenv("SIGNOFF_VREF", "0.8V")
    with pytest.raises(BenchError, match="not a number"):
        signoff_float("SIGNOFF_VREF")
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice",
                        "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(BenchError, match="SIGNOFF_VREF is not set"):
        main(["hg"])
    assert not (tmp_path / "frontend.sp").exists()


def test_front_end_places_the_analog_part_first():
    print("the front end draws its mismatch in the whole-circuit order: slaqo_analog before any device")
    text = frontend_deck("lg", "h.spice", "n.spice", "/root", 1.2, 0.8)
    devices = [line for line in text.splitlines() if line and line[0].isalpha()]
    assert devices[0].startswith("xanalog ") and "slaqo_analog" in text.split("xanalog ")[1].split("\n+")[1]
    assert sum(line.startswith("x") for line in devices) == 1
    whole, _, _ = whole_deck("lg", 16, "h.spice", "n.spice", "/root", 1.2, 0.8)
    first = next(line for line in whole.splitlines() if line and line[0].isalpha())
    assert first.startswith("xdut ")
    cosim = (Path(__file__).resolve().parents[1] / "cells/slaqo_cosim.spice").read_text()
    body = [line for line in cosim.splitlines() if line and line[0].isalpha()]
    assert body[0].startswith("xanalog ")
