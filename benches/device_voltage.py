#!/usr/bin/env python3
# ------------------------------------------------------------------
# device_voltage.py   largest device voltage in the bias blocks
# ------------------------------------------------------------------
"""Largest terminal-pair or well-junction voltage of the bias blocks' devices.

Usage: device_voltage.py DECK RAW VDD [BLOCK ...]

DECK is the netlist as simulated (with its .include files), RAW an ngspice
binary raw file of a transient that saved every node. Every MOSFET, diode and
MIM capacitor inside an instance of a BLOCK subcircuit (default gastack_drv,
gastack_shift and gastack_pump) is checked. Prints dev_ratio, the largest
voltage over VDD, and the device and terminal pair that set it. Prints also
dev_cross_ratio, the same over the devices whose terminals reach both above
and below VSS by a quarter of VDD, which are those that span the VDD and NEG
domains (a logic gate's own edge overshoot does not reach that far), or says
that no device does.
"""

import itertools
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.raw import InputError, read_raw  # noqa: E402

BLOCKS = ("gastack_drv", "gastack_shift", "gastack_pump")
DOMAIN = 0.25
GROUND = {"0", "gnd", "vss!"}

# Terminals of the kit devices, in instance order
TERMINALS = {
    "fet": ("d", "g", "s", "b"),
    "diode": ("a", "c"),
    "mim": ("c0", "c1"),
}


def kind_of(model):
    model = model.lower()
    if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        return "fet"
    if re.fullmatch(r"sky130_fd_pr__(model__parasitic__)?diode_\w+", model):
        return "diode"
    if re.fullmatch(r"sky130_fd_pr__cap_mim_m[34]_[12]", model):
        return "mim"
    return None


def netlist_lines(path, seen=()):
    """Lines of a SPICE file with continuations joined, comments dropped and
    project .include files read in. Kit model files are not read."""
    if not os.path.isfile(path):
        raise InputError(f"no netlist at {path}")
    with open(path, errors="replace") as stream:
        text = stream.read().replace("\r", "")
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        line = re.sub(r"\s\$(\s.*)?$|;.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        include = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include:
            name = os.path.join(os.path.dirname(path), include[1])
            if "/libs.tech/" not in name and name not in seen:
                yield from netlist_lines(name, (*seen, path))
            continue
        yield line


def read_netlist(path):
    """({subcircuit: (ports, [(instance, nodes, model)])}, top-level instances)."""
    subcircuits, top, inside = {}, [], None
    control = False
    for line in netlist_lines(path):
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        first = words[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        if control or not words:
            continue
        if first == ".subckt":
            if len(words) < 2:
                raise InputError(f"unreadable line: {line}")
            inside = words[1].lower()
            subcircuits[inside] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            inside = None
        elif first[0] == "x":
            if len(words) < 3:
                raise InputError(f"unreadable instance: {line}")
            entry = (first, [word.lower() for word in words[1:-1]], words[-1].lower())
            (subcircuits[inside][1] if inside else top).append(entry)
    if inside:
        raise InputError(f".subckt {inside} has no .ends")
    return subcircuits, top


def devices(subcircuits, top, blocks=BLOCKS):
    """[(path, kind, model, {terminal: node})] of every kit device under an
    instance of one of the blocks, with nodes written as ngspice names them."""
    found = []

    def resolve(node, mapping, prefix):
        if node in GROUND:
            return "0"
        return mapping.get(node, f"{prefix}{node}")

    def walk(instances, mapping, prefix, inside_block):
        for instance, nodes, model in instances:
            path = f"{prefix}{instance}"
            kind = kind_of(model)
            if kind and inside_block:
                terminals = TERMINALS[kind]
                if len(nodes) < len(terminals):
                    raise InputError(f"{path} has {len(nodes)} nodes, and a {kind} needs {len(terminals)}")
                nodes = {term: resolve(node, mapping, prefix) for term, node in zip(terminals, nodes)}
                found.append((path, kind, model, nodes))
            elif model in subcircuits:
                ports, children = subcircuits[model]
                if len(ports) != len(nodes):
                    raise InputError(f"{path} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                inner = {port: resolve(node, mapping, prefix) for port, node in zip(ports, nodes)}
                walk(children, inner, f"{path}.", inside_block or model in blocks)

    walk(top, {}, "", False)
    if not found:
        raise InputError(f"no device found under {', '.join(blocks)}")
    return found


def worst(found, waves):
    """(largest voltage, device path, terminal pair) over every device."""
    length = len(next(iter(waves.values())))
    zero = numpy.zeros(length)

    def wave(node):
        if node == "0":
            return zero
        if node not in waves:
            raise InputError(f"node {node} is not in the raw file")
        return waves[node]

    best = (-1.0, "", "")
    for path, kind, model, terminals in found:
        pairs = list(itertools.combinations(terminals, 2))
        # A PMOS body is an n-well on the substrate, so it is a junction too
        if kind == "fet" and "pfet" in model:
            pairs.append(("b", "substrate"))
        nodes = dict(terminals, substrate="0")
        for first, second in pairs:
            peak = float(numpy.max(numpy.abs(wave(nodes[first]) - wave(nodes[second]))))
            if peak > best[0]:
                best = (peak, path, f"{first}-{second}")
    return best


def crossing(found, waves, vdd):
    """The devices whose terminals reach both above +DOMAIN VDD and below -DOMAIN VDD."""
    spanning = []
    for entry in found:
        nodes = [node for node in entry[3].values() if node != "0"]
        if not all(node in waves for node in nodes):
            raise InputError(f"a node of {entry[0]} is not in the raw file")
        high = max([0.0] + [float(numpy.max(waves[node])) for node in nodes])
        low = min([0.0] + [float(numpy.min(waves[node])) for node in nodes])
        if high > DOMAIN * vdd and low < -DOMAIN * vdd:
            spanning.append(entry)
    return spanning


def main(argv):
    if len(argv) < 4:
        raise InputError(__doc__.strip())
    deck, raw, vdd = argv[1], argv[2], float(argv[3])
    blocks = tuple(name.lower() for name in argv[4:]) or BLOCKS
    subcircuits, top = read_netlist(deck)
    found = devices(subcircuits, top, blocks)
    waves = read_raw(raw)
    peak, path, pair = worst(found, waves)
    print(f"dev_peak_v = {peak:.4f}")
    print(f"dev_ratio = {peak / vdd:.4f}")
    print(f"worst device: {path} {pair}{when(found, waves, path, pair)}")
    spanning = crossing(found, waves, vdd)
    if not spanning:
        print("no device spans the VDD and NEG domains, so dev_cross_ratio is not printed")
        return
    cross_peak, cross_path, cross_pair = worst(spanning, waves)
    print(f"dev_cross_ratio = {cross_peak / vdd:.4f}")
    print(f"worst crossing device: {cross_path} {cross_pair}{when(found, waves, cross_path, cross_pair)}")


def when(found, waves, path, pair):
    """ ' at T us', the time of a device pair's peak, where the raw file has a time."""
    if "time" not in waves:
        return ""
    first, second = pair.split("-")
    nodes = dict(next(entry[3] for entry in found if entry[0] == path), substrate="0")
    length = len(waves["time"])
    wave = lambda node: numpy.zeros(length) if node == "0" else waves[node]
    swing = numpy.abs(wave(nodes[first]) - wave(nodes[second]))
    return f" at {waves['time'][int(numpy.argmax(swing))] * 1e6:.4f} us"


if __name__ == "__main__":
    try:
        main(sys.argv)
    except InputError as error:
        print(f"device_voltage: {error}", file=sys.stderr)
        sys.exit(1)
