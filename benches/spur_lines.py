#!/usr/bin/env python3
# ------------------------------------------------------------------
# spur_lines.py   clock lines at ANT during pump bursts
# ------------------------------------------------------------------
"""Largest clock line at ANT over whole clock periods of a pump burst.

Usage: spur_lines.py RAW

RAW is an ngspice binary raw file of the whole macro after READY with
v(ant), v(ready), v(xdut.clk) and v(xdut.ph1) saved. A burst is a run of
PH1 pulses with gaps of under three clock periods. The first burst that
starts after READY and ends before the run does is taken over its whole
clock periods, from its first PH1 rising edge, and its lines at the
harmonics of the clock up to 1 GHz are found with the slow trend removed.
Prints spur_dbm (the largest line into 50 ohm), spur_mhz, burst_clocks,
clock_mhz and, where a later burst starts, burst_period_us.
"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.raw import InputError, read_raw  # noqa: E402

TOP_HZ = 1e9
GAP_CLOCKS = 3
LOAD_OHM = 50.0


def rising_edges(time, wave, level):
    """Times where wave rises through level, by linear interpolation."""
    above = wave > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def bursts(edges, period):
    """[(first edge, last edge, count)] of edge runs with gaps under GAP_CLOCKS periods."""
    found = []
    for edge in edges:
        if found and edge - found[-1][1] < GAP_CLOCKS * period:
            first, _, count = found[-1]
            found[-1] = (first, edge, count + 1)
        else:
            found.append((edge, edge, 1))
    return found


def lines(time, wave, start, period, count, top=TOP_HZ):
    """[(frequency, peak amplitude)] at the clock harmonics over count whole periods from start.

    The harmonics and a straight trend are fitted together by least squares,
    each point weighted by the time it stands for, because the simulator's
    time points are uneven and a trend fitted on its own leaks into the lines.
    """
    stop = start + count * period
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(grid, time, wave)
    weight = numpy.sqrt(numpy.gradient(grid))
    harmonics = numpy.arange(1, int(top * period) + 1)
    angle = 2 * math.pi * numpy.outer(grid - start, harmonics) / period
    columns = numpy.column_stack([numpy.ones_like(grid), (grid - start) / period,
                                  numpy.cos(angle), numpy.sin(angle)])
    fit = numpy.linalg.lstsq(columns * weight[:, None], values * weight, rcond=None)[0]
    cosine, sine = fit[2:2 + len(harmonics)], fit[2 + len(harmonics):]
    return list(zip(harmonics / period, numpy.hypot(cosine, sine)))


def main(argv):
    if len(argv) != 2:
        raise InputError(__doc__.strip())
    waves = read_raw(argv[1])
    for node in ("time", "ant", "ready", "xdut.clk", "xdut.ph1"):
        if node not in waves:
            raise InputError(f"node {node} is not in the raw file")
    time = waves["time"]
    supply = max(numpy.max(waves["xdut.clk"]), numpy.max(waves["ready"]))
    half = supply / 2

    ready = rising_edges(time, waves["ready"], half)
    if not len(ready):
        raise InputError("READY never rises")
    clocks = rising_edges(time, waves["xdut.clk"], half)
    clocks = clocks[clocks > ready[0]]
    if len(clocks) < 3:
        raise InputError("fewer than three clock edges after READY")
    period = float(numpy.median(numpy.diff(clocks)))

    phases = rising_edges(time, waves["xdut.ph1"], half)
    found = bursts(phases[phases > ready[0]], period)
    whole = [burst for burst in found if burst[1] + GAP_CLOCKS * period < time[-1]]
    if not whole:
        raise InputError("no whole pump burst after READY")
    first, last, count = whole[0]
    spectrum = lines(time, waves["ant"], first, period, count)
    frequency, amplitude = max(spectrum, key=lambda line: line[1])
    power_mw = amplitude ** 2 / 2 / LOAD_OHM * 1e3
    print(f"spur_dbm = {10 * math.log10(power_mw) if power_mw > 0 else -300:.2f}")
    print(f"spur_mhz = {frequency / 1e6:.3f}")
    print(f"burst_clocks = {count}")
    print(f"clock_mhz = {1e-6 / period:.3f}")
    later = [burst[0] for burst in found if burst[0] > first]
    if later:
        print(f"burst_period_us = {(later[0] - first) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except InputError as error:
        print(f"spur_lines: {error}", file=sys.stderr)
        sys.exit(1)
