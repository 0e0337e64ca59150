# ------------------------------------------------------------------
# extraction.py   wire capacitances of the extracted core
# ------------------------------------------------------------------
import re
from collections import defaultdict

from model.netlist import subcircuit, value
from model.raw import InputError


def read_capacitors(path):
    """[(net, net, farads)] of the capacitors of the extracted gastack_core, nets in lower case."""
    _, body = subcircuit(path, "gastack_core")
    found = []
    for card in body:
        words = card.split()
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise InputError(f"{path}: capacitor card {card!r} is cut off")
        found.append((words[1].lower(), words[2].lower(), value(words[3])))
    if not found:
        raise InputError(f"{path}: gastack_core holds no capacitor, so it is not an extraction")
    return found


def floating(net, stacks):
    """True for a gate, body or deep n-well, which ride on their own FET at RF."""
    if net.endswith("_dnw"):
        return True
    return any(net in (fet.gate, fet.body) for stack in stacks.values() for fet in stack.fets)


def wire_capacitances(path, stacks):
    """Extracted capacitance of the RF nets.

    Returns {across: {(node, node): F} between the channel nodes of each FET,
    ground: {node: F} to every net that holds still at RF, well: {stack:
    {ground: F, channel: {node: F}}} of each deep n-well, unplaced: F between
    RF nets of no one FET}. Capacitance to gates and bodies is left to the
    unit cells, which hold those nodes."""
    channel = {node for stack in stacks.values() for node in stack.nodes}
    pairs = {}
    for stack in stacks.values():
        for drain, source in zip(stack.nodes, stack.nodes[1:]):
            pairs[frozenset((drain, source))] = (drain, source)
    across = defaultdict(float)
    ground = defaultdict(float)
    unplaced = 0.0
    well = {name: {"ground": 0.0, "channel": defaultdict(float)} for name in stacks}
    for a, b, farads in read_capacitors(path):
        for net, other in ((a, b), (b, a)):
            if net.endswith("_dnw") and net[:-4] in stacks:
                if other in channel:
                    well[net[:-4]]["channel"][other] += farads
                elif not floating(other, stacks):
                    well[net[:-4]]["ground"] += farads
        if a in channel and b in channel:
            key = pairs.get(frozenset((a, b)))
            if key:
                across[key] += farads
            else:
                unplaced += farads
            continue
        for node, other in ((a, b), (b, a)):
            if node in channel and other not in channel and not floating(other, stacks):
                ground[node] += farads
    missing = [key for key in pairs.values() if key not in across]
    if missing:
        raise InputError(f"{path} holds no capacitance across {missing[0][0]} to {missing[0][1]}, "
                         "so its nets are not the schematic's")
    for entry in well.values():
        entry["channel"] = dict(entry["channel"])
    return {"across": dict(across), "ground": dict(ground), "well": well, "unplaced": unplaced}


def resistor_midpoints(path):
    """Mean extracted capacitance to still nets of the nets inside the resistors, by piece length.

    The drawn resistors are chains of kit pieces, and a net of Magic's own
    name (a_...) that joins two pieces of one length is a midpoint. Returns
    {length text: (F per midpoint, count)}."""
    _, body = subcircuit(path, "gastack_core")
    lengths = defaultdict(list)
    for card in body:
        words = card.split()
        if words[0][0].upper() == "X" and len(words) >= 5 and "res_" in words[4]:
            length = re.search(r"\bl=(\S+)", card)
            for net in (words[1].lower(), words[2].lower()):
                if net.startswith("a_") and length:
                    lengths[net].append(length[1])
    totals = defaultdict(float)
    for a, b, farads in read_capacitors(path):
        for net, other in ((a, b), (b, a)):
            if net in lengths and not other.startswith("a_"):
                totals[net] += farads
    found = defaultdict(list)
    for net, pieces in lengths.items():
        if len(pieces) == 2 and pieces[0] == pieces[1]:
            found[pieces[0]].append(totals[net])
    return {length: (sum(values) / len(values), len(values)) for length, values in found.items()}
