"""Short tests of the kit-cell conversion of Yosys's netlist (tools/netlist_to_spice.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import netlist_to_spice  # noqa: E402

# Pin orders as in the kit's cell file, one of them continued on a '+' line; the Liberty file
# declares the flip-flop's pins in another order (CLK D Q RESET_B), as the kit's does.
KIT = """\
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

LIBERTY = """\
library (kit) {
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    pin ("CLK") { direction : "input"; }
    pin ("D") { direction : "input"; }
    pin ("Q") { direction : "output"; }
    pin ("RESET_B") { direction : "input"; }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") { direction : "input"; }
    pin ("Y") { direction : "output"; }
  }
}
"""

VERILOG = """\
module toggle(clk, rst_n, q);
  input clk;
  input rst_n;
  output [1:0] q;
  wire d;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(q[1]),
    .RESET_B(rst_n),
    .D(d),
    .CLK(clk)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .Y(d),
    .A(q[1])
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .Y(q[0]),
    .A(q[1])
  );
endmodule
"""


@pytest.fixture
def files(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "kit.lib").write_text(LIBERTY)
    (tmp_path / "net.v").write_text(VERILOG)
    return tmp_path


def convert(files, verilog=None, ports=None):
    if verilog is not None:
        (files / "net.v").write_text(verilog)
    out = files / "out.spice"
    netlist_to_spice.convert(str(files / "net.v"), str(out), str(files / "kit.spice"),
                             str(files / "kit.lib"), ports)
    return out.read_text()


def cell_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_pins_in_kit_order_with_supplies(files):
    text = convert(files, ports="vddd vssd clk rst_n q1 q0".split())
    assert ".subckt toggle vddd vssd clk rst_n q1 q0" in text
    lines = cell_lines(text)
    # the Verilog's order and the Liberty's order both differ from the kit's .subckt line
    assert lines["X_1_"] == ["clk", "d", "rst_n", "vssd", "vssd", "vddd", "vddd", "q1",
                             "sky130_fd_sc_hd__dfrtp_1"]
    assert lines["X_2_"] == ["q1", "vssd", "vssd", "vddd", "vddd", "d", "sky130_fd_sc_hd__inv_1"]
    assert lines["X_3_"] == ["q1", "vssd", "vssd", "vddd", "vddd", "q0", "sky130_fd_sc_hd__inv_1"]


def test_ports_in_other_order_fail(files):
    with pytest.raises(netlist_to_spice.ConvertError, match="ports differ"):
        convert(files, ports="vddd vssd clk rst_n q0 q1".split())


def test_open_input_fails(files):
    with pytest.raises(netlist_to_spice.ConvertError, match="input pin RESET_B"):
        convert(files, verilog=VERILOG.replace("    .RESET_B(rst_n),\n", ""))


def test_cell_missing_from_kit_fails(files):
    with pytest.raises(netlist_to_spice.ConvertError, match="not in"):
        convert(files, verilog=VERILOG.replace("sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__inv_8 _3_"))


def test_garbled_netlist_fails(files):
    with pytest.raises(netlist_to_spice.ConvertError):
        convert(files, verilog=VERILOG.replace(".A(q[1])\n  );\nendmodule", ".A(q[1]\nendmodule"))
