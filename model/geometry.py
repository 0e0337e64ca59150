# ------------------------------------------------------------------
# geometry.py   stacks, wells, pads and pump of the schematics
# ------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from model.netlist import cards, parameters, subcircuit, value
from model.raw import InputError

PORTS = ("tx", "rx", "ant")
STACKS = ("txser", "rxsh", "rxser", "txsh")


@dataclass
class Fet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict


@dataclass
class Stack:
    name: str
    arm: str = ""
    fets: list = field(default_factory=list)
    gate_resistor: str = ""
    body_resistor: str = ""
    channel_resistor: str = ""
    well_resistor: str = ""
    compensation: dict = field(default_factory=dict)
    junction: dict = field(default_factory=dict)
    well: dict = field(default_factory=dict)

    @property
    def kind(self):
        return "series" if "ser" in self.name else "shunt"

    @property
    def nodes(self):
        """Channel nodes from the port end, both ends included."""
        return [self.fets[0].drain] + [fet.source for fet in self.fets]

    @property
    def width_um(self):
        return float(self.fets[0].sizes["w"])


def stack_of(node):
    match = re.match(r"(txser|rxser|txsh|rxsh)_", node.lower())
    return match[1] if match else None


# ==================================================================
# Core schematic
# ==================================================================
def read_core(path):
    """{stack name: Stack} of .subckt gastack_core, FETs in order from the port end."""
    _, body = subcircuit(path, "gastack_core")
    stacks = {name: Stack(name) for name in STACKS}
    resistors = []
    for card in body:
        words = card.split()
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and "nfet" in words[5]:
            stack = stacks.get(stack_of(words[2]) or "")
            if stack is None:
                raise InputError(f"{path}: {words[0]} gate {words[2]} is in no stack")
            sizes = parameters(words[6:])
            if not {"w", "l", "nf"} <= set(sizes):
                raise InputError(f"{path}: {words[0]} has no w, l or nf")
            stack.fets.append(Fet(words[0], words[1].lower(), words[2].lower(), words[3].lower(),
                                  words[4].lower(), words[5], sizes))
        elif kind == "X" and len(words) >= 5 and "cap_mim" in words[3]:
            stack = stacks.get(stack_of(words[1]) or stack_of(words[2]) or "")
            if stack is None:
                raise InputError(f"{path}: {words[0]} is across no stack")
            stack.compensation[(words[1].lower(), words[2].lower())] = (words[3], parameters(words[4:]))
        elif kind == "X" and len(words) == 5:
            resistors.append(words)

    for stack in stacks.values():
        if not stack.fets:
            raise InputError(f"{path} holds no FET of the {stack.name} stack")
        order_chain(stack, path)

    # Resistors by what they join
    for words in resistors:
        a, b, cell = words[1].lower(), words[2].lower(), words[4]
        stack = stacks.get(stack_of(a) or stack_of(b) or "")
        if stack is None:
            continue
        gates = {fet.gate for fet in stack.fets}
        bodies = {fet.body for fet in stack.fets}
        channel = set(stack.nodes)
        if a in gates or b in gates:
            role = "gate_resistor"
        elif a in bodies or b in bodies:
            role = "body_resistor"
        elif a in channel and b in channel:
            role = "channel_resistor"
        elif a.endswith("_dnw") or b.endswith("_dnw"):
            role = "well_resistor"
        else:
            raise InputError(f"{path}: {words[0]} joins {a} and {b}")
        previous = getattr(stack, role)
        if previous and previous != cell:
            raise InputError(f"{path}: the {stack.name} stack mixes {previous} and {cell}")
        setattr(stack, role, cell)
        if role == "gate_resistor":
            line = b if a in gates else a
            stack.arm = {"ga": "A", "gb": "B"}.get(line, "")
            if not stack.arm:
                raise InputError(f"{path}: the {stack.name} gates go to {line}, not GA or GB")

    for stack in stacks.values():
        for role in ("gate_resistor", "body_resistor", "channel_resistor", "well_resistor"):
            if not getattr(stack, role):
                raise InputError(f"{path}: the {stack.name} stack has no {role.replace('_', ' ')}")
    return stacks


def order_chain(stack, path):
    """Check that the FETs chain drain to source from a port or the cold-end pin."""
    for before, after in zip(stack.fets, stack.fets[1:]):
        if before.source != after.drain:
            raise InputError(f"{path}: {before.name} and {after.name} of the {stack.name} stack do not chain")
    hot, cold = stack.fets[0].drain, stack.fets[-1].source
    if hot not in PORTS or not (cold in PORTS or cold == f"{stack.name}_vss"):
        raise InputError(f"{path}: the {stack.name} stack ends on {hot} and {cold}")


def resistor_pieces(path, cell):
    """[(model, parameters)] of the kit resistors in series in CELL."""
    _, body = subcircuit(path, cell)
    pieces = []
    for card in body:
        words = card.split()
        if words[0][0].upper() != "X" or "res" not in words[4]:
            raise InputError(f"{path}: {cell} holds {words[0]}, not a kit resistor")
        pieces.append((words[4], parameters(words[5:])))
    return pieces


# ==================================================================
# Well junctions of the switch wrapper
# ==================================================================
def read_junctions(path, stacks):
    """Fill each stack's body junction (model, area, pj) and well diode (model, area, perim).

    Returns the wrapper's own diode model cards, which the unit cells need."""
    _, body = subcircuit(path, "gastack_junctions")
    models = [card for card in body if card.lower().startswith(".model")]
    for card in body:
        words = card.split()
        head = words[0][0].upper()
        if head == "D":
            stack = stack_of(words[1])
            if stack not in stacks:
                raise InputError(f"{path}: {words[0]} is on no stack body")
            found = {"model": words[3], **{key: value(text) for key, text in parameters(words[4:]).items()}}
            if stacks[stack].junction and stacks[stack].junction != found:
                raise InputError(f"{path}: the {stack} bodies have unequal junctions")
            stacks[stack].junction = found
        elif head == "X":
            stack = stack_of(words[2])
            if stack not in stacks:
                raise InputError(f"{path}: {words[0]} is on no deep n-well")
            stacks[stack].well = {"model": words[3],
                                  **{key: value(text) for key, text in parameters(words[4:]).items()}}
    for stack in stacks.values():
        if not stack.junction or not stack.well:
            raise InputError(f"{path} gives the {stack.name} stack no body junction or well diode")
    return models


# ==================================================================
# Ports of the benches and the pump
# ==================================================================
def read_bench(path):
    """(port resistance, pad capacitance, depth of NEG over VDD) of an RF bench.

    Every port must have the same resistance and pad, and the deck must set
    its rail as .param neg_level = {-RATIO*vdd}."""
    resistance, capacitance, ratio = {}, {}, None
    for card in cards(path):
        words = card.split()
        rail = re.fullmatch(r"\.param\s+neg_level\s*=\s*\{\s*-\s*([0-9.]+)\s*\*\s*vdd\s*\}", card, re.I)
        if rail:
            ratio = float(rail[1])
        if len(words) != 4:
            continue
        name, a, b = words[0].lower(), words[1].lower(), words[2].lower()
        if name[0] == "r" and b in PORTS:
            resistance[b] = value(words[3])
        elif name[0] == "c" and a in PORTS and b == "0":
            capacitance[a] = value(words[3])
    if set(resistance) != set(PORTS) or set(capacitance) != set(PORTS):
        raise InputError(f"{path} does not give every port a resistance and a pad capacitor")
    if len(set(resistance.values())) != 1 or len(set(capacitance.values())) != 1:
        raise InputError(f"{path} gives its ports unequal resistances or pads")
    if ratio is None:
        raise InputError(f"{path} sets no neg_level as a share of vdd")
    return resistance["tx"], capacitance["tx"], ratio


def read_pump(path):
    """{flying, reservoir: (cap model, parameters)} of gastack_pump."""
    _, body = subcircuit(path, "gastack_pump")
    found = {}
    for card in body:
        words = card.split()
        if words[0][0].upper() != "X" or len(words) < 4 or "cap_mim" not in words[3]:
            continue
        pins = {words[1].upper(), words[2].upper()}
        if pins == {"NEG", "VSS"}:
            found["reservoir"] = (words[3], parameters(words[4:]))
        elif pins & {"F1", "F2"}:
            found.setdefault("flying", (words[3], parameters(words[4:])))
    if set(found) != {"flying", "reservoir"}:
        raise InputError(f"{path} has no flying capacitor or no reservoir")
    return found
