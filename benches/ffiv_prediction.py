#!/usr/bin/env python3
# ------------------------------------------------------------------
# ffiv_prediction.py   float-FET P1dB against a single-FET tone
# ------------------------------------------------------------------
"""Usage: python3 benches/ffiv_prediction.py (under signoff, once a corner)

The extraction is read on a DC sweep of V_DS from -6 to +6 V. The
transient gain of each tone level is read over the last 16 cycles of its
hold, against the unloaded through line; a level whose gain still moves
by more than 0.05 dB over the second half of its hold (0.01 dB beside the
1 dB point) fails the run, as does a sweep that never compresses by 1 dB
up to +28 dBm. p1db_error_db fails when the two P1dB figures differ by
more than the limit."""

import math
import os
import sys
from collections import namedtuple

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import compression, ffiv  # noqa: E402
from model.raw import InputError  # noqa: E402
from model.spice import SimulationError, simulate  # noqa: E402

CORE = os.path.join(ROOT, "cells", "gastack_core.spice")

# ==================================================================
# Devices and bias
# ==================================================================
# The tone runs on the hot-end FET of the TX shunt stack, which is off in
# TX mode, with the core's 100 kohm gate and body resistors. The hot-end
# FET of the RX series stack, the other stack that is off in TX mode, is
# extracted too, for the compression records.
UNIT_GATES    = {"shunt": "txsh_g1", "series": "rxser_g1"}
TONE_UNIT     = "shunt"
TONE_RESISTOR = "gastack_core_r100k"
STACK         = 5

# NEG at the shallowest ready trip, which the off arm's driver passes to
# its gate and body lines
OFF_SHARE = -0.50

SWEEP_SPAN = 6.0
SWEEP_STEP = 0.01

# ==================================================================
# Tone staircase
# ==================================================================
FREQ       = 2.45e9
SOURCE_OHM = 50.0
REFERENCE  = 10.0
FIRST      = 12.0
STEP       = 0.5
TOP        = 28.0
HOLD_TAUS  = 8
RAMP       = 2e-9
WINDOW     = 16
POINTS     = 40
DRIFT_DB   = 0.05
SETTLED_DB = 0.01

# With the default tolerances the trapezoidal steps pump the body's mean
# up by 0.14 V at 0 dBm and 40 points a cycle. At reltol 1e-6 it sits
# 2.2 mV above the off level, as at 1e-7.
OPTIONS = ".option reltol=1e-6 chgtol=1e-17"

Staircase = namedtuple("Staircase", "levels starts length hold")
Reading = namedtuple("Reading", "level gain_db drift_db")


node_amplitude = compression.node_amplitude


def staircase(hold, reference=REFERENCE, first=FIRST, step=STEP, top=TOP, ramp=RAMP, freq=FREQ):
    """Levels in dBm and their start times, each a ramp and a hold of whole cycles."""
    count = int(round((top - first) / step)) + 1
    levels = [reference] + [first + step * index for index in range(count)]
    ramp = math.ceil(ramp * freq) / freq
    hold = math.ceil(hold * freq) / freq
    length = ramp + hold
    return Staircase(levels, [length * index for index in range(len(levels))], length, hold)


def envelope(stairs):
    """PWL points of the open-circuit amplitude."""
    points = [(0.0, 0.0)]
    for level, start in zip(stairs.levels, stairs.starts):
        amplitude = 2 * node_amplitude(level)
        points += [(start + stairs.length - stairs.hold, amplitude), (start + stairs.length, amplitude)]
    return points


# ==================================================================
# Decks
# ==================================================================
def fixture(device, resistor, off_level, source):
    """The off FET across a 50 ohm through line, gate and body fed from the off level."""
    name = resistor.split()[1]
    return f"""{device.text}
{resistor}
Voff    off 0 {off_level!r} ac 1
{source}
Rsource source port {SOURCE_OHM!r}
Rload   port 0 {SOURCE_OHM!r}
Xdut    port gate 0 body {device.name}
Xgate   gate off 0 {name}
Xbody   body off 0 {name}
"""


def bias_deck(device, resistor, header, off_level):
    """AC response of the gate and body to the off level, for their time constants."""
    return f"""float-FET unit bias time constants
.include {os.path.abspath(header)}
{fixture(device, resistor, off_level, "Vsource source 0 0")}
.control
set num_threads=1
ac lin 1 1e5 1e5
write bias.raw v(gate) v(body)
.endc
.end
"""


def tone_deck(device, resistor, header, off_level, stairs, points=POINTS, freq=FREQ):
    corners = " ".join(f"{time!r} {value!r}" for time, value in envelope(stairs))
    stop = stairs.starts[-1] + stairs.length + 1 / freq
    source = f"Venv    envelope 0 pwl({corners})\nBtone   source 0 v = v(envelope)*sin(2*pi*{freq!r}*time)"
    return f"""float-FET unit single tone at 2.45 GHz
.include {os.path.abspath(header)}
{OPTIONS}
{fixture(device, resistor, off_level, source)}
.control
set num_threads=1
save port gate body
tran 1p {stop!r} 0 {1 / (points * freq)!r}
write tone.raw v(port) v(gate) v(body)
.endc
.end
"""


def time_constant(response, frequency=1e5):
    """First moment of a low-pass response, -Im(h)/(w Re(h))."""
    return float(-response.imag / (2 * math.pi * frequency * response.real))


# ==================================================================
# Gain over whole cycles
# ==================================================================
def fundamental(time, wave, stop, cycles=WINDOW, freq=FREQ, harmonics=10):
    """Peak amplitude of the tone over the whole cycles that end at stop.

    The tone, its harmonics and a constant are fitted to the simulator's own
    points, each weighted by the time it stands for, because interpolating
    onto an even grid takes 0.018 dB off a sine of 40 points a cycle."""
    start = stop - cycles / freq
    margin = 1e-3 / freq
    if start < time[0] - margin or stop > time[-1] + margin:
        raise InputError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start - margin) & (time <= stop + margin)
    grid, values = time[inside], wave[inside]
    spacing = numpy.diff(grid)
    weight = numpy.sqrt(numpy.concatenate(([spacing[0]], spacing[:-1] + spacing[1:], [spacing[-1]])) / 2)
    angle = 2 * math.pi * freq * numpy.outer(grid - start, numpy.arange(1, harmonics + 1))
    columns = numpy.column_stack([numpy.ones_like(grid), numpy.cos(angle), numpy.sin(angle)])
    fit = numpy.linalg.lstsq(columns * weight[:, None], values * weight, rcond=None)[0]
    return float(numpy.hypot(fit[1], fit[1 + harmonics]))


def readings(time, wave, stairs, freq=FREQ):
    """Gain of each level against the through line's node amplitude, and its drift
    from the window that ends half a hold earlier."""
    found = []
    for level, start in zip(stairs.levels, stairs.starts):
        stop = start + stairs.length
        late = fundamental(time, wave, stop, freq=freq)
        early = fundamental(time, wave, stop - math.floor(stairs.hold / 2 * freq) / freq, freq=freq)
        amplitude = node_amplitude(level)
        gain = 20 * math.log10(late / amplitude)
        found.append(Reading(level, gain, gain - 20 * math.log10(early / amplitude)))
    return found


def one_db_point(found, drift_limit=DRIFT_DB, settled_limit=SETTLED_DB):
    """Input level where the gain has fallen by 1 dB from the reference level.

    The point is interpolated in dB between the first level compressed by
    1 dB and the one before it. Their gain must have moved less than
    settled_limit over the second half of the hold, and that of every
    level before them less than drift_limit."""
    reference, stairs = found[0], found[1:]
    if abs(reference.drift_db) > drift_limit:
        raise InputError(f"the reference gain still moved {reference.drift_db:.4f} dB over the second half of its hold")
    previous = None
    for reading in stairs:
        if abs(reading.drift_db) > drift_limit:
            raise InputError(f"the gain at {reading.level:g} dBm still moved {reading.drift_db:.4f} dB "
                             f"over the second half of its hold")
        fallen = reference.gain_db - reading.gain_db
        if fallen >= 1:
            if previous is None:
                raise InputError(f"the gain has fallen by {fallen:.2f} dB at the first level, {reading.level:g} dBm")
            for bracket in (previous, reading):
                if abs(bracket.drift_db) > settled_limit:
                    raise InputError(f"the gain at {bracket.level:g} dBm, beside the 1 dB point, still moved "
                                     f"{bracket.drift_db:.4f} dB over the second half of its hold")
            before = reference.gain_db - previous.gain_db
            return previous.level + (reading.level - previous.level) * (1 - before) / (fallen - before)
        previous = reading
    raise InputError(f"the gain has not fallen by 1 dB up to {stairs[-1].level:g} dBm")


# ==================================================================
# Bench
# ==================================================================
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    off_level = OFF_SHARE * float(environment("SIGNOFF_VDD"))

    # Extraction of both off units
    devices, extractions = {}, {}
    for unit, gate in UNIT_GATES.items():
        devices[unit] = ffiv.device_from_instance(netlist, gate)
        extractions[unit] = ffiv.extract(folder, devices[unit], header, off_level,
                                         -SWEEP_SPAN, SWEEP_SPAN, SWEEP_STEP, name=f"ffiv_{unit}")
        numpy.savetxt(os.path.join(folder, f"ffiv_{unit}.txt"),
                      numpy.column_stack([extractions[unit].vds, extractions[unit].ids]),
                      header="vds_v ids_a", comments="")
    device, extraction = devices[TONE_UNIT], extractions[TONE_UNIT]
    predicted = ffiv.stack_p1db_dbm(extraction.crossing_v)

    # The same curve on the line, with gate and body at V_off + v/2 throughout
    alone = compression.Stack(compression.Curve(extraction.vds, extraction.ids), 1)
    levels = [REFERENCE + index / 10 for index in range(int(round(10 * (TOP - REFERENCE))) + 1)]
    on_line = compression.one_db_point((alone,), levels)

    # Bias settling
    resistor = ffiv.subcircuit_text(CORE, TONE_RESISTOR)
    response = simulate(folder, "bias", bias_deck(device, resistor, header, off_level))
    tau = max(time_constant(response["gate"][0]), time_constant(response["body"][0]))
    if not tau > 0:
        raise InputError(f"the gate and body time constant reads {tau:.3g} s")

    # Tone staircase
    stairs = staircase(HOLD_TAUS * tau)
    waves = simulate(folder, "tone", tone_deck(device, resistor, header, off_level, stairs))
    found = readings(waves["time"].real, waves["port"], stairs)
    print("level_dbm gain_db compression_db drift_db")
    for reading in found:
        print(f"{reading.level:5.1f} {reading.gain_db:8.4f} {found[0].gain_db - reading.gain_db:7.4f} {reading.drift_db:8.5f}")
    measured = one_db_point(found)

    for unit, found_unit in extractions.items():
        print(f"{unit}_crossing_v = {found_unit.crossing_v:.4f}")
        print(f"{unit}_stack_p1db_dbm = {ffiv.stack_p1db_dbm(found_unit.crossing_v, STACK):.3f}")
    print(f"off_level_v = {off_level:.4f}")
    print(f"tau_bias_ns = {tau * 1e9:.2f}")
    print(f"hold_ns = {stairs.hold * 1e9:.2f}")
    print(f"p1db_extraction_dbm = {predicted:.3f}")
    print(f"p1db_curve_dbm = {on_line:.3f}")
    print(f"p1db_transient_dbm = {measured:.3f}")
    print(f"p1db_error_db = {abs(predicted - measured):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (InputError, SimulationError, ffiv.CrossingError, ValueError) as error:
        print(f"ffiv_prediction: {error}", file=sys.stderr)
        sys.exit(1)
