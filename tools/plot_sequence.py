#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_sequence.py   wake-up and mode-change waveform plot
# ------------------------------------------------------------------
"""Usage: plot_sequence.py SYSTEM_RAW PNG RUN

SYSTEM_RAW is the raw file of a system bench run, RUN the words that name
that run on the plot."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.raw import InputError, read_raw  # noqa: E402

PANELS = [
    ("Controls (V)", [("pd", "PD"), ("txen", "TXEN"), ("ready", "READY")]),
    ("Rail and detector (V)", [("xdut.neg", "NEG"), ("xdut.rdy", "RDY"), ("xdut.reg", "REG")]),
    ("Arm gate lines (V)", [("xdut.ga", "GA (TX series)"), ("xdut.gb", "GB (RX series)")]),
]


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    raw, png, run = argv[1:]
    try:
        waves = read_raw(raw)
        missing = [node for _, lines in PANELS for node, _ in lines if node not in waves]
        if missing:
            raise InputError(f"{raw} holds no {', '.join(missing)}")
    except InputError as error:
        print(f"plot_sequence: {error}", file=sys.stderr)
        return 1
    time = waves["time"].real * 1e6

    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(7.0, 6.0), dpi=100)
    for axis, (label, lines) in zip(axes, PANELS):
        for node, name in lines:
            axis.plot(time, waves[node].real, linewidth=1.0, label=name)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right", fontsize=7, ncol=3)
    axes[-1].set_xlabel("Time (us)")
    figure.suptitle("Wake-up from PD release, TX, RX, TX and sleep entry", fontsize=10)
    figure.text(0.01, 0.005, run, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
