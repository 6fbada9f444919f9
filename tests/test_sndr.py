"""SNDR of the sndr bench."""

import dataclasses

import numpy as np
import pytest

from slaqo.decks import BenchError
from slaqo.model import Model, Params
from slaqo.readout import ideal_code
from slaqo.sndr import sine_levels, sndr_db


def test_ideal_quantiser_reads_its_resolution():
    print("ideal 10-bit quantiser near full scale: about 6.02 N + 1.76 dB")
    codes = ideal_code(sine_levels(0.8), 0.8)
    assert sndr_db(codes) == pytest.approx(61.96, abs=0.3)


def test_coarser_quantiser_reads_lower():
    print("8 bits: 12 dB less")
    codes = ideal_code(sine_levels(0.8), 0.8) // 4
    assert sndr_db(codes) == pytest.approx(49.9, abs=0.5)


def test_noise_lowers_the_figure():
    print("1 LSB rms of added noise: about 10*log10(1/12 + 1) less than ideal")
    generator = np.random.default_rng(3)
    levels = sine_levels(0.8) + generator.normal(0, 0.8 / 1024, 4096)
    assert sndr_db(ideal_code(levels, 0.8)) == pytest.approx(61.96 - 11.1, abs=0.5)


def test_short_or_flat_records_fail():
    print("a record too short for its cycles, or a constant code")
    with pytest.raises(BenchError):
        sndr_db(np.arange(100))
    with pytest.raises(BenchError):
        sndr_db(np.full(4096, 512))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model"))


def model_sndr(model, params):
    model.params = params
    frames = [(1.2, level, 0.6, 16) for level in sine_levels(0.8)]
    return sndr_db([word.code for word in model.convert(frames)])


def test_model_sampling_noise_reaches_the_figure(model):
    print("model: the sine on the lg path reads about 62 dB ideal and 11 dB less with 1 LSB rms drawn each sample")
    ideal = model_sndr(model, Params.ideal())
    noisy = model_sndr(model, dataclasses.replace(Params.ideal(), sampling_noise=0.8 / 1024, seed=3))
    print(f"  {ideal:.2f} dB ideal, {noisy:.2f} dB with sampling noise")
    assert ideal == pytest.approx(61.96, abs=0.3)
    assert noisy == pytest.approx(61.96 - 11.1, abs=0.5)
