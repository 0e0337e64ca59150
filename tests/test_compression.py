# ------------------------------------------------------------------
# test_compression.py   TX path compression and harmonics model
# ------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import compression  # noqa: E402
from model.raw import InputError  # noqa: E402

SPAN = numpy.round(numpy.arange(-10, 10.0005, 0.001), 6)


def stack(current, count=1):
    return compression.Stack(compression.Curve(SPAN, current(SPAN)), count)


def clipped_share(clip):
    """Fundamental of a unit sine clipped at clip, over its unclipped amplitude."""
    return 2 / math.pi * (math.asin(clip) + clip * math.sqrt(1 - clip ** 2))


class Tones(unittest.TestCase):
    def test_linear_stacks_load_the_line(self):
        # Two stacks of five 1 kohm shares are 2.5 kohm across 25 ohm
        stacks = (stack(lambda volts: volts / 1000, 5), stack(lambda volts: volts / 1000, 5))
        found = compression.tone(stacks, 10)
        line = 1 / (1 / 50 + 1 / 2500)
        self.assertAlmostEqual(found.gain_db, 20 * math.log10(line / (50 + line) / 0.5), places=6)
        self.assertLess(found.h2_dbc, compression.FLOOR_DBC)
        self.assertLess(found.h3_dbc, compression.FLOOR_DBC)

    def test_third_harmonic_of_a_cubic_leak(self):
        # 25 ohm times g3 A^3 sin^3 puts 25 g3 A^2/4 of the line on 3f
        g3 = 1e-5
        found = compression.tone((stack(lambda volts: g3 * volts ** 3),), 10)
        self.assertAlmostEqual(found.h3_dbc, 20 * math.log10(25 * g3 * 1.0 ** 2 / 4), delta=0.01)

    def test_second_harmonic_of_a_square_leak(self):
        # 25 ohm times g2 A^2 sin^2 puts 25 g2 A/2 of the line on 2f
        g2 = 1e-4
        found = compression.tone((stack(lambda volts: g2 * volts ** 2),), 10)
        self.assertAlmostEqual(found.h2_dbc, 20 * math.log10(25 * g2 * 1.0 / 2), delta=0.01)

    def test_share_of_the_stack(self):
        # A cubic leak shared by five FETs draws 1/125 of one FET's current
        g3 = 1e-4
        one = compression.tone((stack(lambda volts: g3 * volts ** 3),), 10)
        five = compression.tone((stack(lambda volts: 125 * g3 * volts ** 3, 5),), 10)
        self.assertAlmostEqual(one.h3_dbc, five.h3_dbc, delta=0.01)

    def test_one_db_point_of_a_clipper(self):
        # Five shares that clip at 0.6 V each hold the line within 3 V, and a
        # sine clipped to 0.6766 of its amplitude has lost 1 dB
        clip = 0.6
        limiter = stack(lambda volts: 100 * numpy.sign(volts) * numpy.maximum(numpy.abs(volts) - clip, 0), 5)
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if clipped_share(middle) < 10 ** (-1 / 20) else (low, middle)
        amplitude = 5 * clip / low
        expected = 10 * math.log10(amplitude ** 2 / 100 / 1e-3)
        found = compression.one_db_point((limiter,), [level / 20 for level in range(0, 600)])
        self.assertAlmostEqual(found, expected, delta=0.05)

    def test_node_past_the_curves_fails(self):
        with self.assertRaisesRegex(InputError, "beyond the I-V curves"):
            compression.tone((stack(lambda volts: 1e-9 * volts),), 32)

    def test_no_one_db_point_fails(self):
        with self.assertRaisesRegex(InputError, "not fallen by 1 dB"):
            compression.one_db_point((stack(lambda volts: 1e-9 * volts, 5),), [0.0, 10.0, 20.0])


class Curves(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_curve_in_either_order(self):
        rising = compression.read_curve(self.write("vds_v ids_a\n-1 -2\n0 0\n1 3\n"))
        falling = compression.read_curve(self.write("vds_v ids_a\n1 3\n0 0\n-1 -2\n"))
        numpy.testing.assert_array_equal(rising.vds, falling.vds)
        numpy.testing.assert_array_equal(rising.ids, falling.ids)
        self.assertEqual(list(rising.ids), [-2, 0, 3])

    def test_missing_curve_fails(self):
        with self.assertRaisesRegex(InputError, "no I-V curve"):
            compression.read_curve(os.path.join(HERE, "cases", "ffiv_absent.txt"))

    def test_garbled_curve_fails(self):
        with self.assertRaises(InputError):
            compression.read_curve(self.write("vds_v ids_a\n-1 -2\n0 zero\n1 3\n"))
        with self.assertRaises(InputError):
            compression.read_curve(self.write("vds_v ids_a\n-1 -2 4\n0 0 4\n1 3 4\n"))
        with self.assertRaises(InputError):
            compression.read_curve(self.write("vds_v ids_a\n-1 -2\n0 0\n0 3\n"))

    def test_missing_corner_is_recorded_as_a_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "records.rst")
            status = compression.main(["compression", output, f"tt={folder}"])
            with open(output) as stream:
                text = stream.read()
        self.assertEqual(status, 1)
        self.assertIn("no I-V curve", text)
        self.assertIn("from the model", text)


if __name__ == "__main__":
    unittest.main()
