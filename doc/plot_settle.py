#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# columns written by benches/settle.sp
NAMES = ["in", "out", "pre", "x", "OTA2 gate on out"]
SHOWN = [1, 2, 3, 4]
CYCLE_POINTS = 32


def read(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def cycle_means(rows, column):
    # one point a period, so the 25 mV tone does not hide the dc level
    times, values = [], []
    for first in range(0, len(rows) - CYCLE_POINTS + 1, CYCLE_POINTS):
        block = rows[first:first + CYCLE_POINTS]
        times.append(block[-1][0])
        values.append(sum(row[column] for row in block) / CYCLE_POINTS)
    return times, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="settle.txt from a settle run")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    rows = read(arguments.record)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    for column in SHOWN:
        times, values = cycle_means(rows, column + 1)
        axis.plot(times, values, label=NAMES[column], linewidth=1)
    axis.set_xlabel("time from the start of the supply ramp (s)")
    axis.set_ylabel("mean over each period (V)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        sys.exit(1)
