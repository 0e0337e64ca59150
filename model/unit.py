# ------------------------------------------------------------------
# unit.py   unit-cell decks of the switch FETs and passives
# ------------------------------------------------------------------
import math
import os

import numpy

from model.geometry import resistor_pieces
from model.raw import InputError, read_raw
from model.spice import SimulationError, simulate

FREQUENCY = 2.45e9
SPUR_FREQUENCY = 50e6
WIRES = ("tx", "rx", "ant", "txsh", "rxsh")
STATES = ("on", "off")
TERMINALS = ("drain", "source", "well")


def levels(state):
    """(gate, body) source nodes of the driver levels in each state."""
    return ("vdd", "0") if state == "on" else ("neg", "neg")


# ==================================================================
# Deck
# ==================================================================
def across_index(stack, nodes):
    """Index of the FET that a capacitor between NODES spans."""
    for index, pair in enumerate(zip(stack.nodes, stack.nodes[1:])):
        if set(pair) == set(nodes):
            return index
    raise InputError(f"the {stack.name} capacitor from {nodes[0]} to {nodes[1]} spans no one FET")


def cell_lines(label, fet, stack, state, drive):
    """One FET with its own resistors and body junction, driven at one terminal.

    The cell's terminals are its drain, its source and its well (the deep
    n-well side of the body junction). drive names the terminal driven at
    1 V while the other two are held, or gate or body for that node driven
    directly with all three held."""
    gate_level, body_level = levels(state)
    sizes = " ".join(f"{key}={text}" for key, text in fet.sizes.items())
    junction = stack.junction
    lines = [f"* {label}",
             f"XM{label} d{label} g{label} s{label} b{label} {fet.model} {sizes}",
             f"XRD{label} d{label} s{label} 0 {stack.channel_resistor}",
             f"DJ{label} b{label} w{label} {junction['model']} area={junction['area']} pj={junction['pj']}"]
    if drive == "gate":
        lines.append(f"VG{label} g{label} {gate_level} dc 0 ac 1")
    else:
        lines.append(f"XRG{label} g{label} {gate_level} 0 {stack.gate_resistor}")
    if drive == "body":
        lines.append(f"VB{label} b{label} {body_level} dc 0 ac 1")
    else:
        lines.append(f"XRB{label} b{label} {body_level} 0 {stack.body_resistor}")
    for terminal, node in (("drain", "0"), ("source", "0"), ("well", "vdd")):
        letter = terminal[0].upper()
        lines.append(f"V{letter}{label} {letter.lower()}{label} {node} dc 0 ac {1 if drive == terminal else 0}")
    return lines


def well_lines(stack):
    """The deep n-well of a stack, its diode to the substrate and its resistor to VDD."""
    label = f"{stack.name}_well"
    well = stack.well
    return [f"* {label}",
            f"XDW{label} 0 w{label} {well['model']} area={well['area']} perim={well['perim']}",
            f"XRW{label} w{label} vdd 0 {stack.well_resistor}",
            f"VW{label} w{label} vdd dc 0 ac 1"]


def fet_kinds(stacks):
    """{label: (stack, FET, FET indices)}, one label for each FET shape of a stack."""
    kinds = {}
    for stack in stacks.values():
        shapes = {}
        for index, fet in enumerate(stack.fets):
            shapes.setdefault((fet.model, tuple(sorted(fet.sizes.items()))), []).append(index)
        for number, indices in enumerate(shapes.values()):
            kinds[f"{stack.name}{number}"] = (stack, stack.fets[indices[0]], indices)
    return kinds


def resistor_cell(core, cell, midpoints):
    """A resistor cell of the core, its pieces as drawn, with the extracted capacitance of each midpoint."""
    pieces = resistor_pieces(core, cell)
    lines = [f".subckt {cell} A B SUB"]
    for index, (model, sizes) in enumerate(pieces):
        start = "A" if index == 0 else f"m{index}"
        end = "B" if index == len(pieces) - 1 else f"m{index + 1}"
        text = " ".join(f"{key}={value}" for key, value in sizes.items())
        lines.append(f"XR{index + 1} {start} {end} SUB {model} {text}")
    for index in range(1, len(pieces)):
        lengths = [pieces[index - 1][1].get("l"), pieces[index][1].get("l")]
        farads = [midpoints[length][0] for length in lengths if length in midpoints]
        if farads:
            lines.append(f"C{index} m{index} SUB {sum(farads) / len(farads):.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines)


def deck(header, core, wiring, stacks, models, pump, neg_ratio, midpoints):
    """Text of the unit-cell deck and the list of sources whose currents it writes."""
    lines = ["gastack model unit cells",
             f".include {header}",
             f".include {wiring}"]
    cells = {stack.gate_resistor for stack in stacks.values()}
    cells |= {getattr(stack, role) for stack in stacks.values()
              for role in ("body_resistor", "channel_resistor", "well_resistor")}
    for cell in sorted(cells):
        lines.append(resistor_cell(core, cell, midpoints))
    lines += models
    lines += ["Vvdd vdd 0 {vdd}", f"Vneg neg 0 {{-{neg_ratio}*vdd}}"]
    sources = []

    # FETs, on and off
    for label, (stack, fet, _) in fet_kinds(stacks).items():
        for state in STATES:
            drives = TERMINALS + (("gate", "body") if state == "off" else ())
            for drive in drives:
                name = f"{label}_{state}_{drive}"
                lines += cell_lines(name, fet, stack, state, drive)
                sources += [f"v{terminal[0]}{name}" for terminal in TERMINALS]
                if drive in ("gate", "body"):
                    sources.append(f"v{drive[0]}{name}")

    # Deep n-wells
    for stack in stacks.values():
        lines += well_lines(stack)
        sources.append(f"vw{stack.name}_well")

    # Resistors alone
    for stack in stacks.values():
        for role in ("gate_resistor", "body_resistor"):
            name = f"{stack.name}_{role.split('_')[0]}"
            lines += [f"Vr{name} r{name} 0 dc 0 ac 1", f"XR{name} r{name} 0 0 {getattr(stack, role)}"]
            sources.append(f"vr{name}")

    # Compensation and pump capacitors
    capacitors = {}
    for stack in stacks.values():
        for nodes, (model, sizes) in stack.compensation.items():
            capacitors[f"{stack.name}_across{across_index(stack, nodes)}"] = (model, sizes)
    for role, (model, sizes) in pump.items():
        capacitors[f"pump_{role}"] = (model, sizes)
    for name, (model, sizes) in capacitors.items():
        text = " ".join(f"{key}={value}" for key, value in sizes.items())
        lines += [f"Vc{name} c{name} 0 dc 0 ac 1", f"XC{name} c{name} 0 {model} {text}"]
        sources.append(f"vc{name}")

    # RF wiring estimate
    for wire in WIRES:
        lines += [f"Vw{wire} w{wire} 0 dc 0 ac 1", f"XW{wire} w{wire} 0 gastack_core_wire_{wire}"]
        sources.append(f"vw{wire}")

    vectors = " ".join(f"i({source})" for source in sources)
    lines += [".control",
              "option num_threads=1",
              f"save {vectors}",
              f"ac lin 1 {SPUR_FREQUENCY:g} {SPUR_FREQUENCY:g}",
              f"write unit_spur.raw {vectors}",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"write unit.raw {vectors}",
              ".endc",
              ".end", ""]
    return "\n".join(lines), sources


# ==================================================================
# Reading the cells
# ==================================================================
def currents(spur, rf, sources):
    """{source: (current at SPUR_FREQUENCY, at FREQUENCY)} out of each source's positive node."""
    found = {}
    for source in sources:
        key = f"i({source})"
        if key not in spur or key not in rf:
            raise SimulationError(f"the unit-cell run wrote no current of {source}")
        found[source] = (complex(spur[key][0]), complex(rf[key][0]))
    return found


def three_port(into):
    """Admittance matrix (drain, source, well) from into(terminal, driven), made reciprocal."""
    matrix = numpy.array([[into(row, column) for column in TERMINALS] for row in TERMINALS])
    return (matrix + matrix.T) / 2


def admittance(complex_value, omega):
    """(conductance, capacitance) of an admittance."""
    return complex_value.real, complex_value.imag / omega


def split(matrix, omega):
    """(conductance, capacitance) of an admittance matrix, as nested lists."""
    return matrix.real.tolist(), (matrix.imag / omega).tolist()


def measure(folder, text, sources, stacks):
    """Parameters of every FET shape, well, resistor, capacitor and wire from one unit-cell run.

    The switch's figures use the cells at FREQUENCY. The spur band's values
    (band "spur") serve the pump's lines at the antenna, tens of MHz, where
    the gate and body resistors no longer stand apart from their nodes."""
    rf = simulate(folder, "unit", text)
    try:
        spur = read_raw(os.path.join(folder, "unit_spur.raw"))
    except InputError as error:
        raise SimulationError(str(error)) from None
    for waves, frequency in ((spur, SPUR_FREQUENCY), (rf, FREQUENCY)):
        if "frequency" not in waves or abs(waves["frequency"][0].real / frequency - 1) > 1e-6:
            raise SimulationError(f"the unit-cell run wrote no point at {frequency:g} Hz")
    got = currents(spur, rf, sources)
    bands = {"spur": (0, 2 * math.pi * SPUR_FREQUENCY), "rf": (1, 2 * math.pi * FREQUENCY)}
    omega = bands["rf"][1]

    def into(source, band="rf"):
        return -got[source][bands[band][0]]

    fets = {}
    for label, (stack, fet, indices) in fet_kinds(stacks).items():
        width_mm = float(fet.sizes["w"]) / 1000
        entry = {"stack": stack.name, "fets": indices, "width_um": float(fet.sizes["w"]),
                 "fingers": float(fet.sizes["nf"]), "length_um": float(fet.sizes["l"])}
        for state in STATES:
            name = f"{label}_{state}"
            found = {}
            for band, (_, band_omega) in bands.items():
                matrix = three_port(lambda row, column: into(f"v{row[0]}{name}_{column}", band))
                conductance, capacitance = split(matrix, band_omega)
                prefix = "" if band == "rf" else "spur_"
                found[f"{prefix}conductance_s"], found[f"{prefix}capacitance_f"] = conductance, capacitance
                if band == "rf":
                    channel = -matrix[0, 1]
            if state == "on":
                ron = (1 / channel).real
                if ron <= 0:
                    raise SimulationError(f"the unit cell {label} gave an on resistance of {ron:g} ohm")
                found.update(ron_ohm=ron, ron_ohm_mm=ron * width_mm)
            else:
                coff = channel.imag / omega
                if coff <= 0:
                    raise SimulationError(f"the unit cell {label} gave an off capacitance of {coff:g} F")
                found.update(coff_f=coff, coff_f_per_mm=coff / width_mm, goff_s=channel.real)
            entry[state] = found

        # Coupling of the off gate and body to the channel, in the spur band
        spur_omega = bands["spur"][1]
        for node in ("gate", "body"):
            name = f"{label}_off_{node}"
            out_drain, out_source = -into(f"vd{name}", "spur"), -into(f"vs{name}", "spur")
            total = into(f"v{node[0]}{name}", "spur")
            entry["off"][f"{node}_channel_f"] = (out_drain + out_source).imag / spur_omega
            entry["off"][f"{node}_drain_share"] = (out_drain / (out_drain + out_source)).real
            entry["off"][f"{node}_total_f"] = total.imag / spur_omega
        fets[label] = entry

    wells = {}
    for stack in stacks.values():
        wells[stack.name] = {band: admittance(into(f"vw{stack.name}_well", band), band_omega)
                             for band, (_, band_omega) in bands.items()}

    # Resistors and the pump's capacitors in the spur band, the rest at RF
    resistors = {}
    for stack in stacks.values():
        for role in ("gate", "body"):
            resistors[f"{stack.name}_{role}"] = (1 / into(f"vr{stack.name}_{role}", "spur")).real
    capacitors = {}
    for source in sources:
        if source.startswith("vcpump"):
            capacitors[source[2:]] = into(source, "spur").imag / bands["spur"][1]
        elif source.startswith("vc"):
            capacitors[source[2:]] = into(source).imag / omega

    wiring = {wire: (1 / into(f"vw{wire}")).real for wire in WIRES}
    return {"fets": fets, "wells": wells, "resistors_ohm": resistors, "capacitors_f": capacitors,
            "wiring_ohm": wiring}


def run(folder, header, core, wiring, stacks, models, pump, neg_ratio, midpoints):
    if not os.path.isfile(header):
        raise InputError(f"no corner header at {header}")
    text, sources = deck(header, core, wiring, stacks, models, pump, neg_ratio, midpoints)
    return measure(folder, text, sources, stacks)
