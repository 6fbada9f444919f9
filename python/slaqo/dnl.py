"""DNL and missing codes of both paths from the model's noise-free transfer, with the DAC weights of this sample."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from .decks import BenchError, bench_setting, signoff_seed
from .frontend import PATHS
from .model import Model, ModelError
from .params import write_params
from .readout import CODES, MAX_CODE

# coarse ramp from 2 LSB below zero to 2 LSB past the top of the last code, then bisection
# of every transition to 1/128 LSB, so a transition is known within 1/256 LSB and a code width
# within 1/128 LSB (0.008 LSB)
COARSE_STEPS_PER_LSB = 2
BISECTIONS = 6
MARGIN_LSB = 2
# A frame this far over full scale ends on a 1 for any sample whose full scale is within 5 %.
CONDITION_OVERRANGE = 1.05
# path_select holds the range trip point within 20 mV of the threshold
RANGE_GUARD_V = 0.025
# the comparator's last decision, held into the next frame's first, after each conditioning frame
HELD_STATES = (0, 1)


def last_code(path_name, vref):
    """Highest code of a path: full scale for low gain, and for high gain the code
    RANGE_GUARD_V below the threshold, out of reach of the range comparator's offset."""
    if path_name == "lg":
        return MAX_CODE
    return int(np.floor((PATHS["hg"]["threshold"] - RANGE_GUARD_V) * CODES / vref + 1e-9)) - 1


def ramp(vref, last, steps_per_lsb=COARSE_STEPS_PER_LSB, stretch=1.0):
    """Inputs from MARGIN_LSB below zero to MARGIN_LSB past the top of code last, on a grid of steps_per_lsb.

    stretch (at least 1) is the DAC's full scale over the ideal one, so that a
    sample whose weights run long still reaches code last on the ramp.
    """
    lsb = vref / CODES
    count = (int(np.ceil((last + 1) * max(stretch, 1.0))) + 2 * MARGIN_LSB) * steps_per_lsb + 1
    return np.arange(count) * lsb / steps_per_lsb - MARGIN_LSB * lsb


def transitions(convert, vref, last, bisections=BISECTIONS, stretch=1.0):
    """Input level of every transition 1..last+1 (at most 1023) of a monotonic transfer, and the count of conversions.

    convert(levels) returns the code of each level. A transition below the
    ramp reads -inf and one above it +inf. Each transition is found by
    bisection inside its coarse ramp step, all transitions in one batch a round.
    """
    levels = ramp(vref, last, stretch=stretch)
    codes = np.asarray(convert(levels))
    conversions = len(levels)
    if codes.shape != levels.shape or codes.min() < 0 or codes.max() > MAX_CODE:
        raise BenchError(f"the ramp returned {codes.shape[0]} codes in {codes.min()}..{codes.max()}, "
                         f"expected {len(levels)} in 0..{MAX_CODE}")
    falls = np.flatnonzero(np.diff(codes) < 0)
    if falls.size:
        raise BenchError(f"the noise-free transfer is not monotonic: code {codes[falls[0]]} at "
                         f"{levels[falls[0]]:.6f} V, then {codes[falls[0] + 1]}")

    # bracket each transition between two ramp points
    targets = np.arange(1, min(last + 1, MAX_CODE) + 1)
    above = np.searchsorted(codes, targets, side="left")
    inside = (above > 0) & (above < len(levels))
    low = levels[np.maximum(above - 1, 0)].copy()
    high = levels[np.minimum(above, len(levels) - 1)].copy()

    # halve every bracket a round, one batch of the distinct middles
    for _ in range(bisections if inside.any() else 0):
        middle = (low + high) / 2
        asked, index = np.unique(middle[inside], return_inverse=True)
        read = np.asarray(convert(asked))
        conversions += len(asked)
        reached = read[index] >= targets[inside]
        low[inside] = np.where(reached, low[inside], middle[inside])
        high[inside] = np.where(reached, middle[inside], high[inside])

    found = np.where(above == 0, -np.inf, np.where(above == len(levels), np.inf, (low + high) / 2))
    return found, conversions


def dnl_and_missing(found, vref, last, bisections=BISECTIONS, steps_per_lsb=COARSE_STEPS_PER_LSB):
    """DNL of codes 1..last-1 in LSB of their mean width, and the codes 0..last that no input reaches.

    found holds transitions 1..last+1 (at most 1023) as transitions returns
    them. A code is missing when its width is below the bisection's grid. A
    code next to a transition outside the ramp has no width, and its DNL
    reads NaN. That only happens beside a missing end code.
    """
    found = np.asarray(found, dtype=float)
    if found.shape != (min(last + 1, MAX_CODE),):
        raise BenchError(f"{found.shape[0]} transitions for codes 0 to {last}")
    grid = vref / CODES / steps_per_lsb / 2**bisections

    # every code 0..last between its two transitions
    edges = np.concatenate([[-np.inf], found, [np.inf] if last == MAX_CODE else []])
    with np.errstate(invalid="ignore"):
        widths = np.diff(edges)
    missing = np.flatnonzero(~(widths > grid / 2))

    inner = widths[1:last]
    measured = np.isfinite(inner)
    if not measured.any():
        raise BenchError(f"no code between 1 and {last - 1} has both transitions on the ramp")
    dnl = np.full(inner.shape, np.nan)
    dnl[measured] = inner[measured] / inner[measured].mean() - 1
    return dnl, missing


def path_frames(path_name, levels, vdd):
    setting = PATHS[path_name]
    if path_name == "hg":
        return [(level, setting["other"], setting["threshold"], 16) for level in levels]
    return [(vdd, level, setting["threshold"], 16) for level in levels]


def conditioned(model, path_name, held, vdd, vref):
    """convert(levels) on the model, each conversion after a frame that leaves the comparator holding held.

    A frame at zero ends on a 0 and one at low-gain full scale on a 1, so
    the first decision of every measured frame sees the same held state.
    """
    conditioner = path_frames("hg", [0.0], vdd)[0] if held == 0 else \
        path_frames("lg", [vref * CONDITION_OVERRANGE], vdd)[0]
    expected = 0 if held == 0 else MAX_CODE

    def convert(levels):
        frames = []
        for frame in path_frames(path_name, levels, vdd):
            frames += [conditioner, frame]
        words = model.convert(frames)
        conditioning, measured = words[0::2], words[1::2]
        if any(word.code != expected for word in conditioning):
            raise BenchError(f"a conditioning frame for a held {held} did not read code {expected}")
        flags = {word.range_flag for word in measured}
        if flags != {path_name == "lg"}:
            raise BenchError(f"the {path_name} levels came back with range flags {sorted(flags)}")
        return np.array([word.code for word in measured])

    return convert


def full_scale_stretch(weights, vref):
    """The DAC's full scale (sum of the weights) over the ideal 1023 LSB, at least 1."""
    return max(1.0, float(np.sum(weights)) / (vref * MAX_CODE / CODES))


def measure_path(model, path_name, vdd, vref):
    """Worst DNL and missing codes of one path over both held states; also the DNL and INL of the worse state."""
    last = last_code(path_name, vref)
    stretch = full_scale_stretch(model.params.dac_weight, vref)
    if stretch > 1.0:
        print(f"dnl: {path_name} ramp stretched by {100 * (stretch - 1):.2f} % for the DAC's full scale", flush=True)
    worst, worst_dnl, missing, conversions = -1.0, None, set(), 0
    for held in HELD_STATES:
        found, count = transitions(conditioned(model, path_name, held, vdd, vref), vref, last, stretch=stretch)
        conversions += 2 * count
        dnl, gone = dnl_and_missing(found, vref, last)
        at = int(np.nanargmax(np.abs(dnl))) + 1
        inl = np.cumsum(dnl)
        unmeasured = int(np.isnan(dnl).sum())
        if unmeasured:
            print(f"dnl: {path_name} after a held {held}: {unmeasured} codes next to a transition off the ramp "
                  f"have no width", flush=True)
        print(f"dnl: {path_name} after a held {held}, codes 0 to {last}: worst {dnl[at - 1]:+.3f} LSB at code {at}, "
              f"INL {np.nanmin(inl):+.3f} to {np.nanmax(inl):+.3f} LSB, {len(gone)} missing codes {gone[:10].tolist()}, "
              f"{2 * count} conversions", flush=True)
        missing.update(gone.tolist())
        if abs(dnl[at - 1]) > worst:
            worst, worst_dnl = abs(dnl[at - 1]), dnl
    return worst, sorted(missing), worst_dnl, conversions


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    folder, header, netlist, vdd, vref = bench_setting()
    root = Path.cwd()

    # weights of this sample and no noise; a constant offset moves no code width
    params = write_params(folder, "hg", header, netlist, root, vdd, vref, signoff_seed(), table=False)
    print(f"dnl: comparator noise {params.comparator_noise * 1e3:.4f} mV and sampling noise "
          f"{params.sampling_noise * 1e3:.4f} mV rms left to sndr, 0 here", flush=True)
    model = Model(folder / "model", dataclasses.replace(params, comparator_noise=0.0, sampling_noise=0.0))

    worst = 0.0
    missing_total = 0
    conversions = 0
    table = [np.arange(1, MAX_CODE)]
    for path_name in ("hg", "lg"):
        path_worst, missing, dnl, count = measure_path(model, path_name, vdd, vref)
        padding = np.full(MAX_CODE - 1 - len(dnl), np.nan)
        table += [np.concatenate([dnl, padding]), np.concatenate([np.cumsum(dnl), padding])]
        worst = max(worst, path_worst)
        missing_total += len(missing)
        conversions += count

    np.savetxt(folder / "dnl.csv", np.column_stack(table), fmt="%.5f", delimiter=",",
               header="code,dnl_hg,inl_hg,dnl_lg,inl_lg")
    print(f"dnl: {conversions} conversions in {model.runs} model runs", flush=True)
    print(f"worst_lsb = {worst:.4g}")
    print(f"missing_codes = {missing_total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError, KeyError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        sys.exit(1)
