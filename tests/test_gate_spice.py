import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("gate_spice", ROOT / "flow" / "gate_spice.py")
gate_spice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gate_spice)
NetlistError = gate_spice.NetlistError

KIT = """\
* Cell name: sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
"""

NETLIST = """\
module top (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire \\r[0] ;
 wire _001_;

 // a comment
 sg13g2_dfrbpq_1 \\r[0]$_DFF_PN0_  (.RESET_B(d),
    .D(_001_),
    .Q(\\r[0] ),
    .CLK(clk));
 sg13g2_inv_1 _002_ (.Y(q),
    .A(\\r[0] ));
 sg13g2_inv_1 _003_ (.Y(_001_),
    .A(d));
endmodule
"""


def convert(netlist=NETLIST, order=("d", "clk", "q")):
    module, ports, nets, instances = gate_spice.parse_verilog(netlist)
    return gate_spice.write_subckt(module, ports, nets, instances,
                                   gate_spice.read_kit_cells(KIT), list(order), "top.v")


def test_known_netlist():
    text = convert()
    lines = text.splitlines()
    assert ".subckt top d clk q vdd vss" in lines
    # pins in the kit's order, escaped names made plain
    assert "xr_0___dff_pn0_ r_0_ clk _001_ d vdd vss sg13g2_dfrbpq_1" in lines
    assert "x_002_ q r_0_ vdd vss sg13g2_inv_1" in lines
    assert "x_003_ _001_ d vdd vss sg13g2_inv_1" in lines
    assert ".ends top" in lines
    # each used cell copied once, unused ones left out
    assert text.count(".subckt sg13g2_inv_1 ") == 1
    assert text.count(".subckt sg13g2_dfrbpq_1 ") == 1
    assert "sg13g2_nand2_1" not in text


def test_port_order_must_match_the_netlist():
    with pytest.raises(NetlistError, match="ports given"):
        convert(order=("d", "clk"))


@pytest.mark.parametrize("old, new, message", [
    (" .A(d));", " .A());", "left open"),
    ("(.Y(_001_),\n    .A(d));", "(.Y(_001_));", "pin A of sg13g2_inv_1 left open"),
    ("sg13g2_inv_1 _003_", "sg13g2_inv_8 _003_", "not in the kit"),
    ("endmodule", " assign q = d;\nendmodule", "assign"),
    (".RESET_B(d)", ".RESET_B(1'b1)", "constant"),
    (" wire _001_;", " wire _001_;\n wire \\r_0_ ;", "both become"),
])
def test_broken_netlist_fails(old, new, message):
    assert old in NETLIST
    with pytest.raises(NetlistError, match=message):
        convert(NETLIST.replace(old, new))


def test_truncated_netlist_fails():
    with pytest.raises(NetlistError, match="ends early"):
        convert(NETLIST[:200])


BUS_NETLIST = """\
module top (clk,
    q,
    sel);
 input clk;
 output q;
 input [1:0] sel;

 wire \\r[1] ;

 sg13g2_dfrbpq_1 \\r[1]$_DFF_PN0_  (.RESET_B(sel[0]),
    .D(sel[1]),
    .Q(\\r[1] ),
    .CLK(clk));
 sg13g2_inv_1 _002_ (.Y(q),
    .A(\\r[1] ));
endmodule
"""


def test_bus_port_becomes_one_port_a_bit():
    module, ports, nets, instances = gate_spice.parse_verilog(BUS_NETLIST)
    assert ports == ["clk", "q", "sel[1]", "sel[0]"]
    text = gate_spice.write_subckt(module, ports, nets, instances,
                                   gate_spice.read_kit_cells(KIT),
                                   ["clk", "sel[1]", "sel[0]", "q"], "top.v")
    lines = text.splitlines()
    assert ".subckt top clk sel_1_ sel_0_ q vdd vss" in lines
    assert "xr_1___dff_pn0_ r_1_ clk sel_1_ sel_0_ vdd vss sg13g2_dfrbpq_1" in lines


def test_bus_bits_must_each_be_named_in_the_port_order():
    with pytest.raises(NetlistError, match="ports given"):
        convert(BUS_NETLIST, order=("clk", "sel", "q"))


def test_ascending_bus_keeps_its_declared_order():
    netlist = BUS_NETLIST.replace("input [1:0] sel;", "input [0:1] sel;")
    assert gate_spice.parse_verilog(netlist)[1] == ["clk", "q", "sel[0]", "sel[1]"]


@pytest.mark.parametrize("old, new, message", [
    (".D(sel[1])", ".D(sel[2])", "undeclared net sel\\[2\\]"),
    (".D(sel[1])", ".D(sel[1:0])", "part select"),
    (".D(sel[1])", ".D(sel)", "undeclared net sel"),
    (" wire \\r[1] ;", " wire \\r[1] ;\n wire [1:0] r;", "already declared"),
    (" output q;", " output q;\n input clk;", "declared twice"),
])
def test_broken_bus_fails(old, new, message):
    assert old in BUS_NETLIST
    with pytest.raises(NetlistError, match=message):
        convert(BUS_NETLIST.replace(old, new), order=("clk", "sel[1]", "sel[0]", "q"))
