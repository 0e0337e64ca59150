#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_wideband.py   model loss, isolation and return loss plot
# ------------------------------------------------------------------
"""Usage: plot_wideband.py CSV PNG

CSV is a wideband record of tools/model_wideband.py; its comment lines name
the run, and the first of them is drawn on the plot."""

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("frequency_ghz", "il_tx_db", "il_rx_db", "iso_tx_db", "iso_rx_db", "rl_tx_in_db", "rl_rx_out_db")


def read(path):
    with open(path) as stream:
        lines = stream.read().splitlines()
    notes = [line.lstrip("# ") for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise ValueError(f"{path} has no columns {', '.join(COLUMNS)}")
    return notes, {column: [float(row[column]) for row in rows] for column in COLUMNS}


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        notes, data = read(argv[1])
    except (OSError, ValueError) as error:
        print(f"plot_wideband: {error}", file=sys.stderr)
        return 1
    frequency = data["frequency_ghz"]

    figure, (loss, isolation) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0), dpi=100)
    loss.plot(frequency, data["il_tx_db"], label="insertion loss, TX to ANT")
    loss.plot(frequency, data["il_rx_db"], linestyle="--", label="insertion loss, ANT to RX")
    loss.set_ylabel("Loss (dB)")
    loss.set_ylim(bottom=0)
    match = loss.twinx()
    match.plot(frequency, data["rl_tx_in_db"], color="tab:green", linewidth=0.8, label="return loss at TX")
    match.plot(frequency, data["rl_rx_out_db"], color="tab:olive", linewidth=0.8, linestyle="--", label="return loss at RX")
    match.set_ylabel("Return loss (dB)")
    handles = loss.get_legend_handles_labels()[0] + match.get_legend_handles_labels()[0]
    loss.legend(handles, [handle.get_label() for handle in handles], fontsize=7, loc="center right")
    isolation.plot(frequency, data["iso_tx_db"], label="TX to RX, TX mode")
    isolation.plot(frequency, data["iso_rx_db"], linestyle="--", label="ANT to TX, RX mode")
    isolation.set_ylabel("Isolation (dB)")
    isolation.set_xlabel("Frequency (GHz)")
    isolation.legend(fontsize=7)
    for axis in (loss, isolation):
        axis.axvline(2.45, color="gray", linewidth=0.5, linestyle=":")
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Switch model, 0.5 to 6 GHz", fontsize=10)
    figure.text(0.01, 0.005, notes[1] if len(notes) > 1 else argv[1], fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
