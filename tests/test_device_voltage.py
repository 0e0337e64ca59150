# ------------------------------------------------------------------
# test_device_voltage.py   device-voltage post-processor
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import device_voltage  # noqa: E402

DECK = os.path.join(HERE, "cases", "device_voltage.spice")
CROSS_DECK = os.path.join(HERE, "cases", "device_voltage_cross.spice")
SCRIPT = os.path.join(HERE, "..", "benches", "device_voltage.py")


def write_raw(path, waves):
    names = list(waves)
    points = len(next(iter(waves.values())))
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = numpy.column_stack([numpy.asarray(waves[name], dtype="<f8") for name in names])
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nBinary:\n").encode())
        stream.write(data.tobytes())


def run(waves, deck=DECK):
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "devices.raw")
        write_raw(raw, waves)
        done = subprocess.run([sys.executable, SCRIPT, deck, raw, "1.8"], capture_output=True, text=True)
    return done


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed: {output}")


class DeviceVoltage(unittest.TestCase):
    def waves(self, out, neg):
        return {"time": [0, 1e-9, 2e-9], "vdd": [1.8, 1.8, 1.8], "neg": neg, "in": [0, 1.8, 0], "out": out}

    def test_known_answer(self):
        # xdrv.xmn1 sees in - neg = 1.8 - (-0.6) = 2.4 V from gate to source
        done = run(self.waves(out=[0, 0.9, 0], neg=[0, -0.6, 0]))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figure(done.stdout, "dev_peak_v"), 2.4, places=3)
        self.assertAlmostEqual(figure(done.stdout, "dev_ratio"), 2.4 / 1.8, places=3)
        self.assertIn("xdrv.xmn1 g-s", done.stdout)

    def test_time_of_worst(self):
        # The 2.4 V peak is at the second point, 1 ns; a later, smaller swing
        # must not move it
        waves = {"time": [0, 1e-9, 2e-9, 3e-9], "vdd": [1.8] * 4, "neg": [0, -0.6, 0, -0.3],
                 "in": [0, 1.8, 0, 1.8], "out": [0, 0.9, 0, 0.9]}
        done = run(waves)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("worst device: xdrv.xmn1 g-s at 0.0010 us", done.stdout)

    def test_sign_of_swing(self):
        # A negative excursion counts as much as a positive one
        up = figure(run(self.waves(out=[0, 0, 0], neg=[0, -1.0, 0])).stdout, "dev_peak_v")
        down = figure(run(self.waves(out=[0, 0, 0], neg=[0, 1.0, 0])).stdout, "dev_peak_v")
        self.assertAlmostEqual(up, 2.8, places=3)
        self.assertAlmostEqual(down, 1.8, places=3)

    def test_worst_in_both_orders(self):
        low = ("xlow", "mim", "sky130_fd_pr__cap_mim_m3_1", {"c0": "a", "c1": "0"})
        high = ("xhigh", "mim", "sky130_fd_pr__cap_mim_m3_1", {"c0": "b", "c1": "0"})
        waves = {"time": numpy.array([0.0, 1.0]), "a": numpy.array([0.0, -1.2]), "b": numpy.array([1.7, 0.0])}
        for order in ([low, high], [high, low]):
            peak, path, pair = device_voltage.worst(order, waves)
            self.assertAlmostEqual(peak, 1.7)
            self.assertEqual(path, "xhigh")

    def test_nwell_junction(self):
        # The PMOS n-well is on VDD, so a supply of 1.8 V is its junction voltage
        subcircuits, top = device_voltage.read_netlist(DECK)
        found = device_voltage.devices(subcircuits, top)
        paths = [path for path, *_ in found]
        self.assertEqual(sorted(paths), ["xdrv.xd1", "xdrv.xmn1", "xdrv.xmp1"])
        peak, path, pair = device_voltage.worst([entry for entry in found if entry[0] == "xdrv.xmp1"],
                                                {"time": numpy.zeros(2), "vdd": numpy.array([1.8, 2.0]),
                                                 "in": numpy.array([1.8, 2.0]), "out": numpy.array([1.8, 2.0])})
        self.assertAlmostEqual(peak, 2.0)
        self.assertEqual(pair, "b-substrate")

    def cross_waves(self, y_low):
        return {"time": [0, 1e-9, 2e-9], "vdd": [1.8] * 3, "a": [0, 2.0, 0], "b": [1.8, 0, 1.8],
                "x": [0, 1.0, 0], "y": [0, y_low, 0]}

    def test_crossing_devices_apart(self):
        # The nfet's 2.0 V edge overshoot stays between VSS and VDD, so only
        # the capacitor from +1.0 V to -0.6 V spans the two domains
        done = run(self.cross_waves(-0.6), CROSS_DECK)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figure(done.stdout, "dev_ratio"), 2.0 / 1.8, places=3)
        self.assertAlmostEqual(figure(done.stdout, "dev_cross_ratio"), 1.6 / 1.8, places=3)
        self.assertIn("worst crossing device: xdrv.xc1 c0-c1 at 0.0010 us", done.stdout)

    def test_no_crossing_device_has_no_figure(self):
        # -0.3 V is less than a quarter of VDD below VSS, so no device spans
        # the domains and the figure is left out rather than printed as zero
        done = run(self.cross_waves(-0.3), CROSS_DECK)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("no device spans", done.stdout)
        self.assertNotIn("dev_cross_ratio =", done.stdout)

    def test_missing_raw_fails(self):
        done = subprocess.run([sys.executable, SCRIPT, DECK, "/nonexistent/devices.raw", "1.8"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("dev_ratio", done.stdout)

    def test_cut_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = os.path.join(folder, "devices.raw")
            write_raw(raw, self.waves(out=[0, 0.9, 0], neg=[0, -0.6, 0]))
            data = open(raw, "rb").read()
            open(raw, "wb").write(data[:-20])
            done = subprocess.run([sys.executable, SCRIPT, DECK, raw, "1.8"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cut off", done.stderr)

    def test_missing_node_fails(self):
        waves = self.waves(out=[0, 0.9, 0], neg=[0, -0.6, 0])
        del waves["neg"]
        done = run(waves)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("neg", done.stderr)

    def test_garbled_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "deck.spice")
            with open(deck, "w") as stream:
                stream.write(".subckt gastack_drv A B\nXM1 A B sky130_fd_pr__nfet_01v8\nxtop a b gastack_drv\n")
            done = run(self.waves(out=[0, 0.9, 0], neg=[0, -0.6, 0]), deck)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
