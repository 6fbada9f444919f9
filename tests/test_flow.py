"""Reports and tool runs of the logic flow."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_drc_last_iteration():
    print("route log of 59, 14, 32 and 0 violations reads 0")
    assert flow.parse_drc(case("flow_route_clean.log")) == 0


def test_drc_left_over():
    print("route log whose last iteration leaves 3 violations reads 3")
    assert flow.parse_drc(case("flow_route_left.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_garbled.log", "flow_route_unfinished.log"])
def test_drc_bad_log(name):
    print(f"{name} must raise")
    with pytest.raises(flow.FlowError):
        flow.parse_drc(case(name))


def test_drc_empty_log():
    print("an empty route log must raise")
    with pytest.raises(flow.FlowError):
        flow.parse_drc("")


def test_sta_known_answer():
    print("slow and fast corner logs give their own setup and hold slack")
    assert flow.parse_sta(case("flow_sta_slow.log")) == {"setup": 1.0987, "hold": 0.4073}
    assert flow.parse_sta(case("flow_sta_fast.log")) == {"setup": 1.7657, "hold": 0.1721}


def test_sta_negative_slack():
    print("a violated path keeps its sign")
    text = case("flow_sta_slow.log").replace("slaqo_sta hold 0.4073", "slaqo_sta hold -0.2100")
    assert flow.parse_sta(text) == {"setup": 1.0987, "hold": -0.21}


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_truncated.log"])
def test_sta_bad_log(name):
    print(f"{name} must raise")
    with pytest.raises(flow.FlowError):
        flow.parse_sta(case(name))


@pytest.mark.parametrize("old, new", [
    ("slaqo_sta hold 0.4073", "slaqo_sta hold INF"),
    ("slaqo_sta hold 0.4073", "slaqo_sta hold nan"),
    ("slaqo_sta hold 0.4073", "slaqo_sta hold 1000000000000000019884624838656.0000"),
    ("slaqo_sta hold 0.4073", "slaqo_sta hold "),
    ("slaqo_sta hold 0.4073", "slaqo_sta hold 0.4073\nslaqo_sta hold 0.5000"),
    ("slaqo_sta unloaded ts_reg/Q\n", ""),
    ("Found 8 unannotated drivers.", "Found 9 unannotated drivers."),
    ("Found 8 unannotated drivers.", "Found 8 drivers."),
    ("slaqo_sta check_setup end", "Warning: There is 1 unconstrained endpoint.\nslaqo_sta check_setup end"),
    ("slaqo_sta check_setup begin\n", ""),
    ("slaqo_sta die", "[WARNING STA-0366] port 'dac*' not found.\nslaqo_sta die"),
])
def test_sta_broken_report(old, new):
    print(f"timing log with {old!r} as {new!r} must raise")
    text = case("flow_sta_slow.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text.replace(old, new))


def test_worst_over_corners_both_orders():
    print("the worst setup and hold come from whichever corner holds them")
    slow_setup = {"slow": {"setup": 1.1, "hold": 0.4}, "fast": {"setup": 1.8, "hold": 0.2}}
    fast_setup = {"slow": {"setup": 1.8, "hold": 0.2}, "fast": {"setup": 1.1, "hold": 0.4}}
    assert flow.worst(slow_setup) == (1.1, 0.2)
    assert flow.worst(fast_setup) == (1.1, 0.2)
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_routed_cells_as_simulated():
    print("the routed sar_logic holds the 153 simulated cells and 15 clock-tree buffers")
    simulated, routed, clock_tree, physical = flow.compare_cells(case("flow_routed.v"), case("flow_simulated.v"))
    assert routed == simulated
    assert sum(routed.values()) == 153
    assert routed["sg13g2_dfrbpq_1"] == 38 and routed["sg13g2_mux2_1"] == 13 and routed["sg13g2_o21ai_1"] == 9
    assert sum(clock_tree.values()) == 15
    assert physical == {}


def test_routed_clock_inverter_copy():
    print("an inverter that clock-tree synthesis renamed _097__1 stands for _097_")
    assert "sg13g2_inv_1 _097__1 (" in case("flow_routed.v")
    _, routed, _, _ = flow.compare_cells(case("flow_routed.v"), case("flow_simulated.v"))
    assert routed["sg13g2_inv_1"] == 15


def test_routed_fill_is_physical():
    print("a fill cell added by the flow counts as physical-only")
    routed = case("flow_routed.v").replace("endmodule", " sg13g2_fill_2 FILLER_0_0 ();\nendmodule")
    _, _, _, physical = flow.compare_cells(routed, case("flow_simulated.v"))
    assert physical == {"sg13g2_fill_2": 1}


@pytest.mark.parametrize("old, new", [
    ("sg13g2_dfrbpq_1 reset_sync2 (", "sg13g2_dfrbpq_2 reset_sync2 ("),
    ("sg13g2_buf_4 clk_buf (", "sg13g2_buf_8 clk_buf ("),
    ("sg13g2_inv_1 _097__1 (", "sg13g2_inv_2 _097__1 ("),
    ("sg13g2_mux2_1 _", "sg13g2_mux2_2 _"),
    ("sg13g2_o21ai_1 _", "sg13g2_a21oi_1 _"),
    ("sg13g2_tiehi _240_ (", "sg13g2_tiehi reset_sync1_1 ("),
    ("endmodule", " sg13g2_buf_1 rebuffer18 (.A(a), .X(x));\nendmodule"),
    ("endmodule", " sg13g2_inv_1 _097__2 (.A(a), .Y(y));\nendmodule"),
])
def test_routed_cells_changed(old, new):
    print(f"routed netlist with {old!r} as {new!r} must raise")
    routed = case("flow_routed.v")
    assert old in routed
    with pytest.raises(flow.FlowError):
        flow.compare_cells(routed.replace(old, new, 1), case("flow_simulated.v"))


def test_routed_cell_missing():
    print("a simulated cell that the routed netlist lacks must raise")
    routed = case("flow_routed.v")
    start = routed.index(" sg13g2_mux2_1 ")
    end = routed.index(";", start) + 1
    with pytest.raises(flow.FlowError, match="gone"):
        flow.compare_cells(routed[:start] + routed[end:], case("flow_simulated.v"))


def test_routed_name_twice():
    print("a routed netlist that names reset_sync2 twice must raise")
    routed = case("flow_routed.v").replace("endmodule", " sg13g2_dfrbpq_1 reset_sync2 (.CLK(c));\nendmodule")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.compare_cells(routed, case("flow_simulated.v"))


def test_simulated_netlist_empty():
    print("a simulated netlist without kit cells must raise")
    with pytest.raises(flow.FlowError):
        flow.compare_cells(case("flow_routed.v"), "module sar_logic;\nendmodule\n")


def test_spef_totals_known_answer():
    print("two nets of 6_final.spef sum to 1.51827e-3 pF and 204.6552 ohm")
    capacitance, resistance = flow.spef_totals(case("flow_small.spef"))
    assert capacitance == pytest.approx(1.5182703e-3, rel=1e-6)
    assert resistance == pytest.approx(204.6552, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ('*SPEF "ieee 1481-1999"', "*SPEX"),
    ("2 *213:Y 0.000189951", "2 *213:Y 0.00018995l"),
    ("1 *213:Y *1:8 41.9888", "1 *213:Y 41.9888"),
    ("*D_NET", "*R_NET"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"),
])
def test_spef_broken(old, new):
    print(f"SPEF with {old!r} as {new!r} must raise")
    text = case("flow_small.spef")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.spef_totals(text.replace(old, new))


def test_spef_scaled():
    print("scaling by C x 1.2 and R x 0.9 scales the totals and each net's total")
    text = flow.scale_spef(case("flow_small.spef"), 1.2, 0.9)
    capacitance, resistance = flow.spef_totals(text)
    assert capacitance == pytest.approx(1.2 * 1.5182703e-3, rel=1e-5)
    assert resistance == pytest.approx(0.9 * 204.6552, rel=1e-5)
    assert "*D_NET *1 0.000801498" in text
    assert "*1 _000_" in text and "*C_UNIT 1 PF" in text


def test_rc_ratios_known_answer():
    print("kit totals of 1.03, 1.177 and 1.313 pF give C x 0.8751 and x 1.1155")
    ratios = flow.rc_ratios({"minimum": (1.03, 22740.0), "nominal": (1.177, 23070.0),
                             "maximum": (1.313, 23410.0)})
    assert ratios["minimum"] == pytest.approx((1.03 / 1.177, 22740.0 / 23070.0))
    assert ratios["maximum"] == pytest.approx((1.313 / 1.177, 23410.0 / 23070.0))


@pytest.mark.parametrize("totals", [
    {"minimum": (1.2, 22740.0), "nominal": (1.177, 23070.0), "maximum": (1.313, 23410.0)},
    {"minimum": (1.03, 22740.0), "nominal": (1.177, 23070.0), "maximum": (1.177, 23410.0)},
    {"minimum": (1.03, 23500.0), "nominal": (1.177, 23070.0), "maximum": (1.313, 23410.0)},
    {"minimum": (1.03, 22740.0), "nominal": (0.0, 23070.0), "maximum": (1.313, 23410.0)},
])
def test_rc_ratios_out_of_order(totals):
    print(f"RC totals {totals} must raise")
    with pytest.raises(flow.FlowError):
        flow.rc_ratios(totals)


def test_limits_fanout_only():
    print("the routed logic's limit report holds 5 fanout violations and no slew or capacitance one")
    assert flow.parse_limits(case("flow_limits_fanout.log")) == {"slew": 0, "capacitance": 0, "fanout": 5}


def test_limits_tight():
    print("with a 0.5 ns slew and 0.05 pF limit the report counts 3 slew, 3 capacitance and 3 fanout pins")
    assert flow.parse_limits(case("flow_limits_tight.log")) == {"slew": 3, "capacitance": 3, "fanout": 3}


@pytest.mark.parametrize("old, new", [
    ("slaqo_sta limits end", ""),
    ("slaqo_sta limits begin\n", ""),
    ("max fanout\n", ""),
    ("max fanout", "max fan-out"),
    ("cmp_buf/X                                 8      9        (VIOLATED)", "cmp_buf/X 8 9 -1"),
])
def test_limits_broken(old, new):
    print(f"limit report with {old!r} as {new!r} must raise")
    text = case("flow_limits_fanout.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_limits(text.replace(old, new))


def test_limits_missing_from_old_log():
    print("a timing log without the limit report must raise")
    with pytest.raises(flow.FlowError):
        flow.parse_limits(case("flow_sta_slow.log"))


def test_tool_that_hangs(tmp_path):
    print("a tool still running at its limit must raise")
    command = [sys.executable, "-c", "import time; print('started', flush=True); time.sleep(30)"]
    with pytest.raises(flow.FlowError, match="timed out"):
        flow.run_logged(command, tmp_path / "hang.log", minutes=0.02)
    assert (tmp_path / "hang.log").read_text() == "started\n"


def test_tool_that_fails(tmp_path):
    print("a tool that exits with 3 must raise")
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run_logged([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "fail.log", minutes=1)
