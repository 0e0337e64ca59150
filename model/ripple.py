# ------------------------------------------------------------------
# ripple.py   NEG ripple of the pump and its line at ANT
# ------------------------------------------------------------------
import math

import numpy

from model import switch

# Regulation loop as the controller and detector build it: REG stops the
# pump at once, and the pump restarts one clock after REG falls.
RESTART_CLOCKS = 1

# Rail levels over VDD: the ideal pump's no-load level and the detector's
# regulation trip (gastack_det, 0.78 VDD below VSS).
NO_LOAD_RATIO = 1.0
REGULATION_RATIO = 0.78


# ==================================================================
# Pump and regulation burst
# ==================================================================
def output_resistance(clock_hz, flying_f):
    """Output resistance of the two-phase pump, which moves charge twice a clock."""
    return 1 / (2 * clock_hz * flying_f)


def transfer_step(headroom_v, clock_hz, output_ohm, reservoir_f):
    """Rise of NEG over one half clock, HEADROOM_V short of the pump's no-load level."""
    return headroom_v * (1 - math.exp(-1 / (2 * clock_hz * output_ohm * reservoir_f)))


def burst(step_v, clock_hz, load_a, reservoir_f, hysteresis_v, detector_s):
    """(transfers, peak-to-peak ripple, period) of one regulation burst.

    NEG drifts back through REG's hysteresis and the restart wait before
    the pump runs, then needs whole steps to pass the trip level again,
    and keeps stepping while the detector's output is on its way."""
    droop = load_a / reservoir_f
    back = hysteresis_v + droop * RESTART_CLOCKS / clock_hz
    transfers = math.ceil(back / step_v) + math.floor(2 * clock_hz * detector_s)
    running = transfers / (2 * clock_hz)
    swing = transfers * step_v - droop * running
    return transfers, swing, running + swing / droop


def staircase_lines(step_v, clock_hz, top_hz=1e9):
    """[(frequency, peak amplitude)] of NEG during a burst, its trend taken out.

    A step each half clock leaves a sawtooth of one step peak to peak at
    twice the clock, whose harmonic n has amplitude step/(n pi)."""
    lines = []
    order = 1
    while 2 * clock_hz * order <= top_hz:
        lines.append((2 * clock_hz * order, step_v / (order * math.pi)))
        order += 1
    return lines


# ==================================================================
# Coupling through the off arm
# ==================================================================
def line_injection(fet, omega, gate_ohm, body_ohm):
    """(drain, source) currents into the channel of one off FET for 1 V on its gate and body lines."""
    off = fet["off"]
    gate = 1j * omega * off["gate_channel_f"] / (1 + 1j * omega * gate_ohm * off["gate_total_f"])
    body = 1j * omega * off["body_channel_f"] / (1 + 1j * omega * body_ohm * off["body_total_f"])
    drain = gate * off["gate_drain_share"] + body * off["body_drain_share"]
    source = gate * (1 - off["gate_drain_share"]) + body * (1 - off["body_drain_share"])
    return drain, source


def stack_norton(stack, state, omega, strap=None):
    """(admittance, currents) of a stack seen at its ends, in the spur band.

    An off stack's lines carry 1 V, so its FETs feed their channel ends. A
    shunt stack's cold end is tied to ground through STRAP and only its
    port end is kept."""
    matrix = switch.stack_nodes(stack, state, omega, band="spur_")
    count = len(stack["fets"])
    currents = numpy.zeros(len(matrix), dtype=complex)
    if state == "off":
        for index, fet in enumerate(stack["fets"]):
            drain, source = line_injection(fet, omega, stack["gate_ohm"], stack["body_ohm"])
            currents[index] += drain
            currents[index + 1] += source
    ends = [0, count]
    if strap is not None:
        matrix[count, count] += strap
        ends = [0]
    inner = [index for index in range(len(matrix)) if index not in ends]
    solved = numpy.linalg.solve(matrix[numpy.ix_(inner, inner)], currents[inner])
    return switch.reduce(matrix, ends), currents[ends] - matrix[numpy.ix_(ends, inner)] @ solved


def line_transfer(parameters, frequency, mode):
    """Voltage at the ANT port for 1 V on the off arm's gate and body lines."""
    omega = 2 * math.pi * frequency
    z0 = parameters["port_ohm"]
    order = {"tx": 0, "ant": 1, "rx": 2}
    matrix = numpy.zeros((3, 3), dtype=complex)
    currents = numpy.zeros(3, dtype=complex)
    for port, index in order.items():
        matrix[index, index] += switch.port_node(parameters, port, omega)
        matrix[index, index] += switch.terminated_port(parameters, port, omega)
    for stack in parameters["stacks"].values():
        state = switch.state_of(stack, mode)
        if stack["kind"] == "shunt":
            strap = 1j * omega * stack["node_f"][-1] + 1 / parameters["wiring_ohm"][stack["name"]]
            admittance, injected = stack_norton(stack, state, omega, strap)
            pins = [order[stack["nodes"][0]]]
        else:
            admittance, injected = stack_norton(stack, state, omega)
            pins = [order[stack["nodes"][0]], order[stack["nodes"][-1]]]
        matrix[numpy.ix_(pins, pins)] += admittance
        currents[pins] += injected
    voltages = numpy.linalg.solve(matrix, currents)
    outside = 1 / (1 / z0 + 1j * omega * parameters["pad_f"])
    return voltages[order["ant"]] * outside / (outside + parameters["wiring_ohm"]["ant"])


def dbm(peak_v, load_ohm):
    """Power of a line of peak amplitude PEAK_V into LOAD_OHM."""
    return 10 * math.log10(peak_v ** 2 / (2 * load_ohm) / 1e-3)


def spur(parameters, clock_hz, mode="tx", headroom_ratio=None, top_hz=1e9):
    """(dBm, Hz) of the largest pump line at the ANT port during a burst, and the step it comes from.

    headroom_ratio is the gap from the pump's no-load level to the rail,
    over VDD; by default the ideal no-load level VDD below VSS against the
    regulation level."""
    vdd = parameters["corner"]["vdd"]
    ratio = NO_LOAD_RATIO - REGULATION_RATIO if headroom_ratio is None else headroom_ratio
    pump = parameters["pump"]
    step = transfer_step(ratio * vdd, clock_hz, output_resistance(clock_hz, pump["flying_f"]),
                         pump["reservoir_f"])
    found = []
    for frequency, amplitude in staircase_lines(step, clock_hz, top_hz):
        peak = amplitude * abs(line_transfer(parameters, frequency, mode))
        found.append((dbm(peak, parameters["port_ohm"]), frequency))
    level, frequency = max(found)
    return level, frequency, step
