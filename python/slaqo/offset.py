"""Comparator offset and production trim."""

import argparse
import dataclasses
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .decks import BenchError, signoff_float, signoff_seed, write_spiceinit
from .model import Model, ModelChannel, ModelError, Params
from .trim import (BIT_WORDS, TRIM_CENTER, TRIM_WORDS, TrimSearch, TrimSearchError, fit_trim_table,
                   table_from_bit_words, trim_bit_weights)

# trim table and search at 27 C and 1.2 V, whatever the corner
ROOM_TEMP = 27.0
ROOM_VDD = 1.2
RELTOL = "1e-5"

# Latch clock of 42 ns: low for 29 ns while the preamp settles, as from a trial edge to the latch
# edge in a conversion, and high for 12 ns to decide. With 12 ns low, the drawn core's preamp
# outputs (75 fF of wiring each) kept part of a 5 mV overdrive into the next decision, which moved
# a trip point by 0.16 mV at ss_cold.
CLOCK_NS = 42.0
EDGE_NS = 0.5
HIGH_NS = 12.0
CLOCK_DELAY_NS = CLOCK_NS - HIGH_NS - 2 * EDGE_NS
# Each decision is read as the clock starts to fall, and the inputs and trim bits move at that
# instant, so they have the whole low phase to settle before the next edge.
READ_NS = CLOCK_NS - EDGE_NS

# The reference loop of the trim DAC takes about 150 ns to settle after a change of word to
# within 0.01 mV at the input, so each new word gets six cycles (252 ns) before its first test.
SETTLE_CYCLES = 6
# a held decision is forced by a decision this far past the bound of the search
SET_OVERDRIVE = 5e-3
# ngspice prints control values to six digits
LEVEL_TOLERANCE = 2e-6

TABLE_WORDS = BIT_WORDS
PEDESTAL_CODE = 512
# The model converts with the comparator_noise limit, so the count holds for any core that meets it.
MODEL_NOISE = 0.3e-3
# below the pedestal's 0.4 V by far, so the model takes the high-gain path
MODEL_THRESHOLD = 0.75


class OffsetWindowError(BenchError):
    """A trip point at or past the edge of its search window."""


@dataclass(frozen=True)
class Window:
    half_width: float
    steps: int

    @property
    def resolution(self):
        return 2 * self.half_width / 2 ** self.steps


# trim 16, before trim and as the table's base: +-20 mV in 10 steps, 0.039 mV
WIDE = Window(20e-3, 10)
# the other table words about the offset that the bits measured so far predict: +-2 mV in 6 steps, 0.063 mV
TABLE = Window(2e-3, 6)
# The trimmed word's two held-state trip points: +-4 mV in 11 steps, 0.0039 mV, a tenth of the
# decision_memory limit or finer, so that their gap is resolved and not just bounded.
TRIMMED = Window(4e-3, 11)


@dataclass(frozen=True)
class Search:
    """Trip point of one trim word; centre is a control-language expression.

    With both, the trip points after a held 0 and after a held 1 are searched
    apart; otherwise one bisection takes whatever decision each test leaves held.
    """

    word: int
    window: Window
    centre: str
    both: bool = False

    @property
    def most_cycles(self):
        """Settling, then one test a step, or two tests a step each after a set decision at worst."""
        if self.both:
            return SETTLE_CYCLES + 4 * self.window.steps
        return SETTLE_CYCLES + self.window.steps


def room_plan():
    return [
        Search(16, WIDE, "0"),
        Search(17, TABLE, "$trip16"),
        Search(18, TABLE, "$trip16 + 2 * (($trip17) - ($trip16))"),
        Search(20, TABLE, "$trip16 + 2 * (($trip18) - ($trip16))"),
        Search(24, TABLE, "$trip16 + 2 * (($trip20) - ($trip16))"),
        Search(0, TABLE, "$trip16 - 2 * (($trip24) - ($trip16))"),
    ]


def corner_plan(word, untrimmed=True):
    """Word 16 once, then both held-state trip points of the trimmed word.

    Without untrimmed, word 16 is left out, because the room deck already ran it
    at the same supply and temperature.
    """
    trimmed = [Search(word, TRIMMED, "0", both=True)]
    return ([Search(16, WIDE, "0")] if untrimmed else []) + trimmed


def memory_plan(word=TRIM_CENTER):
    """Both held-state trip points of one word, about its single trip point."""
    return [Search(word, WIDE, "0"), Search(word, TRIMMED, f"$trip{word}", both=True)]


def trim_level(word, bit, vdd):
    return vdd * ((word >> bit) & 1)


def netlist_lines(header, netlist, vref, planted):
    """The circuit, the same text in every deck, so that each deck draws the same mismatch sample."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and reference",
        f"vsupply supply 0 dc {ROOM_VDD:g}",
        "rsupply supply vdda 1",
        f"vrefsrc refsrc 0 dc {vref:g}",
        "rref refsrc refmid 50",
        "lref refmid vref 2n",
        "",
        "* bias, core and the sampling common mode",
        "xbias vbp vbn vref vdda 0 bias",
        "xcore inp inn latch trim4 trim3 trim2 trim1 trim0 vbp vref trim_gate trim_gate cmp cmpb vdda 0 comparator",
        "xvcm vcm vref vdda 0 vcm",
        "ccmp cmp 0 10f",
        "ccmpb cmpb 0 10f",
        "",
        "* inputs about vcm, half the level each way",
        "vinp inpsrc vcm dc 0",
    ]
    if planted:
        lines += ["rinp inpsrc inpplanted 1k", f"vplanted inpplanted inp dc {planted:.6g}"]
    else:
        lines += ["rinp inpsrc inp 1k"]
    lines += [
        "vinn innsrc vcm dc 0",
        "rinn innsrc inn 1k",
        "",
        "* latch clock",
        f"vclock clocksrc 0 pulse(0 {ROOM_VDD:g} {CLOCK_DELAY_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {HIGH_NS:g}n "
        f"{CLOCK_NS:g}n)",
        "rclock clocksrc latch 50",
        "",
        "* trim word 16",
    ]
    for bit in range(4, -1, -1):
        level = trim_level(TRIM_CENTER, bit, ROOM_VDD)
        lines += [f"vtrim{bit} trim{bit}src 0 pwl(0 {level:g} 1 {level:g})", f"rtrim{bit} trim{bit}src trim{bit} 50"]
    lines += [
        "",
        "* temperature, read back",
        "btemp tempnode 0 v=temper",
        "rtemp tempnode 0 1meg",
    ]
    return lines


def cycle_lines(role, level, half):
    """One clock cycle at a differential input; leaves the decision in the vector decision."""
    return [
        f"let level = {level}",
        "let vp = level / 2",
        "let vn = -level / 2",
        "alter vinp dc = $&vp",
        "alter vinn dc = $&vn",
        "let next = $cycle + 1",
        'set cycle = "$&next"',
        f"let stoptime = $cycle * {CLOCK_NS:g}e-9 + {READ_NS:g}e-9",
        "delete all",
        "stop when time > $&stoptime",
        "resume",
        "let last = length(v(cmp)) - 1",
        "let now = time[last]",
        f"let decision = v(cmp)[last] gt {half:g}",
        f'echo "cycle $cycle {role} $&level $&decision $&now"',
    ]


def indent(lines, depth=1):
    return ["  " * depth + line for line in lines]


def trim_change_lines(old, new, vdd):
    """Move the trim bits that differ, with 0.5 ns edges starting just after the present time point."""
    lines = ["let now = time[length(time) - 1]", "let edge = now + 0.1e-9", f"let top = edge + {EDGE_NS:g}e-9"]
    for bit in range(4, -1, -1):
        before, after = trim_level(old, bit, vdd), trim_level(new, bit, vdd)
        if before != after:
            lines.append(f"alter @vtrim{bit}[pwl] = [ 0 {before:g} $&edge {before:g} $&top {after:g} 1 {after:g} ]")
    return lines


def state_lines(state, half):
    sign = "-" if state == 0 else "+"
    bound = "low" if state == 0 else "high"
    return [
        f"if $mode = {state + 1}",
        f"  let middle = ($low{state} + $high{state}) / 2",
        '  set test = "$&middle"',
        *indent(cycle_lines(f"test{state}", "$test", half)),
        "  if decision",
        f"    set high{state} = $test",
        "  else",
        f"    set low{state} = $test",
        "  end",
        f"  let count = $done{state} + 1",
        f'  set done{state} = "$&count"',
        "end",
        f"if $mode = {state + 3}",
        *indent(cycle_lines(f"set{state}", f"${bound}{state} {sign} {SET_OVERDRIVE:g}", half)),
        "end",
    ]


def settle_lines(search, previous_word, vdd):
    """Move to the search's word and give its reference loop SETTLE_CYCLES cycles."""
    half = vdd / 2
    window = search.window
    return [
        f"* trim word {search.word}",
        f"let centre = {search.centre}",
        f"let low = centre - {window.half_width:g}",
        f"let high = centre + {window.half_width:g}",
        'set low0 = "$&low"',
        'set high0 = "$&high"',
        'set low1 = "$&low"',
        'set high1 = "$&high"',
        "set done0 = 0",
        "set done1 = 0",
        f'echo "search {search.word} $&low $&high"',
        *trim_change_lines(previous_word, search.word, vdd),
        "",
        "set settle = 0",
        f"while $settle < {SETTLE_CYCLES}",
        *indent(cycle_lines("settle", f"centre - {SET_OVERDRIVE:g}", half)),
        "  let count = $settle + 1",
        '  set settle = "$&count"',
        "end",
        *[f"let bitlevel{bit} = v(trim{bit})[last]" for bit in range(4, -1, -1)],
        f'echo "word {search.word} ' + " ".join(f"$&bitlevel{bit}" for bit in range(4, -1, -1)) + '"',
        "",
    ]


def single_search_lines(search, previous_word, vdd):
    """Settle at the new word, then bisect one trip point, whatever decision each test leaves held."""
    half = vdd / 2
    steps = search.window.steps
    return [
        *settle_lines(search, previous_word, vdd),
        "* bisect",
        f"while $done0 < {steps}",
        "  let middle = ($low0 + $high0) / 2",
        '  set test = "$&middle"',
        *indent(cycle_lines("test", "$test", half)),
        "  if decision",
        "    set high0 = $test",
        "  else",
        "    set low0 = $test",
        "  end",
        "  let count = $done0 + 1",
        '  set done0 = "$&count"',
        "end",
        "let trip = (($low0) + ($high0)) / 2",
        f'set trip{search.word} = "$&trip"',
        f'echo "trip {search.word} $low0 $high0"',
    ]


def search_lines(search, previous_word, vdd):
    """Settle at the new word, then bisect the trip points after a held 0 and after a held 1.

    The decision of each cycle is the held decision of the next. The next test is taken in the
    search of the held state, and a set decision is spent only when that search is done.
    """
    if not search.both:
        return single_search_lines(search, previous_word, vdd)
    half = vdd / 2
    steps = search.window.steps
    return [
        *settle_lines(search, previous_word, vdd),
        "* choose the test that the held decision allows, else force the other state",
        'set held = "$&decision"',
        "set busy = 1",
        "set spent = 0",
        "while $busy > 0",
        "  set mode = 0",
        "  if $held = 0",
        f"    if $done0 < {steps}",
        "      set mode = 1",
        "    end",
        "  else",
        f"    if $done1 < {steps}",
        "      set mode = 2",
        "    end",
        "  end",
        "  if $mode = 0",
        "    set mode = 4",
        f"    if $done0 < {steps}",
        "      set mode = 3",
        "    end",
        "  end",
        *[line for state in (0, 1) for line in indent(state_lines(state, half))],
        '  set held = "$&decision"',
        "  let count = $spent + 1",
        '  set spent = "$&count"',
        f"  let remaining = (($done0 lt {steps}) + ($done1 lt {steps})) * ($spent lt {4 * steps})",
        '  set busy = "$&remaining"',
        "end",
        "let trip = (($low0) + ($high0) + ($low1) + ($high1)) / 4",
        f'set trip{search.word} = "$&trip"',
        f'echo "trip {search.word} $low0 $high0 $low1 $high1"',
    ]


def offset_deck(title, header, netlist, vref, plan, vdd, temp, reltol=RELTOL, planted=0.0):
    """One continuous transient that runs the searches of plan at supply vdd and temperature temp."""
    half = vdd / 2
    end_ns = CLOCK_NS * (2 + sum(search.most_cycles for search in plan))
    lines = [
        title,
        *netlist_lines(header, netlist, vref, planted),
        "",
        f".option method=gear reltol={reltol}",
        "",
        ".control",
        "set num_threads=1",
        "option noinit",
        "save v(cmp) v(latch) v(tempnode) v(vbp) v(xcore.outp) v(xcore.outn) "
        + " ".join(f"v(trim{bit})" for bit in range(4, -1, -1)),
        "",
        "* identify the mismatch sample at 27 C and 1.2 V, trim 16 and zero input",
        f"option temp={ROOM_TEMP:g}",
        "op",
        "let preamp = v(xcore.outp) - v(xcore.outn)",
        "let bias = v(vbp)",
        'echo "fingerprint $&preamp $&bias"',
        "destroy all",
        "",
        "* the deck's own supply and temperature",
        f"option temp={temp:g}",
        f"alter vsupply dc = {vdd:g}",
        f"alter @vclock[pulse] = [ 0 {vdd:g} {CLOCK_DELAY_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {HIGH_NS:g}n {CLOCK_NS:g}n ]",
    ]
    for bit in range(4, -1, -1):
        level = trim_level(TRIM_CENTER, bit, vdd)
        lines.append(f"alter @vtrim{bit}[pwl] = [ 0 {level:g} 1 {level:g} ]")
    lines += [
        "",
        "* first cycle at trim 16 and zero input",
        "set cycle = 0",
        f"stop when time > {READ_NS:g}e-9",
        f"tran 0.1n {end_ns:g}n 0 1n",
        "let last = length(v(cmp)) - 1",
        "let now = time[last]",
        f"let decision = v(cmp)[last] gt {half:g}",
        'echo "cycle 0 settle 0 $&decision $&now"',
        "let supplynow = @vsupply[dc]",
        "let tempnow = v(tempnode)[last]",
        "let clockhigh = vecmax(v(latch))",
        'echo "conditions $&supplynow $&tempnow $&clockhigh"',
        "",
    ]
    previous = TRIM_CENTER
    for search in plan:
        lines += search_lines(search, previous, vdd) + [""]
        previous = search.word
    lines += ['echo "done $cycle"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading the log

@dataclass(frozen=True)
class Cycle:
    number: int
    role: str
    level: float
    decision: int
    time: float


@dataclass(frozen=True)
class TripPoints:
    """Trip points of one word after a held 0 and after a held 1, in volts.

    A single search gives one trip point, held as both.
    """

    word: int
    after_zero: float
    after_one: float
    both: bool = True

    @property
    def mean(self):
        return (self.after_zero + self.after_one) / 2

    @property
    def memory(self):
        """Trip point after a held 1 less the one after a held 0."""
        if not self.both:
            raise BenchError(f"word {self.word} was searched once, so it has no memory figure")
        return self.after_one - self.after_zero


@dataclass
class DeckLog:
    fingerprint: tuple = None
    conditions: tuple = None
    cycles: list = None
    searches: list = None
    words: list = None
    trips: list = None
    done: int = None


ROLES = ("settle", "test", "set0", "test0", "set1", "test1")


def _numbers(fields, count, line_number, line):
    if len(fields) != count:
        raise BenchError(f"log line {line_number} {line!r}: expected {count} values")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"log line {line_number} {line!r}: a value is not a number") from None


def parse_log(text):
    """Records of one deck's ngspice output; a garbled or repeated record fails."""
    log = DeckLog(cycles=[], searches=[], words=[], trips=[])
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind, values = fields[0], fields[1:]
        if kind == "fingerprint":
            if log.fingerprint is not None:
                raise BenchError(f"log line {line_number}: a second fingerprint")
            log.fingerprint = tuple(_numbers(values, 2, line_number, line))
        elif kind == "conditions":
            if log.conditions is not None:
                raise BenchError(f"log line {line_number}: a second conditions line")
            log.conditions = tuple(_numbers(values, 3, line_number, line))
        elif kind == "cycle":
            if len(values) != 5 or values[1] not in ROLES:
                raise BenchError(f"log line {line_number} {line!r}: not 'cycle N ROLE LEVEL DECISION TIME'")
            number, level, decision, time = _numbers(values[:1] + values[2:], 4, line_number, line)
            if number != len(log.cycles) or decision not in (0, 1):
                raise BenchError(f"log line {line_number} {line!r}: expected cycle {len(log.cycles)} "
                                 "with a decision of 0 or 1")
            log.cycles.append(Cycle(int(number), values[1], level, int(decision), time))
        elif kind == "search":
            word, low, high = _numbers(values, 3, line_number, line)
            log.searches.append((int(word), low, high, len(log.cycles)))
        elif kind == "word":
            numbers = _numbers(values, 6, line_number, line)
            log.words.append((int(numbers[0]), numbers[1:]))
        elif kind == "trip":
            numbers = _numbers(values, 3 if len(values) == 3 else 5, line_number, line)
            log.trips.append((int(numbers[0]), tuple(numbers[1:])))
        elif kind == "done":
            log.done = int(_numbers(values, 1, line_number, line)[0])
    return log


def replay_single(cycles, low, high, steps):
    """Replay one bisection after settling; return its bounds.

    Every cycle must be the test that the bisection takes next, and a trip point
    that never left an edge of its window fails.
    """
    bounds = [low, high]
    if not cycles or cycles[0].role != "settle":
        raise BenchError("a search must begin with a settling cycle")
    tests = cycles[1:]
    if len(tests) != steps:
        raise BenchError(f"{len(tests)} tests logged, the bisection takes {steps}")
    for cycle in tests:
        level = sum(bounds) / 2
        if cycle.role != "test" or abs(cycle.level - level) > LEVEL_TOLERANCE:
            raise BenchError(f"cycle {cycle.number} is {cycle.role} at {cycle.level:.6g} V, "
                             f"the search needs test at {level:.6g} V")
        bounds[1 if cycle.decision else 0] = cycle.level
    decisions = [cycle.decision for cycle in tests]
    if all(decisions):
        raise OffsetWindowError(f"trip point below the window {low * 1e3:.3f} to {high * 1e3:.3f} mV")
    if not any(decisions):
        raise OffsetWindowError(f"trip point above the window {low * 1e3:.3f} to {high * 1e3:.3f} mV")
    return bounds


def replay(cycles, low, high, steps):
    """Replay one search's cycles after settling; return the bounds after a held 0 and a held 1.

    Every cycle must be the one that the search takes next, and a trip point that never left an
    edge of its window fails.
    """
    bounds = [[low, high], [low, high]]
    decisions = [[], []]
    if not cycles or cycles[0].role != "settle":
        raise BenchError("a search must begin with a settling cycle")
    held = cycles[0].decision
    for cycle in cycles[1:]:
        done = [len(decisions[0]) >= steps, len(decisions[1]) >= steps]
        if done[0] and done[1]:
            raise BenchError(f"cycle {cycle.number} follows a finished search")
        if not done[held]:
            role, state = f"test{held}", held
            level = sum(bounds[held]) / 2
        else:
            state = 1 - held
            role = f"set{state}"
            level = bounds[0][0] - SET_OVERDRIVE if state == 0 else bounds[1][1] + SET_OVERDRIVE
        if cycle.role != role or abs(cycle.level - level) > LEVEL_TOLERANCE:
            raise BenchError(f"cycle {cycle.number} is {cycle.role} at {cycle.level:.6g} V, "
                             f"the search needs {role} at {level:.6g} V")
        if role.startswith("test"):
            bounds[state][1 if cycle.decision else 0] = cycle.level
            decisions[state].append(cycle.decision)
        held = cycle.decision
    for state in (0, 1):
        if len(decisions[state]) < steps:
            raise OffsetWindowError(f"after a held {state}, {len(decisions[state])} of {steps} tests: "
                                    "the set decisions did not hold the state, so the trip point is far outside "
                                    f"{low * 1e3:.3f} to {high * 1e3:.3f} mV")
        if all(decisions[state]):
            raise OffsetWindowError(f"after a held {state}, trip point below the window "
                                    f"{low * 1e3:.3f} to {high * 1e3:.3f} mV")
        if not any(decisions[state]):
            raise OffsetWindowError(f"after a held {state}, trip point above the window "
                                    f"{low * 1e3:.3f} to {high * 1e3:.3f} mV")
    return bounds


def read_searches(log, plan, vdd, label):
    """Both trip points of every search in plan, in its order, checked against the log's cycles."""
    if log.fingerprint is None or log.conditions is None:
        raise BenchError(f"{label}: no fingerprint or conditions line, the deck stopped early")
    words = [search.word for search in plan]
    for name, entries in (("search", log.searches), ("word", log.words), ("trip", log.trips)):
        if [entry[0] for entry in entries] != words:
            raise BenchError(f"{label}: the {name} lines do not follow the words {words}")
    if log.done != len(log.cycles) - 1:
        raise BenchError(f"{label}: the deck did not finish ({len(log.cycles)} cycles logged)")
    for cycle in log.cycles:
        planned = (cycle.number * CLOCK_NS + READ_NS) * 1e-9
        if not planned - 0.01e-9 <= cycle.time < planned + 1e-9:
            raise BenchError(f"{label}: cycle {cycle.number} read at {cycle.time:.4g} s, planned at {planned:.4g} s")

    results = []
    starts = [entry[3] for entry in log.searches] + [len(log.cycles)]
    for index, search in enumerate(plan):
        _, low, high, start = log.searches[index]
        if abs(high - low - 2 * search.window.half_width) > LEVEL_TOLERANCE:
            raise BenchError(f"{label}: word {search.word} searched over {low:g} to {high:g} V")
        levels = log.words[index][1]
        for bit, level in zip(range(4, -1, -1), levels):
            if abs(level - trim_level(search.word, bit, vdd)) > 0.01 * vdd:
                raise BenchError(f"{label}: trim{bit} at {level:g} V during the search of word {search.word}")
        cycles = log.cycles[start:starts[index + 1]]
        settle = SETTLE_CYCLES
        if [cycle.role for cycle in cycles[:settle]] != ["settle"] * settle:
            raise BenchError(f"{label}: word {search.word} does not begin with {settle} settling cycles")
        try:
            if search.both:
                bounds = replay(cycles[settle - 1:], low, high, search.window.steps)
                found = bounds[0] + bounds[1]
            else:
                bounds = replay_single(cycles[settle - 1:], low, high, search.window.steps)
                found = bounds
        except BenchError as error:
            raise type(error)(f"{label}: trim word {search.word}: {error}") from None
        logged = log.trips[index][1]
        if len(logged) != len(found) or max(abs(a - b) for a, b in zip(found, logged)) > LEVEL_TOLERANCE:
            raise BenchError(f"{label}: the trip line of word {search.word} does not match its cycles")
        if search.both:
            results.append(TripPoints(search.word, sum(bounds[0]) / 2, sum(bounds[1]) / 2))
        else:
            results.append(TripPoints(search.word, sum(bounds) / 2, sum(bounds) / 2, both=False))
    return results


def check_conditions(log, vdd, temp, label):
    supply, temperature, clock = log.conditions
    if abs(supply - vdd) > 1e-6 or abs(temperature - temp) > 1e-3 or abs(clock - vdd) > 0.01 * vdd:
        raise BenchError(f"{label}: ran at {supply:g} V, {temperature:g} C and a {clock:g} V clock, "
                         f"not {vdd:g} V and {temp:g} C")


# trim table and search

def superpose(word_offsets):
    """Offsets of words 0..31 and the five bit weights, from the words of the trim table."""
    try:
        return table_from_bit_words(word_offsets), trim_bit_weights(word_offsets)
    except ValueError as error:
        raise BenchError(str(error)) from None


def model_channel(offsets, noise, seed, folder):
    """The production search's channel: the model with ideal DAC weights and the core's offsets."""
    params = dataclasses.replace(Params.ideal(), trim_offset=list(offsets), comparator_noise=noise, seed=seed)
    return ModelChannel(Model(folder, params), path="hg", vthresh=MODEL_THRESHOLD)


def production_search(trip_table, seed, folder):
    """Run the production search on the model seeded with the core's trip points."""
    offsets = -np.asarray(trip_table)
    step, polarity, _ = fit_trim_table(offsets)
    search = TrimSearch(pedestal_code=PEDESTAL_CODE, step=step, polarity=polarity)
    return search, search.run(model_channel(offsets, MODEL_NOISE, seed, folder))


# running

# The first pause of a transient that needed gmin stepping prints the stepping's old
# "Too many iterations without convergence" in place of "pause requested", so that line is not an error.
ERROR_LINES = re.compile(r"^Error|^\s*[Ee]rror:|no such (variable|vector)|simulation\(s\) aborted|"
                         r"[Tt]imestep too small|[Uu]nknown (subckt|model|device)|(upper|lower) limit \d+ should be",
                         re.M)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck, folder, label):
    """Run one deck in batch mode, reporting each search as it ends; a failed run raises."""
    started = cpu_seconds()
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = []
    for line in process.stdout:
        output.append(line)
        if line.startswith("trip "):
            word, *bounds = line.split()[1:]
            print(f"offset {label}: word {word} searched, bounds {' '.join(bounds)} V", flush=True)
    process.wait()
    text = "".join(output)
    log = folder / f"{deck.stem}.log"
    log.write_text(text)
    print(f"offset {label}: ngspice took {cpu_seconds() - started:.0f} CPU s", flush=True)
    error = ERROR_LINES.search(text)
    if process.returncode != 0 or error:
        found = f" ({error.group(0).strip()})" if error else ""
        raise BenchError(f"ngspice failed on {deck.name}{found}, see {log}")
    return text


def report_trips(label, trips):
    for trip in trips:
        if trip.both:
            print(f"offset {label}: trim {trip.word:2d} trip after 0 {trip.after_zero * 1e3:+.4f} mV, "
                  f"after 1 {trip.after_one * 1e3:+.4f} mV, mean {trip.mean * 1e3:+.4f} mV", flush=True)
        else:
            print(f"offset {label}: trim {trip.word:2d} trip {trip.mean * 1e3:+.3f} mV", flush=True)


def measure_memory(folder, header, netlist, vref, vdd, temp, reltol=RELTOL):
    """Both held-state trip points of trim word 16 on the core at this corner, for the model.

    The deck is the offset bench's own, so the core draws its mismatch as that bench's core does.
    """
    plan = memory_plan()
    deck = folder / "memory.sp"
    deck.write_text(offset_deck("Comparator memory", header, netlist, vref, plan, vdd, temp, reltol))
    log = parse_log(run_deck(deck, folder, "memory"))
    check_conditions(log, vdd, temp, "memory")
    trips = read_searches(log, plan, vdd, "memory")
    report_trips("memory", trips)
    return trips[-1]


def same_conditions(vdd, temp):
    return abs(vdd - ROOM_VDD) < 1e-9 and abs(temp - ROOM_TEMP) < 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", default=RELTOL)
    parser.add_argument("--planted-mv", type=float, default=0.0,
                        help="DC source in series with the positive input, in mV")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = signoff_float("SIGNOFF_VDD")
    temp = signoff_float("SIGNOFF_TEMP")
    vref = signoff_float("SIGNOFF_VREF")
    seed = signoff_seed()
    planted = args.planted_mv * 1e-3
    write_spiceinit(folder)
    started = cpu_seconds()

    # trip points of six words at 27 C and 1.2 V
    print(f"offset: trim table at {ROOM_TEMP:g} C and {ROOM_VDD:g} V", flush=True)
    plan = room_plan()
    deck = folder / "room.sp"
    deck.write_text(offset_deck("Comparator offset, trim table", header, netlist, vref, plan, ROOM_VDD, ROOM_TEMP,
                                args.reltol, planted))
    room = parse_log(run_deck(deck, folder, "room"))
    check_conditions(room, ROOM_VDD, ROOM_TEMP, "room")
    trips = read_searches(room, plan, ROOM_VDD, "room")
    report_trips("room", trips)
    room_untrimmed = trips[0]

    # table by superposition of the bit weights
    table, weights = superpose({trip.word: trip.mean for trip in trips})
    print("offset: bit weights " + ", ".join(f"{bit} {weight * 1e3:+.3f}" for bit, weight in enumerate(weights))
          + " mV", flush=True)
    for row in range(0, TRIM_WORDS, 8):
        print("offset: table " + "  ".join(f"{word:2d} {table[word] * 1e3:+7.3f}" for word in range(row, row + 8))
              + " mV", flush=True)

    # production search on the model
    search, result = production_search(table, seed, folder / "model")
    print(f"offset: production search, step {search.step * 1e3:.3f} mV, polarity {search.polarity:+d}, "
          f"words {result.negative_word} and {result.positive_word}, chose {result.word} "
          f"in {result.count} conversions", flush=True)

    # before and after trim at the corner; at 27 C and 1.2 V the room deck has word 16 already
    print(f"offset: corner {os.environ.get('SIGNOFF_CORNER', '?')} at {temp:g} C and {vdd:g} V", flush=True)
    shared = same_conditions(vdd, temp)
    plan = corner_plan(result.word, untrimmed=not shared)
    deck = folder / "corner.sp"
    deck.write_text(offset_deck("Comparator offset, before and after trim", header, netlist, vref, plan, vdd, temp,
                                args.reltol, planted))
    corner = parse_log(run_deck(deck, folder, "corner"))
    check_conditions(corner, vdd, temp, "corner")
    if max(abs(a - b) for a, b in zip(corner.fingerprint, room.fingerprint)) > 1e-9:
        raise BenchError(f"the corner deck drew another mismatch sample: fingerprint {corner.fingerprint} "
                         f"against {room.fingerprint}")
    trips = read_searches(corner, plan, vdd, "corner")
    report_trips("corner", trips)
    print(f"offset: {cpu_seconds() - started:.0f} CPU s in ngspice", flush=True)

    before, after = (room_untrimmed, trips[0]) if shared else trips
    print(f"before_mv = {before.mean * 1e3:.4f}")
    print(f"after_mv = {after.mean * 1e3:.4f}")
    print(f"memory_mv = {after.memory * 1e3:.4f}")
    print(f"trim_conversions = {result.count}")
    print(f"trim_word = {result.word}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError, TrimSearchError, ValueError, KeyError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
