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


NETLIST = """\
module sar_logic (clk, rst_n);
 sg13g2_buf_4 clk_buf (.A(clk), .X(clk_i));
 sg13g2_dfrbp_1 ts_reg (.CLK(clk_n), .D(d), .RESET_B(rst), .Q(q), .Q_N(ts));
 sg13g2_inv_1 _109_ (.A(clk_i), .Y(clk_n));
 sg13g2_dfrbpq_1 \\dac[0]$_DFFE_PN0P_  (.CLK(c), .D(d0), .RESET_B(rst), .Q(dac[0]));
endmodule
"""

RTL = """\
    sg13g2_buf_4 clk_buf   (.A(clk),   .X(clk_i));
    sg13g2_dfrbp_1 ts_reg (
        .CLK    (clk_n),
"""


def test_netlist_keeps_hand_cells():
    print("four cells, the two hand-placed ones unchanged")
    assert flow.check_netlist(NETLIST, RTL) == 4


@pytest.mark.parametrize("old, new", [
    ("sg13g2_buf_4 clk_buf", "sg13g2_buf_16 clk_buf"),
    (" sg13g2_dfrbp_1 ts_reg", " sg13g2_dfrbpq_1 ts_other"),
])
def test_netlist_changed_hand_cell(old, new):
    print(f"netlist with {old!r} as {new!r} must raise")
    with pytest.raises(flow.FlowError):
        flow.check_netlist(NETLIST.replace(old, new), RTL)


def test_netlist_without_hand_cells():
    print("an RTL without hand-placed cells must raise")
    with pytest.raises(flow.FlowError):
        flow.check_netlist(NETLIST, "module sar_logic;\nendmodule\n")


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
