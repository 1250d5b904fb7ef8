#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# columns written by benches/settle.sp, after time
COLUMNS = {"in": 1, "out": 2, "envelope": 3, "pre": 4, "x": 5, "OTA2 gate on out": 6, "OTA1 gate on pre": 8}
SHOWN = ["out", "pre", "x", "OTA2 gate on out", "OTA1 gate on pre"]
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
    # one point a quiet period, clear of the probes and their ringing, as
    # benches/settle_post.py reads the level
    times, values = [], []
    for first in range(0, len(rows) - CYCLE_POINTS + 1, CYCLE_POINTS):
        block = rows[first:first + CYCLE_POINTS]
        before = rows[max(first - 3 * CYCLE_POINTS, 0):first + CYCLE_POINTS]
        if any(abs(row[COLUMNS["envelope"]]) > 0.01 for row in before):
            continue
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
    for name in SHOWN:
        times, values = cycle_means(rows, COLUMNS[name])
        axis.plot(times, values, label=name, linewidth=1)
    burst = [row[0] for row in rows if row[COLUMNS["envelope"]] > 2]
    if burst:
        axis.axvspan(burst[0], burst[-1], color="0.85", label="100 mV burst")
    axis.set_xscale("log")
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
