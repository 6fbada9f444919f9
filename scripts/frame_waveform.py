#!/usr/bin/env python3
"""One whole-circuit frame for the datasheet."""

import argparse
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

from slaqo.decks import (
    COSIM_NETLIST,
    FIRST_FRAME_NS,
    FRAME_NS,
    LEAF_CELLS,
    BenchError,
    control_start,
    corner_header,
    dut_lines,
    run_ngspice,
    transient_lines,
    trim_sources,
    write_spiceinit,
)
from slaqo.frames import DOUT_BITS, read_words
from slaqo.readout import ideal_code
from slaqo.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
THRESHOLD = 0.7
# 614.4 LSB of 0.8 V: code 1001100110 keeps and drops bits along the frame
DEFAULT_INPUT = 0.48
LOW_GAIN_INPUT = 0.4
TRIM_WORD = 16

# Ports of slaqo_analog take the net name of the top level (xdut.cmp), and only its own
# nets are named inside it (xdut.xanalog.top).
PROBES = ["clk", "xdut.latch", "xdut.ts", "xdut.cmp", "xdut.xanalog.top", "xdut.xanalog.ref", "src_hg"]
COLUMNS = PROBES + DOUT_BITS + ["valid"]


def frame_deck(netlist, vin_hg, vdd):
    """Reset, start and one conversion of vin_hg on the high-gain path, probes written to frame.dat."""
    end_ns = FIRST_FRAME_NS + FRAME_NS + 50
    saved = " ".join(f"v({name})" for name in COLUMNS)
    lines = [
        "* Slaqo one frame for the datasheet",
        ".include header.spice",
        f".include {netlist}",
        *[f".include {ROOT}/cells/{cell}.spice" for cell in LEAF_CELLS],
        *dut_lines(ROOT),
        f"vhg src_hg 0 dc {vin_hg:.7g}",
        f"vlg src_lg 0 dc {LOW_GAIN_INPUT}",
        f"vth src_th 0 dc {THRESHOLD}",
        *trim_sources(TRIM_WORD, vdd),
        *transient_lines(end_ns),
        *control_start(),
        f"save {saved}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata frame.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", end_ns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--input", type=float, default=DEFAULT_INPUT, help="vin_hg in volts, below 0.7")
    parser.add_argument("--limits", default=str(ROOT / "signoff/slaqo.limits.toml"))
    parser.add_argument("--netlist", default=str(ROOT / COSIM_NETLIST))
    parser.add_argument("--out", default=str(ROOT / "build/datasheet-frame"))
    args = parser.parse_args(argv)

    # check the inputs
    if not 0 <= args.input < THRESHOLD - 0.03:
        print(f"frame: vin_hg {args.input} V must lie from 0 to {THRESHOLD - 0.03:g} V, on the high-gain path",
              file=sys.stderr)
        return 1
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        print(f"frame: {netlist} is missing, run make logic", file=sys.stderr)
        return 1
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(args.limits).read_text())["corner"]}
    if args.corner not in corners:
        print(f"frame: no corner {args.corner} in {args.limits}", file=sys.stderr)
        return 1
    corner = corners[args.corner]
    vdd = float(corner["vdd"])
    vref = float(corner["params"]["vref"])

    # write the deck
    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("frame.dat", "frame.log"):
        (folder / stale).unlink(missing_ok=True)
    write_spiceinit(folder)
    (folder / "header.spice").write_text(corner_header(corner, os.environ.get("PDK_ROOT", "/opt/pdk")))
    text, end_ns = frame_deck(netlist, args.input, vdd)
    (folder / "frame.sp").write_text(text)

    # simulate and time ngspice alone
    print(f"frame: one frame of vin_hg {args.input:g} V at {args.corner} in {folder}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        run_ngspice(folder / "frame.sp", folder, label=f"frame {args.corner}", end_ns=end_ns)
    except BenchError as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"frame: {cpu:.1f} s CPU, {time.monotonic() - start:.1f} s wall", flush=True)

    # read the word back
    try:
        data = read_wrdata(folder / "frame.dat", required=COLUMNS)
        words = read_words(data, vdd)
    except WaveformError as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    expected = ideal_code(args.input, vref)
    if len(words) != 1:
        print(f"frame: {len(words)} words on dout, expected 1", file=sys.stderr)
        return 1
    _, range_flag, code = words[0]
    print(f"frame: word {code} range {range_flag}, ideal {expected} range 0", flush=True)
    if range_flag != 0 or abs(code - expected) > 3:
        print("frame: the word is more than 3 LSB from ideal or on the wrong path", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
