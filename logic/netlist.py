# ------------------------------------------------------------------
# netlist.py   the simulated netlist against the cell's SPICE netlist
# ------------------------------------------------------------------
import collections
import os
import re

from logic.figures import InputError

SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}


def kit_pins(text):
    """Pin order of every subcircuit in a SPICE library."""
    text = text.replace("\n+", " ")
    return {name: [word for word in rest.split() if "=" not in word]
            for name, rest in re.findall(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text)}


def spice_cells(text, top, pins):
    """(ports, {(cell, ((pin, port or ""), ...)): count}) of subcircuit TOP."""
    text = text.replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(top)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise InputError(f"no subcircuit {top} in the SPICE netlist")
    ports = [word for word in found[1].split() if word not in ("VDD", "VSS")]
    cells = collections.Counter()
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X"):
            raise InputError(f"{top} holds more than kit cells: {line!r}")
        kind, nodes = words[-1], words[1:-1]
        if kind not in pins or len(pins[kind]) != len(nodes):
            raise InputError(f"{kind} in {top} does not match the kit's pins")
        cells[kind, tuple(sorted((pin, node if node in ports else "")
                                 for pin, node in zip(pins[kind], nodes) if pin not in SUPPLY_PINS))] += 1
    return ports, cells


def verilog_cells(text, top):
    """The same of module TOP in a mapped Verilog netlist."""
    found = re.search(rf"(?ms)^\s*module\s+{re.escape(top)}\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule", text)
    if not found:
        raise InputError(f"no module {top} in the Verilog netlist")
    ports = [word.strip() for word in found[1].split(",") if word.strip()]
    body = found[2]
    if re.search(r"(?m)^\s*assign\b", body):
        raise InputError(f"{top} joins nets by assign, which its SPICE form cannot hold")
    cells = collections.Counter()
    for kind, connections in re.findall(r"(?ms)^\s*(sky130_\w+)\s+\S+\s*\((.*?)\)\s*;", body):
        joined = re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections)
        cells[kind, tuple(sorted((pin, net if net in ports else "")
                                 for pin, net in joined if pin not in SUPPLY_PINS))] += 1
    if not cells:
        raise InputError(f"{top} holds no kit cells")
    return ports, cells


def check_same(spice_text, verilog_text, kit_text, top):
    """Raise InputError unless both netlists hold the same ports and the
    same cells with the same port connections."""
    spice_ports, spice = spice_cells(spice_text, top, kit_pins(kit_text))
    verilog_ports, verilog = verilog_cells(verilog_text, top)
    if sorted(spice_ports) != sorted(verilog_ports):
        raise InputError(f"{top} has ports {spice_ports} in SPICE and {verilog_ports} in Verilog")
    if spice != verilog:
        extra = sorted(set((spice - verilog).elements()) | set((verilog - spice).elements()))
        raise InputError(f"{top} differs between SPICE and Verilog, first at {extra[0][0]}")


def check_cell(root, top="gastack_ctrl"):
    """The mapped Verilog netlist against the cell that sign-off holds
    ($SIGNOFF_NETLIST, or the built SPICE netlist outside sign-off)."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                       "spice", "sky130_fd_sc_hd.spice")
    spice = os.environ.get("SIGNOFF_NETLIST", os.path.join(root, "build", "logic", f"{top}.spice"))
    verilog = os.path.join(root, "build", "logic", f"{top}.v")
    texts = []
    for path in (spice, verilog, kit):
        if not os.path.isfile(path):
            raise InputError(f"no {path}")
        with open(path, errors="replace") as stream:
            texts.append(stream.read())
    check_same(*texts, top)
