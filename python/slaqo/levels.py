"""Six DC levels on one path after trim, analog blocks as transistors and the logic co-simulated.

Block runs at the corner and sample give the model its parameters: the DAC
weights and the front-end offset against trim word from the analog part, the
comparator noise, memory and the range trip point. The production trim search
finds the trim word at 27 C and 1.2 V, as on the tester, on the model seeded
with the front end's offsets there. One whole-circuit transient at the corner
then converts the pedestal and the six levels at that word, and the model at
the corner converts the same levels.
"""

import dataclasses

import argparse
import re
import sys
from pathlib import Path

from .decks import (
    FIRST_FRAME_NS,
    FRAME_NS,
    RELTOL,
    TRAN_STEP,
    BenchError,
    bench_setting,
    control_start,
    dut_lines,
    run_ngspice,
    signoff_seed,
    pwl,
    transient_lines,
    trim_sources,
)
from .frames import DOUT_BITS, read_words, sampling_instants, word_errors
from .frontend import FRONTEND_CODE, PATHS, frontend_deck, parse_offsets
from .model import Model, ModelChannel, ModelError
from .offset import ROOM_VDD
from .params import room_trim_offset, write_params
from .readout import CODES
from .trim import TrimSearch, TrimSearchError, fit_trim_table
from .waveform import WaveformError, read_wrdata

# the production search's pedestal, a code transition at mid scale
TRIM_PEDESTAL_CODE = 512

PEDESTAL_CODE = 40
COLUMNS = ["valid", "src_hg", "src_lg", "src_th", "xdut.ts"]


def level_volts(code, vref):
    return (code + 0.5) * vref / CODES


def whole_deck(path_name, trim, header, netlist, root, vdd, vref, step=TRAN_STEP, reltol=RELTOL):
    """Pedestal and six levels back to back at one trim word."""
    setting = PATHS[path_name]
    codes = [PEDESTAL_CODE] + setting["codes"]
    active = [PEDESTAL_CODE * vref / CODES] + [level_volts(code, vref) for code in setting["codes"]]
    if path_name == "hg":
        high, low = active, [setting["other"]] * len(active)
    else:
        high, low = [vdd] * len(active), active
    end_ns = FIRST_FRAME_NS + len(codes) * FRAME_NS + 50
    saved = " ".join(f"v({name})" for name in DOUT_BITS + COLUMNS)
    lines = [
        "* Slaqo levels, whole circuit",
        f".include {header}",
        f".include {netlist}",
        *dut_lines(root),
        f"vhg src_hg 0 {pwl(high, high[0])}",
        f"vlg src_lg 0 {pwl(low, low[0])}",
        f"vth src_th 0 dc {setting['threshold']}",
        *trim_sources(trim, vdd),
        *transient_lines(end_ns, step, reltol),
        *control_start(),
        f"save {saved}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata levels.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", codes, end_ns


def model_frames(path_name, levels, trim, vdd):
    """The model's frames for the same inputs as the whole-circuit run."""
    setting = PATHS[path_name]
    if path_name == "hg":
        return [(level, setting["other"], setting["threshold"], trim) for level in levels]
    return [(vdd, level, setting["threshold"], trim) for level in levels]


def model_errors(transistor_words, model_words):
    """Code difference of the model against the transistors, 1024 LSB for a wrong range flag."""
    if len(transistor_words) != len(model_words):
        raise BenchError(f"{len(model_words)} model words against {len(transistor_words)} transistor words")
    errors = []
    for (_, flag, code), word in zip(transistor_words, model_words):
        errors.append(CODES if flag != word.range_flag else abs(code - word.code))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", choices=sorted(PATHS) + ["frontend"])
    parser.add_argument("--step", default=TRAN_STEP, help="transient step of the whole-circuit run")
    parser.add_argument("--reltol", default=RELTOL, help="reltol of the whole-circuit run")
    args = parser.parse_args(argv)

    folder, header, netlist, vdd, vref = bench_setting()
    root = Path.cwd()

    # systematic front-end offset at mid code on the high-gain path
    if args.path == "frontend":
        deck = folder / "frontend.sp"
        deck.write_text(frontend_deck("hg", header, netlist, root, vdd, vref, search="offset"))
        offsets = parse_offsets(run_ngspice(deck, folder))
        if 16 not in offsets:
            raise BenchError("front end printed no offset")
        print(f"offset_mv = {offsets[16]:.4g}")
        return 0

    # model parameters from the blocks at this corner and sample
    seed = signoff_seed()
    params = write_params(folder, args.path, header, netlist, root, vdd, vref, seed)
    model = Model(folder / "model", params)

    # production trim search at 27 C and 1.2 V, on the model seeded with the front end there
    room_offset = room_trim_offset(folder, args.path, header, netlist, root, vref, params.dac_weight)
    room_model = Model(folder / "room_model", dataclasses.replace(params, trim_offset=room_offset))
    step, polarity, _ = fit_trim_table(room_offset)
    search = TrimSearch(pedestal_code=TRIM_PEDESTAL_CODE, vref=vref, step=step, polarity=polarity)
    convert = ModelChannel(room_model, path=args.path, vthresh=PATHS[args.path]["threshold"], vdda=ROOM_VDD)
    result = search.run(convert)
    word = result.word
    print(f"levels {args.path}: trim word {word} after {result.count} conversions on the model, "
          f"step {1e3 * step:.3f} mV", flush=True)

    # pedestal and six levels at that word
    text, codes, end_ns = whole_deck(args.path, word, header, netlist, root, vdd, vref, args.step, args.reltol)
    deck = folder / "levels.sp"
    deck.write_text(text)
    run_ngspice(deck, folder, label=f"levels {args.path}", end_ns=end_ns)
    data = read_wrdata(folder / "levels.dat", required=COLUMNS)
    words = read_words(data, vdd)
    if len(words) != len(codes):
        raise WaveformError(f"{len(words)} words read, {len(codes)} expected")
    errors = word_errors(words, sampling_instants(data, vdd), data, vref)

    # the same levels on the model
    levels = [PEDESTAL_CODE * vref / CODES] + [level_volts(code, vref) for code in PATHS[args.path]["codes"]]
    model_words = model.convert(model_frames(args.path, levels, word, vdd))
    differences = model_errors(words, model_words)
    for code, (_, flag, read), error, modelled in zip(codes, words, errors, model_words):
        print(f"levels {args.path}: level code {code} read {read} range {flag} error {error:.0f}, "
              f"model {modelled.code} range {modelled.range_flag}", flush=True)

    print(f"error_lsb = {max(errors[1:]):.4g}")
    print(f"pedestal_error_lsb = {errors[0]:.4g}")
    print(f"model_error_lsb = {max(differences[1:]):.4g}")
    print(f"offset_trimmed_mv = {-1e3 * (params.trim_offset[word] - params.dac_weight[-1] + FRONTEND_CODE * vref / CODES):.4g}")
    print(f"trim_word = {word}")
    print(f"trim_conversions = {result.count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, ModelError, TrimSearchError, KeyError) as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)
