# ------------------------------------------------------------------
# ffiv.py   float-FET I-V extraction of one off FET
# ------------------------------------------------------------------
import math
import os
import re
from collections import namedtuple

import numpy

from model import netlist
from model.raw import InputError
from model.spice import SimulationError, simulate

SOURCE_OHM = 50.0

# Share of the swing that a 1 dB loss takes, 1 - 10^(-1/20), as rounded in
# Stacked-FET linear SOI CMOS SPDT antenna switch, section 3
ONE_DB_SHARE = 0.109

PORTS = ("d", "g", "s", "b")

Device = namedtuple("Device", "name text")
Extraction = namedtuple("Extraction", "vds ids crossing_v crossings")


class NetlistError(InputError):
    pass


class CrossingError(Exception):
    pass


# ==================================================================
# Device netlists
# ==================================================================
def netlist_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    try:
        lines = netlist.cards(path)
    except InputError as error:
        raise NetlistError(str(error)) from None
    if not lines:
        raise NetlistError(f"{path} holds no netlist")
    return lines


def subcircuits(path):
    """{name: (ports, body lines)} of every subcircuit in path."""
    try:
        return netlist.subcircuits(netlist_lines(path), path)
    except NetlistError:
        raise
    except InputError as error:
        raise NetlistError(str(error)) from None


def subcircuit_text(path, name):
    """The .subckt block of name in path, as text."""
    found = subcircuits(path)
    if name.lower() not in found:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    ports, body = found[name.lower()]
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"]) + "\n"


def device_from_subcircuit(path, name=None):
    """The four-port device (drain, gate, source, body) that path defines."""
    found = subcircuits(path)
    if not found:
        raise NetlistError(f"{path} holds no subcircuit")
    if name is None:
        if len(found) != 1:
            raise NetlistError(f"{path} holds {len(found)} subcircuits; name the device")
        name = next(iter(found))
    if name.lower() not in found:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    ports, body = found[name.lower()]
    if len(ports) != len(PORTS):
        raise NetlistError(f"{path}: subcircuit {name} has {len(ports)} ports, not drain, gate, source and body")
    if not body:
        raise NetlistError(f"{path}: subcircuit {name} is empty")
    return Device(name, subcircuit_text(path, name))


def device_from_instance(path, gate):
    """The FET of netlist path whose gate is net gate, rewired to drain, gate, source, body."""
    matches = []
    for line in netlist_lines(path):
        words = line.split()
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        if words[2].lower() == gate.lower() and "=" not in "".join(words[1:6]):
            matches.append(words)
    if len(matches) != 1:
        raise NetlistError(f"{path} holds {len(matches)} FETs with gate {gate}, not one")
    words = matches[0]
    parameters = words[6:]
    if not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", word) for word in parameters):
        raise NetlistError(f"{path}: instance {words[0]} has parameters that are not name=value")
    name = "ffiv_unit"
    instance = " ".join(["Xunit", *PORTS, words[5], *parameters])
    return Device(name, f"* {words[0]} of {os.path.basename(path)}\n.subckt {name} {' '.join(PORTS)}\n"
                        f"{instance}\n.ends {name}\n")


# ==================================================================
# Float-FET sweep
# ==================================================================
def sweep_deck(device, header, off_level, start, stop, step, name="ffiv"):
    """DC sweep of I_DS against V_DS with V_DS/2 added to the off gate and body level."""
    step = math.copysign(abs(step), stop - start)
    return f"""float-FET I-V sweep of {device.name}
.include {os.path.abspath(header)}
{device.text}
Vds   d 0 0
Bgate g 0 v = {off_level!r} + v(d)/2
Bbody b 0 v = {off_level!r} + v(d)/2
Xdut  d g 0 b {device.name}

.control
set num_threads=1
dc vds {start!r} {stop!r} {step!r}
write {name}.raw v(d) i(vds)
.endc
.end
"""


def float_fet_iv(folder, device, header, off_level, start, stop, step, name="ffiv"):
    """(vds, ids) of the device's float-FET sweep, sorted by V_DS."""
    if not os.path.isfile(header):
        raise InputError(f"no simulation header at {header}")
    if step == 0 or start == stop:
        raise InputError("the sweep needs a span and a step")
    waves = simulate(folder, name, sweep_deck(device, header, off_level, start, stop, step, name))
    if "d" not in waves or "i(vds)" not in waves:
        raise SimulationError(f"the sweep of {device.name} wrote no v(d) or i(vds)")
    vds = numpy.asarray(waves["d"], dtype=float)
    ids = -numpy.asarray(waves["i(vds)"], dtype=float)
    order = numpy.argsort(vds, kind="stable")
    return vds[order], ids[order]


# ==================================================================
# Crossing and P1dB
# ==================================================================
def one_db_current(vds, source_ohm=SOURCE_OHM):
    """I_DS(1 dB) = 0.109 V_DS / R_S, zero-to-peak."""
    return ONE_DB_SHARE * vds / source_ohm


def crossing_voltage(vds, ids, polarity, source_ohm=SOURCE_OHM):
    """|V_DS| where the leakage of one polarity first reaches I_DS(1 dB), from below."""
    vds = numpy.asarray(vds, dtype=float)
    ids = numpy.asarray(ids, dtype=float)
    side = polarity * vds > 0
    magnitude = polarity * vds[side]
    leakage = polarity * ids[side]
    order = numpy.argsort(magnitude)
    magnitude, leakage = magnitude[order], leakage[order]
    if len(magnitude) < 2:
        raise CrossingError(f"the sweep has fewer than two points of V_DS {'+-'[polarity < 0]}")
    if numpy.any(numpy.diff(magnitude) <= 0):
        raise CrossingError("the sweep repeats a V_DS")
    excess = leakage - one_db_current(magnitude, source_ohm)
    above = numpy.nonzero(excess >= 0)[0]
    sign = "+-"[polarity < 0]
    if not len(above):
        raise CrossingError(f"the leakage stays under 0.109 V_DS/R_S up to V_DS = {sign}{magnitude[-1]:.4g} V")
    first = above[0]
    if first == 0:
        raise CrossingError(f"the leakage is over 0.109 V_DS/R_S already at V_DS = {sign}{magnitude[0]:.4g} V")
    below = first - 1
    fraction = -excess[below] / (excess[first] - excess[below])
    return float(magnitude[below] + fraction * (magnitude[first] - magnitude[below]))


def crossing(vds, ids, source_ohm=SOURCE_OHM):
    """(worst |V_DS| over the polarities swept, {polarity: |V_DS|})."""
    vds = numpy.asarray(vds, dtype=float)
    polarities = [polarity for polarity in (1, -1) if numpy.any(polarity * vds > 0)]
    if not polarities:
        raise CrossingError("the sweep holds no V_DS other than zero")
    found = {polarity: crossing_voltage(vds, ids, polarity, source_ohm) for polarity in polarities}
    return min(found.values()), found


def extract(folder, device, header, off_level, start, stop, step, name="ffiv", source_ohm=SOURCE_OHM):
    """Float-FET I-V curve of device and its crossing."""
    vds, ids = float_fet_iv(folder, device, header, off_level, start, stop, step, name)
    worst, found = crossing(vds, ids, source_ohm)
    return Extraction(vds, ids, worst, found)


def stack_p1db_dbm(crossing_v, stack=1, source_ohm=SOURCE_OHM):
    """Input P1dB of N stacked FETs, (N V_cross)^2 / (2 R_S), in dBm.

    The stack holds N times the swing of one FET (Stacked-FET linear SOI
    CMOS SPDT antenna switch, section 2), and a zero-to-peak voltage V
    stands for the power V^2/(2 R_S) at the 50 ohm reference (section 3,
    Table I), which is the available power of a 50 ohm source into a
    matched through line."""
    if crossing_v <= 0 or stack < 1:
        raise ValueError("a crossing voltage and a stack count must be positive")
    volts = stack * crossing_v
    return 10 * math.log10(volts ** 2 / (2 * source_ohm) / 1e-3)
