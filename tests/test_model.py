# ------------------------------------------------------------------
# test_model.py   switch model, its parameters and its inputs
# ------------------------------------------------------------------
import copy
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
from model import extraction, geometry, netlist, parameters, records, ripple, switch, unit  # noqa: E402
from model.raw import InputError  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CASES = os.path.join(HERE, "cases")
CORE = os.path.join(CASES, "model_core.spice")
EXTRACTED = os.path.join(CASES, "model_extracted.spice")
BENCH = os.path.join(ROOT, "benches", "model_agreement.py")
WIDEBAND = os.path.join(ROOT, "tools", "model_wideband.py")
GHZ = 2 * math.pi * 1e9
FF = 1e-15


# ==================================================================
# A switch of known parts
# ==================================================================
def cell(conductance, capacitance):
    """A unit cell with only a channel between drain and source, its well apart."""
    between = [[conductance, -conductance, 0.0], [-conductance, conductance, 0.0], [0.0, 0.0, 0.0]]
    across = [[capacitance, -capacitance, 0.0], [-capacitance, capacitance, 0.0], [0.0, 0.0, 0.0]]
    return {"conductance_s": between, "capacitance_f": across,
            "spur_conductance_s": between, "spur_capacitance_f": across}


def fet(ron, coff):
    on = {"ron_ohm": ron, "ron_ohm_mm": ron * 0.6, **cell(1 / ron, 0.0)}
    off = {"coff_f": coff, "coff_f_per_mm": coff / 0.6, "goff_s": 0.0, **cell(0.0, coff),
           "gate_channel_f": 100 * FF, "gate_total_f": 110 * FF, "gate_drain_share": 0.5,
           "body_channel_f": 100 * FF, "body_total_f": 110 * FF, "body_drain_share": 0.5}
    return {"on": on, "off": off, "width_um": 600.0}


def stack(name, arm, kind, nodes, ron, coff):
    count = len(nodes) - 1
    return {"name": name, "arm": arm, "kind": kind, "nodes": nodes,
            "fets": [fet(ron, coff) for _ in range(count)],
            "compensation_f": [0.0] * count, "extracted_across_f": [0.0] * count,
            "across_f": [0.0] * count, "node_f": [0.0] * (count + 1),
            "well_channel_f": [0.0] * (count + 1), "well_s": 1.0, "well_f": 1e-18,
            "spur_well_s": 1.0, "spur_well_f": 1e-18, "gate_ohm": 30e3, "body_ohm": 30e3}


def known(ron=2.0, coff=1e-18, pad_f=1e-21, wiring=None):
    """Five-FET stacks of RON on and COFF off, no pads or wiring to speak of unless given."""
    wires = {"tx": 1e-9, "rx": 1e-9, "ant": 1e-9, "txsh": 1e-9, "rxsh": 1e-9}
    wires.update(wiring or {})
    return {"corner": {"name": "tt", "vdd": 1.8}, "port_ohm": 50.0, "pad_f": pad_f, "neg_ratio": 0.5,
            "wiring_ohm": wires, "ports_f": {"tx": 0.0, "rx": 0.0, "ant": 0.0}, "unplaced_f": 0.0,
            "pump": {"flying_f": 3e-12, "reservoir_f": 40e-12},
            "stacks": {"txser": stack("txser", "A", "series", ["ant", "a1", "a2", "a3", "a4", "tx"], ron, coff),
                       "rxsh": stack("rxsh", "A", "shunt", ["rx", "b1", "b2", "b3", "b4", "rxsh_vss"], ron, coff),
                       "rxser": stack("rxser", "B", "series", ["ant", "c1", "c2", "c3", "c4", "rx"], ron, coff),
                       "txsh": stack("txsh", "B", "shunt", ["tx", "d1", "d2", "d3", "d4", "txsh_vss"], ron, coff)}}


# ==================================================================
# Equations
# ==================================================================
class Equations(unittest.TestCase):

    def test_series_resistance_into_50_ohm(self):
        # 10 ohm between two 50 ohm ports: 20 log10(1 + 10/100)
        self.assertAlmostEqual(switch.series_resistance_loss_db(10, 50), 0.82785, places=4)
        self.assertAlmostEqual(switch.loss_db(switch.transmission(switch.series(10), 50)), 0.82785, places=4)

    def test_shunt_capacitance_at_one_gigahertz(self):
        # 1 pF at 1 GHz: omega C Z0 / 2 = 0.15708, 10 log10(1 + 0.15708^2)
        self.assertAlmostEqual(switch.shunt_capacitance_loss_db(1e-12, GHZ, 50), 0.10586, places=4)
        two_port = switch.shunt(1j * GHZ * 1e-12)
        self.assertAlmostEqual(switch.loss_db(switch.transmission(two_port, 50)), 0.10586, places=4)

    def test_return_loss_of_a_series_resistance(self):
        # S11 = R / (R + 2 Z0) = 10/110, on both sides
        near, far = switch.reflection(switch.series(10), 50)
        self.assertAlmostEqual(switch.loss_db(near), 20.828, places=3)
        self.assertAlmostEqual(switch.loss_db(far), 20.828, places=3)

    def test_on_stack_adds_its_resistances(self):
        abcd = switch.stack_abcd(known(ron=2.0)["stacks"]["txser"], "on", GHZ)
        self.assertAlmostEqual(abcd[0][1].real, 10.0, places=6)
        self.assertAlmostEqual(abs(abcd[1][0]), 0.0, places=9)

    def test_off_stack_divides_its_capacitance(self):
        abcd = switch.stack_abcd(known(coff=100 * FF)["stacks"]["txser"], "off", GHZ)
        self.assertAlmostEqual((1 / (1j * GHZ * abcd[0][1])).real / FF, 20.0, places=6)

    def test_switch_loss_is_its_series_stack(self):
        found = switch.figures(known(ron=2.0), 1e9)
        self.assertAlmostEqual(found["il_tx_db"], 0.82785, places=4)
        self.assertAlmostEqual(found["il_rx_db"], 0.82785, places=4)

    def test_pads_add_their_loading(self):
        # Two 150 fF pads either side of 10 ohm, against the cascade by hand
        omega = 2 * math.pi * 2.45e9
        pad = switch.shunt(1j * omega * 150 * FF)
        hand = switch.loss_db(switch.transmission(switch.cascade(pad, switch.series(10), pad), 50))
        found = switch.figures(known(ron=2.0, pad_f=150 * FF), 2.45e9)
        self.assertAlmostEqual(found["il_tx_db"], hand, places=3)
        self.assertGreater(found["il_tx_db"], 0.82785 + 0.02)

    def test_worse_path_in_both_orders(self):
        for heavier, lighter in (("tx", "rx"), ("rx", "tx")):
            found = switch.figures(known(wiring={heavier: 5.0}), 2.45e9)
            self.assertGreater(found[f"il_{heavier}_db"], found[f"il_{lighter}_db"] + 0.3)
            self.assertEqual(found["il_db"], found[f"il_{heavier}_db"])

    def test_isolation_of_off_stack_into_on_shunt(self):
        found = switch.figures(known(ron=2.0, coff=100 * FF), 2.45e9)
        self.assertGreater(found["iso_tx_db"], 20)
        heavier = switch.figures(known(ron=2.0, coff=200 * FF), 2.45e9)
        self.assertAlmostEqual(found["iso_tx_db"] - heavier["iso_tx_db"], 20 * math.log10(2), delta=0.2)

    def test_budget_of_series_and_pads(self):
        # 10 ohm with 300 fF of pads at 2.45 GHz: the two pads gathered into one
        # shunt, and a rest that stays small while the resistance is small
        terms = switch.budget(known(ron=2.0, pad_f=150 * FF), 2.45e9, "tx")
        self.assertAlmostEqual(terms["series"], 0.82785, places=4)
        self.assertAlmostEqual(terms["shunt_f"] / FF, 300.0, places=3)
        self.assertAlmostEqual(terms["capacitance"],
                               switch.shunt_capacitance_loss_db(300 * FF, 2 * math.pi * 2.45e9, 50), places=5)
        self.assertAlmostEqual(terms["conductance"], 0.0, places=6)
        self.assertLess(abs(terms["rest"]), 0.01)

    def test_agreement_is_the_worse_magnitude(self):
        predicted = {"il_tx_db": 1.00, "il_rx_db": 1.30}
        for simulated, worst in (({"il_tx_db": 1.20, "il_rx_db": 1.25}, 0.20),
                                 ({"il_tx_db": 1.05, "il_rx_db": 1.60}, 0.30)):
            found, errors = switch.agreement(predicted, simulated)
            self.assertAlmostEqual(found, worst, places=9)
            self.assertGreaterEqual(min(errors.values()), 0)


class Ripple(unittest.TestCase):

    def test_output_resistance_of_two_transfers_a_clock(self):
        self.assertAlmostEqual(ripple.output_resistance(10e6, 1e-12), 50e3, places=3)

    def test_step_is_the_charge_share(self):
        step = ripple.transfer_step(0.4, 20e6, ripple.output_resistance(20e6, 3e-12), 400e-12)
        self.assertAlmostEqual(step, 0.4 * (1 - math.exp(-3 / 400)), places=9)
        self.assertAlmostEqual(step / 0.4, 3 / 400, delta=1e-4)

    def test_sawtooth_lines_at_twice_the_clock(self):
        lines = ripple.staircase_lines(0.01, 20e6, top_hz=130e6)
        self.assertEqual([round(frequency) for frequency, _ in lines], [40e6, 80e6, 120e6])
        self.assertAlmostEqual(lines[0][1], 0.01 / math.pi, places=12)
        self.assertAlmostEqual(lines[1][1], 0.01 / (2 * math.pi), places=12)

    def test_burst_of_known_loop(self):
        # 1 uA on 10 pF droops 0.1 V/us; 25 mV back plus one 100 ns clock is
        # 35 mV, four 10 mV steps, 0.2 us running, 20 mV net, 0.2 us droop
        transfers, swing, period = ripple.burst(0.010, 10e6, 1e-6, 10e-12, 0.025, 0.0)
        self.assertEqual(transfers, 4)
        self.assertAlmostEqual(swing, 0.020, places=9)
        self.assertAlmostEqual(period, 0.4e-6, places=12)
        transfers, _, _ = ripple.burst(0.010, 10e6, 1e-6, 10e-12, 0.025, 100e-9)
        self.assertEqual(transfers, 6)

    def test_line_power(self):
        self.assertAlmostEqual(ripple.dbm(1.0, 50), 10.0, places=9)

    def test_line_at_ant_by_hand(self):
        # Each off FET feeds 2 j w 100 fF / (1 + j w 30 kohm 110 fF) into its
        # channel, half of each off stack's total reaches its ends, and ANT
        # sees 27.27 ohm for its own current and 22.73 ohm for TX's: 125 ohm
        # for one FET's current.
        omega = 2 * math.pi * 20e6
        each = abs(2j * omega * 100 * FF / (1 + 1j * omega * 30e3 * 110 * FF))
        for mode in ("tx", "rx"):
            found = abs(ripple.line_transfer(known(ron=2.0, coff=100 * FF), 20e6, mode))
            self.assertAlmostEqual(found / (125 * each), 1.0, delta=0.02)


# ==================================================================
# Inputs
# ==================================================================
class Inputs(unittest.TestCase):

    def test_values_with_scales(self):
        self.assertAlmostEqual(netlist.value("150f"), 150e-15)
        self.assertAlmostEqual(netlist.value("1meg"), 1e6)
        self.assertAlmostEqual(netlist.value("2.02432k"), 2024.32)
        self.assertAlmostEqual(netlist.value("2.45e9"), 2.45e9)
        with self.assertRaises(InputError):
            netlist.value("1.2.3")

    def test_core_stacks(self):
        stacks = geometry.read_core(CORE)
        self.assertEqual(stacks["txser"].nodes, ["ant", "txser_n1", "tx"])
        self.assertEqual(stacks["rxsh"].nodes, ["rx", "rxsh_n1", "rxsh_vss"])
        self.assertEqual((stacks["txser"].arm, stacks["txsh"].arm), ("A", "B"))
        self.assertEqual(stacks["txser"].gate_resistor, "gastack_core_r30k")
        self.assertEqual(stacks["txsh"].gate_resistor, "gastack_core_r100k")
        self.assertEqual(list(stacks["txser"].compensation), [("ant", "txser_n1")])
        self.assertEqual(stacks["rxser"].width_um, 600.0)

    def test_broken_chain_fails(self):
        with open(CORE) as stream:
            text = stream.read().replace("txser_n1 txser_g2 TX", "txser_n9 txser_g2 TX")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "core.spice")
            with open(path, "w") as stream:
                stream.write(text)
            with self.assertRaises(InputError):
                geometry.read_core(path)

    def test_missing_schematic_fails(self):
        with self.assertRaises(InputError):
            geometry.read_core(os.path.join(CASES, "no_such_core.spice"))

    def test_bench_ports(self):
        port, pad, ratio = geometry.read_bench(os.path.join(ROOT, "benches", "rf.sp"))
        self.assertAlmostEqual(port, 50.0)
        self.assertAlmostEqual(pad / FF, 150.0)
        self.assertAlmostEqual(ratio, 0.5)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bench.sp")
            with open(path, "w") as stream:
                stream.write("t\nRtx a tx 50\nRrx b rx 50\nRant c ant 50\nCtx tx 0 150f\nCrx rx 0 150f\n")
            with self.assertRaises(InputError):
                geometry.read_bench(path)

    def test_wire_capacitances(self):
        stacks = geometry.read_core(CORE)
        wires = extraction.wire_capacitances(EXTRACTED, stacks)
        self.assertAlmostEqual(wires["across"][("ant", "txser_n1")] / FF, 138.0, places=6)
        self.assertAlmostEqual(wires["across"][("txsh_n1", "txsh_vss")] / FF, 43.0, places=6)
        self.assertAlmostEqual(wires["ground"]["txser_n1"] / FF, 7.0, places=6)
        self.assertAlmostEqual(wires["unplaced"] / FF, 0.5, places=6)
        self.assertAlmostEqual(wires["well"]["txser"]["ground"] / FF, 6.0, places=6)
        self.assertAlmostEqual(wires["well"]["txser"]["channel"]["ant"] / FF, 4.0, places=6)
        midpoints = extraction.resistor_midpoints(EXTRACTED)
        self.assertEqual(set(midpoints), {"24.16"})
        self.assertAlmostEqual(midpoints["24.16"][0] / FF, 3.0, places=6)

    def test_extraction_of_other_nets_fails(self):
        with open(EXTRACTED) as stream:
            text = stream.read().replace("C8  txsh_n1  TXSH_VSS 43f", "C8  txsh_n1  VSS 43f")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "extracted.spice")
            with open(path, "w") as stream:
                stream.write(text)
            with self.assertRaises(InputError):
                extraction.wire_capacitances(path, geometry.read_core(CORE))

    def test_cut_capacitor_card_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "extracted.spice")
            with open(path, "w") as stream:
                stream.write(".subckt gastack_core TX RX ANT\nC0 ANT TX\n.ends gastack_core\n")
            with self.assertRaises(InputError):
                extraction.read_capacitors(path)

    def test_netlist_without_the_core_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "extracted.spice")
            with open(path, "w") as stream:
                stream.write(".subckt gastack_drv A B\nC0 A B 1f\n.ends gastack_drv\n")
            with self.assertRaises(InputError):
                extraction.read_capacitors(path)


class UnitCells(unittest.TestCase):

    def test_three_port_is_made_reciprocal(self):
        values = {("drain", "drain"): 3, ("drain", "source"): -1.2, ("source", "drain"): -0.8,
                  ("source", "source"): 2, ("well", "well"): 1, ("drain", "well"): -0.5,
                  ("well", "drain"): -0.5, ("source", "well"): -0.1, ("well", "source"): -0.3}
        matrix = unit.three_port(lambda row, column: values.get((row, column), 0))
        self.assertAlmostEqual(matrix[0, 1], -1.0)
        self.assertAlmostEqual(matrix[2, 1], -0.2)
        self.assertTrue(numpy.allclose(matrix, matrix.T))

    def test_missing_current_fails(self):
        with self.assertRaises(SimulationError):
            unit.currents({"i(va)": [1j]}, {"i(va)": [2j]}, ["va", "vb"])


# ==================================================================
# Parameter file
# ==================================================================
class ParameterFile(unittest.TestCase):

    def write(self, folder, content):
        path = os.path.join(folder, "parameters.json")
        with open(path, "w") as stream:
            stream.write(content if isinstance(content, str) else json.dumps(content))
        return path

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.json")
            parameters.save(path, known())
            loaded = parameters.load(path)
        self.assertAlmostEqual(switch.figures(loaded, 1e9)["il_tx_db"], 0.82785, places=4)

    def test_missing_file_fails(self):
        with self.assertRaises(InputError):
            parameters.load(os.path.join(CASES, "no_such_parameters.json"))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(InputError):
                parameters.load(self.write(folder, '{"port_ohm": 50, "stacks": {'))

    def test_missing_or_bad_figures_fail(self):
        cuts = [lambda table: table["stacks"]["txser"]["fets"][2]["off"].pop("coff_f"),
                lambda table: table["stacks"].pop("rxsh"),
                lambda table: table["wiring_ohm"].__setitem__("ant", "0.1"),
                lambda table: table["stacks"]["txsh"]["fets"][0]["on"].__setitem__("ron_ohm", -1.0),
                lambda table: table["stacks"]["rxser"]["across_f"].pop(),
                lambda table: table["stacks"]["txser"]["fets"][0]["on"]["conductance_s"].pop()]
        for cut in cuts:
            table = copy.deepcopy(known())
            cut(table)
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(InputError):
                    parameters.load(self.write(folder, table))

    def test_not_a_number_fails(self):
        table = known()
        table["pad_f"] = float("nan")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(InputError):
                parameters.load(self.write(folder, json.dumps(table)))


# ==================================================================
# Bench
# ==================================================================
class Bench(unittest.TestCase):

    def run_bench(self, settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        return subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=environment, cwd=ROOT)

    def test_outside_signoff_fails(self):
        done = self.run_bench({})
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("il_error_db", done.stdout)

    def test_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist_path = os.path.join(folder, "cells.spice")
            header = os.path.join(folder, "header.spice")
            with open(netlist_path, "w") as stream:
                stream.write("* no core here\n.subckt gastack_drv A B\n.ends gastack_drv\n")
            with open(header, "w") as stream:
                stream.write(".param vdd=1.8\n")
            done = self.run_bench({"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                                   "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": header,
                                   "SIGNOFF_NETLIST": netlist_path, "SIGNOFF_DIR": folder})
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("gastack_core", done.stderr)
        self.assertNotIn("il_error_db", done.stdout)


class Records(unittest.TestCase):

    def test_printed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "command.log")
            with open(path, "w") as stream:
                stream.write("il_error_db = 0.0017\nnote: not a figure\nmodel_il_db = 1.1227\n")
            self.assertEqual(records.printed(path), {"il_error_db": 0.0017, "model_il_db": 1.1227})
        with self.assertRaises(InputError):
            records.printed(os.path.join(CASES, "no_such.log"))

    def test_wideband_records_a_failed_run(self):
        with tempfile.TemporaryDirectory() as folder:
            out, results = os.path.join(folder, "runs"), os.path.join(folder, "results")
            os.makedirs(os.path.join(out, "tt"))
            with open(os.path.join(out, "tt.log"), "w") as stream:
                stream.write("model tt: the unit-cell run failed\n")
            done = subprocess.run([sys.executable, WIDEBAND, out, results], capture_output=True, text=True)
            with open(os.path.join(results, "wideband.rst")) as stream:
                summary = stream.read()
            with open(os.path.join(results, "wideband_tt.csv")) as stream:
                sweep = stream.read()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("the unit-cell run failed", summary)
        self.assertIn("failed", sweep)


if __name__ == "__main__":
    unittest.main()
