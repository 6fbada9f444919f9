"""Model parameters from block simulations at one corner and mismatch sample."""

import math
import re
from pathlib import Path

import numpy as np

from .decks import BenchError, run_ngspice, signoff_float
from .frontend import FRONTEND_CODE, PATHS, TABLE_SPAN_V, TABLE_STEPS, frontend_circuit, frontend_deck, parse_offsets
from .model import Params
from .offset import ROOM_TEMP, ROOM_VDD, measure_memory
from .readout import BITS, CODES
from .trim import BIT_WORDS, TRIM_WORDS, table_from_bit_words
from .waveform import read_wrdata

PARAMS_FILE = "model.params"
# tracking time constant of the budget (source, later channel mux and path mux into the array);
# 250 ns of tracking leaves e^-18 of a step, so it is not simulated here
TRACK_TAU = 13.5e-9
# The range comparator's noise is not estimated: the levels and the trim pedestal sit at least
# 0.1 V from the threshold, where it moves no decision.

# DAC codes from 50 ns, 20 ns each, the top plate read at the end of each
CODES_START_NS = 50
DWELL_NS = 20
# the input step that gives the input's share of the top-plate charge: +-8 LSB about mid scale
INPUT_STEP_LSB = 8
WEIGHT_RELTOL = "1e-5"
# the noise deck prints six digits, so its total and shares may differ by rounding alone
NOISE_RELTOL = 1e-4


def carry_codes(bit):
    """DAC codes A, B, A for one bit's carry, with A = B + 1.

    A holds the bit and B every bit below it, so the top plate moves by about
    one unit. Reading A on both sides of B cancels a linear drift of the
    floating top plate.
    """
    upper = FRONTEND_CODE if bit == BITS - 1 else FRONTEND_CODE + (1 << bit)
    return [upper, upper - 1, upper]


def dac_pwl(codes, vdd):
    """One PWL point list per DAC bit that steps through the codes, DWELL_NS each from CODES_START_NS."""
    sources = {}
    for bit in range(BITS):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {levels[0]:.4g}"]
        for index in range(1, len(codes)):
            edge = CODES_START_NS + index * DWELL_NS
            points += [f"{edge - 1}n {levels[index - 1]:.4g}", f"{edge}n {levels[index]:.4g}"]
        sources[bit] = " ".join(points)
    return sources


def read_times(count):
    """Time of the top-plate reading for each code, 2 ns before the next edge."""
    return [(CODES_START_NS + (index + 1) * DWELL_NS - 2) * 1e-9 for index in range(count)]


def weight_deck(header, netlist, root, vdd, vref):
    """Front end stepped through each bit's carry, and two samples for the input's share.

    Every carry is taken with an input sampled half an LSB below its upper code,
    so the top plate sits at balance, where the comparator's input capacitance
    is the one that a conversion meets at its decisions. Away from balance the
    preamplifier pair's gate capacitance falls, which read a bit 8 carry 20 %
    high at 166 mV from balance. The latch stays in reset, as it is until each
    decision, because its kickback moves the floating plate.
    """
    lsb = vref / CODES
    middle = FRONTEND_CODE * lsb
    first = dac_pwl(carry_codes(0), vdd)
    lines = frontend_circuit("hg", header, netlist, root, vdd, vref,
                             dac={bit: f"pwl({points})" for bit, points in first.items()}, vin=middle, latch=False)
    lines[0] = "* Slaqo DAC weights"
    lines += [
        f".option method=gear reltol={WEIGHT_RELTOL} vntol=1e-8",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(xanalog.top) v(xanalog.ref)",
    ]
    end_ns = CODES_START_NS + 3 * DWELL_NS
    for bit in range(BITS):
        codes = carry_codes(bit)
        lines.append(f"* carry of bit {bit}, codes {codes[0]} and {codes[1]}")
        lines.append(f"alter vin dc = {(codes[0] - 0.5) * lsb:.9g}")
        for dac_bit, points in dac_pwl(codes, vdd).items():
            lines.append(f"alter @vp_dac{dac_bit}[pwl] = [ {points} ]")
        lines += [
            f"tran 0.1n {end_ns}n 0 1n",
            "let plate = v(xanalog.top) - v(xanalog.ref)",
            f"wrdata weights_bit{bit}.dat plate",
            "destroy all",
        ]
    step = INPUT_STEP_LSB * lsb
    for dac_bit, points in dac_pwl([FRONTEND_CODE], vdd).items():
        lines.append(f"alter @vp_dac{dac_bit}[pwl] = [ {points} ]")
    for name, level in (("low", middle - step), ("high", middle + step)):
        lines += [
            f"* code {FRONTEND_CODE} after sampling {name}",
            f"alter vin dc = {level:.9g}",
            f"tran 0.1n {CODES_START_NS + DWELL_NS}n 0 1n",
            "let plate = v(xanalog.top) - v(xanalog.ref)",
            f"wrdata weights_{name}.dat plate",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def plate_at(data, times):
    """Top-plate voltage at each time, from a wrdata table with columns time and plate."""
    time = np.asarray(data["time"], dtype=float)
    plate = np.asarray(data["plate"], dtype=float)
    if len(time) < 2 or time[-1] < max(times):
        raise BenchError(f"top-plate record ends at {time[-1] if len(time) else 0:.3g} s, before {max(times):.3g} s")
    return [float(np.interp(when, time, plate)) for when in times]


def weights_from_carries(carry_volts, input_share):
    """Bit weights in input volts from the top-plate steps of each carry.

    carry_volts[bit] is the top-plate step of that bit's carry (A less B), and
    input_share the top-plate step per volt of sampled input. The weight of bit
    k is its carry step in input volts plus every weight below it.
    """
    if len(carry_volts) != BITS:
        raise BenchError(f"{len(carry_volts)} carry steps, expected {BITS}")
    if not input_share > 0:
        raise BenchError(f"input share {input_share} is not positive")
    weights = []
    for bit in range(BITS):
        weights.append(carry_volts[bit] / input_share + sum(weights))
    if min(weights) <= 0:
        raise BenchError(f"a bit weight is not positive: {weights}")
    return weights


def measure_weights(folder, header, netlist, root, vdd, vref):
    """Run the weight deck and return the ten bit weights in input volts and the input share."""
    deck = folder / "weights.sp"
    deck.write_text(weight_deck(header, netlist, root, vdd, vref))
    run_ngspice(deck, folder)
    first = read_times(1)
    low = plate_at(read_wrdata(folder / "weights_low.dat", required=["plate"]), first)[0]
    high = plate_at(read_wrdata(folder / "weights_high.dat", required=["plate"]), first)[0]
    share = (low - high) / (2 * INPUT_STEP_LSB * vref / CODES)

    carries = []
    for bit in range(BITS):
        data = read_wrdata(folder / f"weights_bit{bit}.dat", required=["plate"])
        upper_first, lower, upper_last = plate_at(data, read_times(3))
        carries.append((upper_first + upper_last) / 2 - lower)
    return weights_from_carries(carries, share), share


def measure_trim_table(folder, path_name, header, netlist, root, vdd, vref, temp=None, tag=""):
    """Front-end offset of every trim word in volts, from BIT_WORDS by superposition.

    temp, when given, replaces the corner's temperature, and tag names the deck.
    """
    deck = folder / f"trim_table_{path_name}{tag}.sp"
    deck.write_text(frontend_deck(path_name, header, netlist, root, vdd, vref, search="table", temp=temp))
    offsets = parse_offsets(run_ngspice(deck, folder))
    missing = [word for word in BIT_WORDS if word not in offsets]
    if missing:
        raise BenchError(f"front end printed no offset for trim words {missing}")

    # an offset at a window edge is out of reach of the search
    edge = 1e3 * TABLE_SPAN_V / 2 * (1 - 2.0 ** -(TABLE_STEPS - 1))
    for word in BIT_WORDS:
        if abs(offsets[word]) >= edge:
            raise BenchError(f"front-end offset at trim word {word} reads {offsets[word]} mV, at the window edge")
    return table_from_bit_words({word: 1e-3 * offsets[word] for word in BIT_WORDS}), offsets


def room_trim_offset(folder, path_name, header, netlist, root, vref, weights):
    """The model's trim offsets at the production trim's 27 C and 1.2 V, on this corner's process and sample.

    The front end draws the same mismatch as at the corner, because the deck's text is the same
    but for its source levels and temperature. Bit 9's weight is this corner's.
    """
    transitions, measured = measure_trim_table(folder, path_name, header, netlist, root, ROOM_VDD, vref,
                                               temp=ROOM_TEMP, tag="_room")
    ideal = FRONTEND_CODE * vref / CODES
    print("params: front-end offset at 27 C and 1.2 V at words "
          + ", ".join(f"{word} {measured[word]:.3f}" for word in BIT_WORDS) + " mV", flush=True)
    return [weights[BITS - 1] - ideal - transition for transition in transitions]


def bench_deck(name, header, netlist, root, replace=()):
    """One of the project's block decks, with the corner's header and netlist after its title."""
    title, body = (root / "benches" / f"{name}.sp").read_text().split("\n", 1)
    for pattern, text in replace:
        body, count = re.subn(pattern, text, body, flags=re.M)
        if count != 1:
            raise BenchError(f"benches/{name}.sp: {pattern!r} matched {count} times")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def printed(output, name, source):
    match = re.search(rf"^{name} = (\S+)", output, re.M)
    if not match:
        raise BenchError(f"{source} printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{source} printed {name} = {match.group(1)!r}") from None


def noise_shares(output, source="noise deck"):
    """Comparator noise of one decision and sampled kT/C of one sample, volts rms, from the noise deck's output.

    The preamplifier and latch shares are drawn at every decision, the sampling share once a sample,
    so each share goes to exactly one of the two. The deck's input_mv must be their root sum of squares.
    """
    preamp, latch, sampling, total = (printed(output, name, source)
                                      for name in ("preamp_mv", "latch_mv", "sampling_mv", "input_mv"))
    for name, value in (("preamp_mv", preamp), ("latch_mv", latch), ("sampling_mv", sampling)):
        if not value > 0:
            raise BenchError(f"{source} printed {name} = {value}, not a positive noise")
    shares = math.sqrt(preamp**2 + latch**2 + sampling**2)
    if abs(total - shares) > NOISE_RELTOL * shares:
        raise BenchError(f"{source} printed input_mv = {total}, but its shares add to {shares:.6g} mV")
    return 1e-3 * math.hypot(preamp, latch), 1e-3 * sampling


def measure_noise(folder, header, netlist, root):
    """Comparator noise of one decision and sampled kT/C, volts rms, the estimate of the noise deck at this corner."""
    deck = folder / "noise.sp"
    deck.write_text(bench_deck("noise", header, netlist, root))
    return noise_shares(run_ngspice(deck, folder))


def measure_range_offset(folder, header, netlist, root, threshold):
    """Range comparator trip point less the threshold, in volts."""
    deck = folder / "range.sp"
    deck.write_text(bench_deck("range", header, netlist, root,
                               replace=[(r"^\.param vthresh=\S+", f".param vthresh={threshold}")]))
    return 1e-3 * printed(run_ngspice(deck, folder), "trip_mv", "range deck")


def write_params(folder, path_name, header, netlist, root, vdd, vref, seed, table=True):
    """Simulate the blocks and return the model's Params for this corner and sample.

    The DAC weights and the front-end offsets come from the analog part, which
    draws the whole circuit's mismatch. The front-end offset at a trim word is
    measured at the static code FRONTEND_CODE, so the model's offset there is
    the weight of bit 9 less the transition found, less the ideal level. Without
    table the offsets are left at zero, which moves no code width. The noise,
    the decision memory and the range trip point come from the block decks of
    the noise, offset and range benches, each of which draws its own mismatch.
    """
    lsb = vref / CODES
    print(f"params: DAC weights from the front end", flush=True)
    weights, share = measure_weights(folder, header, netlist, root, vdd, vref)
    print("params: weights " + " ".join(f"{weight / lsb:.4f}" for weight in weights) + f" LSB, input share {share:.5f}",
          flush=True)

    trim_offset = [0.0] * TRIM_WORDS
    if table:
        print(f"params: front-end offset table on the {path_name} path", flush=True)
        transitions, measured = measure_trim_table(folder, path_name, header, netlist, root, vdd, vref)
        ideal = FRONTEND_CODE * lsb
        trim_offset = [weights[BITS - 1] - ideal - transition for transition in transitions]
        print("params: front-end offset at words " + ", ".join(f"{word} {measured[word]:.3f}" for word in BIT_WORDS)
              + " mV", flush=True)

    print("params: comparator noise, memory and range trip point", flush=True)
    # Divide by the input share, as the carries are: the noise and offset decks work at the core's input.
    core_noise, core_sampling = measure_noise(folder, header, netlist, root)
    noise, sampling = core_noise / share, core_sampling / share
    core_memory = measure_memory(folder, header, netlist, vref, vdd, signoff_float("SIGNOFF_TEMP")).memory
    memory = core_memory / share
    range_offset = measure_range_offset(folder, header, netlist, root, PATHS[path_name]["threshold"])
    print(f"params: noise {1e3 * core_noise:.4f} mV rms a decision and {1e3 * core_sampling:.4f} mV rms a sample "
          f"at the core, {1e3 * noise:.4f} and {1e3 * sampling:.4f} mV at the input, memory {1e3 * memory:+.4f} mV, "
          f"range offset {1e3 * range_offset:.3f} mV", flush=True)
    params = Params(vref=vref, dac_weight=weights, trim_offset=trim_offset, comparator_noise=noise,
                    sampling_noise=sampling, decision_memory=memory, range_offset=range_offset, range_noise=0.0,
                    track_tau=TRACK_TAU, seed=seed)
    params.write(folder / PARAMS_FILE)
    return params
