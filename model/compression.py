# ------------------------------------------------------------------
# compression.py   TX path compression and harmonics from I-V curves
# ------------------------------------------------------------------
import datetime
import math
import os
import re
import sys
from collections import namedtuple

import numpy

from model import ffiv
from model.raw import InputError

SOURCE_OHM = 50.0
LOAD_OHM   = 50.0
STACK      = 5
PHASES     = 512
FLOOR_DBC  = -200.0

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
REFERENCE = 0.0
LEVELS    = [float(level) for level in [*range(10, 28, 2), *range(28, 41)]]
FINE      = [level / 10 for level in range(100, 401)]
UNIT_FINE = [level / 10 for level in range(100, 281)]

Curve = namedtuple("Curve", "vds ids")
Stack = namedtuple("Stack", "curve count")
Tone = namedtuple("Tone", "level gain_db h2_dbc h3_dbc")


# ==================================================================
# Curves and stacks
# ==================================================================
def read_curve(path):
    """Float-FET I-V curve of one FET, a header line and then V_DS and I_DS a line."""
    if not os.path.isfile(path):
        raise InputError(f"no I-V curve at {path}")
    try:
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path} is not a table of V_DS and I_DS: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 3:
        raise InputError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not V_DS and I_DS")
    if not numpy.all(numpy.isfinite(table)):
        raise InputError(f"{path} holds a value that is not a number")
    order = numpy.argsort(table[:, 0], kind="stable")
    vds, ids = table[order, 0], table[order, 1]
    if numpy.any(numpy.diff(vds) <= 0):
        raise InputError(f"{path} repeats a V_DS")
    return Curve(vds, ids)


def stack_current(stack, volts):
    """Leakage of a stack of equal FETs, each holding an equal share of volts."""
    share = numpy.asarray(volts, dtype=float) / stack.count
    if numpy.any(share < stack.curve.vds[0]) or numpy.any(share > stack.curve.vds[-1]):
        raise InputError(f"a stack share of {numpy.max(numpy.abs(share)):.3g} V lies outside the I-V curve")
    return numpy.interp(share, stack.curve.vds, stack.curve.ids)


def reach(stacks):
    """Largest node voltage that every stack's curve covers, either way."""
    return min(stack.count * min(-stack.curve.vds[0], stack.curve.vds[-1]) for stack in stacks)


# ==================================================================
# Node under a tone
# ==================================================================
def node_voltage(open_circuit, stacks, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM):
    """Node voltage v with (e - v)/R_S = v/R_L + the stacks' leakage, for each sample of e.

    The leakage rises with v, so the balance falls with it and is found by
    bisection. The curves carry no charge, so each sample stands alone."""
    open_circuit = numpy.asarray(open_circuit, dtype=float)

    def balance(volts):
        leakage = sum(stack_current(stack, volts) for stack in stacks)
        return (open_circuit - volts) / source_ohm - volts / load_ohm - leakage

    limit = reach(stacks)
    low = numpy.full_like(open_circuit, -limit)
    high = numpy.full_like(open_circuit, limit)
    if numpy.any(balance(low) < 0) or numpy.any(balance(high) > 0):
        raise InputError(f"the node would pass {limit:.3g} V, beyond the I-V curves")
    for _ in range(80):
        middle = (low + high) / 2
        positive = balance(middle) > 0
        low = numpy.where(positive, middle, low)
        high = numpy.where(positive, high, middle)
    return (low + high) / 2


def node_amplitude(dbm, source_ohm=SOURCE_OHM):
    """Zero-to-peak node voltage of a matched through line at dbm of available power."""
    return math.sqrt(2 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def tone(stacks, level, phases=PHASES, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM):
    """Gain against the unloaded line, and second and third harmonic, at level dBm."""
    amplitude = node_amplitude(level, source_ohm)
    open_circuit = 2 * amplitude * numpy.sin(2 * math.pi * numpy.arange(phases) / phases)
    volts = node_voltage(open_circuit, stacks, source_ohm, load_ohm)
    lines = 2 * numpy.abs(numpy.fft.rfft(volts)) / phases
    unloaded = 2 * amplitude * load_ohm / (source_ohm + load_ohm)
    return Tone(level, decibels(lines[1] / unloaded), decibels(lines[2] / lines[1]), decibels(lines[3] / lines[1]))


def one_db_point(stacks, levels):
    """Input level where the gain has fallen 1 dB below that of the first level."""
    tones = [tone(stacks, level) for level in levels]
    for before, after in zip(tones, tones[1:]):
        fallen_before = tones[0].gain_db - before.gain_db
        fallen_after = tones[0].gain_db - after.gain_db
        if fallen_after >= 1:
            return before.level + (after.level - before.level) * (1 - fallen_before) / (fallen_after - fallen_before)
    raise InputError(f"the gain has not fallen by 1 dB up to {levels[-1]:g} dBm")


# ==================================================================
# Records
# ==================================================================
def figures(log):
    """{name: value} of the "name = number" lines of a bench log."""
    if not os.path.isfile(log):
        return {}
    with open(log, errors="replace") as stream:
        return {match[1]: float(match[2]) for match in
                re.finditer(r"(?m)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", stream.read())}


def last_lines(log, count=3):
    if not os.path.isfile(log):
        return f"no log at {log}"
    with open(log, errors="replace") as stream:
        lines = [line.strip() for line in stream if line.strip()]
    return " / ".join(lines[-count:]) if lines else f"{log} is empty"


def corner_record(folder):
    """Curves, tones and bench figures of one corner's ffiv run folder."""
    shunt = Stack(read_curve(os.path.join(folder, "ffiv_shunt.txt")), STACK)
    series = Stack(read_curve(os.path.join(folder, "ffiv_series.txt")), STACK)
    stacks = (shunt, series)
    unit = (Stack(shunt.curve, 1),)
    return {
        "tones": [tone(stacks, level) for level in [REFERENCE] + LEVELS],
        "p1db_dbm": one_db_point(stacks, FINE),
        "unit_p1db_dbm": one_db_point(unit, UNIT_FINE),
        "shunt_stack_dbm": ffiv.stack_p1db_dbm(ffiv.crossing(shunt.curve.vds, shunt.curve.ids)[0], STACK),
        "series_stack_dbm": ffiv.stack_p1db_dbm(ffiv.crossing(series.curve.vds, series.curve.ids)[0], STACK),
        "bench": figures(os.path.join(folder, "command.log")),
    }


def cell(value, digits=2):
    if value is None:
        return "failed"
    if value < FLOOR_DBC:
        return f"< {FLOOR_DBC:.0f}"
    return f"{round(value, digits) + 0.0:.{digits}f}"


def simple_table(heads, rows):
    widths = [max(len(text) for text in column) for column in zip(heads, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def write_records(path, records, failures, command):
    today = datetime.date.today().isoformat()
    corners = [corner for corner in CORNERS if corner in records]
    text = [
        "Float-FET compression records",
        "=============================",
        "",
        f"Generated by ``make compression`` (model/compression.py) on {today}, from",
        "the float-FET I-V curves that the ffiv bench extracts from the unit FETs",
        "of the extracted core at each corner, run as::",
        "",
        f"    {command}",
        "",
        "Every figure here comes from the model, except the transient P1dB of",
        "section 2, which comes from the unit FET simulated alone.",
        "",
        "1 Model",
        "-------",
        "",
        "The TX path is a matched 50 ohm through line, loaded by the off TX shunt",
        "stack to ground and by the off RX series stack to the RX port, which the",
        "on RX shunt holds at ground. Each stack holds five equal shares of the",
        "line voltage (Stacked-FET linear SOI CMOS SPDT antenna switch, section 2),",
        "and each share draws the float-FET leakage of its unit at the corner's",
        "off level, which the table below gives. The node voltage is solved at",
        "512 phases of one cycle, and its lines give the gain and the harmonics.",
        "",
        "The curves hold no charge, so the model has no capacitive nonlinearity",
        "of the junctions and gates, which sets the harmonics of the transistors",
        "at low levels. It also leaves out the p-well to deep n-well junctions",
        "and the unequal share of a real stack (Modeling of SOI FET for RF Switch",
        "Applications, section II). Lines under -200 dBc are printed as < -200.",
        "",
        "2 Float-FET prediction",
        "----------------------",
        "",
        "The float-FET P1dB of one TX shunt unit, its transient P1dB alone on a",
        "through line, the P1dB of its curve on the same line, and the float-FET",
        "P1dB of each five-FET stack are given in the following table in dBm,",
        "with the off level of gate and body (NEG at -0.50 VDD).",
        "",
    ]
    rows = []
    for corner in corners:
        bench = records[corner]["bench"]
        rows.append([corner, cell(bench.get("off_level_v")), cell(bench.get("p1db_extraction_dbm")),
                     cell(bench.get("p1db_transient_dbm")),
                     cell(bench.get("p1db_error_db")), cell(records[corner]["unit_p1db_dbm"]),
                     cell(records[corner]["shunt_stack_dbm"]), cell(records[corner]["series_stack_dbm"])])
    text += [simple_table(["Corner", "Off level (V)", "Extraction", "Transient", "Error (dB)", "Curve on the line",
                           "Shunt stack", "Series stack"], rows), ""]
    text += [
        "3 TX path",
        "---------",
        "",
        "The input P1dB of the TX path is given in the following table.",
        "",
        simple_table(["Corner", "P1dB (dBm)"], [[corner, cell(records[corner]["p1db_dbm"])] for corner in corners]),
        "",
    ]
    for title, key in (("compression against the gain at 0 dBm, in dB,", "compression"),
                       ("second harmonic at ANT, in dBc,", "h2_dbc"), ("third harmonic at ANT, in dBc,", "h3_dbc")):
        text += [f"The {title} is given in the following table.", ""]
        rows = []
        for index, level in enumerate(LEVELS, start=1):
            row = [f"{level:g}"]
            for corner in corners:
                tones = records[corner]["tones"]
                value = tones[0].gain_db - tones[index].gain_db if key == "compression" else getattr(tones[index], key)
                row.append(cell(value, 3 if key == "compression" else 1))
            rows.append(row)
        text += [simple_table(["Input (dBm)"] + corners, rows), ""]
    text += ["4 Failures", "----------", ""]
    if failures:
        text += ["The following corners gave no record or an incomplete one.", ""]
        text += simple_table(["Corner", "Reason"], [[corner, reason] for corner, reason in failures]).splitlines()
    else:
        text += ["Every corner ran, and its bench printed its figures."]
    with open(path, "w") as stream:
        stream.write("\n".join(text) + "\n")


def main(argv):
    if len(argv) < 3:
        raise InputError("usage: python3 -m model.compression OUTPUT CORNER=FOLDER ...")
    output, runs = argv[1], argv[2:]
    records, failures = {}, []
    for run in runs:
        corner, _, folder = run.partition("=")
        if corner not in CORNERS or not folder:
            raise InputError(f"{run} is not CORNER=FOLDER for a corner of {', '.join(CORNERS)}")
        log = os.path.join(folder, "command.log")
        try:
            records[corner] = corner_record(folder)
        except (InputError, ffiv.CrossingError) as error:
            failures.append((corner, f"{error} ({last_lines(log)})"))
            continue
        if "p1db_error_db" not in records[corner]["bench"]:
            failures.append((corner, f"the bench printed no p1db_error_db ({last_lines(log)})"))
    write_records(output, records, failures, "signoff sim signoff/gastack.toml ffiv --corner CORNER")
    for corner, reason in failures:
        print(f"compression: {corner}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except InputError as error:
        print(f"compression: {error}", file=sys.stderr)
        sys.exit(1)
