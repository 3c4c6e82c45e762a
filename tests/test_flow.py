import json

import pytest

from siacor import flow

REPORT = """slow setup 37.7101
slow hold 0.3250
fast setup 39.0300
fast hold 0.1108
"""


def report(slow_setup, slow_hold, fast_setup, fast_hold, slow_first=True):
    slow = [f"slow setup {slow_setup}", f"slow hold {slow_hold}"]
    fast = [f"fast setup {fast_setup}", f"fast hold {fast_hold}"]
    return "\n".join(slow + fast if slow_first else fast + slow) + "\n"


def test_known_slack():
    assert flow.parse_slack(REPORT) == {"setup": 37.7101, "hold": 0.1108}


@pytest.mark.parametrize("slow_first", [True, False])
def test_worse_corner_taken(slow_first):
    slack = flow.parse_slack(report(12.5, 0.4, 20.0, 0.05, slow_first))
    assert slack == {"setup": 12.5, "hold": 0.05}

    slack = flow.parse_slack(report(20.0, 0.05, 12.5, 0.4, slow_first))
    assert slack == {"setup": 12.5, "hold": 0.05}


@pytest.mark.parametrize("slow_first", [True, False])
def test_negative_slack_stays_negative(slow_first):
    slack = flow.parse_slack(report(-1.25, 0.3, 2.0, -0.0421, slow_first))
    assert slack == {"setup": -1.25, "hold": -0.0421}


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold abc\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold nan\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold 1e30\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast removal 0.1\n",
    "worst slack max 37.75\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors__iter:0": 35, flow.DRC_METRIC: 3}
    assert flow.parse_route_violations(json.dumps(metrics)) == 3
    assert flow.parse_route_violations(json.dumps({flow.DRC_METRIC: 0})) == 0


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 35}),
    json.dumps({flow.DRC_METRIC: "0"}),
    json.dumps({flow.DRC_METRIC: -1}),
    json.dumps({flow.DRC_METRIC: 1.5}),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


def test_derates():
    flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.check_derates("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowError):
        flow.check_derates("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "6_slack.rpt")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    tail = ("sky130hd", "siacor_logic", "base")
    for folder in ("reports", "logs", "results"):
        (tmp_path / folder).joinpath(*tail).mkdir(parents=True)
    results = (tmp_path / "results").joinpath(*tail)
    (results / "6_final.sdc").write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    (tmp_path / "reports").joinpath(*tail, "6_slack.rpt").write_text(REPORT)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)

    (tmp_path / "logs").joinpath(*tail, "5_2_route.json").write_text(json.dumps({flow.DRC_METRIC: 0}))
    assert flow.figures(tmp_path) == (37.7101, 0.1108, 0)


RTL = """module siacor_logic (
    input  logic       clk,
    input  logic       b1_1, b0_1,
    input  logic [2:0] t,
    output logic [1:0] dout
);
endmodule
"""

CELLS = {
    "sky130_fd_sc_hd__inv_1": (["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                               [".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
                                "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
                                "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
                                ".ends"]),
    "sky130_fd_sc_hd__conb_1": (["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
                                [".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO",
                                 "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u",
                                 ".ends"]),
}

GATES = r"""module siacor_logic(clk, b1_1, b0_1, t, dout);
  input clk; input b1_1; input b0_1; input [2:0] t; output [1:0] dout;
  wire \flash[0] ;
  (* src = "x" *)
  sky130_fd_sc_hd__inv_1 _1_ (.A(t[0]), .Y(\flash[0] ));
  sky130_fd_sc_hd__inv_1 \dout[1]$_DFF_  (.A(\flash[0] ), .Y(dout[1]));
  sky130_fd_sc_hd__inv_1 _3_ (.A(t[1]), .Y(n3));
  sky130_fd_sc_hd__inv_1 _4_ (.A(t[2]), .Y(n4));
  sky130_fd_sc_hd__inv_1 _5_ (.A(clk), .Y(n5));
  sky130_fd_sc_hd__inv_1 _6_ (.A(b1_1), .Y(n6));
  sky130_fd_sc_hd__inv_1 _7_ (.A(b0_1), .Y(n7));
  sky130_fd_sc_hd__conb_1 _8_ (.HI(high), .LO());
  assign dout[0] = high;
endmodule
"""


def test_module_ports():
    assert flow.module_ports(RTL) == [("clk", "clk"), ("b1_1", "b1_1"), ("b0_1", "b0_1"), ("t[2]", "t2"),
                                      ("t[1]", "t1"), ("t[0]", "t0"), ("dout[1]", "dout1"), ("dout[0]", "dout0")]


def test_gates_to_spice():
    text, count, transistors = flow.gates_to_spice(GATES, RTL, CELLS)
    assert (count, transistors) == (8, 14)
    lines = text.splitlines()
    assert ".subckt siacor_logic clk b1_1 b0_1 t2 t1 t0 dout1 dout0 vddd vss" in lines
    assert "x_1_ t0 vss vss vddd vddd n_flash_0 sky130_fd_sc_hd__inv_1" in lines
    assert "xdout_1___DFF_ n_flash_0 vss vss vddd vddd dout1 sky130_fd_sc_hd__inv_1" in lines
    assert "x_8_ vss vss vddd vddd dout0 nc_x_8__lo sky130_fd_sc_hd__conb_1" in lines
    assert lines.count(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y") == 1


@pytest.mark.parametrize("change", [
    ("sky130_fd_sc_hd__inv_1 _7_", "sky130_fd_sc_hd__inv_2 _7_"),
    (".A(b0_1), .Y(n7)", ".A(b0_1), .Z(n7)"),
    (".A(b0_1)", ".A(1'b0)"),
    (".A(b0_1)", ".A(n3)"),
    (".A(b0_1)", ".A({b0_1, b1_1})"),
])
def test_gates_to_spice_fails(change):
    with pytest.raises(flow.FlowError):
        flow.gates_to_spice(GATES.replace(*change), RTL, CELLS)
