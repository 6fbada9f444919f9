"""Front end: the analog part with a static DAC code and bench sources in place of the logic."""

import re

from .readout import CODES
from .trim import BIT_WORDS

# decisions at reltol 1e-5 with the 1 ns largest step of the whole-circuit decks (doc/convergence.rst)
FRONTEND_RELTOL = "1e-5"
FRONTEND_CODE = 512
# offset at trim 16 (frontend bench): +-12 mV in 8 steps, 0.094 mV
OFFSET_SPAN_V = 0.024
OFFSET_STEPS = 8
# offsets at the words that give the trim table by superposition, up to 16 steps from mid code:
# +-24 mV in 9 steps, 0.094 mV
TABLE_SPAN_V = 0.048
TABLE_STEPS = 9
# one decision: track to 40 ns, open the top plate, latch 30 ns later and read 29 ns after the edge
TRACK_NS = 40
LATCH_NS = 70
DECISION_NS = 100

# levels at code centres, (k + 0.5) LSB of 0.8 V
PATHS = {
    "hg": {"threshold": 0.75, "codes": [64, 192, 384, 576, 768, 896], "other": 0.4},
    "lg": {"threshold": 0.5, "codes": [32, 160, 352, 544, 800, 992], "other": None},
}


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


def frontend_circuit(path_name, header, netlist, root, vdd, vref, dac=None, vin=None, latch=True):
    """The analog part with bench sources in place of the logic, tracking from the operating point.

    dac maps each DAC bit to its source text; by default every bit holds FRONTEND_CODE.
    Without latch the comparator stays in reset.
    """
    centre = FRONTEND_CODE * vref / CODES if vin is None else vin
    select_hg = vdd if path_name == "hg" else 0.0
    lines = [
        "* Slaqo front end",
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
        "latch": f"pwl(0 0 {LATCH_NS}n 0 {LATCH_NS + 1}n {vdd})" if latch else "dc 0",
    }
    for bit in range(9, -1, -1):
        if dac is None:
            phases[f"dac{bit}"] = f"dc {vdd * ((FRONTEND_CODE >> bit) & 1)}"
        else:
            phases[f"dac{bit}"] = dac[bit]
    for node, source in phases.items():
        lines += [f"vp_{node} src_{node} 0 {source}", f"rp_{node} src_{node} {node} 50"]
    for bit in range(5):
        lines += [f"vtrim{bit} src_trim{bit} 0 dc 0", f"rtrim{bit} src_trim{bit} trim{bit} 50"]
    return lines


def frontend_deck(path_name, header, netlist, root, vdd, vref, search="offset", temp=None):
    """Front end against a static DAC code: the offset at trim 16, or at the words of the trim table.

    vdd sets the supply and every source level. temp, when given, replaces the
    header's temperature, so that the production trim's 27 C can be run on the
    corner's process and mismatch sample.
    """
    centre = FRONTEND_CODE * vref / CODES
    lines = frontend_circuit(path_name, header, netlist, root, vdd, vref)
    lines += [f".option method=gear reltol={FRONTEND_RELTOL}", ".control", "set num_threads=1", "save v(cmp)"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    if search == "offset":
        lines += ["set code = 16", *offset_search_lines(vdd, centre, OFFSET_SPAN_V, OFFSET_STEPS)]
    elif search == "table":
        lines += [f"foreach code {' '.join(str(word) for word in BIT_WORDS)}",
                  *["  " + line for line in offset_search_lines(vdd, centre, TABLE_SPAN_V, TABLE_STEPS)],
                  "end"]
    else:
        raise ValueError(f"front-end search {search!r} is not offset or table")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_offsets(output):
    offsets = {}
    for match in re.finditer(r"^frontend trim (\d+) offset_mv (\S+)", output, re.M):
        offsets[int(match.group(1))] = float(match.group(2))
    return offsets
