# ------------------------------------------------------------------
# parameters.py   the model's parameters of one corner
# ------------------------------------------------------------------
import json
import math
import os

from model.raw import InputError

PORTS = ("tx", "rx", "ant")
STACKS = ("txser", "rxsh", "rxser", "txsh")


# ==================================================================
# Assembly
# ==================================================================
def assemble(corner, stacks, measured, wires, ports, neg_ratio):
    """The model's parameters from the schematic's stacks, the unit cells and the extraction.

    corner is {name, process, vdd, temp}; ports is (port resistance, pad
    capacitance) of the benches."""
    port_ohm, pad_f = ports
    built = {"corner": corner, "port_ohm": port_ohm, "pad_f": pad_f,
             "neg_ratio": neg_ratio, "wiring_ohm": measured["wiring_ohm"],
             "ports_f": {port: wires["ground"].get(port, 0.0) for port in PORTS},
             "unplaced_f": wires["unplaced"], "stacks": {}, "unit": measured["fets"],
             "pump": {"flying_f": measured["capacitors_f"]["pump_flying"],
                      "reservoir_f": measured["capacitors_f"]["pump_reservoir"]}}
    cells = {}
    for label, entry in measured["fets"].items():
        for index in entry["fets"]:
            cells[(entry["stack"], index)] = entry
    for name, stack in stacks.items():
        nodes = stack.nodes
        compensation = [measured["capacitors_f"].get(f"{name}_across{index}", 0.0) for index in range(len(nodes) - 1)]
        extracted = [wires["across"][(a, b)] for a, b in zip(nodes, nodes[1:])]
        built["stacks"][name] = {
            "name": name, "arm": stack.arm, "kind": stack.kind, "nodes": nodes,
            "fets": [{"on": cells[(name, index)]["on"], "off": cells[(name, index)]["off"],
                      "width_um": cells[(name, index)]["width_um"]} for index in range(len(stack.fets))],
            "compensation_f": compensation, "extracted_across_f": extracted,
            "across_f": [a + b for a, b in zip(compensation, extracted)],
            "node_f": [0.0 if node in PORTS else wires["ground"].get(node, 0.0) for node in nodes],
            "well_s": measured["wells"][name]["rf"][0],
            "well_f": measured["wells"][name]["rf"][1] + wires["well"][name]["ground"],
            "spur_well_s": measured["wells"][name]["spur"][0],
            "spur_well_f": measured["wells"][name]["spur"][1] + wires["well"][name]["ground"],
            "well_channel_f": [wires["well"][name]["channel"].get(node, 0.0) for node in nodes],
            "gate_ohm": measured["resistors_ohm"][f"{name}_gate"],
            "body_ohm": measured["resistors_ohm"][f"{name}_body"]}
    return built


# ==================================================================
# File
# ==================================================================
def save(path, parameters):
    with open(path, "w") as stream:
        json.dump(parameters, stream, indent=1, sort_keys=True)
        stream.write("\n")


def number(holder, key, where, positive=True):
    try:
        found = holder[key]
    except (KeyError, IndexError, TypeError):
        raise InputError(f"{where} has no {key}") from None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise InputError(f"{where}: {key} is not a number")
    if positive and found <= 0:
        raise InputError(f"{where}: {key} is {found}, not above zero")
    return found


def check(parameters, where):
    """Raise InputError unless PARAMETERS hold every figure the model reads."""
    if not isinstance(parameters, dict):
        raise InputError(f"{where} is not a table of parameters")
    for key in ("port_ohm", "pad_f", "neg_ratio"):
        number(parameters, key, where)
    for group, keys in (("wiring_ohm", PORTS + ("txsh", "rxsh")), ("ports_f", PORTS),
                        ("pump", ("flying_f", "reservoir_f"))):
        holder = parameters.get(group)
        if not isinstance(holder, dict):
            raise InputError(f"{where} has no {group}")
        for key in keys:
            number(holder, key, f"{where} {group}", positive=group != "ports_f")
    if not isinstance(parameters.get("corner"), dict) or "name" not in parameters["corner"]:
        raise InputError(f"{where} names no corner")
    stacks = parameters.get("stacks")
    if not isinstance(stacks, dict) or set(stacks) != set(STACKS):
        raise InputError(f"{where} does not hold the four stacks")
    for name, stack in stacks.items():
        place = f"{where} stack {name}"
        fets = stack.get("fets")
        if not isinstance(fets, list) or not fets:
            raise InputError(f"{place} has no FETs")
        count = len(fets)
        for key in ("across_f", "node_f"):
            if not isinstance(stack.get(key), list) or len(stack[key]) != count + (key == "node_f"):
                raise InputError(f"{place}: {key} does not fit {count} FETs")
            for index in range(len(stack[key])):
                number(stack[key], index, f"{place} {key}", positive=False)
        if stack.get("arm") not in ("A", "B"):
            raise InputError(f"{place} is on no arm")
        for key in ("gate_ohm", "body_ohm", "well_s", "well_f", "spur_well_s", "spur_well_f"):
            number(stack, key, place)
        if not isinstance(stack.get("well_channel_f"), list) or len(stack["well_channel_f"]) != count + 1:
            raise InputError(f"{place}: well_channel_f does not fit {count} FETs")
        for index in range(count + 1):
            number(stack["well_channel_f"], index, f"{place} well_channel_f", positive=False)
        for index, fet in enumerate(fets):
            spot = f"{place} FET {index + 1}"
            for state, keys in (("on", ("ron_ohm",)), ("off", ("coff_f", "goff_s", "gate_channel_f",
                                                            "gate_total_f", "body_channel_f",
                                                            "body_total_f", "gate_drain_share",
                                                            "body_drain_share"))):
                if not isinstance(fet.get(state), dict):
                    raise InputError(f"{spot} has no {state} state")
                for key in keys:
                    number(fet[state], key, f"{spot} {state}", positive=key != "goff_s")
                for key in ("conductance_s", "capacitance_f", "spur_conductance_s", "spur_capacitance_f"):
                    matrix = fet[state].get(key)
                    if not isinstance(matrix, (list, tuple)) or len(matrix) != 3:
                        raise InputError(f"{spot} {state} has no 3 by 3 {key}")
                    for row in matrix:
                        if not isinstance(row, (list, tuple)) or len(row) != 3:
                            raise InputError(f"{spot} {state} has no 3 by 3 {key}")
                        for column in range(3):
                            number(row, column, f"{spot} {state} {key}", positive=False)
    return parameters


def load(path):
    if not os.path.isfile(path):
        raise InputError(f"no parameter file at {path}")
    with open(path) as stream:
        try:
            parameters = json.load(stream)
        except json.JSONDecodeError as error:
            raise InputError(f"{path} is not JSON: {error}") from None
    return check(parameters, path)
