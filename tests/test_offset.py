"""Offset bench: trim table, trip-point searches and log reading."""

import re
from pathlib import Path

import numpy as np
import pytest

from slaqo import offset
from slaqo.decks import BenchError
from slaqo.offset import (
    CLOCK_NS,
    ERROR_LINES,
    READ_NS,
    SET_OVERDRIVE,
    SETTLE_CYCLES,
    TABLE_WORDS,
    TRIMMED,
    WIDE,
    Cycle,
    OffsetWindowError,
    Search,
    TripPoints,
    Window,
    check_conditions,
    corner_plan,
    memory_plan,
    offset_deck,
    parse_log,
    production_search,
    read_searches,
    replay,
    replay_single,
    room_plan,
    same_conditions,
    superpose,
)

CASES = Path(__file__).parent / "cases"
MV = 1e-3
# the recorded logs in tests/cases ran with the bench's earlier latch clock of 25 ns
RECORDED_CLOCK_NS = 25.0


@pytest.fixture(autouse=True)
def recorded_clock(monkeypatch):
    monkeypatch.setattr(offset, "CLOCK_NS", RECORDED_CLOCK_NS)
    monkeypatch.setattr(offset, "READ_NS", RECORDED_CLOCK_NS - offset.EDGE_NS)


def word_offsets(base, weights):
    """Offsets of the six table words of a DAC with these bit weights and this offset at word 16."""
    zero = base - weights[4]
    offsets = {0: zero, 16: base}
    for bit in range(4):
        offsets[16 + (1 << bit)] = base + weights[bit]
    return offsets


def emulate(trip_after_zero, trip_after_one, window, centre=0.0, first=0):
    """Cycles of one search on a comparator whose trip point follows the held decision."""
    trips = (trip_after_zero, trip_after_one)
    low, high = centre - window.half_width, centre + window.half_width
    bounds = [[low, high], [low, high]]
    done = [0, 0]
    cycles = [Cycle(0, "settle", centre - SET_OVERDRIVE, first, 0.0)]
    held = first
    while (done[0] < window.steps or done[1] < window.steps) and len(cycles) <= 4 * window.steps:
        if done[held] < window.steps:
            state, role, level = held, f"test{held}", sum(bounds[held]) / 2
        else:
            state = 1 - held
            role = f"set{state}"
            level = bounds[0][0] - SET_OVERDRIVE if state == 0 else bounds[1][1] + SET_OVERDRIVE
        decision = int(level > trips[held])
        if role.startswith("test"):
            bounds[state][decision] = level
            done[state] += 1
        cycles.append(Cycle(len(cycles), role, level, decision, 0.0))
        held = decision
    return cycles


# trim table

@pytest.mark.parametrize("sign", [1, -1])
def test_superposition_gives_every_word(sign):
    print(f"table: known bit weights, sign {sign:+d}")
    weights = [sign * w * MV for w in (0.97, 1.88, 3.84, 7.63, 15.19)]
    base = 0.49 * MV
    table, found = superpose(word_offsets(base, weights))
    assert found == pytest.approx(weights, abs=1e-12)
    zero = base - weights[4]
    for word in range(32):
        expected = zero + sum(weights[bit] for bit in range(5) if (word >> bit) & 1)
        assert table[word] == pytest.approx(expected, abs=1e-12)
    assert table[16] == pytest.approx(base, abs=1e-12)
    assert table[0] == pytest.approx(base - sign * 15.19 * MV, abs=1e-12)
    assert table[15] == pytest.approx(base - sign * (15.19 - 0.97 - 1.88 - 3.84 - 7.63) * MV, abs=1e-12)
    assert table[31] == pytest.approx(base + sign * (0.97 + 1.88 + 3.84 + 7.63) * MV, abs=1e-12)
    # bit 0 and bit 1 swapped would move word 17 and word 18 apart by 0.91 mV
    assert table[18] - table[17] == pytest.approx(sign * 0.91 * MV, abs=1e-12)


def test_superposition_needs_all_six_words():
    print("table: a missing word fails")
    offsets = word_offsets(0.0, [MV, 2 * MV, 4 * MV, 8 * MV, 16 * MV])
    del offsets[24]
    with pytest.raises(BenchError, match="24"):
        superpose(offsets)
    assert TABLE_WORDS == (16, 17, 18, 20, 24, 0)


@pytest.mark.parametrize("base_mv, slope_mv, best", [(4.7, 0.9, 11), (-4.7, 0.9, 21), (4.7, -0.9, 21),
                                                     (-4.7, -0.9, 11)])
def test_production_search_finds_the_word_of_zero_trip(base_mv, slope_mv, best, tmp_path):
    # The trip point crosses zero 0.2 mV past the best word and 0.7 mV before the next, so a sign
    # slip in the channel offset or the polarity lands several words away.
    print(f"search: trip {base_mv:+} mV at word 16, {slope_mv:+} mV a word, best word {best}")
    words = np.arange(32)
    table = (base_mv + slope_mv * (words - 16)) * MV
    search, result = production_search(table, seed=1, folder=tmp_path / "model")
    assert result.word == best
    assert result.count <= 12
    assert search.step == pytest.approx(abs(slope_mv) * MV)
    assert search.polarity == (-1 if slope_mv > 0 else 1)


# trip-point searches

@pytest.mark.parametrize("after_zero_mv, after_one_mv", [(-0.57, -0.40), (-0.40, -0.57), (2.1, 2.3), (2.3, 2.1)])
def test_replay_reads_both_trip_points(after_zero_mv, after_one_mv):
    print(f"replay: trip {after_zero_mv} mV after a 0 and {after_one_mv} mV after a 1")
    window = TRIMMED
    cycles = emulate(after_zero_mv * MV, after_one_mv * MV, window)
    bounds = replay(cycles, -window.half_width, window.half_width, window.steps)
    for state, trip in enumerate((after_zero_mv * MV, after_one_mv * MV)):
        low, high = bounds[state]
        assert low < trip <= high
        assert high - low == pytest.approx(window.resolution)
    tests = [cycle for cycle in cycles if cycle.role.startswith("test")]
    previous = {cycle.number: cycle for cycle in cycles}
    assert all(previous[test.number - 1].decision == int(test.role[-1]) for test in tests)


def bisect(trip, window, centre=0.0, first=0):
    """Cycles of one bisection on a comparator without memory."""
    low, high = centre - window.half_width, centre + window.half_width
    cycles = [Cycle(0, "settle", centre - SET_OVERDRIVE, first, 0.0)]
    for _ in range(window.steps):
        level = (low + high) / 2
        decision = int(level > trip)
        if decision:
            high = level
        else:
            low = level
        cycles.append(Cycle(len(cycles), "test", level, decision, 0.0))
    return cycles


@pytest.mark.parametrize("trip_mv", [-12.34, 0.71, 19.9])
def test_single_search_reads_its_trip_point(trip_mv):
    print(f"replay: one bisection of a trip at {trip_mv} mV")
    cycles = bisect(trip_mv * MV, WIDE)
    low, high = replay_single(cycles, -WIDE.half_width, WIDE.half_width, WIDE.steps)
    assert low < trip_mv * MV <= high
    assert high - low == pytest.approx(WIDE.resolution)


@pytest.mark.parametrize("trip_mv, match", [(20.0, "above"), (-20.0, "below")])
def test_single_search_at_a_window_edge_fails(trip_mv, match):
    print(f"replay: a bisection that never leaves the {match} edge")
    with pytest.raises(OffsetWindowError, match=match):
        replay_single(bisect(trip_mv * MV, WIDE), -WIDE.half_width, WIDE.half_width, WIDE.steps)


def test_single_search_rejects_a_wrong_or_missing_test():
    print("replay: a bisection test at the wrong level, a held-state test or a missing test fails")
    cycles = bisect(1.3 * MV, WIDE)
    moved = list(cycles)
    moved[4] = Cycle(4, "test", moved[4].level + 0.05 * MV, moved[4].decision, 0.0)
    with pytest.raises(BenchError, match="the search needs"):
        replay_single(moved, -WIDE.half_width, WIDE.half_width, WIDE.steps)
    renamed = list(cycles)
    renamed[2] = Cycle(2, "test0", renamed[2].level, renamed[2].decision, 0.0)
    with pytest.raises(BenchError, match="the search needs"):
        replay_single(renamed, -WIDE.half_width, WIDE.half_width, WIDE.steps)
    with pytest.raises(BenchError, match="tests logged"):
        replay_single(cycles[:-1], -WIDE.half_width, WIDE.half_width, WIDE.steps)


@pytest.mark.parametrize("after_zero_mv, after_one_mv", [(0.312, 0.3391), (0.3391, 0.312)])
def test_memory_is_after_one_less_after_zero(after_zero_mv, after_one_mv):
    print(f"memory: trips {after_zero_mv} and {after_one_mv} mV, resolved to the trimmed window's step")
    cycles = emulate(after_zero_mv * MV, after_one_mv * MV, TRIMMED)
    bounds = replay(cycles, -TRIMMED.half_width, TRIMMED.half_width, TRIMMED.steps)
    trips = TripPoints(16, sum(bounds[0]) / 2, sum(bounds[1]) / 2)
    assert trips.memory == pytest.approx((after_one_mv - after_zero_mv) * MV, abs=TRIMMED.resolution)
    with pytest.raises(BenchError, match="no memory"):
        TripPoints(16, 0.0, 0.0, both=False).memory


def test_replay_of_a_wide_window_holds_with_set_decisions():
    print("replay: a trip far from the first tests needs set decisions")
    cycles = emulate(-12.3 * MV, -12.1 * MV, WIDE)
    assert any(cycle.role.startswith("set") for cycle in cycles)
    bounds = replay(cycles, -WIDE.half_width, WIDE.half_width, WIDE.steps)
    assert sum(bounds[0]) / 2 == pytest.approx(-12.3 * MV, abs=WIDE.resolution / 2)
    assert sum(bounds[1]) / 2 == pytest.approx(-12.1 * MV, abs=WIDE.resolution / 2)


@pytest.mark.parametrize("trip_mv, match", [(4.0, "above"), (3.998, "above"), (-4.0, "below"), (-3.998, "below"),
                                            (9.5, "above|held"), (-9.5, "below|held"), (25.0, "held"),
                                            (-25.0, "held")])
def test_trip_point_at_or_past_a_window_edge_fails(trip_mv, match):
    print(f"replay: trip {trip_mv} mV against the +-4 mV window")
    cycles = emulate(trip_mv * MV, trip_mv * MV, TRIMMED)
    with pytest.raises(OffsetWindowError, match=match):
        replay(cycles, -TRIMMED.half_width, TRIMMED.half_width, TRIMMED.steps)


def test_trip_point_just_inside_the_window_is_read():
    print("replay: 3.9 mV inside +-4 mV reads as itself")
    cycles = emulate(3.9 * MV, 3.9 * MV, TRIMMED)
    bounds = replay(cycles, -TRIMMED.half_width, TRIMMED.half_width, TRIMMED.steps)
    assert sum(bounds[0]) / 2 == pytest.approx(3.9 * MV, abs=TRIMMED.resolution / 2)


def test_replay_rejects_a_cycle_that_the_search_would_not_take():
    print("replay: a test at the wrong level or in the wrong state fails")
    cycles = emulate(-0.5 * MV, -0.3 * MV, TRIMMED)
    moved = list(cycles)
    moved[3] = Cycle(moved[3].number, moved[3].role, moved[3].level + 0.1 * MV, moved[3].decision, 0.0)
    with pytest.raises(BenchError, match="the search needs"):
        replay(moved, -TRIMMED.half_width, TRIMMED.half_width, TRIMMED.steps)
    flipped = list(cycles)
    flipped[0] = Cycle(0, "settle", cycles[0].level, 1 - cycles[0].decision, 0.0)
    with pytest.raises(BenchError, match="the search needs"):
        replay(flipped, -TRIMMED.half_width, TRIMMED.half_width, TRIMMED.steps)
    with pytest.raises(BenchError, match="finished"):
        replay(cycles + [Cycle(len(cycles), "test0", 0.0, 0, 0.0)], -TRIMMED.half_width, TRIMMED.half_width,
               TRIMMED.steps)


# decks

def test_decks_share_the_circuit_and_include_only_header_and_netlist(monkeypatch):
    print("decks: same circuit text at room and corner, bias before core")
    monkeypatch.setattr(offset, "CLOCK_NS", CLOCK_NS)
    room = offset_deck("Room", "h.spice", "n.spice", 0.8, room_plan(), 1.2, 27)
    corner = offset_deck("Corner", "h.spice", "n.spice", 0.8, corner_plan(11), 1.08, -40)
    assert room.split(".option")[0].splitlines()[1:] == corner.split(".option")[0].splitlines()[1:]
    assert re.findall(r"^\.include (\S+)", room, re.M) == ["h.spice", "n.spice"]
    assert room.index("xbias ") < room.index("xcore ")
    assert "rref refsrc refmid 50" in room and "lref refmid vref 2n" in room
    assert "rinp inpsrc inp 1k" in room and "rinn innsrc inn 1k" in room
    assert "xvcm vcm vref vdda 0 vcm" in room
    assert "vinp inpsrc vcm dc 0" in room and "vinn innsrc vcm dc 0" in room
    assert "let vp = level / 2" in room and "let vn = -level / 2" in room
    assert "ccmp cmp 0 10f" in room and "ccmpb cmpb 0 10f" in room
    assert ".option method=gear reltol=1e-5" in room
    assert "tran 0.1n " in room and " 0 1n" in room
    assert "set num_threads=1" in room
    assert "option temp=-40" in corner and "alter vsupply dc = 1.08" in corner
    assert "alter @vclock[pulse] = [ 0 1.08 29n 0.5n 0.5n 12n 42n ]" in corner


def test_corner_deck_moves_the_trim_word_with_half_nanosecond_edges():
    print("decks: word 16 to word 11 moves bits 4, 3, 1 and 0")
    corner = offset_deck("Corner", "h.spice", "n.spice", 0.8, corner_plan(11), 1.08, -40)
    changes = re.findall(r"^alter @vtrim(\d)\[pwl\] = \[ 0 (\S+) \$&edge \S+ \$&top (\S+) 1 \S+ \]", corner, re.M)
    assert changes == [("4", "1.08", "0"), ("3", "0", "1.08"), ("1", "0", "1.08"), ("0", "0", "1.08")]
    assert "let top = edge + 0.5e-9" in corner


def test_planted_offset_sits_in_series_with_the_positive_input():
    print("decks: planted +3 mV between the input resistor and inp")
    deck = offset_deck("Room", "h.spice", "n.spice", 0.8, room_plan(), 1.2, 27, planted=3 * MV)
    assert "rinp inpsrc inpplanted 1k" in deck and "vplanted inpplanted inp dc 0.003" in deck


def test_windows_resolve_as_the_rows_need():
    print("windows: trimmed trips to a tenth of the memory limit over +-4 mV, untrimmed over +-20 mV")
    assert TRIMMED.half_width == pytest.approx(4 * MV) and TRIMMED.resolution <= 0.005 * MV
    assert WIDE.half_width == pytest.approx(20 * MV) and WIDE.resolution <= 0.06 * MV
    assert Window(1 * MV, 5).resolution == pytest.approx(0.0625 * MV)
    assert Search(16, WIDE, "0").most_cycles == SETTLE_CYCLES + 10
    assert Search(16, WIDE, "0", both=True).most_cycles == SETTLE_CYCLES + 40


def test_plans_search_one_trip_point_except_at_the_trimmed_word():
    print("plans: one bisection a table word, both held states at the trimmed word")
    assert [search.both for search in room_plan()] == [False] * 6
    assert [(search.word, search.both) for search in corner_plan(11)] == [(16, False), (11, True)]
    assert [(search.word, search.both) for search in corner_plan(11, untrimmed=False)] == [(11, True)]
    assert [(search.word, search.both, search.centre) for search in memory_plan()] == [(16, False, "0"),
                                                                                      (16, True, "$trip16")]
    assert same_conditions(1.2, 27) and not same_conditions(1.08, 27) and not same_conditions(1.2, 85)


# log reading

def case(name):
    return (CASES / name).read_text()


CORNER_WORD = 16


def test_good_logs_read_back_their_trip_points():
    print("log: the room and corner logs of the nominal tt core")
    room = parse_log(case("offset_room.log"))
    trips = read_searches(room, room_plan(), 1.2, "room")
    assert [trip.word for trip in trips] == [16, 17, 18, 20, 24, 0]
    assert not any(trip.both for trip in trips)
    assert trips[0].mean == pytest.approx(-0.05859375 * MV, abs=1e-9)
    assert trips[5].mean == pytest.approx(14.97265 * MV, abs=0.001 * MV)
    corner = parse_log(case("offset_corner.log"))
    trips = read_searches(corner, corner_plan(CORNER_WORD), 1.2, "corner")
    assert trips[0].mean == pytest.approx(-0.05859375 * MV, abs=1e-9)
    assert trips[1].after_zero == pytest.approx(-0.041015625 * MV, abs=1e-9)
    assert trips[1].after_one == pytest.approx(0.041015625 * MV, abs=1e-9)
    assert trips[1].memory == pytest.approx(0.08203125 * MV, abs=1e-9)
    assert corner.fingerprint == room.fingerprint
    trimmed = parse_log(case("offset_trimmed.log"))
    trips = read_searches(trimmed, corner_plan(CORNER_WORD, untrimmed=False), 1.2, "corner")
    assert trips[0].memory == pytest.approx(0.08203125 * MV, abs=1e-9)


@pytest.mark.parametrize("name, match", [
    ("offset_corner_missing_cycle.log", "expected cycle"),
    ("offset_corner_garbled.log", "not a number"),
    ("offset_corner_truncated.log", "trip lines|did not finish"),
    ("offset_corner_no_conditions.log", "conditions"),
])
def test_a_missing_or_garbled_line_fails(name, match):
    print(f"log: {name} must fail")
    with pytest.raises(BenchError, match=match):
        read_searches(parse_log(case(name)), corner_plan(CORNER_WORD), 1.2, "corner")


def test_a_log_of_another_plan_fails():
    print("log: the corner log read as if word 13 had been searched")
    with pytest.raises(BenchError, match="do not follow"):
        read_searches(parse_log(case("offset_corner.log")), corner_plan(13), 1.2, "corner")


def test_bench_clock_gives_the_conversion_settle_time():
    print("clock: the preamp settles 29 ns before each decision, as from a trial edge to a latch edge")
    assert CLOCK_NS - offset.HIGH_NS - 2 * offset.EDGE_NS == pytest.approx(29.0)


def test_a_late_cycle_fails():
    print("log: a decision read 2 ns after its planned instant")
    text = case("offset_corner.log")
    planned = 40 * offset.CLOCK_NS + offset.READ_NS
    late = re.sub(r"^(cycle 40 \S+ \S+ \S+) \S+$", lambda m: f"{m.group(1)} {(planned + 2) * 1e-9:.6g}", text,
                  flags=re.M)
    assert late != text
    with pytest.raises(BenchError, match="cycle 40 read"):
        read_searches(parse_log(late), corner_plan(CORNER_WORD), 1.2, "corner")


def test_conditions_must_be_those_asked_for():
    print("log: a deck that ran at 27 C when -40 C was asked fails")
    log = parse_log(case("offset_corner.log"))
    check_conditions(log, 1.2, 27, "corner")
    with pytest.raises(BenchError, match="not 1.08 V and -40 C"):
        check_conditions(log, 1.08, -40, "corner")


def test_error_lines():
    print("ngspice output: errors fail, the first pause after gmin stepping does not")
    assert ERROR_LINES.search("doAnalyses: Too many iterations without convergence\n") is None
    assert ERROR_LINES.search("doAnalyses: pause requested\n") is None
    assert ERROR_LINES.search("Warning: singular matrix:  check node xcore.net_1\n") is None
    for text in ("Error: no such vector v(x)\n", "Warning: upper limit 7476 should be 6169\n",
                 "doAnalyses: TRAN:  Timestep too small\n", "tran: no such variable\n"):
        assert ERROR_LINES.search(text), text


# the bench as a whole

def run_main(monkeypatch, tmp_path, capsys, corner_text, vdd="1.2", temp="27"):
    """The bench on recorded logs; the decks' own conditions are 27 C and 1.2 V."""
    logs = {"room.sp": case("offset_room.log"), "corner.sp": corner_text}
    monkeypatch.setattr(offset, "run_deck", lambda deck, folder, label: logs[deck.name])
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp),
                        ("SIGNOFF_VREF", "0.8"), ("SIGNOFF_SEED", "1"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    offset.main([])
    return dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    print("bench: figures from the logs of the nominal tt core, word 16 taken from the room deck")
    figures = run_main(monkeypatch, tmp_path, capsys, case("offset_trimmed.log"))
    assert set(figures) == {"before_mv", "after_mv", "memory_mv", "trim_conversions", "trim_word"}
    assert float(figures["before_mv"]) == pytest.approx(-0.0586, abs=1e-4)
    assert float(figures["after_mv"]) == pytest.approx(0.0, abs=1e-4)
    assert float(figures["memory_mv"]) == pytest.approx(0.0820, abs=1e-4)
    assert int(figures["trim_word"]) == CORNER_WORD
    assert (tmp_path / "room.sp").exists() and (tmp_path / "corner.sp").exists()
    assert (tmp_path / "corner.sp").read_text().count('echo "search 16 ') == 1


def test_bench_searches_word_16_again_away_from_room_conditions(monkeypatch, tmp_path, capsys):
    print("bench: at another supply or temperature the corner deck searches word 16 itself")
    monkeypatch.setattr(offset, "same_conditions", lambda vdd, temp: False)
    figures = run_main(monkeypatch, tmp_path, capsys, case("offset_corner.log"))
    assert float(figures["before_mv"]) == pytest.approx(-0.0586, abs=1e-4)
    assert float(figures["memory_mv"]) == pytest.approx(0.0820, abs=1e-4)
    assert (tmp_path / "corner.sp").read_text().count('echo "search 16 ') == 2


def test_bench_fails_on_a_garbled_corner_log(monkeypatch, tmp_path, capsys):
    print("bench: a garbled corner log stops the bench")
    monkeypatch.setattr(offset, "same_conditions", lambda vdd, temp: False)
    with pytest.raises(BenchError):
        run_main(monkeypatch, tmp_path, capsys, case("offset_corner_garbled.log"))


def test_bench_fails_when_the_corner_deck_draws_another_sample(monkeypatch, tmp_path, capsys):
    print("bench: fingerprints of the two decks must agree")
    text = re.sub(r"^fingerprint \S+", "fingerprint -0.000923548", case("offset_trimmed.log"), flags=re.M)
    with pytest.raises(BenchError, match="another mismatch sample"):
        run_main(monkeypatch, tmp_path, capsys, text)


def test_ngspice_failure_raises(tmp_path):
    print("bench: a deck that ngspice cannot read fails")
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken\nxmissing a b nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        offset.run_deck(deck, tmp_path, "broken")
