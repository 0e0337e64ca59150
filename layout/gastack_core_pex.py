# ------------------------------------------------------------------
# gastack_core_pex.py   the core's extracted netlist for simulation
# ------------------------------------------------------------------
"""Usage: python3 layout/gastack_core_pex.py MAGIC JUNCTIONS SCHEMATIC OUT

Reads Magic's flat extraction of the core, merges each FET's fingers
into one device with nf, takes Magic's fixed area terms of the well
junctions out of their capacitors, and writes .subckt gastack_core with
the schematic's ports.
"""

import re
import sys
from collections import defaultdict

AREA_FARADS = 0.12e-15  # per um2, Magic's value for every well junction
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALES[match[2]]


def node(name):
    return name.replace("#", "").replace("/", "_")


def lines_of(path):
    joined = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def schematic_ports(path):
    for line in lines_of(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "gastack_core":
            return words[2:]
    raise ValueError(f"{path} has no .subckt gastack_core")


def main(magic, junctions, schematic, out):
    ports = schematic_ports(schematic)
    wells = {}
    for line in open(junctions):
        kind, a, b, area = line.split()
        if kind != "junction":
            raise ValueError(f"unexpected line in {junctions}: {line.strip()}")
        wells[frozenset((a, b))] = float(area) * AREA_FARADS

    # Fingers of one FET share model, length, gate, body and the pair of
    # source and drain nets.
    fets = defaultdict(lambda: defaultdict(float))
    order, others, capacitors = [], [], []
    nets = set()
    for line in lines_of(magic):
        words = line.split()
        name = words[0]
        if name[0] in "Xx" and words[-1].startswith("l=") and "nfet" in line:
            pins = [node(word) for word in words[1:5]]
            nets.update(pins)
            values = dict(word.split("=") for word in words[6:])
            key = (words[5], values["l"], pins[1], pins[3], tuple(sorted((pins[0], pins[2]))))
            if key not in fets:
                order.append(key)
            fet = fets[key]
            fet["nf"] += 1
            fet["w"] += float(values["w"])
            for net, area, perimeter in ((pins[0], "ad", "pd"), (pins[2], "as", "ps")):
                side = "d" if net == key[4][0] else "s"
                fet["a" + side] += float(values[area])
                fet["p" + side] += float(values[perimeter])
        elif name[0] in "Xx":
            model = next(n for n, word in enumerate(words) if word.startswith("sky130_"))
            pins = [node(word) for word in words[1:model]]
            nets.update(pins)
            others.append(" ".join([name, *pins, *words[model:]]))
        elif name[0] in "Cc":
            a, b, value = node(words[1]), node(words[2]), farads(words[3])
            nets.update((a, b))
            taken = wells.pop(frozenset((a, b)), 0.0)
            if value - taken < -1e-18:
                raise ValueError(f"{a} to {b} holds {value:.4g} F, less than its junction's {taken:.4g} F")
            if value - taken > 1e-18:
                capacitors.append((a, b, value - taken))
        elif name.lower() not in (".subckt", ".ends", ".end"):
            raise ValueError(f"unexpected line in {magic}: {line}")
    if wells:
        raise ValueError(f"no capacitor found for the junctions {sorted(map(sorted, wells))}")
    # Fail on a port that is no net of the extraction, such as one whose
    # label Magic lost, because it would be written unconnected.
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"ports with no net in {magic}: {' '.join(missing)}")

    text = ["* gastack_core, extracted by Magic with the well junctions taken out",
            "* Written by layout/gastack_core_pex.py; gastack_switch adds the kit's diodes.",
            f".subckt gastack_core {' '.join(ports)}"]
    for n, key in enumerate(order):
        model, length, gate, body, (drain, source) = key
        fet = fets[key]
        text.append(f"XM{n} {drain} {gate} {source} {body} {model} w={fet['w']:.6g} l={length} nf={fet['nf']:.0f} "
                    f"ad={fet['ad']:.6g} as={fet['as']:.6g} pd={fet['pd']:.6g} ps={fet['ps']:.6g}")
    text += others
    # Magic writes the capacitors in an order that changes from run to run,
    # and the order of a netlist sets ngspice's matrix and so the rounding of
    # every run; sorted, the same layout gives the same netlist.
    capacitors = sorted((min(a, b), max(a, b), value) for a, b, value in capacitors)
    text += [f"C{n} {a} {b} {value:.6g}" for n, (a, b, value) in enumerate(capacitors)]
    text += [".ends gastack_core", ""]
    with open(out, "w") as file:
        file.write("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
