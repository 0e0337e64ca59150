#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_compression.py   TX-path compression plot from p1db runs
# ------------------------------------------------------------------
"""Usage: plot_compression.py PNG RUN CORNER=LOG [CORNER=LOG ...]

Each LOG is the run.log of a p1db bench run. RUN names the runs on the
plot."""

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = "pin_dbm gain_db compression_db"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def curve(path):
    """([pin_dbm], [compression_db], p1db_dbm) printed by one p1db run."""
    with open(path, errors="replace") as stream:
        lines = stream.read().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(HEADER)]
    if not starts:
        raise ValueError(f"{path} holds no compression curve")
    power, compression = [], []
    for line in lines[starts[-1] + 1:]:
        words = line.split()
        if len(words) == 9 and all(re.fullmatch(NUMBER, word) for word in words):
            power.append(float(words[0]))
            compression.append(float(words[2]))
    found = [float(match[1]) for match in (re.match(rf"p1db_dbm\s*=\s*({NUMBER})", line) for line in lines) if match]
    if len(power) < 2 or not found:
        raise ValueError(f"{path} holds {len(power)} levels and {len(found)} p1db_dbm lines")
    return power, compression, found[-1]


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    png, run = argv[1:3]
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for argument in argv[3:]:
        corner, _, path = argument.partition("=")
        try:
            power, compression, p1db = curve(path)
        except (OSError, ValueError) as error:
            print(f"plot_compression: {error}", file=sys.stderr)
            return 1
        # The 0 dBm level is the reference, so only the levels above it are drawn
        shown = [(level, drop) for level, drop in zip(power, compression) if level > power[0]]
        axis.plot(*zip(*shown), marker="o", linewidth=1.0, label=f"{corner}, P1dB {p1db:.1f} dBm")
    axis.axhline(1.0, color="gray", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Available input power at TX (dBm)")
    axis.set_ylabel("Compression against 0 dBm (dB)")
    axis.set_title("TX to ANT compression at 2.45 GHz, settled bias", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.text(0.01, 0.005, run, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
