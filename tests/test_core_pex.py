# ------------------------------------------------------------------
# test_core_pex.py   the core's own extracted netlist
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "gastack_core_pex.py")
CASES = os.path.join(HERE, "cases")
MAGIC = os.path.join(CASES, "core_pex_magic.spice")
JUNCTIONS = os.path.join(CASES, "core_pex_junctions.txt")
SCHEMATIC = os.path.join(CASES, "core_pex_schematic.spice")


def run(magic=MAGIC, junctions=JUNCTIONS, schematic=SCHEMATIC):
    """(return code, netlist written or "", stderr)."""
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "core_pex.spice")
        done = subprocess.run([sys.executable, SCRIPT, magic, junctions, schematic, out],
                              capture_output=True, text=True)
        text = ""
        if os.path.exists(out):
            with open(out) as stream:
                text = stream.read()
    return done.returncode, text, done.stderr


def written(text):
    """Each case's own input, as a file of a temporary folder."""
    folder = tempfile.mkdtemp()
    path = os.path.join(folder, "case.txt")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def case(path):
    with open(path) as stream:
        return stream.read()


def values(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-0-9.e+]+)", line)}


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[frozenset(words[1:3])] = float(words[3])
    return found


class CorePex(unittest.TestCase):
    def test_fingers_merged(self):
        # Three 6 um fingers, the second with drain and source swapped: 18 um
        # in three fingers, each finger's areas on the net it touches
        code, text, error = run()
        self.assertEqual(code, 0, error)
        fets = [line for line in text.splitlines() if "nfet" in line]
        self.assertEqual(len(fets), 1)
        self.assertEqual(fets[0].split()[1:5], ["ANT", "G1", "N1", "B1"])
        got = values(fets[0])
        for key, value in {"w": 18, "nf": 3, "ad": 6, "pd": 21, "as": 7, "ps": 22}.items():
            self.assertAlmostEqual(got[key], value, msg=key)

    def test_junctions_taken_out(self):
        # 150 fF less 1000 um2 at 0.12 fF/um2, and 200 fF less 1500 um2
        code, text, error = run()
        self.assertEqual(code, 0, error)
        caps = capacitors(text)
        self.assertAlmostEqual(caps[frozenset(("B1", "DNW"))], 30e-15, delta=1e-18)
        self.assertAlmostEqual(caps[frozenset(("DNW", "VSS"))], 20e-15, delta=1e-18)
        self.assertAlmostEqual(caps[frozenset(("ANT", "VSS"))], 10.5e-15, delta=1e-18)

    def test_ports_and_other_devices_kept(self):
        code, text, error = run()
        self.assertEqual(code, 0, error)
        self.assertIn(".subckt gastack_core ANT G1 VSS SH_VSS B1 DNW", text)
        self.assertIn("X3 N1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=24.16", text)

    def test_cold_end_kept_apart_from_vss(self):
        # A shunt cold end is its own port, with the resistor body on VSS
        code, text, error = run()
        self.assertEqual(code, 0, error)
        self.assertIn("X4 N1 SH_VSS VSS sky130_fd_pr__res_high_po_0p35 l=24.16", text)

    def test_port_without_net_fails(self):
        schematic = written(".subckt gastack_core ANT G1 VSS SH_VSS RX_VSS B1 DNW\n.ends gastack_core\n")
        code, text, error = run(schematic=schematic)
        self.assertNotEqual(code, 0)
        self.assertIn("ports with no net", error)
        self.assertIn("RX_VSS", error)

    def test_capacitors_in_the_same_order_from_any_order(self):
        # Magic's order changes from run to run; the netlist must not
        lines = case(MAGIC).splitlines()
        caps = [line for line in lines if line.startswith("C")]
        shuffled = [line for line in lines if not line.startswith("C")]
        shuffled[-1:-1] = [caps[2], caps[0].replace("B1 DNW", "DNW B1"), caps[1]]
        code, first, error = run()
        self.assertEqual(code, 0, error)
        code, second, error = run(magic=written("\n".join(shuffled) + "\n"))
        self.assertEqual(code, 0, error)
        self.assertEqual(first, second)
        self.assertEqual([line.split()[0] for line in first.splitlines() if line.startswith("C")],
                         ["C0", "C1", "C2"])

    def test_junction_larger_than_capacitor_fails(self):
        junctions = written("junction B1 DNW 2000\njunction DNW VSS 1500\n")
        code, text, error = run(junctions=junctions)
        self.assertNotEqual(code, 0)
        self.assertIn("less than its junction", error)

    def test_junction_without_capacitor_fails(self):
        junctions = written("junction B1 DNW 1000\njunction DNW VSS 1500\njunction ANT DNW 10\n")
        code, text, error = run(junctions=junctions)
        self.assertNotEqual(code, 0)
        self.assertIn("no capacitor", error)

    def test_garbled_extraction_fails(self):
        magic = written(case(MAGIC).replace("C1 ANT VSS 10.5f", "C1 ANT VSS ten"))
        code, text, error = run(magic=magic)
        self.assertNotEqual(code, 0)
        self.assertIn("unreadable capacitance", error)

    def test_unknown_line_fails(self):
        magic = written(case(MAGIC).replace("C1 ANT VSS 10.5f", "L1 ANT VSS 1n"))
        code, text, error = run(magic=magic)
        self.assertNotEqual(code, 0)

    def test_schematic_without_core_fails(self):
        schematic = written(".subckt other A B\n.ends\n")
        code, text, error = run(schematic=schematic)
        self.assertNotEqual(code, 0)
        self.assertIn("no .subckt gastack_core", error)

    def test_missing_extraction_fails(self):
        code, text, error = run(magic="/nonexistent/gastack_core_magic.spice")
        self.assertNotEqual(code, 0)
        self.assertEqual(text, "")


if __name__ == "__main__":
    unittest.main()
