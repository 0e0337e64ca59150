# ------------------------------------------------------------------
# test_ffiv.py   float-FET I-V extraction
# ------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import ffiv  # noqa: E402
from model.raw import InputError  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CASES = os.path.join(HERE, "cases")
HEADER = os.path.join(CASES, "ffiv_header.spice")

# 100 ohm from drain to a gate at +0.5 V + V_DS/2 carries (V_DS/2 - 0.5)/100,
# which meets 0.109 V_DS/50 at V_DS = 0.005/(0.005 - 0.00218) = 1.773050 V.
RESISTOR_CROSSING = 0.005 / (0.5 / 100 - 0.109 / 50)


def case(name):
    return os.path.join(CASES, name)


def extract(device, start=0.0, stop=4.0, step=0.01, off_level=0.5):
    with tempfile.TemporaryDirectory() as folder:
        return ffiv.extract(folder, device, HEADER, off_level, start, stop, step)


class KnownResistor(unittest.TestCase):
    def setUp(self):
        self.device = ffiv.device_from_subcircuit(case("ffiv_resistor.spice"))

    def test_crossing(self):
        found = extract(self.device)
        self.assertAlmostEqual(found.crossing_v, RESISTOR_CROSSING, delta=1e-4)
        self.assertEqual(list(found.crossings), [1])

    def test_current_is_half_the_swing_less_the_off_level(self):
        found = extract(self.device)
        index = numpy.argmin(numpy.abs(found.vds - 3.0))
        self.assertAlmostEqual(found.ids[index], (3.0 / 2 - 0.5) / 100, delta=1e-9)

    def test_both_sweep_orders(self):
        rising = extract(self.device, 0.0, 4.0)
        falling = extract(self.device, 4.0, 0.0)
        self.assertAlmostEqual(rising.crossing_v, falling.crossing_v, places=9)
        numpy.testing.assert_allclose(rising.vds, falling.vds, atol=1e-9)
        numpy.testing.assert_allclose(rising.ids, falling.ids, atol=1e-12)

    def test_p1db(self):
        # V^2/(2 R_S): 1.77305 V is 31.44 mW, 14.974 dBm
        self.assertAlmostEqual(ffiv.stack_p1db_dbm(RESISTOR_CROSSING), 10 * math.log10(RESISTOR_CROSSING ** 2 / 0.1),
                               places=9)
        self.assertAlmostEqual(ffiv.stack_p1db_dbm(RESISTOR_CROSSING), 14.974, delta=0.001)

    def test_a_leakage_over_the_line_from_the_start_fails(self):
        # With the gate below the drain the resistor leaks (V_DS/2 + 0.5)/100 at once
        with self.assertRaisesRegex(ffiv.CrossingError, "already"):
            extract(self.device, off_level=-0.5)


class Curves(unittest.TestCase):
    @staticmethod
    def curve(positive, negative, step=0.01):
        """Leakage that meets 0.109 |V|/50 at +positive and -negative volts."""
        vds = numpy.round(numpy.arange(-4, 4 + step / 2, step), 9)
        knee = numpy.where(vds > 0, positive, negative)
        return vds, ffiv.one_db_current(vds) * (numpy.abs(vds) / knee) ** 8

    def test_worse_polarity_in_both_orders(self):
        vds, ids = self.curve(2.0, 1.5)
        for order in (slice(None), slice(None, None, -1)):
            worst, found = ffiv.crossing(vds[order], ids[order])
            self.assertAlmostEqual(worst, 1.5, delta=0.002)
            self.assertAlmostEqual(found[1], 2.0, delta=0.002)
            self.assertAlmostEqual(found[-1], 1.5, delta=0.002)
        vds, ids = self.curve(1.5, 2.0)
        self.assertAlmostEqual(ffiv.crossing(vds, ids)[0], 1.5, delta=0.002)

    def test_stack_of_eight_at_four_volts(self):
        # Eight FETs of 4 V hold 32 V, +40 dBm at 50 ohm
        self.assertAlmostEqual(ffiv.stack_p1db_dbm(4.0, 8), 10 * math.log10(32 ** 2 / 100 / 1e-3), places=9)
        self.assertAlmostEqual(ffiv.stack_p1db_dbm(4.0, 8) - ffiv.stack_p1db_dbm(4.0), 20 * math.log10(8), places=9)

    def test_curve_that_never_crosses_fails(self):
        vds = numpy.linspace(-4, 4, 801)
        with self.assertRaisesRegex(ffiv.CrossingError, "stays under"):
            ffiv.crossing(vds, ffiv.one_db_current(vds) / 2)

    def test_repeated_point_fails(self):
        with self.assertRaises(ffiv.CrossingError):
            ffiv.crossing([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 0.0, 1.0])

    def test_bad_stack_fails(self):
        with self.assertRaises(ValueError):
            ffiv.stack_p1db_dbm(0.0)
        with self.assertRaises(ValueError):
            ffiv.stack_p1db_dbm(3.0, 0)


class Netlists(unittest.TestCase):
    def test_resistor_that_never_crosses_fails(self):
        device = ffiv.device_from_subcircuit(case("ffiv_leak.spice"))
        with self.assertRaisesRegex(ffiv.CrossingError, "stays under"):
            extract(device, -4.0, 4.0)

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(ffiv.NetlistError, "no netlist"):
            ffiv.device_from_subcircuit(case("ffiv_absent.spice"))

    def test_missing_header_fails(self):
        device = ffiv.device_from_subcircuit(case("ffiv_resistor.spice"))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(InputError, "header"):
                ffiv.extract(folder, device, case("ffiv_absent_header.spice"), 0.5, 0, 4, 0.01)

    def test_three_ports_fail(self):
        with self.assertRaisesRegex(ffiv.NetlistError, "3 ports"):
            ffiv.device_from_subcircuit(case("ffiv_three_ports.spice"))

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaisesRegex(ffiv.NetlistError, "no .ends"):
            ffiv.device_from_subcircuit(case("ffiv_no_ends.spice"))

    def test_garbled_element_fails_in_the_simulator(self):
        device = ffiv.device_from_subcircuit(case("ffiv_garbled.spice"))
        with self.assertRaises(SimulationError):
            extract(device)

    def test_file_without_subcircuit_fails(self):
        with self.assertRaisesRegex(ffiv.NetlistError, "no subcircuit"):
            ffiv.device_from_subcircuit(HEADER)


class UnitFet(unittest.TestCase):
    def test_instance_rewired_with_its_parameters(self):
        device = ffiv.device_from_instance(case("ffiv_core.spice"), "GB_1")
        lines = device.text.splitlines()
        self.assertIn(".subckt ffiv_unit d g s b", lines)
        self.assertIn("Xunit d g s b sky130_fd_pr__nfet_01v8 w=199.92 l=0.15 nf=34 ad=34.692 as=32.9868 "
                      "pd=223.48 ps=211.14", lines)

    def test_continued_instance(self):
        device = ffiv.device_from_instance(case("ffiv_core.spice"), "ga_1")
        self.assertIn("nf=100 ad=100.74 as=99 pd=645.58 ps=633", device.text)

    def test_gate_of_two_fets_fails(self):
        with self.assertRaisesRegex(ffiv.NetlistError, "2 FETs"):
            ffiv.device_from_instance(case("ffiv_core.spice"), "gb_2")

    def test_gate_of_a_resistor_only_fails(self):
        with self.assertRaisesRegex(ffiv.NetlistError, "0 FETs"):
            ffiv.device_from_instance(case("ffiv_core.spice"), "gb_3")


if __name__ == "__main__":
    unittest.main()
