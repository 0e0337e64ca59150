#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_agreement.py   switch model against the transistors
# ------------------------------------------------------------------
"""Usage: python3 benches/model_agreement.py

A command bench: signoff runs it once a corner with SIGNOFF_HEADER,
SIGNOFF_NETLIST (the extracted core, the arm drivers and their shifters)
and SIGNOFF_DIR set. It runs the unit cells, builds the model's parameters,
writes them to SIGNOFF_DIR/parameters.json, simulates the switch's
insertion loss on transistors as the rf bench does, and prints both with
il_error_db, the larger of the two paths' differences.

Both sides are read at one AC point, 2.45 GHz, TX to ANT in TX mode and
ANT to RX in RX mode. The figure fails when the two differ by more than
the limit, as when the built switch is not the circuit the model reads
from cells/gastack_core.spice (a line swapped in the wrapper, a resistor
or capacitor the model leaves out), and a failed unit or transistor run
fails the bench."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import extraction, geometry, parameters, switch, unit  # noqa: E402
from model.raw import InputError, read_raw  # noqa: E402
from model.spice import SimulationError, simulate  # noqa: E402

CORE = os.path.join(ROOT, "cells", "gastack_core.spice")
SWITCH = os.path.join(ROOT, "cells", "gastack_switch.spice")
PUMP = os.path.join(ROOT, "cells", "gastack_pump.spice")
RF_BENCH = os.path.join(ROOT, "benches", "rf.sp")
ARMS = os.path.join(ROOT, "benches", "include", "arms.spice")
WIRING = os.path.join(ROOT, "build", "layout", "gastack_core_wiring.spice")


# ==================================================================
# Transistors
# ==================================================================
TRANSISTORS = """gastack switch loss on transistors
.include {header}
.include {netlist}
.include {wiring}
.include {switch}

.param neg_level = {{-{neg_ratio}*vdd}}
.param txmode = 1
.param a_on   = {{txmode}}

Vvdd  vdd 0 {{vdd}}
Vneg  neg_s 0 {{neg_level}}
Rneg  neg_s neg 100
.include {arms}

Vtx   tx_src  0 dc 0 ac {{txmode}}
Vant  ant_src 0 dc 0 ac {{1 - txmode}}
Vrx   rx_src  0 dc 0 ac 0
Rtx   tx_src  tx  {port_ohm}
Rant  ant_src ant {port_ohm}
Rrx   rx_src  rx  {port_ohm}
Ctx   tx  0 {pad_f}
Cant  ant 0 {pad_f}
Crx   rx  0 {pad_f}

Xdut  tx rx ant ga ba gb bb vdd 0 gastack_switch

.control
option num_threads=1
save v(tx) v(rx) v(ant)
ac lin 1 {frequency} {frequency}
write transistors_tx.raw v(tx) v(rx) v(ant)
alterparam txmode = 0
reset
ac lin 1 {frequency} {frequency}
write transistors.raw v(tx) v(rx) v(ant)
.endc
.end
"""


def wrapper(folder):
    """cells/gastack_switch.spice without its includes, which the deck gives itself.

    The extracted core comes from SIGNOFF_NETLIST, so the wrapper's own
    include of the schematic core must not be read."""
    with open(SWITCH) as stream:
        kept = [line for line in stream if not line.lower().startswith(".include")]
    path = os.path.join(folder, "switch.spice")
    with open(path, "w") as stream:
        stream.writelines(kept)
    return path


def transistors(folder, header, netlist, bench):
    """{il_tx_db, il_rx_db, iso_tx_db, iso_rx_db} of the switch on transistors."""
    port_ohm, pad_f, neg_ratio = bench
    text = TRANSISTORS.format(header=header, netlist=netlist, wiring=WIRING, switch=wrapper(folder),
                              arms=ARMS, neg_ratio=neg_ratio, port_ohm=port_ohm, pad_f=pad_f,
                              frequency=unit.FREQUENCY)
    received = simulate(folder, "transistors", text)
    try:
        sent = read_raw(os.path.join(folder, "transistors_tx.raw"))
    except InputError as error:
        raise SimulationError(str(error)) from None
    for waves in (sent, received):
        if abs(waves["frequency"][0].real / unit.FREQUENCY - 1) > 1e-6:
            raise SimulationError("the transistor run wrote no point at the model's frequency")
    return {"il_tx_db": switch.loss_db(2 * sent["ant"][0]), "iso_tx_db": switch.loss_db(2 * sent["rx"][0]),
            "il_rx_db": switch.loss_db(2 * received["rx"][0]), "iso_rx_db": switch.loss_db(2 * received["tx"][0])}


# ==================================================================
# Model
# ==================================================================
def corner():
    found = {}
    for key in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        text = os.environ.get(f"SIGNOFF_{key}")
        if not text:
            raise InputError(f"SIGNOFF_{key} is not set; the bench runs under signoff")
        found[key.lower()] = text
    return found


def build_model(folder, header, netlist, bench, where):
    stacks = geometry.read_core(CORE)
    models = geometry.read_junctions(SWITCH, stacks)
    pump = geometry.read_pump(PUMP)
    midpoints = extraction.resistor_midpoints(netlist)
    wires = extraction.wire_capacitances(netlist, stacks)
    measured = unit.run(folder, header, CORE, WIRING, stacks, models, pump, bench[2], midpoints)
    built = parameters.assemble(where, stacks, measured, wires, bench[:2], bench[2])
    built["midpoint_f"] = {length: entry[0] for length, entry in midpoints.items()}
    return parameters.check(built, "the model's parameters")


def main():
    try:
        setting = corner()
        folder, header, netlist = setting["dir"], setting["header"], setting["netlist"]
        where = {"name": setting["corner"], "process": setting["process"],
                 "vdd": float(setting["vdd"]), "temp": float(setting["temp"])}
        bench = geometry.read_bench(RF_BENCH)
        built = build_model(folder, header, netlist, bench, where)
        parameters.save(os.path.join(folder, "parameters.json"), built)
        predicted = switch.figures(built, unit.FREQUENCY)
        terms = switch.budget(built, unit.FREQUENCY, "tx")
        simulated = transistors(folder, header, netlist, bench)
    except (InputError, SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # Figures
    worst, errors = switch.agreement(predicted, simulated)
    series, shunt = built["stacks"]["txser"]["fets"][0], built["stacks"]["txsh"]["fets"][0]
    lines = [("il_error_db", worst),
             ("il_tx_error_db", errors["tx"]),
             ("il_rx_error_db", errors["rx"]),
             ("model_il_db", predicted["il_db"]),
             ("transistor_il_db", max(simulated["il_tx_db"], simulated["il_rx_db"])),
             ("model_il_tx_db", predicted["il_tx_db"]),
             ("transistor_il_tx_db", simulated["il_tx_db"]),
             ("model_il_rx_db", predicted["il_rx_db"]),
             ("transistor_il_rx_db", simulated["il_rx_db"]),
             ("model_il_tx_series_db", terms["series"]),
             ("model_il_tx_conductance_db", terms["conductance"]),
             ("model_il_tx_capacitance_db", terms["capacitance"]),
             ("model_il_tx_rest_db", terms["rest"]),
             ("model_shunt_ff", terms["shunt_f"] * 1e15),
             ("model_iso_db", predicted["iso_tx_db"]),
             ("transistor_iso_db", simulated["iso_tx_db"]),
             ("ron_series_ohm", series["on"]["ron_ohm"]),
             ("ron_shunt_ohm", shunt["on"]["ron_ohm"]),
             ("ron_ohm_mm", series["on"]["ron_ohm_mm"]),
             ("coff_series_ff", series["off"]["coff_f"] * 1e15),
             ("coff_shunt_ff", shunt["off"]["coff_f"] * 1e15),
             ("coff_ff_per_mm", series["off"]["coff_f_per_mm"] * 1e15)]
    for name, figure in lines:
        print(f"{name} = {figure:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
