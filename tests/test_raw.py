# ------------------------------------------------------------------
# test_raw.py   ngspice raw reader and batch runner
# ------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.raw import InputError, read_raw  # noqa: E402
from model.spice import SimulationError, simulate  # noqa: E402

# 1 kohm and 1 nF: corner at 159.155 kHz
LOWPASS = """raw reader lowpass
Vin in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.control
option num_threads=1
{analysis}
write {name}.raw v(out) v(in)
.endc
.end
"""


def lowpass(folder, analysis, name="lowpass"):
    return simulate(folder, name, LOWPASS.format(analysis=analysis, name=name))


class Raw(unittest.TestCase):

    def test_complex_plot_at_the_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            waves = lowpass(folder, "ac lin 1 159.155e3 159.155e3")
        self.assertAlmostEqual(abs(waves["out"][0]), 1 / math.sqrt(2), places=4)
        self.assertAlmostEqual(math.degrees(numpy.angle(waves["out"][0])), -45.0, places=2)
        self.assertAlmostEqual(waves["frequency"][0].real, 159.155e3, places=0)

    def test_real_plot_of_a_step(self):
        with tempfile.TemporaryDirectory() as folder:
            waves = lowpass(folder, "tran 10n 3u 0 10n")
        time, out = waves["time"].real, waves["out"]
        self.assertFalse(numpy.iscomplexobj(out))
        self.assertAlmostEqual(numpy.interp(1e-6, time, out), 1 - math.exp(-1), places=2)

    def test_cut_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            lowpass(folder, "tran 10n 3u 0 10n")
            path = os.path.join(folder, "lowpass.raw")
            with open(path, "rb") as stream:
                data = stream.read()
            with open(path, "wb") as stream:
                stream.write(data[:-100])
            with self.assertRaises(InputError):
                read_raw(path)

    def test_missing_raw_fails(self):
        with self.assertRaises(InputError):
            read_raw("/nonexistent/lowpass.raw")

    def test_text_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".raw") as stream:
            stream.write("Title: none\nNo. Variables: 1\n")
            stream.flush()
            with self.assertRaises(InputError):
                read_raw(stream.name)

    def test_failed_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                simulate(folder, "broken", "broken deck\nR1 in out nonsense\n.control\nop\n"
                         "write broken.raw v(out)\n.endc\n.end\n")

    def test_deck_without_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                simulate(folder, "quiet", "quiet deck\nR1 in 0 1k\n.control\nop\n.endc\n.end\n")


if __name__ == "__main__":
    unittest.main()
