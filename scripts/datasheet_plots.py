#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from slaqo.decks import BenchError
from slaqo.frames import DOUT_BITS, read_words
from slaqo.model import Params, ParamsError
from slaqo.readout import MAX_CODE
from slaqo.sndr import CYCLES, RECORD, sndr_db
from slaqo.waveform import WaveformError, read_wrdata

PLOTS = ("dnl", "sndr", "offset", "trim", "frame")
DNL_CORNER = "ss_cold"
DNL_COLUMNS = ["code", "dnl_hg", "inl_hg", "dnl_lg", "inl_lg"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FRAME_COLUMNS = ["clk", "xdut.latch", "xdut.ts", "xdut.cmp", "xdut.xanalog.top", "xdut.xanalog.ref", "src_hg"]
SAMPLE_FOLDER = re.compile(r"(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?")
SAMPLE_WHERE = re.compile(r"(?P<corner>\S+)(?: sample (?P<sample>\d+))?")
SAMPLE_RATE = 1e6
FULL_SCALE_AMPLITUDE = (MAX_CODE + 1) / 2
MOST_BYTES = 100_000
FIGURE_SIZE = (6.4, 3.6)
FRAME_VIEW_NS = (200, 1300)
DPI = 100


class DatasheetError(RuntimeError):
    """A run file that is missing, garbled or short of what a plot needs."""


# limits file

def read_limits(path):
    """Corner names and the rows of the limits file, by row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", [])}
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    return corners, rows


def row_for_figure(rows, figure):
    names = [name for name, row in rows.items() if row.get("figure") == figure]
    if len(names) != 1:
        raise DatasheetError(f"the limits file has {len(names)} rows with figure {figure}, expected 1")
    return names[0]


# run folders

def sample_label(sample):
    return "nominal" if sample is None else f"sample {sample}"


def bench_folders(run, bench, corner):
    """Folders of one bench at one corner: {sample or None: folder}, nominal first."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: no such folder, the run did not hold the {bench} bench")
    found = {}
    for folder in base.iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if folder.is_dir() and match and match["corner"] == corner:
            found[None if match["sample"] is None else int(match["sample"])] = folder
    if not found:
        raise DatasheetError(f"{base}: no folder for corner {corner}")
    return dict(sorted(found.items(), key=lambda item: -1 if item[0] is None else item[0]))


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder, the run did not hold {bench} at {corner}")
    return folder


# DNL and INL

def read_dnl(path, last_code=MAX_CODE - 1):
    """Columns of a dnl.csv as arrays; codes 1 to last_code, the high-gain columns NaN past its last code."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no DNL table")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").split(",") != DNL_COLUMNS:
        raise DatasheetError(f"{path}:1: header is not '# {','.join(DNL_COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(DNL_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(DNL_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: a field is not a number: {line!r}") from None
    table = np.array(rows).reshape(-1, len(DNL_COLUMNS))
    columns = {name: table[:, index] for index, name in enumerate(DNL_COLUMNS)}

    # check codes and gaps
    expected = np.arange(1, last_code + 1)
    if len(columns["code"]) != len(expected) or np.any(columns["code"] != expected):
        raise DatasheetError(f"{path}: codes are not 1 to {last_code} in order")
    for name in ("dnl_lg", "inl_lg"):
        if not np.all(np.isfinite(columns[name])):
            raise DatasheetError(f"{path}: {name} holds a value that is not a number")
    for name in ("dnl_hg", "inl_hg"):
        finite = np.isfinite(columns[name])
        count = int(finite.sum())
        if count == 0 or not np.all(finite[:count]) or np.any(np.isinf(columns[name])):
            raise DatasheetError(f"{path}: {name} must hold numbers up to its last code and NaN after it")
    if not np.array_equal(np.isfinite(columns["dnl_hg"]), np.isfinite(columns["inl_hg"])):
        raise DatasheetError(f"{path}: dnl_hg and inl_hg end at different codes")
    return columns


def worst_dnl(columns):
    return float(max(np.nanmax(np.abs(columns["dnl_hg"])), np.nanmax(np.abs(columns["dnl_lg"]))))


def pick_worst(tables):
    """The (sample, table) with the largest DNL magnitude of either path; the first of equals."""
    if not tables:
        raise DatasheetError("no DNL table to choose from")
    return max(tables.items(), key=lambda item: worst_dnl(item[1]))


def draw_dnl(run, rows, out, pyplot):
    folders = bench_folders(run, "dnl", DNL_CORNER)
    print(f"datasheet: dnl from {len(folders)} folder(s) of {Path(run) / 'spec/dnl'}", flush=True)
    tables = {sample: read_dnl(folder / "dnl.csv") for sample, folder in folders.items()}
    sample, columns = pick_worst(tables)
    limit = rows["dnl"]["max"]
    label = sample_label(sample)
    if len(tables) > 1:
        label += f", the worst of {len(tables)} by largest |DNL|"

    figure, (dnl_axes, inl_axes) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for path_name, colour in (("hg", "tab:blue"), ("lg", "tab:orange")):
        dnl_axes.plot(columns["code"], columns[f"dnl_{path_name}"], lw=0.6, color=colour, label=path_name.upper())
        inl_axes.plot(columns["code"], columns[f"inl_{path_name}"], lw=0.8, color=colour, label=path_name.upper())
    for bound in (-limit, limit):
        dnl_axes.axhline(bound, color="tab:red", lw=0.8, ls="--")
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    dnl_axes.legend(loc="upper right", fontsize=7, ncol=2)
    dnl_axes.set_title(f"DNL and INL, model, {DNL_CORNER}, {label}\nlargest |DNL| {worst_dnl(columns):.3f} LSB, "
                       f"limit {limit} LSB", fontsize=9)
    return save(figure, out / "dnl.png", folders[sample], pyplot)


# SNDR spectrum

def read_codes(path, record=RECORD):
    """Codes of an sndr.csv: a '#' header, then one code a line, record of them."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no code record")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}:1: no '#' header line")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not re.fullmatch(r"\d+", text) or int(text) > MAX_CODE:
            raise DatasheetError(f"{path}:{number}: {line!r} is not a code 0 to {MAX_CODE}")
        codes.append(int(text))
    if len(codes) != record:
        raise DatasheetError(f"{path}: {len(codes)} codes, expected {record}")
    return np.array(codes)


def spectrum_dbfs(codes):
    """One-sided spectrum of a coherent record, in dB of a full-scale sine; bins 1 to N/2."""
    codes = np.asarray(codes, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean()))[1:] / len(codes)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / FULL_SCALE_AMPLITUDE)
    frequency = np.arange(1, len(amplitude) + 1) * SAMPLE_RATE / len(codes)
    return frequency, level


def record_sndr(codes, path):
    try:
        return sndr_db(codes, CYCLES)
    except BenchError as error:
        raise DatasheetError(f"{path}: {error}") from None


def draw_sndr(run, corners, rows, out, pyplot):
    folders = {corner: corner_folder(run, "sndr", corner) for corner in corners}
    print(f"datasheet: sndr at {', '.join(corners)} from {Path(run) / 'spec/sndr'}", flush=True)
    records = {corner: read_codes(folder / "sndr.csv") for corner, folder in folders.items()}
    results = {corner: record_sndr(codes, folders[corner] / "sndr.csv") for corner, codes in records.items()}
    limit = rows["sndr"]["min"]

    figure, axes = pyplot.subplots(len(corners), 1, sharex=True, squeeze=False,
                                   figsize=(FIGURE_SIZE[0], 1.3 + 1.3 * len(corners)))
    for axis, (corner, codes) in zip(axes[:, 0], records.items()):
        frequency, level = spectrum_dbfs(codes)
        axis.plot(frequency / 1e3, np.maximum(level, -160), lw=0.4, color="tab:blue")
        axis.set_ylim(-140, 5)
        axis.set_ylabel("dBFS")
        axis.text(0.99, 0.92, f"{corner}: SNDR {results[corner]:.1f} dB", transform=axis.transAxes, ha="right", va="top",
                  fontsize=8)
    axes[-1, 0].set_xlabel("frequency (kHz) at 1 MS/s")
    axes[0, 0].set_title(f"Spectrum, model, {RECORD} conversions of a {CYCLES}-cycle sine on LG\n"
                         f"stretch row at least {limit} dB", fontsize=9)
    return save(figure, out / "sndr.png", Path(run) / "spec/sndr", pyplot)


# offset before and after trim

def read_offsets(path, before_row, after_row):
    """{corner: {sample: (before_mv, after_mv)}} from the values.csv of a run, and the netlists named."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values table")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_COLUMNS:
        raise DatasheetError(f"{path}:1: header is not '{','.join(VALUES_COLUMNS)}'")
    found = {}
    netlists = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
        row, where, value, unit, netlist = fields
        if row not in (before_row, after_row):
            continue
        match = SAMPLE_WHERE.fullmatch(where)
        if not match:
            raise DatasheetError(f"{path}:{number}: where {where!r} is not 'CORNER' or 'CORNER sample N'")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {row} value {value!r} is not a number") from None
        if not math.isfinite(number_value) or unit != "mV":
            raise DatasheetError(f"{path}:{number}: {row} value {value} {unit} is not a finite figure in mV")
        sample = None if match["sample"] is None else int(match["sample"])
        key = (match["corner"], sample, row)
        if key in found:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is repeated")
        found[key] = number_value
        netlists.add(netlist)

    if not found:
        raise DatasheetError(f"{path}: no {before_row} or {after_row} rows")
    offsets = {}
    for corner, sample in sorted({key[:2] for key in found}, key=lambda key: (key[0], key[1] or 0)):
        pair = (found.get((corner, sample, before_row)), found.get((corner, sample, after_row)))
        if None in pair:
            missing = before_row if pair[0] is None else after_row
            raise DatasheetError(f"{path}: {corner} {sample_label(sample)} has no {missing} value")
        offsets.setdefault(corner, {})[sample] = pair
    return offsets, sorted(netlists)


def draw_offset(run, corners, rows, out, pyplot):
    from matplotlib.ticker import MaxNLocator

    path = Path(run) / "spec/values.csv"
    print(f"datasheet: offset from {path}", flush=True)
    before_row = row_for_figure(rows, "offset.before_mv")
    after_row = row_for_figure(rows, "offset.after_mv")
    offsets, netlists = read_offsets(path, before_row, after_row)
    missing = [corner for corner in corners if corner not in offsets]
    if missing:
        raise DatasheetError(f"{path}: no offset figures at {', '.join(missing)}")
    low, high = rows[after_row]["min"], rows[after_row]["max"]

    figure, axes = pyplot.subplots(1, len(corners), sharey=True, squeeze=False, figsize=FIGURE_SIZE)
    for axis, corner in zip(axes[0], corners):
        samples = offsets[corner]
        positions = [0 if sample is None else sample for sample in samples]
        before = [pair[0] for pair in samples.values()]
        after = [pair[1] for pair in samples.values()]
        axis.plot(positions, before, "o", mfc="none", ms=4, color="tab:grey", label="before (trim 16)")
        axis.plot(positions, after, "o", ms=4, color="tab:blue", label="after")
        for bound in (low, high):
            axis.axhline(bound, color="tab:red", lw=0.8, ls="--")
        axis.set_title(f"{corner}, {len(samples)} samples", fontsize=8)
        axis.set_xlabel("sample")
        axis.xaxis.set_major_locator(MaxNLocator(integer=True))
        axis.margins(x=0.1)
    axes[0, 0].set_ylabel("input-referred offset (mV)")
    axes[0, 0].legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Comparator offset before and after trim, {' and '.join(netlists)} netlist\n"
                    f"limit after trim {low} to {high} mV", fontsize=9)
    return save(figure, out / "offset.png", path, pyplot)


# trim transfer

def read_trim_table(path):
    """Front-end offset of trim words 0 to 31 in volts, from a model.params."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no model parameters")
    try:
        return np.array(Params.read(path).trim_offset)
    except ParamsError as error:
        raise DatasheetError(str(error)) from None


def draw_trim(run, corners, out, pyplot):
    folders = {corner: corner_folder(run, "levels_hg", corner) for corner in corners}
    print(f"datasheet: trim transfer at {', '.join(corners)} from {Path(run) / 'spec/levels_hg'}", flush=True)
    tables = {corner: read_trim_table(folder / "model.params") for corner, folder in folders.items()}

    figure, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    words = np.arange(len(next(iter(tables.values()))))
    for corner, table in tables.items():
        step = np.polyfit(words, table, 1)[0]
        axis.plot(words, 1e3 * table, "o-", ms=3, lw=0.8, label=f"{corner}, {1e3 * step:+.3f} mV a word")
    axis.axvline(16, color="tab:grey", lw=0.6, ls=":")
    axis.axhline(0, color="tab:grey", lw=0.6)
    axis.set_xlabel("trim word")
    axis.set_ylabel("front-end offset (mV)")
    axis.legend(fontsize=7)
    axis.set_title("Front-end offset against trim word, high-gain path, model parameters", fontsize=9)
    return save(figure, out / "trim.png", Path(run) / "spec/levels_hg", pyplot)


# conversion frame

def read_frame(path, vdd):
    """The probes of a frame run and its one word (time, range flag, code)."""
    try:
        data = read_wrdata(path, required=FRAME_COLUMNS + DOUT_BITS + ["valid"])
        words = read_words(data, vdd)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    if len(words) != 1:
        raise DatasheetError(f"{path}: {len(words)} words on dout, expected 1")
    return data, words[0]


def frame_vdd(path):
    """vdd of the frame run, from the .param line of its header."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no header")
    values = re.findall(r"^\.param vdd=(\S+)$", path.read_text(), re.M)
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} '.param vdd=' lines, expected 1")
    try:
        return float(values[0])
    except ValueError:
        raise DatasheetError(f"{path}: vdd {values[0]!r} is not a number") from None


def draw_frame(folder, out, pyplot):
    print(f"datasheet: frame from {folder}", flush=True)
    vdd = frame_vdd(folder / "header.spice")
    data, (_, range_flag, code) = read_frame(folder / "frame.dat", vdd)
    time = 1e9 * data["time"]
    vin = float(np.median(data["src_hg"]))

    figure, (plate, logic) = pyplot.subplots(2, 1, sharex=True, figsize=(FIGURE_SIZE[0], 4.2),
                                             gridspec_kw={"height_ratios": [3, 2]})
    plate.plot(time, data["xdut.xanalog.top"], lw=0.8, label="top plate")
    plate.plot(time, data["xdut.xanalog.ref"], lw=0.8, label="reference side")
    plate.set_ylabel("V")
    plate.legend(fontsize=7, loc="upper right")
    traces = (("xdut.cmp", "cmp"), ("xdut.latch", "latch"), ("xdut.ts", "ts"), ("clk", "clk"))
    for index, (name, label) in enumerate(traces):
        logic.plot(time, data[name] + 1.5 * vdd * index, lw=0.6)
    logic.set_yticks([1.5 * vdd * index + vdd / 2 for index in range(len(traces))], [label for _, label in traces],
                     fontsize=7)
    logic.set_xlabel("time (ns)")
    logic.set_xlim(FRAME_VIEW_NS)
    plate.set_title(f"One frame at {Path(folder).name}, whole circuit as schematics, logic co-simulated\n"
                    f"vin_hg {vin:.4f} V, word {code} on {'LG' if range_flag else 'HG'}", fontsize=9)
    return save(figure, out / "frame.png", folder, pyplot)


# output

def save(figure, path, source, pyplot):
    """Write the figure with its source folder below it, and check its size."""
    from PIL import Image

    figure.text(0.01, 0.005, f"from {source}", fontsize=6, color="tab:grey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)

    # keep 64 colours, which takes a line plot to about a third of its size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    buffer.seek(0)
    reduced = io.BytesIO()
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(reduced, format="png",
                                                                                          optimize=True)
    size = len(reduced.getvalue())
    if size >= MOST_BYTES:
        raise DatasheetError(f"{path} would be {size} bytes, over the {MOST_BYTES} that a datasheet picture may take")
    path.write_bytes(reduced.getvalue())
    print(f"datasheet: wrote {path} ({size / 1e3:.0f} kB)", flush=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/slaqo", help="output folder of a signoff run")
    parser.add_argument("--frame", default="build/datasheet-frame/tt", help="folder of scripts/frame_waveform.py")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--limits", default="signoff/slaqo.limits.toml")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", help="corners to plot (default: every corner of the limits file)")
    args = parser.parse_args(argv)

    try:
        all_corners, rows = read_limits(args.limits)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    corners = args.corners or all_corners
    unknown = [corner for corner in corners if corner not in all_corners]
    if unknown:
        print(f"datasheet: no corner {', '.join(unknown)} in {args.limits}", file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("datasheet: matplotlib is not installed (pip install -e '.[doc]')", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # draw each plot, and go on past a failure so that every one is reported
    out = Path(args.out)
    draws = {
        "dnl": lambda: draw_dnl(args.run, rows, out, pyplot),
        "sndr": lambda: draw_sndr(args.run, corners, rows, out, pyplot),
        "offset": lambda: draw_offset(args.run, corners, rows, out, pyplot),
        "trim": lambda: draw_trim(args.run, corners, out, pyplot),
        "frame": lambda: draw_frame(Path(args.frame), out, pyplot),
    }
    failed = []
    for name in args.plots:
        try:
            draws[name]()
        except DatasheetError as error:
            print(f"datasheet: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
            pyplot.close("all")
    if failed:
        print(f"datasheet: FAILED {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"datasheet: drew {', '.join(args.plots)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
