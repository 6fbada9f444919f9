"""Header, figures and limits of the crossing runner."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CROSSING = {crossing.name: crossing for crossing in crossings.CROSSINGS}


def sections(text):
    return [line.split()[1:] for line in text.splitlines() if line.startswith(".lib")]


def test_header_slow_cold_with_fast_passives():
    print("header of ss at 1.08 V and -40 C with res and cap bcs")
    text = crossings.header(CROSSING["ss_cold_bcs"], "reltol=1e-4", "/opt/pdk")
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    assert sections(text) == [
        [f"{models}/cornerMOSlv.lib", "mos_ss"],
        [f"{models}/cornerMOShv.lib", "mos_ss"],
        [f"{models}/cornerRES.lib", "res_bcs"],
        [f"{models}/cornerCAP.lib", "cap_bcs"],
        [f"{models}/cornerHBT.lib", "hbt_bcs"],
        [f"{models}/cornerDIO.lib", "dio_ss"],
    ]
    lines = text.splitlines()
    assert ".option seed=1 reltol=1e-4" in lines
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines and ".param vref=0.8" in lines
    assert "mismatch" not in text


def test_header_fast_with_slow_passives():
    print("header of ff at 1.32 V and 85 C with res and cap wcs")
    text = crossings.header(CROSSING["ff_hot_wcs"], "", "/opt/pdk")
    found = [section for _, section in sections(text)]
    assert found == ["mos_ff", "mos_ff", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ff"]
    assert ".temp 85" in text.splitlines() and ".param vdd=1.32" in text.splitlines()


def test_crossing_table():
    print("the three crossings of the supply and temperature ranges")
    low = CROSSING["ff_hot_low"]
    assert (low.process, low.vdd, low.temp, low.passives) == ("ff", 1.08, 85, "bcs")
    cold = CROSSING["ss_cold_bcs"]
    assert (cold.process, cold.vdd, cold.temp, cold.passives) == ("ss", 1.08, -40, "bcs")
    wcs = CROSSING["ff_hot_wcs"]
    assert (wcs.process, wcs.vdd, wcs.temp, wcs.passives) == ("ff", 1.32, 85, "wcs")


def test_read_figures_known_answer():
    print("figures of a good log")
    figures = crossings.read_figures((CASES / "crossings_good.log").read_text(), ("input_mv",))
    assert figures["input_mv"] == [0.230032]
    assert figures["unity_gain_mhz"] == [15.0]
    negative = crossings.read_figures("trip_mv = -8.4\ntrip_mv = 1.5e-1\n", ("trip_mv",))
    assert negative["trip_mv"] == [-8.4, 0.15]


def test_read_figures_missing_fails():
    print("a required figure that was never printed")
    with pytest.raises(crossings.RunError, match="phase_margin_deg"):
        crossings.read_figures((CASES / "crossings_good.log").read_text(), ("input_mv", "phase_margin_deg"))
    with pytest.raises(crossings.RunError):
        crossings.read_figures("", ("input_mv",))


def test_read_figures_garbled_fails():
    print("a garbled figure")
    with pytest.raises(crossings.RunError, match="after_mv"):
        crossings.read_figures((CASES / "crossings_garbled.log").read_text(), ("before_mv", "after_mv"))
    with pytest.raises(crossings.RunError):
        crossings.read_figures("input_mv = nan\n", ("input_mv",))


def test_check_log_passes_good_run():
    print("a clean log at the crossing temperature")
    crossings.check_log((CASES / "crossings_good.log").read_text(), 0, -40)


def test_check_log_failures():
    print("time step, error line, exit code, temperature and no analysis")
    good = (CASES / "crossings_good.log").read_text()
    with pytest.raises(crossings.RunError, match="Timestep too small"):
        crossings.check_log((CASES / "crossings_timestep.log").read_text(), 0, 85)
    with pytest.raises(crossings.RunError, match="no such variable"):
        crossings.check_log(good + "Error: steps: no such variable.\n", 0, -40)
    with pytest.raises(crossings.RunError, match="failed"):
        crossings.check_log(good + "tout = failed\n", 0, -40)
    with pytest.raises(crossings.RunError, match="Too many"):
        crossings.check_log(good + "Too many parameters for subcircuit type \"comparator\" (instance: xxcore)\n", 0, -40)
    with pytest.raises(crossings.RunError, match="exited"):
        crossings.check_log(good, 1, -40)
    with pytest.raises(crossings.RunError, match="not 85 C"):
        crossings.check_log(good, 0, 85)
    with pytest.raises(crossings.RunError, match="no analysis"):
        crossings.check_log("input_mv = 0.2\n", 0, -40)


def test_judge_max_both_orders():
    print("worst of a lone max in both orders")
    row = {"max": 2}
    assert crossings.judge([1.5, 3.0], row) == (3.0, "missed")
    assert crossings.judge([3.0, 1.5], row) == (3.0, "missed")
    assert crossings.judge([0.4, 1.9], row) == (1.9, "met")
    assert crossings.judge([1.9, 0.4], row) == (1.9, "met")


def test_judge_min_both_orders():
    print("worst of a lone min in both orders")
    row = {"min": 45}
    assert crossings.judge([60.0, 40.0], row) == (40.0, "missed")
    assert crossings.judge([40.0, 60.0], row) == (40.0, "missed")


def test_judge_window_both_signs():
    print("worst of a window, offsets of both signs")
    row = {"min": -1.2, "max": 1.2}
    assert crossings.judge([-0.3, 1.1], row) == (1.1, "met")
    assert crossings.judge([1.1, -0.3], row) == (1.1, "met")
    assert crossings.judge([0.2, -1.5], row) == (-1.5, "missed")
    assert crossings.judge([-1.5, 0.2], row) == (-1.5, "missed")


def test_judge_failed_and_printed():
    print("a failed run, and a row with no limit")
    assert crossings.judge([1.0, math.nan], {"max": 2})[1] == "failed"
    assert crossings.judge([], {"max": 2})[1] == "failed"
    assert crossings.judge([2.5, -4.0], {"stretch": True}) == (-4.0, "printed")


def test_deck_body_sets_parameter():
    print("a point's parameter replaces the deck's own default")
    deck = "Title\n.param ramp_us=1\n.param settle_us=15\n.control\nrun\n.endc\n.end\n"
    body = crossings.deck_body(deck, (("ramp_us", 100),))
    assert body.splitlines() == [".param ramp_us=100", ".param settle_us=15", ".control", "run", ".endc"]
    with pytest.raises(crossings.RunError, match="vthresh"):
        crossings.deck_body(deck, (("vthresh", 0.5),))
    with pytest.raises(crossings.RunError, match="supplies"):
        crossings.deck_body("Title\n.lib models.lib mos_tt\n.end\n", ())


def test_cells_for_benches():
    print("leaf cell files of the sampler and noise benches")
    config = crossings.tomllib.loads((ROOT / crossings.CONFIG).read_text())
    owners = crossings.cell_files(ROOT, config)
    sampler = crossings.cells_for((ROOT / "benches/sampler_ron.sp").read_text(), owners)
    assert [path.name for path in sampler] == ["sampler.spice", "vcm.spice"]
    noise = crossings.cells_for((ROOT / "benches/noise.sp").read_text(), owners)
    assert sorted(path.name for path in noise) == ["bias.spice", "capdac.spice", "comparator.spice", "vcm.spice"]
    with pytest.raises(crossings.RunError):
        crossings.cells_for("Title\nr1 a 0 1k\n", owners)


def test_header_temperature_override():
    print("a bench run at 85 C at the slow and cold crossing")
    lines = crossings.header(CROSSING["ss_cold_bcs"], "", "/opt/pdk", temp=85).splitlines()
    assert ".temp 85" in lines and ".temp -40" not in lines
    assert ".param vdd=1.08" in lines
    assert ".temp -40" in crossings.header(CROSSING["ss_cold_bcs"], "", "/opt/pdk").splitlines()


def test_bench_temperature_from_rows():
    print("the temperature that a bench's rows ask for")
    noise = crossings.Bench("noise", ("input_mv",))
    latch = crossings.Bench("latch", ("decision_ns",))
    rows = {"comparator_noise": {"name": "comparator_noise", "figure": "noise.input_mv", "at": {"temp": 85}},
            "latch_decision": {"name": "latch_decision", "figure": "latch.decision_ns"}}
    assert crossings.bench_temperature(noise, rows) == 85
    assert crossings.bench_temperature(latch, rows) is None
    rows["noise_cold"] = {"name": "noise_cold", "figure": "noise.input_mv", "at": {"temp": -40}}
    with pytest.raises(crossings.RunError, match="temperatures"):
        crossings.bench_temperature(noise, rows)
    listed = {"noise_two": {"name": "noise_two", "figure": "noise.input_mv", "at": {"temp": [27, 85]}}}
    with pytest.raises(crossings.RunError, match="2 temperatures"):
        crossings.bench_temperature(noise, listed)
    configured = crossings.load_rows(ROOT, crossings.CONFIG)
    assert crossings.bench_temperature(noise, configured) == 85


def test_fullscale_deck_inputs():
    print("the full-scale deck steps vin_lg between frames and holds vin_hg at vdda")
    deck = crossings.fullscale_deck(ROOT)
    assert "vhg src_hg 0 dc {vdd}" in deck
    assert "vlg src_lg 0 pwl(0 0.78 850n 0.78 851n 0.795 1850n 0.795 1851n 0.8)" in deck
    assert ".tran 1n 3300n" in deck
    assert crossings.deck_body(deck, ()).count("slaqo_cosim") == 1


def test_fullscale_figures_known_answer():
    print("words of a synthetic full-scale run, the last one 4 LSB low")
    figures = crossings.fullscale_figures(CASES / "crossings_fullscale", 1.08, 0.8)
    assert [figures[f"word{frame}_code"][0] for frame in range(3)] == [998, 1017, 1019]
    assert [figures[f"word{frame}_range"][0] for frame in range(3)] == [1, 1, 1]
    assert [figures[f"word{frame}_error_lsb"][0] for frame in range(3)] == [0, 0, 4]
    assert figures["error_lsb"] == [4.0]
    row = {"max": 3}
    assert crossings.judge(figures["error_lsb"], row) == (4.0, "missed")


def test_fullscale_figures_missing_fails():
    print("a run with a word missing, and a run with no waveform")
    with pytest.raises(crossings.RunError, match="2 words"):
        crossings.fullscale_figures(CASES / "crossings_fullscale_short", 1.08, 0.8)
    with pytest.raises(crossings.RunError, match="no waveform"):
        crossings.fullscale_figures(CASES / "no_such_folder", 1.08, 0.8)
