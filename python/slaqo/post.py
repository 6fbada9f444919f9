"""Figures from the whole-circuit benches, printed as name = value."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .frames import read_words, sampling_instants, word_errors
from .waveform import WaveformError, at, crossings, read_wrdata

CONVERT_COLUMNS = ["src_hg", "src_lg", "src_th", "valid", "xdut.ts", "xdut.latch", "xdut.vcm",
                   "xdut.xcore.outp", "xdut.xcore.outn", "xdut.xcore.xpreamp.tail", "vdda"]


def convert_figures(data, vdd, vref, frames, preamp_gain, settle_window=5e-9):
    """error_lsb, vcm_err_mv, tail_vds_mv and settle_mv of one convert run."""
    words = read_words(data, vdd)
    if len(words) != frames:
        raise WaveformError(f"{len(words)} words read, {frames} expected")
    instants = sampling_instants(data, vdd)
    errors = word_errors(words, instants, data, vref)

    # vcm against its value before the first tracking phase
    settled = at(data, "xdut.vcm", instants[0] - 260e-9)
    vcm_error = np.abs(at(data, "xdut.vcm", instants[:frames]) - settled)

    # tail headroom at each sampling instant
    tail_vds = at(data, "vdda", instants[:frames]) - at(data, "xdut.xcore.xpreamp.tail", instants[:frames])

    # preamp drift over the last ns before each latch edge, referred to the input
    edges = crossings(data, "xdut.latch", vdd / 2, rising=True)
    edges = edges[edges > instants[0]]
    if len(edges) < 10 * frames:
        raise WaveformError(f"{len(edges)} latch edges, {10 * frames} expected")
    vod = data["xdut.xcore.outp"] - data["xdut.xcore.outn"]
    drift = np.abs(np.interp(edges, data["time"], vod) - np.interp(edges - settle_window, data["time"], vod))

    return {
        "error_lsb": max(errors),
        "vcm_err_mv": 1e3 * float(vcm_error.max()),
        "tail_vds_mv": 1e3 * float(tail_vds.min()),
        "settle_mv": 1e3 * float(drift.max()) / preamp_gain,
    }


def _signoff_float(name, default=None):
    text = os.environ.get(name)
    if text is None:
        if default is None:
            raise WaveformError(f"environment variable {name} is not set")
        return default
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["convert"])
    parser.add_argument("--frames", type=int, required=True)
    parser.add_argument("--preamp-gain", type=float, required=True,
                        help="lowest preamp gain of the design, to refer its output to the input")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        vdd = _signoff_float("SIGNOFF_VDD")
        vref = _signoff_float("SIGNOFF_VREF", 0.8)
        data = read_wrdata(Path(args.dir) / f"{args.bench}.dat", required=CONVERT_COLUMNS)
        figures = convert_figures(data, vdd, vref, args.frames, args.preamp_gain)
    except WaveformError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
