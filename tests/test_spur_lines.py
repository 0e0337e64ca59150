# ------------------------------------------------------------------
# test_spur_lines.py   clock-line post-processor of the spur bench
# ------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from test_device_voltage import figure, write_raw  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "spur_lines.py")

CLOCK_HZ = 20e6
STEP = 0.1e-9
STOP = 900e-9


def square(time, start, period, pulses=None, high=1.8):
    """Pulses of half a period from start, every period (pulses of them, or all)."""
    phase = (time - start) / period
    on = (phase >= 0) & (phase % 1 < 0.5)
    if pulses is not None:
        on &= phase < pulses
    return numpy.where(on, high, 0.0)


def macro(ant):
    """READY at 20 ns, a 20 MHz clock, PH1 bursts of three pulses at 200 ns and 600 ns."""
    time = numpy.arange(0, STOP, STEP)
    period = 1 / CLOCK_HZ
    ph1 = numpy.maximum(square(time, 200e-9, period, 3), square(time, 600e-9, period, 3))
    return {"time": time, "ant": ant(time), "ready": numpy.where(time > 20e-9, 1.8, 0.0),
            "xdut.clk": square(time, 0, period), "xdut.ph1": ph1}


def run(waves):
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "spur.raw")
        write_raw(raw, waves)
        return subprocess.run([sys.executable, SCRIPT, raw], capture_output=True, text=True)


def tone(amplitude, frequency, start=200e-9, stop=350e-9):
    """A sine of the given peak amplitude, present only from start to stop."""
    return lambda time: numpy.where((time >= start) & (time < stop),
                                    amplitude * numpy.sin(2 * math.pi * frequency * (time - start)), 0.0)


class SpurLines(unittest.TestCase):
    def test_known_answer(self):
        # 1 mV peak into 50 ohm is 10 nW, -50 dBm, on the second harmonic
        done = run(macro(tone(1e-3, 2 * CLOCK_HZ)))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figure(done.stdout, "spur_dbm"), -50.0, delta=0.1)
        self.assertAlmostEqual(figure(done.stdout, "spur_mhz"), 40.0, places=2)
        self.assertEqual(figure(done.stdout, "burst_clocks"), 3)
        self.assertAlmostEqual(figure(done.stdout, "burst_period_us"), 0.4, places=3)

    def test_period_from_a_burst_under_way(self):
        # The run may stop a few clocks into the next burst
        waves = macro(tone(1e-3, 2 * CLOCK_HZ))
        keep = waves["time"] < 660e-9
        done = run({name: wave[keep] for name, wave in waves.items()})
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figure(done.stdout, "burst_period_us"), 0.4, places=3)
        self.assertAlmostEqual(figure(done.stdout, "spur_dbm"), -50.0, delta=0.1)

    def test_trend_removed(self):
        # A slow drift of the rail across the burst is no clock line
        line = tone(1e-3, 2 * CLOCK_HZ)
        done = run(macro(lambda time: line(time) + 0.05 * time / STOP))
        self.assertAlmostEqual(figure(done.stdout, "spur_dbm"), -50.0, delta=0.1)

    def test_window_starts_at_rising_phase(self):
        # A larger tone before the burst's first PH1 rising edge is outside the window
        early = tone(10e-3, 3 * CLOCK_HZ, start=100e-9, stop=200e-9)
        inside = tone(1e-3, 2 * CLOCK_HZ)
        done = run(macro(lambda time: early(time) + inside(time)))
        self.assertAlmostEqual(figure(done.stdout, "spur_dbm"), -50.0, delta=0.1)
        self.assertAlmostEqual(figure(done.stdout, "spur_mhz"), 40.0, places=2)

    def test_largest_in_both_orders(self):
        for big, small in ((2, 3), (3, 2)):
            first, second = tone(2e-3, big * CLOCK_HZ), tone(1e-3, small * CLOCK_HZ)
            done = run(macro(lambda time: first(time) + second(time)))
            self.assertAlmostEqual(figure(done.stdout, "spur_mhz"), big * 20.0, places=2)
            self.assertAlmostEqual(figure(done.stdout, "spur_dbm"), 10 * math.log10(4e-6 / 100 * 1e3), delta=0.1)

    def test_missing_node_fails(self):
        waves = macro(tone(1e-3, 2 * CLOCK_HZ))
        del waves["xdut.ph1"]
        done = run(waves)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("xdut.ph1", done.stderr)
        self.assertNotIn("spur_dbm", done.stdout)

    def test_no_ready_fails(self):
        waves = macro(tone(1e-3, 2 * CLOCK_HZ))
        waves["ready"] = numpy.zeros(len(waves["time"]))
        done = run(waves)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("spur_dbm", done.stdout)

    def test_missing_raw_fails(self):
        done = subprocess.run([sys.executable, SCRIPT, "/nonexistent/spur.raw"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_cut_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = os.path.join(folder, "spur.raw")
            write_raw(raw, macro(tone(1e-3, 2 * CLOCK_HZ)))
            with open(raw, "rb") as stream:
                data = stream.read()
            with open(raw, "wb") as stream:
                stream.write(data[:-64])
            done = subprocess.run([sys.executable, SCRIPT, raw], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cut off", done.stderr)


if __name__ == "__main__":
    unittest.main()
