# ------------------------------------------------------------------
# test_ffiv_prediction.py   single-tone reading of the ffiv bench
# ------------------------------------------------------------------
import math
import os
import sys
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import ffiv_prediction as bench  # noqa: E402
from model.raw import InputError  # noqa: E402

FREQ = bench.FREQ
HOLD = 60e-9


def compression_of(level):
    """0.3 dB a dB above +20 dBm, so 1 dB falls at 23.333 dBm."""
    return max(0.0, 0.3 * (level - 20))


def port_wave(stairs, compression=compression_of, settle=None, points=40):
    """Node voltage of each level at its compressed gain, optionally still settling
    from no compression at the level's start, settle being the time constant
    over the level's length."""
    time = numpy.arange(0, stairs.starts[-1] + stairs.length + 2 / FREQ, 1 / (points * FREQ))
    # a point on a boundary belongs to the level that ends there
    index = numpy.floor((time - 1e-3 / (points * FREQ)) / stairs.length).astype(int)
    index = numpy.clip(index, 0, len(stairs.levels) - 1)
    levels = numpy.array(stairs.levels)[index]
    loss = numpy.array([compression(level) for level in levels])
    if settle is not None:
        loss = loss * (1 - numpy.exp(-(time - index * stairs.length) / (settle * stairs.length)))
    amplitude = numpy.array([bench.node_amplitude(level) for level in levels]) * 10 ** (-loss / 20)
    return time, amplitude * numpy.sin(2 * math.pi * FREQ * time + 0.3)


class Reading(unittest.TestCase):
    def test_known_one_db_point(self):
        stairs = bench.staircase(HOLD, top=26)
        time, wave = port_wave(stairs)
        found = bench.readings(time, wave, stairs)
        self.assertAlmostEqual(found[0].gain_db, 0.0, delta=1e-6)
        self.assertAlmostEqual(bench.one_db_point(found), 20 + 1 / 0.3, delta=0.01)

    def test_gain_against_the_line_node(self):
        # A node at half the through line's amplitude reads -6.02 dB
        stairs = bench.staircase(HOLD, top=14)
        time, wave = port_wave(stairs, compression=lambda level: 20 * math.log10(2))
        for reading in bench.readings(time, wave, stairs):
            self.assertAlmostEqual(reading.gain_db, -20 * math.log10(2), delta=1e-6)

    def test_level_read_before_it_settles_fails(self):
        stairs = bench.staircase(HOLD, top=26)
        time, wave = port_wave(stairs, settle=1 / 2)
        with self.assertRaisesRegex(InputError, "still moved"):
            bench.one_db_point(bench.readings(time, wave, stairs))

    def test_slow_tail_beside_the_point_fails(self):
        # A drift of 1.6 % of the compression stays inside the wider limit,
        # but the levels beside the 1 dB point must hold within 0.01 dB
        stairs = bench.staircase(HOLD, top=24)
        time, wave = port_wave(stairs, settle=1 / 9)
        found = bench.readings(time, wave, stairs)
        self.assertLess(max(abs(reading.drift_db) for reading in found), bench.DRIFT_DB)
        with self.assertRaisesRegex(InputError, "beside the 1 dB point"):
            bench.one_db_point(found)

    def test_no_one_db_point_fails(self):
        stairs = bench.staircase(HOLD, top=22)
        time, wave = port_wave(stairs)
        with self.assertRaisesRegex(InputError, "not fallen by 1 dB up to 22"):
            bench.one_db_point(bench.readings(time, wave, stairs))

    def test_compressed_at_the_first_level_fails(self):
        stairs = bench.staircase(HOLD, first=24, top=26)
        time, wave = port_wave(stairs)
        with self.assertRaisesRegex(InputError, "first level"):
            bench.one_db_point(bench.readings(time, wave, stairs))

    def test_window_outside_the_run_fails(self):
        stairs = bench.staircase(HOLD, top=26)
        time, wave = port_wave(stairs)
        keep = time < stairs.starts[-1]
        with self.assertRaisesRegex(InputError, "outside the run"):
            bench.readings(time[keep], wave[keep], stairs)


class Staircase(unittest.TestCase):
    def test_whole_cycles(self):
        stairs = bench.staircase(61.6e-9)
        for span in (stairs.length, stairs.hold):
            self.assertAlmostEqual(span * FREQ, round(span * FREQ), places=6)
        self.assertEqual(stairs.levels[:3], [bench.REFERENCE, bench.FIRST, bench.FIRST + bench.STEP])
        self.assertEqual(stairs.levels[-1], bench.TOP)

    def test_envelope_is_the_open_circuit_amplitude(self):
        # 20 dBm into a matched line is 3.162 V at the node, 6.325 V open
        stairs = bench.staircase(HOLD, first=20, top=20)
        points = bench.envelope(stairs)
        self.assertAlmostEqual(points[-1][1], 2 * math.sqrt(2 * 50 * 0.1), places=9)
        self.assertAlmostEqual(points[-1][0], stairs.starts[-1] + stairs.length, places=15)

    def test_time_constant(self):
        tau = 12e-9
        response = 1 / (1 + 2j * math.pi * 1e5 * tau)
        self.assertAlmostEqual(bench.time_constant(response) / tau, 1.0, places=9)


if __name__ == "__main__":
    unittest.main()
