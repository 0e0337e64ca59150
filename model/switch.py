# ------------------------------------------------------------------
# switch.py   loss, isolation and return loss of the switch
# ------------------------------------------------------------------
import math

import numpy

# Arm A on: TX series and RX shunt conduct. Arm B on: the reverse.
MODES = {"tx": "A", "rx": "B"}


# ==================================================================
# Two-ports
# ==================================================================
def series(impedance):
    return numpy.array([[1, impedance], [0, 1]], dtype=complex)


def shunt(admittance):
    return numpy.array([[1, 0], [admittance, 1]], dtype=complex)


def cascade(*parts):
    result = numpy.identity(2, dtype=complex)
    for part in parts:
        result = result @ part
    return result


def input_impedance(abcd, load):
    (a, b), (c, d) = abcd
    return (a * load + b) / (c * load + d)


def transmission(abcd, z0):
    """S21 between two ports of z0."""
    (a, b), (c, d) = abcd
    return 2 / (a + b / z0 + c * z0 + d)


def reflection(abcd, z0):
    """(S11, S22) between two ports of z0."""
    (a, b), (c, d) = abcd
    total = a + b / z0 + c * z0 + d
    return (a + b / z0 - c * z0 - d) / total, (-a + b / z0 - c * z0 + d) / total


def loss_db(gain):
    return -20 * math.log10(abs(gain))


# ==================================================================
# Elements
# ==================================================================
def series_resistance_loss_db(resistance, z0):
    """Loss of a series resistance between two ports of z0."""
    return 20 * math.log10(1 + resistance / (2 * z0))


def shunt_conductance_loss_db(conductance, z0):
    """Loss of a shunt conductance between two ports of z0."""
    return 20 * math.log10(1 + conductance * z0 / 2)


def shunt_capacitance_loss_db(capacitance, omega, z0):
    """Loss of a shunt capacitance between two ports of z0."""
    return 10 * math.log10(1 + (omega * capacitance * z0 / 2) ** 2)


def pad(parameters, omega):
    """The bench's pad capacitor at a port."""
    return shunt(1j * omega * parameters["pad_f"])


def fet_cell(fet, state, omega, band=""):
    """Admittance matrix of one unit cell between drain, source and well.

    band "spur_" takes the cell as measured in the spur band, "" at RF."""
    cell = fet[state]
    return numpy.array(cell[f"{band}conductance_s"]) + 1j * omega * numpy.array(cell[f"{band}capacitance_f"])


def state_of(stack, mode):
    return "on" if stack["arm"] == MODES[mode] else "off"


def stack_nodes(stack, state, omega, band=""):
    """Nodal admittance of a stack: its channel nodes from the port end, then its deep n-well.

    Each FET is its unit cell, with the hot-end compensation and the
    extracted capacitance across it. The inner nodes carry their extracted
    capacitance to ground, the end nodes none, as it belongs to the ports."""
    fets = stack["fets"]
    count = len(fets)
    well = count + 1
    matrix = numpy.zeros((count + 2, count + 2), dtype=complex)
    for index, fet in enumerate(fets):
        pins = (index, index + 1, well)
        matrix[numpy.ix_(pins, pins)] += fet_cell(fet, state, omega, band)
        across = 1j * omega * stack["across_f"][index]
        matrix[numpy.ix_(pins[:2], pins[:2])] += numpy.array([[across, -across], [-across, across]])
    for index in range(1, count):
        matrix[index, index] += 1j * omega * stack["node_f"][index]
    for index, farads in enumerate(stack["well_channel_f"]):
        coupling = 1j * omega * farads
        matrix[numpy.ix_((index, well), (index, well))] += numpy.array([[coupling, -coupling],
                                                                         [-coupling, coupling]])
    matrix[well, well] += stack[f"{band}well_s"] + 1j * omega * stack[f"{band}well_f"]
    return matrix


def reduce(matrix, kept):
    """Admittance matrix seen at the nodes KEPT, every other node left floating."""
    dropped = [index for index in range(len(matrix)) if index not in kept]
    outer = matrix[numpy.ix_(kept, kept)]
    if not dropped:
        return outer
    inner = matrix[numpy.ix_(dropped, dropped)]
    return outer - matrix[numpy.ix_(kept, dropped)] @ numpy.linalg.solve(inner, matrix[numpy.ix_(dropped, kept)])


def chain(admittance):
    """Two-port chain matrix of a 2 by 2 admittance matrix."""
    (y11, y12), (y21, y22) = admittance
    return numpy.array([[-y22 / y21, -1 / y21],
                        [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]], dtype=complex)


def stack_abcd(stack, state, omega, reverse=False):
    """Two-port of a stack from its port end, or from its cold end when reversed."""
    ends = [0, len(stack["fets"])]
    if reverse:
        ends = ends[::-1]
    return chain(reduce(stack_nodes(stack, state, omega), ends))


# ==================================================================
# Switch
# ==================================================================
def cold_end(parameters, stack, omega):
    """Admittance that ends a shunt stack: its strap pin's own capacitance and the wiring to VSS."""
    name = stack["name"]
    return 1j * omega * stack["node_f"][-1] + 1 / parameters["wiring_ohm"][name]


def shunt_branch(parameters, stack, state, omega):
    """Admittance into a shunt stack from its port."""
    abcd = stack_abcd(stack, state, omega)
    return 1 / input_impedance(abcd, 1 / cold_end(parameters, stack, omega))


def port_node(parameters, port, omega):
    """Extracted capacitance of a port's own net."""
    return 1j * omega * parameters["ports_f"][port]


def terminated_port(parameters, port, omega):
    """Admittance into a port's wiring from the core, with its pad and 50 ohm beyond."""
    z0 = parameters["port_ohm"]
    pad_and_port = 1 / z0 + 1j * omega * parameters["pad_f"]
    return 1 / (parameters["wiring_ohm"][port] + 1 / pad_and_port)


def throw_node(parameters, port, omega, mode):
    """Shunt admittance at a throw's core node: its own net and its shunt stack."""
    shunt_stack = parameters["stacks"][f"{port}sh"]
    return port_node(parameters, port, omega) + shunt_branch(parameters, shunt_stack, state_of(shunt_stack, mode),
                                                             omega)


def port_entry(parameters, port, omega):
    """Pad and wiring of a port, from outside in."""
    return cascade(pad(parameters, omega), series(parameters["wiring_ohm"][port]))


def port_exit(parameters, port, omega):
    """Wiring and pad of a port, from inside out."""
    return cascade(series(parameters["wiring_ohm"][port]), pad(parameters, omega))


def branch(abcd, load):
    """Admittance into a two-port whose far end is loaded by the admittance LOAD."""
    return 1 / input_impedance(abcd, 1 / load)


def paths(parameters, frequency, mode):
    """(through, isolation) two-ports of a mode.

    TX mode runs TX to ANT, with its isolation TX to RX. RX mode runs ANT
    to RX, with its isolation ANT to TX."""
    omega = 2 * math.pi * frequency
    stacks = parameters["stacks"]
    tx_node = throw_node(parameters, "tx", omega, mode)
    rx_node = throw_node(parameters, "rx", omega, mode)
    ant_net = port_node(parameters, "ant", omega)
    if mode == "tx":
        on_arm = stack_abcd(stacks["txser"], "on", omega, reverse=True)
        off_arm = stack_abcd(stacks["rxser"], "off", omega)
        hung = branch(off_arm, rx_node + terminated_port(parameters, "rx", omega))
        through = cascade(port_entry(parameters, "tx", omega), shunt(tx_node), on_arm,
                          shunt(ant_net + hung), port_exit(parameters, "ant", omega))
        isolation = cascade(port_entry(parameters, "tx", omega), shunt(tx_node), on_arm,
                            shunt(ant_net + terminated_port(parameters, "ant", omega)), off_arm,
                            shunt(rx_node), port_exit(parameters, "rx", omega))
        return through, isolation
    on_arm = stack_abcd(stacks["rxser"], "on", omega)
    off_arm = stack_abcd(stacks["txser"], "off", omega)
    hung = branch(off_arm, tx_node + terminated_port(parameters, "tx", omega))
    through = cascade(port_entry(parameters, "ant", omega), shunt(ant_net + hung), on_arm,
                      shunt(rx_node), port_exit(parameters, "rx", omega))
    received = branch(on_arm, rx_node + terminated_port(parameters, "rx", omega))
    isolation = cascade(port_entry(parameters, "ant", omega), shunt(ant_net + received), off_arm,
                        shunt(tx_node), port_exit(parameters, "tx", omega))
    return through, isolation


def figures(parameters, frequency):
    """Insertion loss, isolation and return loss of both modes at one frequency, in dB.

    Return loss is given at the driven port (in) and at the far port of the
    through path (out)."""
    z0 = parameters["port_ohm"]
    found = {}
    for mode in MODES:
        through, isolation = paths(parameters, frequency, mode)
        near, far = reflection(through, z0)
        found[f"il_{mode}_db"] = loss_db(transmission(through, z0))
        found[f"iso_{mode}_db"] = loss_db(transmission(isolation, z0))
        found[f"rl_{mode}_in_db"] = loss_db(near)
        found[f"rl_{mode}_out_db"] = loss_db(far)
    found["il_db"] = max(found["il_tx_db"], found["il_rx_db"])
    return found


def budget(parameters, frequency, mode):
    """Insertion loss of a mode split into the terms of a lumped path, in dB.

    The path is taken as one series resistance (the on stack and the wiring
    of both ports) with every shunt admittance on it gathered at one node:
    the pads, the ports' own nets, the off throw's series stack, the on
    throw's off shunt and the on stack's own gate, body and well paths.
    Each term is that part alone between 50 ohm ports; rest is what they
    leave of the whole path's loss, mostly the spread of the shunts along
    the resistance."""
    omega = 2 * math.pi * frequency
    z0 = parameters["port_ohm"]
    on, off = ("tx", "rx") if mode == "tx" else ("rx", "tx")
    stacks = parameters["stacks"]
    series_stack = stacks[f"{on}ser"]
    resistance = sum(fet["on"]["ron_ohm"] for fet in series_stack["fets"])
    resistance += parameters["wiring_ohm"][on] + parameters["wiring_ohm"]["ant"]
    (y11, y12), (y21, y22) = reduce(stack_nodes(series_stack, "on", omega), [0, len(series_stack["fets"])])
    hung = branch(stack_abcd(stacks[f"{off}ser"], "off", omega),
                  throw_node(parameters, off, omega, mode) + terminated_port(parameters, off, omega))
    shunts = (y11 + y12 + y21 + y22 + hung + throw_node(parameters, on, omega, mode)
              + port_node(parameters, "ant", omega) + 2j * omega * parameters["pad_f"])
    terms = {"series": series_resistance_loss_db(resistance, z0),
             "conductance": shunt_conductance_loss_db(shunts.real, z0),
             "capacitance": shunt_capacitance_loss_db(shunts.imag / omega, omega, z0)}
    terms["rest"] = figures(parameters, frequency)[f"il_{mode}_db"] - sum(terms.values())
    terms.update(series_ohm=resistance, shunt_s=shunts.real, shunt_f=shunts.imag / omega)
    return terms


def agreement(predicted, simulated):
    """(worse path's error, {mode: error}) of the model's insertion loss against the transistors', in dB."""
    errors = {mode: abs(predicted[f"il_{mode}_db"] - simulated[f"il_{mode}_db"]) for mode in MODES}
    return max(errors.values()), errors
