"""Known answers of the model's parameter writer."""

import types

import numpy as np
import pytest

from slaqo import params as writer
from slaqo.decks import BenchError
from slaqo.frontend import FRONTEND_CODE
from slaqo.model import Model, Params
from slaqo.readout import BITS, CODES
from slaqo.trim import BIT_WORDS, TRIM_CENTER, table_from_bit_words

VREF = 0.8
VDD = 1.2
LSB = VREF / CODES
MV = 1e-3
SHARE = 0.37
# the floating top plate drifts this fast in the synthetic records, volts a second
DRIFT = 1e3


def known_weights():
    generator = np.random.default_rng(4)
    return LSB * 2.0 ** np.arange(BITS) * (1 + 0.004 * generator.normal(size=BITS))


def dac_level(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def plate_record(path, codes, vin, weights, end_ns):
    """A wrdata record of the top plate: SHARE times the DAC level less the input, plus a linear drift."""
    time = np.arange(0, end_ns + 0.5, 0.5) * 1e-9
    index = np.clip(np.floor((time * 1e9 - writer.CODES_START_NS) / writer.DWELL_NS), 0, len(codes) - 1)
    level = np.array([dac_level(codes[int(i)], weights) for i in index])
    plate = SHARE * (level - vin) + 0.41 + DRIFT * time
    lines = ["time plate"] + [f"{t:.6e} {v:.12e}" for t, v in zip(time, plate)]
    path.write_text("\n".join(lines) + "\n")


def fake_weight_run(weights):
    """Stand-in for ngspice on the weight deck: writes the records that the deck would."""

    def run(deck, folder):
        assert "Slaqo DAC weights" in deck.read_text()
        end = writer.CODES_START_NS + 3 * writer.DWELL_NS
        for bit in range(BITS):
            codes = writer.carry_codes(bit)
            plate_record(folder / f"weights_bit{bit}.dat", codes, (codes[0] - 0.5) * LSB, weights, end)
        step = writer.INPUT_STEP_LSB * LSB
        for name, sign in (("low", -1), ("high", 1)):
            plate_record(folder / f"weights_{name}.dat", [FRONTEND_CODE], FRONTEND_CODE * LSB + sign * step, weights,
                         writer.CODES_START_NS + writer.DWELL_NS)
        return ""

    return run


# DAC weights

def test_weights_from_carries_known_answer():
    print("params: weights from synthetic carries, each bit its carry plus every weight below")
    weights = known_weights()
    carries = [SHARE * (weights[bit] - weights[:bit].sum()) for bit in range(BITS)]
    found = writer.weights_from_carries(carries, SHARE)
    assert np.allclose(found, weights, rtol=0, atol=1e-6 * LSB)


def test_weights_from_carries_rejects():
    with pytest.raises(BenchError):
        writer.weights_from_carries([LSB] * 9, SHARE)
    with pytest.raises(BenchError):
        writer.weights_from_carries([LSB] * BITS, 0.0)
    with pytest.raises(BenchError):
        writer.weights_from_carries([-LSB] * BITS, SHARE)


def test_measure_weights_known_answer(tmp_path, monkeypatch):
    # The drift moves the plate by 20 uV between two readings, 0.07 LSB of bit 0's carry, so a
    # carry read on one side of code B is caught.
    print("params: weights and input share from synthetic top-plate records with a linear drift")
    weights = known_weights()
    monkeypatch.setattr(writer, "run_ngspice", fake_weight_run(weights))
    found, share = writer.measure_weights(tmp_path, "header.spice", "netlist.spice", tmp_path, VDD, VREF)
    errors = (np.array(found) - weights) / LSB
    print(f"  share {share:.6f} against {SHARE}, largest weight error {np.abs(errors).max():.2e} LSB")
    assert share == pytest.approx(SHARE, rel=1e-6)
    assert np.abs(errors).max() < 1e-3


def test_measure_weights_missing_record(tmp_path, monkeypatch):
    print("params: a carry record that ngspice did not write fails")
    run = fake_weight_run(known_weights())

    def partial(deck, folder):
        run(deck, folder)
        (folder / "weights_bit4.dat").unlink()
        return ""

    monkeypatch.setattr(writer, "run_ngspice", partial)
    with pytest.raises(Exception, match="weights_bit4"):
        writer.measure_weights(tmp_path, "header.spice", "netlist.spice", tmp_path, VDD, VREF)


# trim offset table

def front_end(word):
    """Front end's flip less the ideal level at each word of the table, in mV: +1.0 at word 16, 0.9 mV a word."""
    return 1.0 + 0.9 * (word - TRIM_CENTER)


def written_params(tmp_path, monkeypatch):
    weights = known_weights()
    measured = {word: front_end(word) for word in BIT_WORDS}
    table = table_from_bit_words({word: MV * value for word, value in measured.items()})
    monkeypatch.setattr(writer, "measure_weights", lambda *args: (list(weights), SHARE))
    monkeypatch.setattr(writer, "measure_trim_table", lambda *args, **options: (table, measured))
    monkeypatch.setattr(writer, "measure_noise", lambda *args: (0.2 * MV, 0.1 * MV))
    monkeypatch.setattr(writer, "measure_range_offset", lambda *args: 3 * MV)
    monkeypatch.setattr(writer, "measure_memory", lambda *args, **options: types.SimpleNamespace(memory=0.05 * MV),
                        raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return writer.write_params(tmp_path, "hg", "header.spice", "netlist.spice", tmp_path, VDD, VREF, 5), weights


def test_trim_offset_sign(tmp_path, monkeypatch):
    # A front end that flips 1 mV above the ideal level reads codes low, so the channel adds -1 mV,
    # less the error of bit 9's weight, which the model's DAC already carries.
    print("params: a flip 1 mV above the ideal level at trim 16 is an offset of -1 mV")
    params, weights = written_params(tmp_path, monkeypatch)
    ideal = FRONTEND_CODE * LSB
    expected = [weights[BITS - 1] - ideal - MV * front_end(word) for word in range(32)]
    print(f"  trim 16: {params.trim_offset[TRIM_CENTER] / MV:+.4f} mV against {expected[TRIM_CENTER] / MV:+.4f} mV")
    assert np.allclose(params.trim_offset, expected, rtol=0, atol=1e-9)
    assert params.trim_offset[TRIM_CENTER] < 0
    assert Params.read(tmp_path / writer.PARAMS_FILE) == params


def test_core_figures_in_input_volts(tmp_path, monkeypatch):
    print("params: noise and memory measured at the core's input are divided by the input share")
    params, _ = written_params(tmp_path, monkeypatch)
    print(f"  share {SHARE}, noise {params.comparator_noise / MV:.4f} mV, sampling {params.sampling_noise / MV:.4f} mV, "
          f"memory {params.decision_memory / MV:.4f} mV")
    assert params.comparator_noise == pytest.approx(0.2 * MV / SHARE)
    assert params.sampling_noise == pytest.approx(0.1 * MV / SHARE)
    assert params.decision_memory == pytest.approx(0.05 * MV / SHARE)
    assert SHARE != 1


def test_trim_offset_through_the_model(tmp_path, monkeypatch):
    print("params: the model with the written table flips where the front end did, at trim 16 and 20")
    params, _ = written_params(tmp_path, monkeypatch)
    params.comparator_noise = 0.0
    params.sampling_noise = 0.0
    model = Model(tmp_path / "model", params)
    frames = []
    for word in (TRIM_CENTER, 20):
        flip = FRONTEND_CODE * LSB + MV * front_end(word)
        frames += [(flip - 0.2 * MV, 0.0, 0.75, word), (flip + 0.2 * MV, 0.0, 0.75, word)]
    codes = [word.code for word in model.convert(frames)]
    print(f"  codes {codes}")
    assert [code >= FRONTEND_CODE for code in codes] == [False, True] * 2


# noise shares

def noise_output(preamp=0.17, latch=0.1, sampling=0.1, total=None, left_out=()):
    """Lines that the noise deck prints, with its input_mv as the root sum of squares unless given."""
    shares = {"preamp_mv": preamp, "latch_mv": latch, "sampling_mv": sampling}
    shares["input_mv"] = total if total is not None else np.sqrt(preamp**2 + latch**2 + sampling**2)
    lines = ["preamp gain 5.77", "node capacitance top 2262.1 fF, ref 616.3 fF"]
    lines += [f"{name} = {value:.6g}" for name, value in shares.items() if name not in left_out]
    return "\n".join(lines) + "\n"


def test_noise_shares_known_answer():
    print("params: preamp and latch shares a decision, the kT/C share once a sample, none counted twice")
    decision, sample = writer.noise_shares(noise_output(preamp=0.17, latch=0.1, sampling=0.12))
    print(f"  {decision / MV:.5f} mV a decision, {sample / MV:.5f} mV a sample")
    assert decision == pytest.approx(np.hypot(0.17, 0.1) * MV, rel=1e-6)
    assert sample == pytest.approx(0.12 * MV, rel=1e-6)
    assert decision**2 + sample**2 == pytest.approx((0.17**2 + 0.1**2 + 0.12**2) * MV**2, rel=1e-5)


def test_written_params_carry_both_noises(tmp_path, monkeypatch):
    # The synthetic deck reads 0.2 and 0.1 mV at the core, which the input reaches through SHARE.
    print("params: the written file holds the noise of a decision and of a sample, in input volts")
    params, _ = written_params(tmp_path, monkeypatch)
    assert params.comparator_noise == pytest.approx(0.2 * MV / SHARE, rel=1e-12)
    assert params.sampling_noise == pytest.approx(0.1 * MV / SHARE, rel=1e-12)
    text = (tmp_path / writer.PARAMS_FILE).read_text().splitlines()
    assert f"comparator_noise {params.comparator_noise!r}" in text
    assert f"sampling_noise {params.sampling_noise!r}" in text


@pytest.mark.parametrize("output, message", [
    (noise_output(left_out=("sampling_mv",)), "printed no sampling_mv"),
    (noise_output(left_out=("input_mv",)), "printed no input_mv"),
    (noise_output(total=0.2), "shares add to"),
    (noise_output(sampling=0.0), "sampling_mv = 0.0, not a positive noise"),
    (noise_output().replace("latch_mv = 0.1", "latch_mv = nan"), "latch_mv = nan"),
])
def test_noise_shares_rejects(output, message):
    print(f"params: noise deck output refused ({message})")
    with pytest.raises(BenchError, match=message):
        writer.noise_shares(output)
