"""Model, its parameters and the logic bench."""

import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slaqo import TRIM_CENTER, TrimSearch, code_to_level, lsb
from slaqo import logicbench
from slaqo import model as model_module
from slaqo.model import (
    Model,
    ModelError,
    Params,
    ParamsError,
    channel,
    compile_bench,
    read_words,
    run_vvp,
)
from slaqo.trim import NOMINAL_STEP

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LSB = lsb()
MV = 1e-3

# each broken parameter file, the line that both readers must name, and their message
BROKEN = [
    ("model_params_missing.params", None, "trim_offset 17 is missing"),
    ("model_params_repeated.params", 13, "dac_weight 3 is repeated"),
    ("model_params_garbled.params", 50, "value '2.5e-8x' is not a number"),
    ("model_params_unknown.params", 52, "unknown parameter 'comparator_gain'"),
    ("model_params_no_memory.params", None, "decision_memory is missing"),
    ("model_params_no_sampling.params", None, "sampling_noise is missing"),
    ("model_params_index.params", 5, "index '1.5' is not an integer"),
]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model"))


def convert(model, params, frames):
    model.params = params
    return model.convert(frames)


def hg(code, trim=TRIM_CENTER):
    return (code_to_level(code), 0.0, 0.75, trim)


def lg(code, trim=TRIM_CENTER):
    return (1.2, code_to_level(code), 0.6, trim)


# parameters

def test_params_round_trip(tmp_path):
    print("params: ideal and irregular sets survive write and read")
    generator = np.random.default_rng(7)
    weights = 0.8 * 2.0 ** np.arange(10) / 1024 * (1 + 0.01 * generator.normal(size=10))
    irregular = Params(vref=0.81, dac_weight=list(weights), trim_offset=list(generator.normal(0, 3e-3, 32)),
                       decision_memory=-1.3e-4, comparator_noise=2.1e-4, sampling_noise=1.1e-4,
                       range_offset=-3.3e-3, range_noise=1.7e-3, track_tau=1.9e-8, seed=12345)
    for params in (Params.ideal(), Params.ideal(vref=0.75), irregular):
        path = tmp_path / "params.txt"
        params.write(path)
        assert Params.read(path) == params
    assert Params.ideal(vref=0.75).dac_weight[9] == 0.375

    # values set from numpy arrays after construction
    edited = Params.ideal()
    edited.trim_offset = list(generator.normal(0, 3e-3, 32))
    edited.write(path)
    assert Params.read(path) == edited
    assert Params.ideal().dac_weight[0] == LSB


def test_logic_params_case():
    print("params: the logic bench's file holds one LSB a trim word")
    params = Params.read(CASES / "model_logic.params")
    assert params.dac_weight == Params.ideal().dac_weight
    steps = np.diff(params.trim_offset) / LSB
    assert np.allclose(steps, 1.0, atol=1e-9)
    assert params.trim_offset[TRIM_CENTER] == 0.0


@pytest.mark.parametrize("name, line, message", BROKEN)
def test_python_reader_rejects(name, line, message):
    print(f"params: Python reader rejects {name}")
    with pytest.raises(ParamsError) as caught:
        Params.read(CASES / name)
    assert caught.value.line == line
    assert caught.value.message == message


@pytest.mark.parametrize("name, line, message", BROKEN)
def test_model_reader_rejects(model, name, line, message):
    print(f"params: model reader rejects {name}")
    where = f"{CASES / name} line {line}" if line else str(CASES / name)
    model.params = CASES / name
    with pytest.raises(ModelError, match=f"{where}: {message}"):
        model.convert([hg(100)])


@pytest.mark.parametrize("text", [
    "vref 0.8 0.9", "vref nan", "vref 1_0", "vref 0x10", "vref -0.8", "vref 1e999", "vref", "seed 1.0",
    "seed -1", "seed 2147483648", "dac_weight 10 0.1", "dac_weight 3 0", "dac_weight x 0.1",
    "trim_offset 32 0.0", "trim_offset 4", "track_tau -1e-9", "comparator_noise 2e-4.5", "range_offset .",
    "sampling_noise -1e-4", "sampling_noise 1e-4 2e-4", "sampling_noise",
    "decision_memory 1e-4x", "decision_memory",
])
def test_both_readers_reject_values(model, tmp_path, text):
    print(f"params: both readers reject '{text}'")
    name = text.split()[0]
    index = text.split()[1] if name in ("dac_weight", "trim_offset") and len(text.split()) > 1 else None
    kept = [line for line in Params.ideal().format().splitlines()
            if line.split()[0] != name or (index is not None and line.split()[1] != index)]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(kept + [text]) + "\n")
    with pytest.raises(ParamsError) as caught:
        Params.read(path)
    message = caught.value.message
    model.params = path
    with pytest.raises(ModelError, match=re.escape(f"{path} line {len(kept) + 1}: {message}")):
        model.convert([hg(100)])


def test_reader_takes_comments_and_blank_lines():
    text = "# header\n\n" + Params.ideal().format().replace("vref 0.8", "vref 0.8   # pin value")
    assert Params.parse(text) == Params.ideal()


def test_params_checked():
    with pytest.raises(ParamsError):
        Params(vref=0.8, dac_weight=[0.1] * 9, trim_offset=[0.0] * 32, decision_memory=0.0)
    with pytest.raises(TypeError):
        Params(vref=0.8, dac_weight=Params.ideal().dac_weight, trim_offset=[0.0] * 32)
    with pytest.raises(ParamsError):
        dataclasses.replace(Params.ideal(), decision_memory=math.nan)
    params = Params.ideal()
    params.comparator_noise = -1e-3
    with pytest.raises(ParamsError):
        params.format()
    with pytest.raises(ParamsError):
        dataclasses.replace(Params.ideal(), sampling_noise=-1e-4)
    with pytest.raises(ParamsError):
        dataclasses.replace(Params.ideal(), seed=2**31)


# known answers

def test_ideal_codes_on_both_paths(model):
    print("model: mid-code levels convert exactly on both paths")
    # HG reaches up to vthresh (0.75 V, code 960), LG the whole range
    hg_codes = [0, 1, 2, 100, 255, 256, 341, 511, 512, 682, 767, 900, 959]
    lg_codes = [0, 1, 2, 100, 255, 256, 341, 511, 512, 682, 767, 900, 1022, 1023]
    frames = [hg(code) for code in hg_codes] + [lg(code) for code in lg_codes]
    words = convert(model, Params.ideal(), frames)
    assert [w.range_flag for w in words] == [0] * len(hg_codes) + [1] * len(lg_codes)
    assert [w.code for w in words] == hg_codes + lg_codes


def test_clamps_and_path_choice(model):
    print("model: clamps, and the path chosen about vthresh")
    frames = [(-0.05, 0.3, 0.6, 16), (1.2, 0.9, 0.6, 16), (1.2, -0.05, 0.6, 16),
              (code_to_level(767), code_to_level(100), 0.6, 16), (code_to_level(768), code_to_level(100), 0.6, 16),
              (code_to_level(639), code_to_level(10), 0.5, 16), (code_to_level(640), code_to_level(10), 0.5, 16)]
    words = convert(model, Params.ideal(), frames)
    assert [(w.range_flag, w.code) for w in words] == [(0, 0), (1, 1023), (1, 0), (0, 767), (1, 100), (0, 639), (1, 10)]


@pytest.mark.parametrize("error_lsb, expected", [
    (-1, [100, 510, 512, 513, 901]),
    (+1, [100, 510, 511, 511, 899]),
])
def test_msb_weight(model, error_lsb, expected):
    print(f"model: bit 9 weight {error_lsb:+d} LSB")
    params = Params.ideal()
    params.dac_weight[9] += error_lsb * LSB
    words = convert(model, params, [hg(code) for code in (100, 510, 511, 512, 900)])
    assert [w.code for w in words] == expected


def test_trim_offset(model):
    print("model: +2 LSB at word 19, -2 LSB at word 6")
    params = Params.ideal()
    params.trim_offset[19] = 2 * LSB
    params.trim_offset[6] = -2 * LSB
    # 25 and 12 are 19 and 6 with their bits reversed
    words = [5, 19, 6, 25, 12, 16]
    frames = [hg(300, word) for word in words] + [lg(700, word) for word in words]
    codes = [w.code for w in convert(model, params, frames)]
    assert codes == [300, 302, 298, 300, 300, 300] + [700, 702, 698, 700, 700, 700]


def test_range_offset(model):
    print("model: range offset of +-10 mV")
    frames = [(0.605, 0.1, 0.6, 16), (0.615, 0.1, 0.6, 16), (0.595, 0.1, 0.6, 16)]
    for offset, flags in ((10 * MV, [0, 1, 0]), (-10 * MV, [1, 1, 1])):
        params = dataclasses.replace(Params.ideal(), range_offset=offset)
        assert [w.range_flag for w in convert(model, params, frames)] == flags


def test_tracking(model):
    print("model: tracking leaves half the step over 250 ns")
    # Tracking starts from the previous frame's final DAC level (0 after
    # reset), and the path is selected from 0.5 to 4.5 cycles.
    params = dataclasses.replace(Params.ideal(), track_tau=250e-9 / math.log(2))
    frames = [hg(256), hg(700), hg(100), lg(900)]
    codes = [w.code for w in convert(model, params, frames)]
    assert codes == [128, 414, 257, 578]


@pytest.mark.parametrize("gap_lsb, expected", [
    (0.0, [512, 513, 514, 515]),
    (+0.4, [513, 513, 514, 514]),
    (-0.4, [512, 512, 515, 515]),
])
def test_decision_memory(model, gap_lsb, expected):
    # Code 513 is decided by bit 0 after a held 0 (bit 1), so its transition falls by half the gap;
    # code 515 is decided after a held 1, so its transition rises by half the gap.
    print(f"model: decision memory of {gap_lsb:+.1f} LSB about transitions 513 and 515")
    params = dataclasses.replace(Params.ideal(), decision_memory=gap_lsb * LSB)
    frames = [(level * LSB, 0.0, 0.75, TRIM_CENTER) for level in (512.9, 513.1, 514.9, 515.1)]
    assert [w.code for w in convert(model, params, frames)] == expected


def test_noise(model):
    print("model: comparator noise of 1 LSB rms")
    params = dataclasses.replace(Params.ideal(), comparator_noise=LSB, seed=3)
    frames = [hg(512)] * 400
    codes = np.array([w.code for w in convert(model, params, frames)])
    # 0.56 LSB at half the noise and 1.51 LSB at twice it, on this seed
    assert 0.75 < codes.std() < 1.05
    assert abs(codes.mean() - 512) < 0.2
    again = np.array([w.code for w in convert(model, params, frames)])
    assert (again == codes).all()
    other = np.array([w.code for w in convert(model, dataclasses.replace(params, seed=4), frames)])
    assert (other != codes).any()


def sample_offsets(model, params, codes, count):
    """Code less the input's code for count samples of each mid-code level, one row a level."""
    rows = []
    for code in codes:
        words = convert(model, params, [hg(code)] * count)
        rows.append(np.array([w.code for w in words]) - code)
    return np.array(rows)


def test_sampling_noise_once_a_sample(model):
    # The sampling stream gives one draw a frame whatever the level, so every decision of a frame
    # sees the same shifted sample and two levels read the same offsets, frame by frame.
    print("model: sampling noise of 3 LSB rms, drawn once a sample")
    params = dataclasses.replace(Params.ideal(), sampling_noise=3 * LSB, seed=5)
    offsets = sample_offsets(model, params, (300, 700), 300)
    print(f"  codes 300 and 700, 300 samples each: spread {offsets[0].std():.3f} LSB, "
          f"mean {offsets[0].mean():+.3f} LSB")
    assert (offsets[0] == offsets[1]).all()
    assert 2.7 < offsets[0].std() < 3.3
    assert abs(offsets[0].mean()) < 0.5

    again = sample_offsets(model, params, (300,), 300)
    assert (again[0] == offsets[0]).all()
    other = sample_offsets(model, dataclasses.replace(params, seed=6), (300,), 300)
    assert (other[0] != offsets[0]).any()


def test_comparator_noise_is_not_a_sample_draw(model):
    print("model: comparator noise of 3 LSB rms, drawn at every decision, reads other offsets at each level")
    params = dataclasses.replace(Params.ideal(), comparator_noise=3 * LSB, seed=5)
    offsets = sample_offsets(model, params, (300, 700), 300)
    print(f"  {np.count_nonzero(offsets[0] != offsets[1])} of 300 samples differ between codes 300 and 700")
    assert (offsets[0] != offsets[1]).any()


def stream_codes(model):
    """Codes of one level with comparator noise alone and with a sampling noise too small to move a code."""
    params = dataclasses.replace(Params.ideal(), comparator_noise=LSB, seed=3)
    frames = [hg(512)] * 200
    alone = [w.code for w in convert(model, params, frames)]
    beside = [w.code for w in convert(model, dataclasses.replace(params, sampling_noise=1e-4 * LSB), frames)]
    return alone, beside


def test_noise_streams_apart(model):
    print("model: a sampling noise beside the comparator noise leaves the comparator's draws alone")
    alone, beside = stream_codes(model)
    assert alone == beside


def test_noise_streams_apart_catches_a_shared_stream(tmp_path, monkeypatch):
    print("model: the same check on a copy of the model with tests/cases/model_shared_stream.patch planted")
    copy = tmp_path / "model"
    shutil.copytree(model_module.MODEL_DIR, copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / "model_shared_stream.patch")],
                   check=True)
    monkeypatch.setattr(model_module, "MODEL_DIR", copy)
    monkeypatch.setattr(model_module, "MODEL_SOURCES", [copy / path.name for path in model_module.MODEL_SOURCES])
    alone, beside = stream_codes(Model(tmp_path / "work"))
    print(f"  {sum(a != b for a, b in zip(alone, beside))} of 200 codes moved")
    assert alone != beside


def test_batch_of_2000(model):
    print("model: 2000 frames in one run")
    generator = np.random.default_rng(11)
    codes = [int(code) for code in generator.integers(0, 1024, 2000)]
    frames = [hg(code) if code < 960 and index % 2 else lg(code) for index, code in enumerate(codes)]
    words = convert(model, Params.ideal(), frames)
    assert [w.code for w in words] == codes
    assert [w.range_flag for w in words] == [int(frame[0] > frame[2]) for frame in frames]


# failures

def test_bad_frames(model):
    model.params = Params.ideal()
    for frame in [(0.1, 0.1, 0.6, 32), (0.1, 0.1, 0.6, -1), (math.nan, 0.1, 0.6, 16), (0.1, 0.1, 0.6), (0.1, 0.1, 0.6, 1.5)]:
        with pytest.raises(ValueError):
            model.convert([frame])
    with pytest.raises(ValueError):
        model.convert([])


def test_wrong_word_count(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("00100000000\n10100000000\n")
    assert len(read_words(path, 2)) == 2
    with pytest.raises(ModelError, match="holds 2 words, expected 3"):
        read_words(path, 3)
    path.write_text("00100000000\n1010000x000\n")
    with pytest.raises(ModelError, match="line 2"):
        read_words(path, 2)
    with pytest.raises(ModelError, match="was not written"):
        read_words(tmp_path / "none.txt", 1)


def test_printed_error_fails(tmp_path):
    bench = tmp_path / "tb_printed.sv"
    bench.write_text("module tb_printed;\n    initial begin\n        $error(\"planted\");\n        $finish;\n"
                     "    end\nendmodule\n")
    vvp = compile_bench("tb_printed", bench, tmp_path)
    with pytest.raises(ModelError, match="printed an error"):
        run_vvp(vvp, [], tmp_path / "run.log")


# production search on the model

@pytest.mark.parametrize("offset, expected", [(+3.3 * MV, 12), (-3.3 * MV, 20)])
def test_trim_search_on_model(model, offset, expected):
    print(f"model: trim search on a linear table, {offset / MV:+.1f} mV at word 16")
    params = Params.ideal()
    params.trim_offset = [offset + NOMINAL_STEP * (word - TRIM_CENTER) for word in range(32)]
    model.params = params
    converter = channel(model)
    result = TrimSearch().run(converter)
    assert result.word == expected
    assert converter.conversions == result.count <= 12


def test_channel_on_lg_path(model):
    model.params = Params.ideal()
    converter = channel(model, path="lg")
    assert converter(16, code_to_level(40)) == 40
    assert converter.conversions == 1
    with pytest.raises(ModelError, match="range flag"):
        channel(model, vthresh=0.3)(16, 0.4)


# logic bench

MUTATIONS = {
    "flag_inverted": ("dout <= {range_q, dac};", "dout <= {!range_q, dac};"),
    "dout_not_reset": ("            dout  <= '0;\n", ""),
}


def mutated_logic(tmp_path, name):
    text = (ROOT / "rtl" / "sar_logic.sv").read_text()
    old, new = MUTATIONS[name]
    assert old in text
    path = tmp_path / f"{name}.sv"
    path.write_text(text.replace(old, new))
    return path


def test_logic_bench_passes_rtl(tmp_path):
    failures, checks = logicbench.run_logic_bench(tmp_path, "rtl")
    assert failures == 0 and checks > 200


def test_logic_bench_catches_inverted_flag(tmp_path):
    failures, checks = logicbench.run_logic_bench(tmp_path, str(mutated_logic(tmp_path, "flag_inverted")))
    assert failures > 20


def test_reset_test_counts_unreset_dout(tmp_path):
    assert logicbench.run_reset_test(tmp_path, "rtl") == 0
    assert logicbench.run_reset_test(tmp_path, str(mutated_logic(tmp_path, "dout_not_reset"))) == 11


def test_logicbench_command(tmp_path, capsys):
    # needs build/logic/sar_logic.v from make logic
    status = logicbench.main(["--work", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 0
    assert "failures = 0\n" in output and "unknown_outputs = 0\n" in output
    assert logicbench.figure(output, "checks", "logicbench") > 400


def test_logicbench_missing_figure():
    with pytest.raises(logicbench.BenchError):
        logicbench.figure("failures = 0\n", "checks", "bench")
    with pytest.raises(logicbench.BenchError):
        logicbench.figure("failures = 0\nfailures = 1\n", "failures", "bench")
    with pytest.raises(logicbench.BenchError):
        logicbench.figure("failures = x\n", "failures", "bench")
