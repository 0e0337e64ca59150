# ------------------------------------------------------------------
# test_logic_netlist.py   simulated netlist against the cell's SPICE form
# ------------------------------------------------------------------
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from logic.figures import InputError  # noqa: E402
from logic.netlist import check_same, spice_cells, kit_pins, verilog_cells  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


KIT = case("ctrl_kit.spice")
SPICE = case("ctrl_small.spice")
VERILOG = case("ctrl_small.v")


class Netlist(unittest.TestCase):

    def test_known_answer(self):
        ports, cells = spice_cells(SPICE, "small", kit_pins(KIT))
        self.assertEqual(ports, ["CLK", "PD", "DIN", "DOUT"])
        self.assertEqual(sum(cells.values()), 3)
        self.assertEqual(cells[("sky130_fd_sc_hd__inv_1", (("A", "PD"), ("Y", "")))], 1)
        self.assertEqual(verilog_cells(VERILOG, "small")[1], cells)

    def test_same_circuit(self):
        self.assertIsNone(check_same(SPICE, VERILOG, KIT, "small"))

    def test_swapped_pins(self):
        swapped = VERILOG.replace(".CLK(CLK),\n    .D(DIN)", ".CLK(DIN),\n    .D(CLK)")
        with self.assertRaises(InputError):
            check_same(SPICE, swapped, KIT, "small")
        with self.assertRaises(InputError):
            check_same(SPICE.replace("X1 CLK DIN", "X1 DIN CLK"), VERILOG, KIT, "small")

    def test_missing_or_extra_cell(self):
        with self.assertRaises(InputError):
            check_same(SPICE.replace("X2 n5 VSS VSS VDD VDD DOUT sky130_fd_sc_hd__inv_1\n", ""),
                       VERILOG, KIT, "small")
        extra = VERILOG.replace("endmodule", "  sky130_fd_sc_hd__inv_1 _4_ (\n    .A(DIN),\n    .Y(_0_[1])\n  );\nendmodule")
        with self.assertRaises(InputError):
            check_same(SPICE, extra, KIT, "small")

    def test_garbled_input(self):
        with self.assertRaises(InputError):
            check_same(SPICE, VERILOG, KIT, "large")
        with self.assertRaises(InputError):
            check_same(SPICE.replace(".ends small", ""), VERILOG, KIT, "small")
        with self.assertRaises(InputError):
            check_same(SPICE.replace("sky130_fd_sc_hd__dfrtp_1\n", "sky130_fd_sc_hd__dfxtp_1\n"),
                       VERILOG, KIT, "small")
        with self.assertRaises(InputError):
            check_same(SPICE, VERILOG.replace("endmodule", "  assign DOUT = DIN;\nendmodule"), KIT, "small")


if __name__ == "__main__":
    unittest.main()
