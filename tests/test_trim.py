"""Trim search and readout tests."""

from pathlib import Path

import numpy as np
import pytest

from slaqo import (
    MAX_CONVERSIONS,
    NOMINAL_STEP,
    TRIM_CENTER,
    TableChannel,
    TrimLogError,
    TrimSearch,
    code_to_level,
    fit_trim_table,
    format_log,
    parse_log,
    ideal_code,
    lsb,
    parse_word,
    read_log,
    transition_level,
)

CASES = Path(__file__).parent / "cases"
MV = 1e-3
# word of the recorded search in tests/cases/trim_good.log
GOOD_WORD = 22


def check_nearest(channel, search, margin):
    """Run the search; the chosen word must be within half a step plus margin of zero."""
    result = search.run(channel)
    residuals = np.abs(channel.offsets)
    best = int(residuals.argmin())
    chosen = residuals[result.word]
    real_step = float(np.abs(np.diff(channel.offsets)).max())
    print(f"  word {result.word} residual {channel.offsets[result.word] / MV:+.3f} mV, "
          f"best {best} {channel.offsets[best] / MV:+.3f} mV, {result.count} conversions")
    assert result.count == channel.conversions
    assert chosen <= max(residuals[best], real_step / 2) + margin
    return result


# readout

def test_known_codes():
    print("readout: known levels")
    assert ideal_code(0.4) == 512
    assert ideal_code(0.2) == 256
    assert ideal_code(0.4 - lsb() / 2) == 511
    assert ideal_code(0.0) == 0
    assert ideal_code(0.8) == 1023
    assert ideal_code(1.2) == 1023


def test_factor_of_two():
    print("readout: doubling a level doubles its code")
    for code in (1, 100, 255, 511):
        level = code_to_level(code)
        assert ideal_code(2 * level) in (2 * code, 2 * code + 1)
    assert ideal_code(0.1) * 2 == ideal_code(0.2)


def test_swapped_sign():
    print("readout: negative levels clamp to zero")
    assert ideal_code(-0.1) == 0
    assert ideal_code(-lsb() / 4) == 0
    assert ideal_code(lsb() / 4) == 0
    assert list(ideal_code(np.array([-0.4, 0.4]))) == [0, 512]


def test_transitions_and_levels():
    print("readout: every transition level reads its own code")
    codes = np.arange(1024)
    levels = np.array([transition_level(int(code)) for code in codes])
    assert np.array_equal(ideal_code(levels), codes)
    assert np.array_equal(ideal_code(levels - lsb() / 2)[1:], codes[1:] - 1)
    assert code_to_level(512) == pytest.approx(0.4 + lsb() / 2)
    with pytest.raises(ValueError):
        transition_level(1024)


def test_word_parsing():
    print("readout: 11-bit words")
    assert parse_word(0b1_1000000000) == (1, 512)
    assert parse_word(0b0_0000000001) == (0, 1)
    assert parse_word("1_0110011101") == (1, 0b0110011101)
    assert parse_word(2047).code == 1023
    for bad in (2048, -1, "101", "1x000000000", 1.5):
        with pytest.raises(ValueError):
            parse_word(bad)


# search on synthetic channels

OFFSETS = [0.05, -0.05, 0.5, -0.5, 5.0, -5.0, 9.0, -9.0]
# a half-step probe misplaced by e cannot tell apart two residuals that differ by less than e
STEP_MARGIN = 1e-6


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_mv", OFFSETS)
def test_offsets_nominal_step(offset_mv, polarity):
    print(f"search: offset {offset_mv:+.2f} mV, polarity {polarity:+d}")
    channel = TableChannel.linear(offset_mv * MV, polarity=polarity)
    result = check_nearest(channel, TrimSearch(polarity=polarity), STEP_MARGIN)
    assert result.word == int(np.abs(channel.offsets).argmin())
    assert result.count <= MAX_CONVERSIONS


@pytest.mark.parametrize("step_mv", [0.72, 1.08])
@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_mv", OFFSETS + [10.5, -10.5])
def test_offsets_off_nominal_step(offset_mv, polarity, step_mv):
    print(f"search: offset {offset_mv:+.2f} mV, polarity {polarity:+d}, step {step_mv} mV against 0.9 mV assumed")
    channel = TableChannel.linear(offset_mv * MV, step=step_mv * MV, polarity=polarity)
    margin = abs(step_mv * MV - NOMINAL_STEP) + STEP_MARGIN
    result = check_nearest(channel, TrimSearch(polarity=polarity), margin)
    assert result.count <= MAX_CONVERSIONS


@pytest.mark.parametrize("offset_mv", [10.5, -10.5, 11.0, -11.2, 20.0, -20.0])
def test_range_ends(offset_mv):
    print(f"search: offset {offset_mv:+.2f} mV at or past the end of a 0.7 mV step range")
    step = 0.7 * MV
    channel = TableChannel.linear(offset_mv * MV, step=step)
    result = check_nearest(channel, TrimSearch(step=step), max(0.0, abs(offset_mv) - 10.85) * MV + STEP_MARGIN)
    if abs(offset_mv) >= 11.2:
        assert result.word == (0 if offset_mv > 0 else 31)


@pytest.mark.parametrize("order", ["upper nearer", "lower nearer"])
@pytest.mark.parametrize("polarity", [1, -1])
def test_ambiguous_pair(order, polarity):
    # Both bracketing words read one code apart at the pedestal, and their
    # residuals differ by 0.1 mV, so the codes alone cannot choose.
    print(f"search: ambiguous pair, {order}, polarity {polarity:+d}")
    near, far = 0.40 * MV, 0.50 * MV
    offsets = np.arange(32, dtype=float)
    if order == "upper nearer":
        residual_at_16, residual_at_17 = -far, near
    else:
        residual_at_16, residual_at_17 = -near, far
    step = residual_at_17 - residual_at_16
    offsets = residual_at_16 + step * (offsets - TRIM_CENTER)
    if polarity < 0:
        offsets = offsets[::-1]
    channel = TableChannel(offsets)
    pedestal_codes = {word: ideal_code(0.4 + offsets[word]) for word in range(32)}
    pair = sorted(range(32), key=lambda word: abs(offsets[word]))[:2]
    assert sorted(pedestal_codes[word] for word in pair) == [511, 512]
    result = check_nearest(channel, TrimSearch(polarity=polarity), STEP_MARGIN)
    assert result.word == int(np.abs(offsets).argmin())
    assert not result.tie


def test_noise_free_count():
    # the code at word 16 predicts the word, and two readings close the bracket about it
    print("search: noise-free count at the nominal step is three readings and the votes")
    for votes in (3, 5):
        for offset_mv in (4.1, -4.1, 7.6, -7.6):
            channel = TableChannel.linear(offset_mv * MV)
            result = TrimSearch(votes=votes).run(channel)
            print(f"  {votes} votes, {offset_mv:+.1f} mV: {result.count} conversions")
            assert result.count == 3 + votes


@pytest.mark.parametrize("case, polarity, pair, word", [
    ("as drawn", 1, (16, 17), 16),
    ("negated and reversed", 1, (14, 15), 15),
    ("reversed", -1, (15, 14), 15),
])
def test_tie_break(case, polarity, pair, word):
    # With an even number of votes and a step error larger than twice the mean residual, the
    # two probes disagree on every round, so the vote ties and the word nearer trim 16 is taken.
    print(f"search: four votes that tie, table {case}")
    offsets = -0.05 * MV + 1.3 * NOMINAL_STEP * (np.arange(32) - 16.5)
    if case == "negated and reversed":
        offsets = -offsets[::-1]
    elif case == "reversed":
        offsets = offsets[::-1]
    channel = TableChannel(offsets)
    result = TrimSearch(votes=4, polarity=polarity).run(channel)
    assert result.tie
    assert (result.negative_word, result.positive_word) == pair
    assert result.word == word


def test_count_is_never_clipped():
    print("search: a channel that needs more than 12 conversions reports them all")

    # eleven votes and a three-reading walk
    channel = TableChannel.linear(4.1 * MV)
    result = TrimSearch(votes=11).run(channel)
    print(f"  eleven votes: {result.count} conversions")
    assert result.count == channel.conversions == 14 > MAX_CONVERSIONS

    # a real step of 2 mV against 0.9 mV assumed overshoots on every reading
    channel = TableChannel.linear(10 * MV, step=2 * MV)
    result = check_nearest(channel, TrimSearch(), STEP_MARGIN)
    print(f"  2 mV step: {result.count} conversions, words {[c.trim for c in result.conversions]}")
    assert result.count == channel.conversions == 16 > MAX_CONVERSIONS


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_mv", [6.3, -6.3, 0.2, -0.2])
def test_noisy_channel_seeded(offset_mv, polarity):
    print(f"search: offset {offset_mv:+.1f} mV, polarity {polarity:+d}, 0.3 mV noise, seeds 0 to 19")
    for seed in range(20):
        channel = TableChannel.linear(offset_mv * MV, polarity=polarity, noise=0.3 * MV, seed=seed)
        result = TrimSearch(polarity=polarity).run(channel)
        assert result.count == channel.conversions <= MAX_CONVERSIONS
        # a wrong vote takes the other word of the pair, so the residual stays within one step
        assert abs(channel.offsets[result.word]) <= NOMINAL_STEP + 1e-9


def test_noisy_channels_statistics():
    # 0.3 mV is the comparator_noise limit. The trimmed offset must stay inside the 1.2 mV limit
    # of the specification and the count inside its 12 conversions.
    print("search: 500 seeded channels, 0.3 mV noise, step within +-20 % of 0.9 mV, both polarities")
    generator = np.random.default_rng(11)
    counts = []
    residuals = []
    for seed in range(500):
        offset = generator.uniform(-10 * MV, 10 * MV)
        step = NOMINAL_STEP * generator.uniform(0.8, 1.2)
        polarity = 1 if generator.random() < 0.5 else -1
        channel = TableChannel.linear(offset, step=step, polarity=polarity, noise=0.3 * MV, seed=seed)
        result = TrimSearch(polarity=polarity).run(channel)
        assert result.count == channel.conversions
        counts.append(result.count)
        residuals.append(abs(channel.offsets[result.word]))
    counts = np.array(counts)
    residuals = np.array(residuals)
    spread = ", ".join(f"{count}: {int((counts == count).sum())}" for count in np.unique(counts))
    over_count = int((counts > MAX_CONVERSIONS).sum())
    over_offset = int((residuals > 1.2 * MV).sum())
    print(f"  conversions {spread}")
    print(f"  {over_count} channels need more than {MAX_CONVERSIONS} conversions, {over_offset} end more than "
          f"1.2 mV from zero, worst {residuals.max() / MV:.3f} mV")
    assert over_count == 0
    assert over_offset == 0


def test_fit_table():
    print("search: step and polarity from an offset table")
    offsets = TableChannel.linear(2 * MV, step=0.8 * MV, polarity=-1).offsets
    step, polarity, center = fit_trim_table(offsets)
    assert step == pytest.approx(0.8 * MV)
    assert polarity == -1
    assert center == pytest.approx(2 * MV)


# tester log

def test_log_round_trip(tmp_path):
    print("log: write a search and read it back")
    search = TrimSearch()
    channel = TableChannel.linear(-3.3 * MV, noise=0.15 * MV, seed=3)
    result = search.run(channel)
    path = tmp_path / "search.log"
    path.write_text(format_log(search, result))
    assert read_log(path) == result.word


def test_log_case_good():
    print("log: recorded search in tests/cases")
    assert read_log(CASES / "trim_good.log") == GOOD_WORD


def test_log_replay_is_exact():
    print("log: the recorded search replays conversion by conversion")
    search, conversions, word = parse_log((CASES / "trim_good.log").read_text())
    result = search.replay(conversions)
    assert result.word == word and result.count == len(conversions)


@pytest.mark.parametrize("name, line, words", [
    ("trim_truncated.log", 8, "truncated"),
    ("trim_cut_line.log", 7, "truncated"),
    ("trim_garbled.log", 5, "not an integer"),
    ("trim_swapped.log", 4, "the search asks for"),
    ("trim_no_header.log", 1, "format"),
    ("trim_version_1.log", 1, "version 1 is not 2"),
])
def test_log_case_bad(name, line, words):
    print(f"log: {name} must fail at line {line}")
    with pytest.raises(TrimLogError) as error:
        read_log(CASES / name)
    print(f"  {error.value}")
    assert isinstance(error.value, ValueError)
    assert error.value.line == line
    assert words in str(error.value)
