import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "synth"))
import gate_spice  # noqa: E402

LIBRARY = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

NETLIST = """
module wakeup_qualifier(clock_raw, enable, power_good, clock_ready, gate_open);
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(enable),
    .Y(clock_ready)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(\\count[0] ),
    .Y(gate_open)
  );
endmodule
"""


def test_pins_follow_the_kit_order_with_the_switched_supply():
    text = gate_spice.write(NETLIST, LIBRARY, "rtl/test.sv")
    assert "x_1_ enable vss vss vdd_logic vdd_logic clock_ready_logic sky130_fd_sc_hd__inv_1" in text
    assert "x_2_ count_0_ vss vss vdd_logic vdd_logic gate_open_logic sky130_fd_sc_hd__inv_1" in text
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1


def test_a_cell_missing_from_the_kit_fails():
    with pytest.raises(gate_spice.NetlistError):
        gate_spice.write(NETLIST.replace("inv_1", "inv_2"), LIBRARY, "rtl/test.sv")


def test_an_unknown_pin_fails():
    with pytest.raises(gate_spice.NetlistError):
        gate_spice.write(NETLIST.replace(".A(enable)", ".B(enable)"), LIBRARY, "rtl/test.sv")


def test_a_netlist_without_cells_fails():
    with pytest.raises(gate_spice.NetlistError):
        gate_spice.write("module wakeup_qualifier(); assign a = b; endmodule", LIBRARY, "rtl/test.sv")


def test_a_generic_cell_left_by_synthesis_fails():
    garbled = NETLIST.replace("endmodule", "  \\$_DFF_P_ _3_ (.C(clock_raw), .D(enable), .Q(x));\nendmodule")
    with pytest.raises(gate_spice.NetlistError):
        gate_spice.write(garbled, LIBRARY, "rtl/test.sv")
