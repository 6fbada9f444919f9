"""DNL and missing codes of both paths on the model, with the DAC weights and noise of this sample."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .decks import BenchError, bench_setting, signoff_seed
from .frontend import PATHS
from .model import Model, ModelError
from .params import write_params
from .readout import CODES, MAX_CODE

# ramp steps per LSB, from 2 LSB below zero to 2 LSB above full scale
STEPS_PER_LSB = 32
MARGIN_LSB = 2
# path_select holds the range trip point within 20 mV of the threshold
RANGE_GUARD_V = 0.025


def last_code(path_name, vref):
    """Highest code of a path: full scale for low gain, and for high gain the code
    RANGE_GUARD_V below the threshold, out of reach of the range comparator's offset."""
    if path_name == "lg":
        return MAX_CODE
    return int(np.floor((PATHS["hg"]["threshold"] - RANGE_GUARD_V) * CODES / vref + 1e-9)) - 1


def ramp(vref, last, steps_per_lsb=STEPS_PER_LSB):
    """Inputs from MARGIN_LSB below zero to MARGIN_LSB past the top of code last."""
    lsb = vref / CODES
    count = (last + 1 + 2 * MARGIN_LSB) * steps_per_lsb
    return (np.arange(count) + 0.5) * lsb / steps_per_lsb - MARGIN_LSB * lsb


def code_density(codes, last=MAX_CODE):
    """DNL of codes 1 to last - 1 in LSB, and the codes 0 to last that never appear.

    The end codes take the ramp beyond the range, so their widths are not
    measured, but a missing end code still counts.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() > MAX_CODE:
        raise BenchError("code density needs codes in 0..1023")
    hits = np.bincount(codes, minlength=CODES)
    inner = hits[1:last]
    dnl = inner / inner.mean() - 1
    missing = np.flatnonzero(hits[:last + 1] == 0)
    return dnl, missing, hits


def path_frames(path_name, levels, vdd):
    setting = PATHS[path_name]
    if path_name == "hg":
        return [(level, setting["other"], setting["threshold"], 16) for level in levels]
    return [(vdd, level, setting["threshold"], 16) for level in levels]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    folder, header, netlist, vdd, vref = bench_setting()
    root = Path.cwd()

    # weights and noise of this sample; a constant offset moves no code width
    params = write_params(folder, "hg", header, netlist, root, vdd, vref, signoff_seed(), table=False)
    model = Model(folder / "model", params)

    # a slow ramp through every code of each path; high gain stops at the threshold
    worst = 0.0
    missing_total = 0
    table = [np.arange(1, MAX_CODE)]
    for path_name in ("hg", "lg"):
        last = last_code(path_name, vref)
        levels = ramp(vref, last)
        print(f"dnl: {len(levels)} conversions on the {path_name} path, codes 0 to {last}", flush=True)
        words = model.convert(path_frames(path_name, levels, vdd))
        flags = {word.range_flag for word in words}
        if flags != {path_name == "lg"}:
            raise BenchError(f"the {path_name} ramp came back with range flags {sorted(flags)}")
        dnl, missing, _ = code_density([word.code for word in words], last)
        inl = np.cumsum(dnl)
        padding = np.full(MAX_CODE - last, np.nan)
        table += [np.concatenate([dnl, padding]), np.concatenate([inl, padding])]
        at = int(np.argmax(np.abs(dnl))) + 1
        print(f"dnl: {path_name} worst {dnl[at - 1]:+.3f} LSB at code {at}, INL {inl.min():+.3f} to "
              f"{inl.max():+.3f} LSB, {len(missing)} missing codes {missing[:10].tolist()}", flush=True)
        worst = max(worst, float(np.abs(dnl).max()))
        missing_total += len(missing)

    np.savetxt(folder / "dnl.csv", np.column_stack(table), fmt="%.5f", delimiter=",",
               header="code,dnl_hg,inl_hg,dnl_lg,inl_lg")
    print(f"worst_lsb = {worst:.4g}")
    print(f"missing_codes = {missing_total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError, KeyError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        sys.exit(1)
