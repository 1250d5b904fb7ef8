#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# columns written by benches/settle.sp, after time
COLUMNS = {"in": 1, "out": 2, "envelope": 3, "pre": 4, "x": 5, "o2_g1": 6, "o2_g2": 7, "o1_g1": 8,
           "o1_g2": 9, "o3_g1": 10, "o3_g2": 11, "lp": 12, "vcm": 13, "vcmf": 14}
LEVELS = ["out", "pre", "in", "x", "vcmf", "vcm"]
# each floating gate against the net that its pseudo-resistor returns it to
GATES = [("o1_g1", "pre"), ("o1_g2", "out"), ("o2_g1", "out"), ("o2_g2", "vcm"), ("o3_g1", "vcm"), ("o3_g2", "lp")]
CYCLE_POINTS = 32


def read(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(COLUMNS) + 1:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, {len(COLUMNS) + 1} expected")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def cycle_means(rows, value):
    # one point a quiet period, clear of the probes and their ringing, as
    # benches/settle_post.py reads the level
    times, values = [], []
    for first in range(0, len(rows) - CYCLE_POINTS + 1, CYCLE_POINTS):
        block = rows[first:first + CYCLE_POINTS]
        before = rows[max(first - 3 * CYCLE_POINTS, 0):first + CYCLE_POINTS]
        if any(abs(row[COLUMNS["envelope"]]) > 0.01 for row in before):
            continue
        times.append(block[-1][0])
        values.append(sum(value(row) for row in block) / CYCLE_POINTS)
    return times, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="settle.txt from a settle run")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    rows = read(arguments.record)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=90, sharex=True)
    for name in LEVELS:
        column = COLUMNS[name]
        top.plot(*cycle_means(rows, lambda row: row[column]), label=name, linewidth=1)
    for gate, net in GATES:
        first, second = COLUMNS[gate], COLUMNS[net]
        times, values = cycle_means(rows, lambda row: 1000 * (row[first] - row[second]))
        bottom.plot(times, values, label=f"{gate} - {net}", linewidth=1)
    burst = [row[0] for row in rows if row[COLUMNS["envelope"]] > 2]
    for axis in (top, bottom):
        if burst:
            axis.axvspan(burst[0], burst[-1], color="0.85")
        axis.set_xscale("log")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="lower right", ncol=2)
    top.set_ylabel("level, mean over a period (V)", fontsize=8)
    bottom.set_ylabel("gate against its input (mV)", fontsize=8)
    bottom.set_xlabel("time from the start of the supply ramp (s); grey: 100 mV burst", fontsize=8)
    top.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        sys.exit(1)
