"""DNL and missing codes from the noise-free transfer."""

import dataclasses

import numpy as np
import pytest

from slaqo.decks import BenchError
from slaqo.dnl import BISECTIONS, COARSE_STEPS_PER_LSB, conditioned, dnl_and_missing, last_code, measure_path, \
    ramp, transitions
from slaqo.model import Model, Params
from slaqo.readout import MAX_CODE

VREF = 0.8
LSB = VREF / 1024
# a width is known within one grid step of the bisection
RESOLUTION = 1 / COARSE_STEPS_PER_LSB / 2**BISECTIONS


def sar(weights, offset=0.0, memory=0.0, held=0):
    """convert(levels) of a noise-free SAR with these bit weights, as the model decides."""
    weights = np.asarray(weights)

    def convert(levels):
        levels = np.asarray(levels, dtype=float) + offset
        codes = np.zeros(levels.shape, dtype=int)
        dac = np.zeros(levels.shape)
        last = np.full(levels.shape, held)
        for bit in range(9, -1, -1):
            shift = np.where(last == 1, memory / 2, -memory / 2)
            keep = levels > dac + weights[bit] + shift
            dac = np.where(keep, dac + weights[bit], dac)
            codes |= keep.astype(int) << bit
            last = keep.astype(int)
        return codes

    return convert


def ideal_weights():
    return LSB * 2.0 ** np.arange(10)


def measure(convert, last=MAX_CODE):
    found, conversions = transitions(convert, VREF, last)
    dnl, missing = dnl_and_missing(found, VREF, last)
    return found, dnl, missing, conversions


# synthetic transfers

def test_ideal_weights():
    print("dnl: ideal weights read flat within the resolution, none missing, under 10000 conversions a held state")
    for last in (MAX_CODE, last_code("hg", VREF)):
        found, dnl, missing, conversions = measure(sar(ideal_weights()), last)
        print(f"  codes 0 to {last}: worst {np.abs(dnl).max():.4f} LSB, {conversions} conversions")
        assert np.abs(dnl).max() < 0.02
        assert missing.size == 0
        assert conversions < 10000
        assert np.allclose(found[:10] / LSB, np.arange(1, 11), atol=RESOLUTION)


def test_resolution_is_fine():
    # the grid must be fine enough that no width is off by 0.02 LSB
    print(f"dnl: resolution {RESOLUTION:.4f} LSB")
    assert RESOLUTION < 0.02


def test_bit9_one_unit_light():
    print("dnl: bit 9 one unit light leaves code 511 missing")
    weights = ideal_weights()
    weights[9] -= LSB
    _, dnl, missing, _ = measure(sar(weights))
    assert missing.tolist() == [511]
    assert dnl[510] == pytest.approx(-1, abs=0.02)


@pytest.mark.parametrize("error_lsb", [0.25, -0.25])
def test_known_weight_error(error_lsb):
    # bit 5 heavy by e widens code 31 by e and narrows code 63 by e, and the other way when light
    print(f"dnl: bit 5 off by {error_lsb:+.2f} LSB")
    weights = ideal_weights()
    weights[5] += error_lsb * LSB
    _, dnl, missing, _ = measure(sar(weights))
    assert missing.size == 0
    assert dnl[31 - 1] == pytest.approx(error_lsb, abs=0.02)
    assert dnl[63 - 1] == pytest.approx(-error_lsb, abs=0.02)
    assert dnl[32 - 1] == pytest.approx(0, abs=0.02)
    worst = int(np.argmax(np.abs(dnl))) + 1
    assert worst % 32 == 31


def test_wide_code_in_both_orders():
    # a wide code before a narrow one, then the reverse; neither may hide behind the other
    print("dnl: bit 1 heavy, then light")
    for error_lsb in (0.6, -0.6):
        weights = ideal_weights()
        weights[1] += error_lsb * LSB
        _, dnl, _, _ = measure(sar(weights))
        assert dnl[1 - 1] == pytest.approx(error_lsb, abs=0.02)
        assert dnl[3 - 1] == pytest.approx(-error_lsb, abs=0.02)
        assert np.abs(dnl).max() == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("offset_lsb, last, gone", [
    (3.5, MAX_CODE, [0]),
    (-3.5, MAX_CODE, [1023]),
    (-3.5, 927, [927]),
])
def test_end_codes_count_as_missing(offset_lsb, last, gone):
    print(f"dnl: an offset of {offset_lsb:+.1f} LSB takes an end code out of codes 0 to {last}")
    _, dnl, missing, _ = measure(sar(ideal_weights(), offset=offset_lsb * LSB), last)
    assert missing.tolist() == gone
    assert np.nanmax(np.abs(dnl)) < 0.02
    assert int(np.isnan(dnl).sum()) == 1


def test_long_full_scale_stretches_the_ramp():
    print("dnl: weights 0.6 % long reach codes 925 to 927 only on a ramp stretched by the DAC's full scale")
    from slaqo.dnl import full_scale_stretch
    weights = ideal_weights() * 1.006
    stretch = full_scale_stretch(weights, VREF)
    print(f"  stretch {stretch:.5f}")
    assert stretch == pytest.approx(1.006)
    found, _ = transitions(sar(weights), VREF, 927)
    assert np.isinf(found[-1])
    _, missing = dnl_and_missing(found, VREF, 927)
    assert missing.tolist() == [925, 926, 927]
    found, _ = transitions(sar(weights), VREF, 927, stretch=stretch)
    dnl, missing = dnl_and_missing(found, VREF, 927)
    assert missing.size == 0 and np.isfinite(found).all()
    assert full_scale_stretch(ideal_weights() * 0.99, VREF) == 1.0


def test_memory_moves_transitions():
    # Code 512 to 513 is decided by bit 0 after a held 0 (bit 1 of 512), so it falls by half the gap.
    # Code 514 to 515 is decided after a held 1, so it rises by half the gap.
    print("dnl: a 0.4 LSB memory gap moves transitions 513 and 515 by -0.2 and +0.2 LSB")
    found, _, _, _ = measure(sar(ideal_weights(), memory=0.4 * LSB))
    plain, _, _, _ = measure(sar(ideal_weights()))
    assert (found[513 - 1] - plain[513 - 1]) / LSB == pytest.approx(-0.2, abs=RESOLUTION)
    assert (found[515 - 1] - plain[515 - 1]) / LSB == pytest.approx(0.2, abs=RESOLUTION)


def test_garbled_transfers_fail():
    print("dnl: a transfer that falls, or returns codes out of range, fails")

    def falling(levels):
        codes = sar(ideal_weights())(levels)
        codes[len(codes) // 2] = 0
        return codes

    with pytest.raises(BenchError, match="not monotonic"):
        transitions(falling, VREF, MAX_CODE)
    with pytest.raises(BenchError):
        transitions(lambda levels: np.full(len(levels), 1024), VREF, MAX_CODE)
    with pytest.raises(BenchError):
        dnl_and_missing(np.zeros(5), VREF, MAX_CODE)


def test_high_gain_stops_below_the_threshold():
    print("high gain: codes up to 25 mV below the 0.75 V threshold")
    assert last_code("hg", 0.8) == 927 and last_code("lg", 0.8) == 1023
    levels = ramp(0.8, 927)
    assert levels.max() < 0.75 - 0.02


# on the model

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("dnl_model"))


@pytest.mark.parametrize("path_name", ["hg", "lg"])
def test_model_weights_both_paths(model, path_name):
    print(f"dnl: model, {path_name} path, bit 9 one unit light and bit 5 0.25 LSB heavy")
    params = Params.ideal()
    params.dac_weight[9] -= LSB
    params.dac_weight[5] += 0.25 * LSB
    model.params = params
    worst, missing, dnl, conversions = measure_path(model, path_name, 1.2, VREF)
    print(f"  worst {worst:.3f} LSB, missing {missing}, {conversions} conversions")
    assert missing == [511]
    assert worst == pytest.approx(1, abs=0.02)
    assert dnl[31 - 1] == pytest.approx(0.25, abs=0.02)
    assert dnl[63 - 1] == pytest.approx(-0.25, abs=0.02)


def test_model_memory_moves_transitions(model):
    print("dnl: model with a 0.4 LSB memory gap against the same model without it, held 0 and held 1")
    last = 520
    for held in (0, 1):
        model.params = dataclasses.replace(Params.ideal(), decision_memory=0.4 * LSB)
        found, _ = transitions(conditioned(model, "hg", held, 1.2, VREF), VREF, last)
        model.params = Params.ideal()
        plain, _ = transitions(conditioned(model, "hg", held, 1.2, VREF), VREF, last)
        moved = (found - plain) / LSB
        print(f"  held {held}: 512 {moved[512 - 1]:+.3f}, 513 {moved[513 - 1]:+.3f}, 515 {moved[515 - 1]:+.3f} LSB")
        assert moved[513 - 1] == pytest.approx(-0.2, abs=RESOLUTION)
        assert moved[515 - 1] == pytest.approx(0.2, abs=RESOLUTION)
        # the first decision holds the conditioning frame's last one
        assert moved[512 - 1] == pytest.approx(0.2 if held else -0.2, abs=RESOLUTION)
