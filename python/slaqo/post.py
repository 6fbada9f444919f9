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


LINEAR_INPUT_V = 0.02


def settling_drift(time, vod, edges, preamp_gain, window, linear_input=LINEAR_INPUT_V):
    """Largest input-referred drift of the preamp output over `window` before a latch edge.

    Only decisions taken with the preamplifier in its linear range count: the
    output at the edge, referred to the input, is within `linear_input`. A
    decision beyond it has a margin hundreds of times any drift, and a
    compressed output's drift divided by the small-signal gain says nothing of
    the input. The decisions near the threshold, where incomplete settling
    flips a bit, are the ones kept.
    """
    at_edge = np.interp(edges, time, vod)
    before = np.interp(edges - window, time, vod)
    linear = np.abs(at_edge) < linear_input * preamp_gain
    if not linear.any():
        raise WaveformError("no latch edge with the preamplifier in its linear range")
    return float(np.abs(at_edge - before)[linear].max()) / preamp_gain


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

    # preamp drift over the last 5 ns before each latch edge, referred to the input
    edges = crossings(data, "xdut.latch", vdd / 2, rising=True)
    edges = edges[edges > instants[0]]
    if len(edges) < 10 * frames:
        raise WaveformError(f"{len(edges)} latch edges, {10 * frames} expected")
    vod = data["xdut.xcore.outp"] - data["xdut.xcore.outn"]
    settle = settling_drift(data["time"], vod, edges, preamp_gain, settle_window)

    return {
        "error_lsb": max(errors),
        "vcm_err_mv": 1e3 * float(vcm_error.max()),
        "tail_vds_mv": 1e3 * float(tail_vds.min()),
        "settle_mv": 1e3 * settle,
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
