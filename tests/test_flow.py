import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))

import run as flow_run  # noqa: E402
import to_spice  # noqa: E402
from run import FlowError  # noqa: E402
from to_spice import NetlistError  # noqa: E402

SLOW = """Warning: something unrelated
worst slack max 12.3456
worst slack min 0.8436
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""
FAST = """worst slack max 31.0000
worst slack min -0.0521
"""
DRC = """violation type: Short
\tsrcs: net12 net13
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: EndOfLineSpacing
\tsrcs: net7
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def test_slack_reads_each_kind_with_its_sign():
    assert flow_run.worst_slack(SLOW, "max") == pytest.approx(12.3456)
    assert flow_run.worst_slack(FAST, "min") == pytest.approx(-0.0521)
    assert flow_run.worst_slack(FAST, "max") == pytest.approx(31.0)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max INF\n",
    "worst slack max 1.0\nworst slack max 2.0\n",
    "worst slack max 1,0\n",
    "worst slack min 1.0\n",
])
def test_slack_rejects_missing_or_garbled_report(text):
    with pytest.raises(FlowError):
        flow_run.worst_slack(text, "max")


def test_violations_add_routing_and_antenna():
    assert flow_run.drc_count(DRC) == 2
    assert flow_run.drc_count("") == 0
    assert flow_run.antenna_count(SLOW) == 0
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow_run.antenna_count(text) == 5


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 2 net violations.\n",
                                  SLOW + "[INFO ANT-0002] Found 1 net violations.\n"])
def test_antenna_count_rejects_missing_report(text):
    with pytest.raises(FlowError):
        flow_run.antenna_count(text)


def test_figures_take_setup_slow_and_hold_fast():
    values = flow_run.figures(SLOW, FAST, DRC)
    assert values == {"setup_slack_ns": pytest.approx(12.3456),
                      "hold_slack_ns": pytest.approx(-0.0521), "violations": 2}


def test_figures_fail_on_unconstrained_design():
    text = SLOW + "Warning: There is 1 input port missing set_input_delay.\n"
    with pytest.raises(FlowError):
        flow_run.figures(text, FAST, "")
    with pytest.raises(FlowError):
        flow_run.figures(SLOW, "Warning: There are 3 unclocked register/latch pins.\n" + FAST, "")


def test_timing_of_missing_design_fails(tmp_path):
    assert flow_run.main(["--work", str(tmp_path), "--timing-only"]) != 0


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_run.main(["--work", str(tmp_path)]) != 0


KIT = """* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
"""
TWO_CELLS = """module pair (clk, rst_n, d, q);
 input clk;
 input rst_n;
 input [1:0] d;
 output q;

 wire \\mid[0] ;

 sky130_fd_sc_hd__inv_1 _1_ (.A(d[1]),
    .Y(\\mid[0] ));
 sky130_fd_sc_hd__dfrtp_1 \\stage$q  (.CLK(clk), .D(\\mid[0] ), .RESET_B(rst_n), .Q(q));
endmodule
"""


def test_two_cells_give_kit_pin_order():
    lines = to_spice.convert(TWO_CELLS, KIT).splitlines()
    assert lines[1] == ".subckt pair clk rst_n d_1 d_0 q vdd vss"
    assert lines[2] == "x_1_ d_1 vss vss vdd vdd mid_0 sky130_fd_sc_hd__inv_1"
    assert lines[3] == "xstage_q clk mid_0 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1"
    assert lines[4] == ".ends pair"


def test_assigned_net_takes_the_port_node():
    netlist = TWO_CELLS.replace(".Q(q)", ".Q(net9)").replace("endmodule", "assign q = net9;\nendmodule")
    lines = to_spice.convert(netlist, KIT).splitlines()
    assert lines[3].split()[-2] == "q"


@pytest.mark.parametrize("netlist", [
    TWO_CELLS.replace("sky130_fd_sc_hd__inv_1 _1_", "sky130_fd_sc_hd__inv_8 _1_"),
    TWO_CELLS.replace(".A(d[1])", ".B(d[1])"),
    TWO_CELLS.replace("\\mid[0] ;", "\\mid[0] ;\n wire d_1;").replace(".A(d[1])", ".A(d_1)")
    .replace(".Y(\\mid[0] )", ".Y(d[1])"),
    TWO_CELLS.replace("endmodule", ""),
])
def test_bad_netlist_fails(netlist):
    with pytest.raises(NetlistError):
        to_spice.convert(netlist, KIT)


def test_converter_exits_non_zero_on_missing_cell(tmp_path):
    verilog = tmp_path / "pair.v"
    kit = tmp_path / "kit.spice"
    verilog.write_text(TWO_CELLS.replace("__inv_1 _1_", "__inv_8 _1_"))
    kit.write_text(KIT)
    assert to_spice.main([str(verilog), str(tmp_path / "pair.spice"), "--kit", str(kit)]) != 0
    assert to_spice.main([str(verilog), str(tmp_path / "pair.spice"), "--kit",
                          str(tmp_path / "missing.spice")]) != 0


def test_port_order_follows_the_rtl():
    lines = to_spice.convert(TWO_CELLS, KIT, ["q", "d[1:0]", "rst_n", "clk"]).splitlines()
    assert lines[1] == ".subckt pair q d_1 d_0 rst_n clk vdd vss"
    lines = to_spice.convert(TWO_CELLS, KIT, ["q", "d[0:1]", "rst_n", "clk"]).splitlines()
    assert lines[1] == ".subckt pair q d_0 d_1 rst_n clk vdd vss"


@pytest.mark.parametrize("order", [["q", "d[1:0]", "clk"], ["q", "d[1:0]", "rst_n", "clk", "en"],
                                   ["q", "d[2:0]", "rst_n", "clk"]])
def test_port_order_must_name_every_port(order):
    with pytest.raises(NetlistError):
        to_spice.convert(TWO_CELLS, KIT, order)
