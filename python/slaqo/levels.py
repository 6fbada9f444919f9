"""Six DC levels on one path after trim, analog blocks as transistors and the logic co-simulated.

A front-end run (the analog part with a static DAC code and bench sources in
place of the logic) finds the trim word: decisions at zero input bisect the
word for the flip, and of the two words that bracket zero the one with the
smaller measured offset is kept. One whole-circuit transient then converts the pedestal and
the six levels at that word.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from .decks import (
    FIRST_FRAME_NS,
    FRAME_NS,
    RELTOL,
    TRAN_STEP,
    BenchError,
    control_start,
    dut_lines,
    run_ngspice,
    signoff_float,
    pwl,
    transient_lines,
    trim_sources,
    write_spiceinit,
)
from .frames import DOUT_BITS, read_words, sampling_instants, word_errors
from .readout import CODES
from .waveform import WaveformError, read_wrdata

# decisions at reltol 1e-5 with the 1 ns largest step of the whole-circuit decks (doc/convergence.rst)
FRONTEND_RELTOL = "1e-5"
FRONTEND_CODE = 512
# offset at trim 16 (frontend bench): +-12 mV in 8 steps, 0.094 mV
OFFSET_SPAN_V = 0.024
OFFSET_STEPS = 8
# offsets of the two bracketing words, each within a trim step (about 1.3 mV) of zero: +-4 mV in 7 steps
BRACKET_SPAN_V = 0.008
BRACKET_STEPS = 7
# one decision: track to 40 ns, open the top plate, latch 30 ns later and read 29 ns after the edge
TRACK_NS = 40
LATCH_NS = 70
DECISION_NS = 100

# levels at code centres, (k + 0.5) LSB of 0.8 V
PATHS = {
    "hg": {"threshold": 0.75, "codes": [64, 192, 384, 576, 768, 896], "other": 0.4},
    "lg": {"threshold": 0.5, "codes": [32, 160, 352, 544, 800, 992], "other": None},
}
PEDESTAL_CODE = 40
COLUMNS = ["valid", "src_hg", "src_lg", "src_th", "xdut.ts"]


def level_volts(code, vref):
    return (code + 0.5) * vref / CODES


def decision_lines(vdd):
    """One decision at trim word $code and input $vin; sets $dec to 1 (high) or 0."""
    return [
        "  foreach bit 0 1 2 3 4",
        f"    let level = {vdd} * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))",
        "    alter vtrim$bit dc = $&level",
        "  end",
        "  alter vin dc = $vin",
        f"  tran 1n {DECISION_NS}n",
        f"  let decision = v(cmp)[length(v(cmp)) - 1] gt {vdd / 2}",
        "  set dec = 0",
        "  if decision",
        "    set dec = 1",
        "  end",
        "  destroy all",
    ]


def offset_search_lines(vdd, centre, span, steps):
    """Bisection of the input at trim word $code; prints its offset from the DAC level."""
    return [
        f"  set lo = {centre - span / 2:.7g}",
        f"  set hi = {centre + span / 2:.7g}",
        "  set step = 0",
        f"  while $step < {steps}",
        "    let mid = ($lo + $hi) / 2",
        '    set vin = "$&mid"',
        *["  " + line for line in decision_lines(vdd)],
        "    if $dec = 1",
        "      set hi = $vin",
        "    else",
        "      set lo = $vin",
        "    end",
        "    let next = $step + 1",
        '    set step = "$&next"',
        "  end",
        f"  let offset = 1e3 * (($lo + $hi) / 2 - {centre:.7g})",
        '  echo "frontend trim $code offset_mv $&offset"',
    ]


def frontend_deck(path_name, header, netlist, root, vdd, vref, search="trim"):
    """Front end against a static DAC code: the offset at trim 16, or the trim search."""
    centre = FRONTEND_CODE * vref / CODES
    select_hg = vdd if path_name == "hg" else 0.0
    dac = [(FRONTEND_CODE >> bit) & 1 for bit in range(9, -1, -1)]
    lines = [
        "* Slaqo front-end offset search",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/slaqo.spice",
        "",
        "* analog part first, so that its devices draw the mismatch that they draw in the whole-circuit decks",
        "xanalog vdda 0 vref vin_hg vin_lg vthresh trim4 trim3 trim2 trim1 trim0",
        "+ rng_clk rng cmp latch sel_hg sel_lg trk ts dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 slaqo_analog",
        "",
        f"vsupa vdda 0 dc {vdd}",
        f"vsref src_vref 0 dc {vref}",
        "rsref src_vref vref_l 50",
        "lsref vref_l vref 2n",
        f"vin src_in 0 dc {centre}",
        "rsin src_in vin 1k",
        f"vth vthresh 0 dc {PATHS[path_name]['threshold']}",
        "vrclk rng_clk 0 dc 0",
        "* gate of the logic's input buffer",
        "ccmp cmp 0 2f",
    ]
    if path_name == "hg":
        lines += ["rhg vin vin_hg 0.1", "vlg vin_lg 0 dc 0.4"]
    else:
        lines += ["rlg vin vin_lg 0.1", f"vhg vin_hg 0 dc {vdd}"]
    # phases through 50 ohm with 1 ns edges; the operating point starts the run settled in track
    phases = {
        "sel_hg": f"pwl(0 {select_hg} {TRACK_NS}n {select_hg} {TRACK_NS + 1}n 0)",
        "sel_lg": f"pwl(0 {vdd - select_hg} {TRACK_NS}n {vdd - select_hg} {TRACK_NS + 1}n 0)",
        "trk": f"pwl(0 {vdd} {TRACK_NS}n {vdd} {TRACK_NS + 1}n 0)",
        "ts": f"pwl(0 {vdd} {TRACK_NS}n {vdd} {TRACK_NS + 1}n 0)",
        "latch": f"pwl(0 0 {LATCH_NS}n 0 {LATCH_NS + 1}n {vdd})",
    }
    for bit, level in zip(range(9, -1, -1), dac):
        phases[f"dac{bit}"] = f"dc {vdd * level}"
    for node, source in phases.items():
        lines += [f"vp_{node} src_{node} 0 {source}", f"rp_{node} src_{node} {node} 50"]
    for bit in range(5):
        lines += [f"vtrim{bit} src_trim{bit} 0 dc 0", f"rtrim{bit} src_trim{bit} trim{bit} 50"]
    lines += [f".option method=gear reltol={FRONTEND_RELTOL}", ".control", "set num_threads=1", "save v(cmp)"]
    if search == "offset":
        lines += ["set code = 16", *offset_search_lines(vdd, centre, OFFSET_SPAN_V, OFFSET_STEPS)]
    else:
        # the decision at zero input flips once over the trim range; bisect the word for the flip
        lines += [f"set vin = {centre:.7g}", "set code = 0", *decision_lines(vdd), "set dzero = $dec",
                  "set code = 31", *decision_lines(vdd), "set dtop = $dec",
                  "if $dzero = $dtop",
                  '  echo "frontend no flip: decision $dzero at trim 0 and 31"',
                  "else",
                  "  set low = 0",
                  "  set high = 31",
                  "  while $high - $low > 1",
                  "    let mid = floor(($low + $high) / 2)",
                  '    set code = "$&mid"',
                  *["  " + line for line in decision_lines(vdd)],
                  "    if $dec = $dzero",
                  "      set low = $code",
                  "    else",
                  "      set high = $code",
                  "    end",
                  "  end",
                  '  echo "frontend bracket $low $high"',
                  "  foreach code $low $high",
                  *["  " + line for line in offset_search_lines(vdd, centre, BRACKET_SPAN_V, BRACKET_STEPS)],
                  "  end",
                  "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def parse_offsets(output):
    offsets = {}
    for match in re.finditer(r"^frontend trim (\d+) offset_mv (\S+)", output, re.M):
        offsets[int(match.group(1))] = float(match.group(2))
    return offsets


def chosen_word(output):
    """The bracketing word whose offset is nearer zero, with both offsets."""
    if re.search(r"^frontend no flip", output, re.M):
        raise BenchError("the decision at zero input does not flip over the trim range: the offset is out of reach")
    bracket = re.search(r"^frontend bracket (\d+) (\d+)", output, re.M)
    if not bracket:
        raise BenchError("front end printed no bracketing trim words")
    words = [int(bracket.group(1)), int(bracket.group(2))]
    offsets = parse_offsets(output)
    if sorted(offsets) != sorted(words):
        raise BenchError(f"front end printed offsets for {sorted(offsets)}, expected {words}")
    return min(words, key=lambda word: abs(offsets[word])), offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", choices=sorted(PATHS) + ["frontend"])
    parser.add_argument("--step", default=TRAN_STEP, help="transient step of the whole-circuit run")
    parser.add_argument("--reltol", default=RELTOL, help="reltol of the whole-circuit run")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = signoff_float("SIGNOFF_VDD")
    vref = signoff_float("SIGNOFF_VREF")
    root = Path.cwd()
    write_spiceinit(folder)

    # systematic front-end offset at mid code on the high-gain path
    if args.path == "frontend":
        deck = folder / "frontend.sp"
        deck.write_text(frontend_deck("hg", header, netlist, root, vdd, vref, search="offset"))
        offsets = parse_offsets(run_ngspice(deck, folder))
        if 16 not in offsets:
            raise BenchError("front end printed no offset")
        print(f"offset_mv = {offsets[16]:.4g}")
        return 0

    # trim word from the front end alone
    print(f"levels {args.path}: trim search on the front end", flush=True)
    deck = folder / "frontend.sp"
    deck.write_text(frontend_deck(args.path, header, netlist, root, vdd, vref))
    word, offsets = chosen_word(run_ngspice(deck, folder))
    step = abs(max(offsets.values()) - min(offsets.values()))
    print(f"levels {args.path}: trim word {word}, step {step:.3f} mV", flush=True)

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
    for code, (_, flag, read), error in zip(codes, words, errors):
        print(f"levels {args.path}: level code {code} read {read} range {flag} error {error:.0f}", flush=True)

    print(f"error_lsb = {max(errors[1:]):.4g}")
    print(f"pedestal_error_lsb = {errors[0]:.4g}")
    print(f"offset_trimmed_mv = {offsets[word]:.4g}")
    print(f"trim_word = {word}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, KeyError) as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)
