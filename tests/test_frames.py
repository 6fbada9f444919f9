"""Output-word decoding and code errors of the whole-circuit benches."""

import numpy as np
import pytest

from slaqo.frames import WRONG_RANGE_LSB, read_words, sampling_instants, word_errors
from slaqo.post import convert_figures, main, power_figures
from slaqo.readout import ideal_code
from slaqo.waveform import WaveformError, read_wrdata

VDD = 1.2
VREF = 0.8
FRAME = 1e-6


def square(time, start, stop, high=VDD, edge=1e-9):
    """A logic level that is high from start to stop, with linear edges."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - stop) / edge, 0, 1)
    return high * (rise - fall)


def synthetic_run(words, inputs, threshold=0.7):
    """Waveforms of frames whose k-th word is words[k] and whose k-th input pair is inputs[k]."""
    time = np.arange(0, (len(words) + 1) * FRAME + 100e-9, 0.5e-9)
    data = {"time": time, "valid": np.zeros_like(time), "xdut.ts": np.full_like(time, VDD)}
    for bit in range(11):
        data[f"dout{bit}"] = np.zeros_like(time)
    data["src_hg"] = np.zeros_like(time)
    data["src_lg"] = np.zeros_like(time)
    data["src_th"] = np.full_like(time, threshold)
    for index, (word, (high, low)) in enumerate(zip(words, inputs)):
        start = 250e-9 + index * FRAME
        sample = start + 281.25e-9
        # ts low from the sampling instant to 15.5 cycles
        data["xdut.ts"] -= square(time, sample, start + 968.75e-9)
        data["src_hg"] += np.where((time >= start - 400e-9) & (time < start + 600e-9), high, 0)
        data["src_lg"] += np.where((time >= start - 400e-9) & (time < start + 600e-9), low, 0)
        strobe = start + FRAME
        data["valid"] += square(time, strobe + 0.3e-9, strobe + 62.8e-9)
        for bit in range(11):
            if (word >> bit) & 1:
                data[f"dout{bit}"] += square(time, strobe + 0.3e-9, strobe + FRAME)
    return data


def test_ideal_code_known_levels():
    print("ideal code at known levels")
    assert ideal_code(0.2003125, VREF) == 256
    assert ideal_code(0.4, VREF) == 512
    assert ideal_code(0.8, VREF) == 1023
    assert ideal_code(1.3, VREF) == 1023
    assert ideal_code(-0.3, VREF) == 0
    # a factor of 2 in vref moves the code by a factor of 2
    assert ideal_code(0.2003125, 2 * VREF) == 128


def test_words_and_errors_known_answer():
    print("two frames with known words")
    words = [(0 << 10) | 256, (1 << 10) | 770]
    data = synthetic_run(words, [(0.2003125, 0.4), (0.8, 0.6003125)])
    read = read_words(data, VDD)
    assert [(flag, code) for _, flag, code in read] == [(0, 256), (1, 770)]
    errors = word_errors(read, sampling_instants(data, VDD), data, VREF)
    assert errors == [0.0, 2.0]


def test_bit_order_is_not_swapped():
    print("unequal bits in both orders")
    data = synthetic_run([1, 512], [(0.0005, 0.1), (0.4001, 0.1)])
    codes = [code for _, _, code in read_words(data, VDD)]
    assert codes == [1, 512]


def test_wrong_range_counts_full_scale():
    print("a wrong range flag")
    data = synthetic_run([(1 << 10) | 256], [(0.2003125, 0.2003125)])
    errors = word_errors(read_words(data, VDD), sampling_instants(data, VDD), data, VREF)
    assert errors == [WRONG_RANGE_LSB]


def test_worst_error_in_both_orders():
    print("largest error picked whichever frame carries it")
    for words in ([256 + 3, 512], [256, 512 - 3]):
        data = synthetic_run(words, [(0.2003125, 0.1), (0.4003125, 0.1)])
        errors = word_errors(read_words(data, VDD), sampling_instants(data, VDD), data, VREF)
        assert max(errors) == 3.0


def test_half_level_bit_fails():
    print("a dout bit stuck between the rails")
    data = synthetic_run([256], [(0.2003125, 0.1)])
    data["dout3"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(WaveformError, match="dout3"):
        read_words(data, VDD)


def test_convert_figures_need_every_frame():
    print("a run with fewer words than frames")
    data = synthetic_run([256], [(0.2003125, 0.1)])
    for name in ["xdut.latch", "xdut.xanalog.vcm", "xdut.xanalog.xcore.outp", "xdut.xanalog.xcore.outn",
                 "xdut.xanalog.xcore.xpreamp_tail", "vdda"]:
        data[name] = np.zeros_like(data["time"])
    with pytest.raises(WaveformError, match="1 words read, 2 expected"):
        convert_figures(data, VDD, VREF, frames=2, preamp_gain=5)


def test_wrdata_reader(tmp_path):
    print("wrdata tables: good, truncated, garbled, missing")
    good = tmp_path / "good.dat"
    good.write_text(" time v(valid) v(xdut.ts)\n 0 0 1.2\n 1e-9 1.2 1.2\n 2e-9 1.2 0\n")
    data = read_wrdata(good, required=["valid", "xdut.ts"])
    assert data["xdut.ts"][-1] == 0.0

    truncated = tmp_path / "truncated.dat"
    truncated.write_text(" time v(valid)\n 0 0\n 1e-9\n")
    with pytest.raises(WaveformError, match=":3: 1 fields"):
        read_wrdata(truncated)

    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(valid)\n 0 0\n 1e-9 1.2x\n 2e-9 0\n")
    with pytest.raises(WaveformError, match=":3:"):
        read_wrdata(garbled)

    other = tmp_path / "other.dat"
    other.write_text(" time v(a)\n 0 0\n 1 1\n")
    with pytest.raises(WaveformError, match="missing columns valid"):
        read_wrdata(other, required=["valid"])

    with pytest.raises(WaveformError, match="no waveform file"):
        read_wrdata(tmp_path / "absent.dat")


def _ramp_edges(steps):
    """vod that moves by `drift` over the 5 ns before each edge at 100 ns spacing, ending at `level`."""
    time = np.arange(0, 100e-9 * len(steps) + 1e-9, 0.1e-9)
    vod = np.zeros_like(time)
    edges = []
    for index, (level, drift) in enumerate(steps):
        edge = 100e-9 * (index + 1) - 20e-9
        edges.append(edge)
        span = (time > edge - 30e-9) & (time <= edge + 10e-9)
        vod[span] = level - drift * np.clip((edge - time[span]) / 5e-9, 0, 1)
    return time, vod, np.array(edges)


def test_settling_drift_known_answer():
    from slaqo.post import settling_drift
    time, vod, edges = _ramp_edges([(0.010, 0.002), (-0.020, -0.0005)])
    assert settling_drift(time, vod, edges, 5.0, 5e-9) == pytest.approx(0.002 / 5.0, rel=0.02)


def test_settling_drift_worst_in_both_orders():
    from slaqo.post import settling_drift
    for steps in ([(0.010, 0.001), (0.030, 0.004)], [(0.030, 0.004), (0.010, 0.001)]):
        time, vod, edges = _ramp_edges(steps)
        assert settling_drift(time, vod, edges, 5.0, 5e-9) == pytest.approx(0.004 / 5.0, rel=0.02)


def test_settling_drift_skips_saturated_decisions():
    from slaqo.post import settling_drift
    # 0.6 V at the output is 120 mV at the input: outside the linear range
    time, vod, edges = _ramp_edges([(0.600, 0.010), (0.050, 0.0005)])
    assert settling_drift(time, vod, edges, 5.0, 5e-9) == pytest.approx(0.0005 / 5.0, rel=0.02)


def test_settling_drift_needs_a_linear_decision():
    from slaqo.post import settling_drift
    time, vod, edges = _ramp_edges([(0.600, 0.010)])
    with pytest.raises(WaveformError):
        settling_drift(time, vod, edges, 5.0, 5e-9)


def test_power_words_known_answer():
    print("power bench words: right, and off by 4 LSB in either frame")
    data = synthetic_run([384, 384], [(0.3003906, 0.1), (0.3003906, 0.1)])
    figures, words = power_figures(data, VDD, VREF, frames=2)
    assert figures == {"words_wrong": 0, "word_error_lsb": 0.0}
    for codes in ([388, 384], [384, 380]):
        data = synthetic_run(codes, [(0.3003906, 0.1), (0.3003906, 0.1)])
        figures, _ = power_figures(data, VDD, VREF, frames=2)
        assert figures == {"words_wrong": 1, "word_error_lsb": 4.0}
    # 3 LSB is still within the convert rows
    data = synthetic_run([387, 384], [(0.3003906, 0.1), (0.3003906, 0.1)])
    assert power_figures(data, VDD, VREF, frames=2)[0]["words_wrong"] == 0


def _write_power_run(folder, codes):
    data = synthetic_run(codes, [(0.3003906, 0.1)] * len(codes))
    names = ["time", "valid"] + [f"dout{bit}" for bit in range(10, -1, -1)] + ["src_hg", "src_lg", "src_th", "xdut.ts"]
    rows = np.column_stack([data[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(folder / "power.dat", rows, header=header, comments="")


def test_power_post_step(tmp_path, monkeypatch, capsys):
    print("power post step: passes right words, fails a wrong word and a missing SIGNOFF_VREF")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    _write_power_run(tmp_path, [384, 384])
    assert main(["power", "--frames", "2", "--dir", str(tmp_path)]) == 0
    assert "words_wrong = 0" in capsys.readouterr().out

    _write_power_run(tmp_path, [384, 640])
    assert main(["power", "--frames", "2", "--dir", str(tmp_path)]) == 1
    assert "words_wrong = 1" in capsys.readouterr().out

    _write_power_run(tmp_path, [384])
    assert main(["power", "--frames", "2", "--dir", str(tmp_path)]) == 1

    _write_power_run(tmp_path, [384, 384])
    monkeypatch.delenv("SIGNOFF_VREF")
    assert main(["power", "--frames", "2", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_VREF is not set" in capsys.readouterr().err


@pytest.mark.parametrize("dip_frame", [0, 1])
def test_tail_headroom_is_the_least_at_any_sampling_instant(dip_frame):
    print(f"tail 500 mV below vdda, 80 mV at the sampling instant of frame {dip_frame}")
    data = synthetic_run([256, 512], [(0.2003125, 0.1), (0.4003125, 0.1)])
    time = data["time"]
    instants = sampling_instants(data, VDD)
    data["xdut.latch"] = sum(square(time, instant + 31.25e-9 + k * 62.5e-9, instant + 60e-9 + k * 62.5e-9)
                             for instant in instants for k in range(10))
    data["xdut.xanalog.vcm"] = np.full_like(time, 0.48)
    data["xdut.xanalog.xcore.outp"] = np.full_like(time, 0.3)
    data["xdut.xanalog.xcore.outn"] = np.full_like(time, 0.3)
    data["vdda"] = np.full_like(time, VDD)
    tail = np.full_like(time, VDD - 0.5)
    dip = np.abs(time - instants[dip_frame]) < 5e-9
    tail[dip] = VDD - 0.08
    data["xdut.xanalog.xcore.xpreamp_tail"] = tail
    figures = convert_figures(data, VDD, VREF, frames=2, preamp_gain=5)
    # 80 mV fails the tail_headroom row of 100 mV; a tail and vdda swapped would read negative
    assert figures["tail_vds_mv"] == pytest.approx(80.0, abs=0.01)
