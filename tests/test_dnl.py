"""Code density of the dnl bench."""

import numpy as np
import pytest

from slaqo.decks import BenchError
from slaqo.dnl import code_density, last_code, ramp
from slaqo.readout import ideal_code


def test_ideal_ramp_has_flat_density():
    print("ideal quantiser: every inner code 32 hits, DNL zero, none missing")
    levels = ramp(0.8, 1023)
    dnl, missing, hits = code_density(ideal_code(levels, 0.8))
    assert np.allclose(dnl, 0) and missing.size == 0 and hits[500] == 32


def test_wide_and_missing_codes_in_both_orders():
    print("a code half an LSB wide next to one 1.5 LSB wide, then the other way round, and a missing code")
    codes = np.repeat(np.arange(1024), 32)
    codes[(codes == 301)[:] & (np.arange(codes.size) % 32 < 16)] = 300
    dnl, missing, _ = code_density(codes)
    assert dnl[299] == pytest.approx(0.5, abs=0.01) and dnl[300] == pytest.approx(-0.5, abs=0.01)
    codes = np.repeat(np.arange(1024), 32)
    codes[(codes == 700) & (np.arange(codes.size) % 32 < 16)] = 701
    dnl, _, _ = code_density(codes)
    assert dnl[699] == pytest.approx(-0.5, abs=0.01) and dnl[700] == pytest.approx(0.5, abs=0.01)
    codes = np.repeat(np.arange(1024), 32)
    codes[codes == 512] = 511
    dnl, missing, _ = code_density(codes)
    assert missing.tolist() == [512] and dnl[511] == pytest.approx(-1, abs=0.01)


def test_high_gain_stops_below_the_threshold():
    print("high gain: codes up to 25 mV below the 0.75 V threshold")
    assert last_code("hg", 0.8) == 927 and last_code("lg", 0.8) == 1023
    levels = ramp(0.8, 927)
    assert levels.max() < 0.75 - 0.02
    dnl, missing, _ = code_density(ideal_code(levels, 0.8), 927)
    assert dnl.size == 926 and missing.size == 0


def test_garbled_codes_fail():
    print("codes outside 0..1023, or none")
    with pytest.raises(BenchError):
        code_density([5, 1024])
    with pytest.raises(BenchError):
        code_density([])
