"""Readers of the datasheet plots and the frame deck."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/slaqo.limits.toml"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("datasheet_plots")
frame = load("frame_waveform")
DatasheetError = plots.DatasheetError


# limits file

def test_offset_rows_found_by_their_figures():
    print("offset.before_mv and offset.after_mv name the untrimmed and trimmed rows")
    corners, rows = plots.read_limits(LIMITS)
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert plots.row_for_figure(rows, "offset.before_mv") == "offset_untrimmed"
    assert plots.row_for_figure(rows, "offset.after_mv") == "offset_trimmed"
    assert rows["dnl"]["max"] == 0.8 and rows["offset_trimmed"]["min"] == -1.2


def test_missing_limits_file_fails():
    print("no limits file: the script stops before drawing")
    with pytest.raises(DatasheetError, match="no limits file"):
        plots.read_limits(CASES / "nokit.limits.toml")
    assert plots.main(["--limits", str(CASES / "nokit.limits.toml")]) == 1


# DNL tables

def test_small_dnl_table_reads_its_values():
    print("six codes, high gain ending after code 4")
    columns = plots.read_dnl(CASES / "datasheet_dnl_small.csv", last_code=6)
    assert columns["code"].tolist() == [1, 2, 3, 4, 5, 6]
    assert columns["dnl_lg"][1] == -0.5
    assert np.isnan(columns["dnl_hg"][4:]).all() and np.isfinite(columns["dnl_hg"][:4]).all()
    assert plots.worst_dnl(columns) == pytest.approx(0.5)


def test_worst_sample_is_picked_in_either_order():
    print("worst |DNL| 0.6 (high gain, positive) against 0.5 (low gain, negative), both orders")
    small = plots.read_dnl(CASES / "datasheet_dnl_small.csv", last_code=6)
    worse = plots.read_dnl(CASES / "datasheet_dnl_worse.csv", last_code=6)
    assert plots.pick_worst({1: small, 2: worse})[0] == 2
    assert plots.pick_worst({1: worse, 2: small})[0] == 1
    assert plots.worst_dnl(worse) == pytest.approx(0.6)

    print("a negative -0.5 against a positive 0.4, both orders")
    milder = {name: values * 2 / 3 if name != "code" else values for name, values in worse.items()}
    assert plots.worst_dnl(milder) == pytest.approx(0.4)
    assert plots.pick_worst({1: small, 2: milder})[0] == 1
    assert plots.pick_worst({1: milder, 2: small})[0] == 2


@pytest.mark.parametrize("case, message", [
    ("datasheet_dnl_garbled.csv", "not a number"),
    ("datasheet_dnl_hole.csv", "NaN after"),
    ("datasheet_dnl_truncated.csv", "fields"),
    ("datasheet_sndr_small.csv", "header"),
    ("nothing_here.csv", "no DNL table"),
])
def test_bad_dnl_tables_fail(case, message):
    print(f"{case} must fail")
    with pytest.raises(DatasheetError, match=message):
        plots.read_dnl(CASES / case, last_code=6)


def test_short_dnl_table_fails_against_the_full_range():
    print("a six-code table is not the 1022 codes of a real run")
    with pytest.raises(DatasheetError, match="codes are not 1 to 1022"):
        plots.read_dnl(CASES / "datasheet_dnl_small.csv")


def test_dnl_folders_by_sample(tmp_path):
    print("ss_cold and its samples, in sample order; other corners left out")
    for name in ("ss_cold_sample_10", "ss_cold", "ss_cold_sample_2", "ss_cold_bcs", "tt_sample_1"):
        (tmp_path / "spec/dnl" / name).mkdir(parents=True)
    folders = plots.bench_folders(tmp_path, "dnl", "ss_cold")
    assert list(folders) == [None, 2, 10]
    assert folders[2].name == "ss_cold_sample_2"
    with pytest.raises(DatasheetError, match="no folder for corner ff_hot"):
        plots.bench_folders(tmp_path, "dnl", "ff_hot")
    with pytest.raises(DatasheetError, match="did not hold the sndr bench"):
        plots.bench_folders(tmp_path, "sndr", "tt")


# SNDR record and spectrum

def test_code_record_reads_in_order():
    print("eight codes after a '#' header")
    codes = plots.read_codes(CASES / "datasheet_sndr_small.csv", record=8)
    assert codes.tolist() == [512, 767, 1023, 767, 512, 256, 0, 256]


@pytest.mark.parametrize("case, record, message", [
    ("datasheet_sndr_garbled.csv", 8, "not a code"),
    ("datasheet_sndr_no_header.csv", 8, "header"),
    ("datasheet_sndr_small.csv", 4096, "8 codes, expected 4096"),
    ("nothing_here.csv", 8, "no code record"),
])
def test_bad_code_records_fail(case, record, message):
    print(f"{case} must fail")
    with pytest.raises(DatasheetError, match=message):
        plots.read_codes(CASES / case, record=record)


def test_half_scale_sine_reads_minus_six_dbfs_at_its_bin():
    print("amplitude 256 codes at 1021 of 4096 bins: -6.02 dBFS at 249.3 kHz, and a second tone 40 dB lower")
    index = np.arange(4096)
    codes = 512 + 256 * np.sin(2 * np.pi * 1021 * index / 4096) + 2.56 * np.sin(2 * np.pi * 37 * index / 4096)
    frequency, level = plots.spectrum_dbfs(codes)
    peak = int(np.argmax(level))
    assert frequency[peak] == pytest.approx(1021 / 4096 * 1e6)
    assert level[peak] == pytest.approx(-6.02, abs=0.01)
    assert frequency[36] == pytest.approx(37 / 4096 * 1e6)
    assert level[36] == pytest.approx(-46.02, abs=0.01)


def test_record_sndr_of_an_ideal_quantiser():
    print("ideal 10-bit codes of the bench's sine read about 62 dB; a flat record fails")
    index = np.arange(4096)
    levels = 0.4 + (0.4 - 0.5 * 0.8 / 1024) * np.sin(2 * np.pi * 1021 * index / 4096)
    codes = np.clip(np.floor(levels * 1024 / 0.8), 0, 1023)
    assert plots.record_sndr(codes, "ideal") == pytest.approx(61.96, abs=0.3)
    with pytest.raises(DatasheetError, match="flat"):
        plots.record_sndr(np.full(4096, 512), "flat")


# offsets of values.csv

def test_offsets_pair_by_corner_and_sample():
    print("rows in any order; other rows left alone; before and after kept apart")
    offsets, netlists = plots.read_offsets(CASES / "datasheet_values.csv", "offset_untrimmed", "offset_trimmed")
    assert netlists == ["extracted"]
    assert offsets == {
        "tt": {1: (0.4883, 0.4844), 2: (-2.7344, -0.2813)},
        "ss_cold": {1: (3.125, -0.625)},
    }


@pytest.mark.parametrize("case, message", [
    ("datasheet_values_unpaired.csv", "tt sample 2 has no offset_trimmed"),
    ("datasheet_values_garbled.csv", "is not a number"),
    ("datasheet_values_where.csv", "is not 'CORNER' or 'CORNER sample N'"),
    ("datasheet_values_header.csv", "header"),
    ("datasheet_dnl_small.csv", "header"),
    ("nothing_here.csv", "no values table"),
])
def test_bad_values_tables_fail(case, message):
    print(f"{case} must fail")
    with pytest.raises(DatasheetError, match=message):
        plots.read_offsets(CASES / case, "offset_untrimmed", "offset_trimmed")


def test_values_without_offset_rows_fail():
    print("a table that holds flow rows alone")
    with pytest.raises(DatasheetError, match="no offset_untrimmed or offset_trimmed rows"):
        plots.read_offsets(CASES / "datasheet_values_other.csv", "offset_untrimmed", "offset_trimmed")


# trim table

def test_trim_table_rises_one_lsb_a_word():
    print("model_logic.params: 0.78125 mV a word about word 16")
    table = plots.read_trim_table(CASES / "model_logic.params")
    assert len(table) == 32
    assert table[16] == 0.0
    assert table[17] - table[16] == pytest.approx(0.78125e-3)
    assert table[0] == pytest.approx(-16 * 0.78125e-3)


@pytest.mark.parametrize("case", ["model_params_garbled.params", "model_params_missing.params", "nothing.params"])
def test_bad_trim_tables_fail(case):
    print(f"{case} must fail")
    with pytest.raises(DatasheetError):
        plots.read_trim_table(CASES / case)


# frame

def test_frame_reads_its_word():
    print("word 614 on high gain, strobed once")
    vdd = plots.frame_vdd(CASES / "datasheet_frame_header.spice")
    assert vdd == 1.2
    data, (_, range_flag, code) = plots.read_frame(CASES / "datasheet_frame.dat", vdd)
    assert (range_flag, code) == (0, 614)
    assert data["xdut.xanalog.top"][1] == pytest.approx(0.34)


def test_frame_without_a_probe_fails():
    print("no comparator output column")
    with pytest.raises(DatasheetError, match="xdut.cmp"):
        plots.read_frame(CASES / "datasheet_frame_no_cmp.dat", 1.2)
    with pytest.raises(DatasheetError, match="no header"):
        plots.frame_vdd(CASES / "nothing.spice")


def test_frame_deck_probes_real_nets():
    print("deck: trim 16, one frame at the benches' step, probes by their hierarchical names")
    text, end_ns = frame.frame_deck(Path("/work/netlist.spice"), 0.48, 1.2)
    assert end_ns == 1300
    assert "vhg src_hg 0 dc 0.48" in text
    assert ".tran 1n 1300n" in text
    assert "vtrim4 src_trim4 0 dc 1.2" in text and "vtrim0 src_trim0 0 dc 0" in text
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    for probe in ("v(xdut.xanalog.top)", "v(xdut.xanalog.ref)", "v(xdut.cmp)", "v(xdut.latch)", "v(valid)"):
        assert probe in saved
    assert "set num_threads=1" in text
