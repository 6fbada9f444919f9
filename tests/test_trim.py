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
    ideal_code,
    lsb,
    parse_word,
    read_log,
    transition_level,
)

CASES = Path(__file__).parent / "cases"
MV = 1e-3

# Residuals of the chosen word and the best word may differ by no more than
# the error of the assumed step, because a half-step probe misplaced by e
# cannot tell two residuals apart that differ by less than 2 e.
STEP_MARGIN = 1e-6


class CountingChannel(TableChannel):
    def __call__(self, trim, level):
        assert self.conversions < MAX_CONVERSIONS, "search used more than 12 conversions"
        return super().__call__(trim, level)


def check_nearest(channel, search, margin):
    result = search.run(channel)
    residuals = np.abs(channel.offsets)
    best = int(residuals.argmin())
    chosen = residuals[result.word]
    print(f"  word {result.word} residual {channel.offsets[result.word] / MV:+.3f} mV, "
          f"best {best} {channel.offsets[best] / MV:+.3f} mV, {result.count} conversions")
    assert result.count <= MAX_CONVERSIONS
    assert chosen <= residuals[best] + margin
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


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_mv", OFFSETS)
def test_offsets_nominal_step(offset_mv, polarity):
    print(f"search: offset {offset_mv:+.2f} mV, polarity {polarity:+d}")
    channel = CountingChannel(TableChannel.linear(offset_mv * MV, polarity=polarity).offsets)
    check_nearest(channel, TrimSearch(polarity=polarity), STEP_MARGIN)


@pytest.mark.parametrize("step_mv", [0.7, 1.1])
@pytest.mark.parametrize("offset_mv", OFFSETS + [10.5, -10.5])
def test_offsets_off_nominal_step(offset_mv, step_mv):
    print(f"search: offset {offset_mv:+.2f} mV, step {step_mv} mV against 0.9 mV assumed")
    channel = CountingChannel(TableChannel.linear(offset_mv * MV, step=step_mv * MV).offsets)
    margin = abs(step_mv * MV - NOMINAL_STEP) + STEP_MARGIN
    check_nearest(channel, TrimSearch(), margin)


@pytest.mark.parametrize("offset_mv", [10.5, -10.5, 11.0, -11.2, 20.0, -20.0])
def test_range_ends(offset_mv):
    print(f"search: offset {offset_mv:+.2f} mV at or past the end of a 0.7 mV step range")
    step = 0.7 * MV
    channel = CountingChannel(TableChannel.linear(offset_mv * MV, step=step).offsets)
    result = check_nearest(channel, TrimSearch(step=step), STEP_MARGIN)
    if abs(offset_mv) >= 11.2:
        assert result.word in (0, 31)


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
    channel = CountingChannel(offsets)
    pedestal_codes = {word: ideal_code(0.4 + offsets[word]) for word in range(32)}
    pair = sorted(range(32), key=lambda word: abs(offsets[word]))[:2]
    assert sorted(pedestal_codes[word] for word in pair) == [511, 512]
    result = check_nearest(channel, TrimSearch(polarity=polarity), STEP_MARGIN)
    assert result.word == int(np.abs(offsets).argmin())
    assert not result.tie


@pytest.mark.parametrize("step_mv", [0.7, 0.9, 1.1])
def test_noisy_channel(step_mv):
    # 0.15 mV is the comparator noise estimate at 85 C. The trimmed offset
    # must stay inside the 1.2 mV limit of the specification.
    print(f"search: 400 seeded channels, 0.15 mV noise, step {step_mv} mV")
    generator = np.random.default_rng(11)
    worst = 0.0
    for seed in range(400):
        offset = generator.uniform(-10 * MV, 10 * MV)
        channel = CountingChannel(TableChannel.linear(offset, step=step_mv * MV).offsets,
                                  noise=0.15 * MV, seed=seed)
        result = TrimSearch().run(channel)
        assert result.count <= MAX_CONVERSIONS
        worst = max(worst, abs(channel.offsets[result.word]))
    print(f"  worst trimmed offset {worst / MV:.3f} mV")
    assert worst < 1.2 * MV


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
    assert read_log(CASES / "trim_good.log") == 10


@pytest.mark.parametrize("name, line, words", [
    ("trim_truncated.log", 8, "truncated"),
    ("trim_cut_line.log", 7, "truncated"),
    ("trim_garbled.log", 5, "not an integer"),
    ("trim_swapped.log", 4, "the search asks for"),
    ("trim_no_header.log", 1, "format"),
])
def test_log_case_bad(name, line, words):
    print(f"log: {name} must fail at line {line}")
    with pytest.raises(TrimLogError) as error:
        read_log(CASES / name)
    print(f"  {error.value}")
    assert isinstance(error.value, ValueError)
    assert error.value.line == line
    assert words in str(error.value)
