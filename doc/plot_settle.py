#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# columns written by benches/settle.sp and benches/settle_tone.sp, after time
NAMES = ["in", "out", "envelope", "pre", "x", "o2_g1", "o2_g2", "o1_g1", "o1_g2", "o3_g1", "o3_g2", "lp", "vcm",
         "vcmf", "rst_n", "settle_p", "settle_n", "settle_in_p", "settle_in_n"]
COLUMNS = {name: number for number, name in enumerate(NAMES, 1)}
LEVELS = ["out", "pre", "in", "x", "vcmf", "vcm"]
# each floating node against the net that its pseudo-resistor returns it to
GATES = [("o1_g1", "pre"), ("o1_g2", "out"), ("o2_g1", "out"), ("o2_g2", "vcm"), ("o3_g1", "vcm"), ("o3_g2", "lp"),
         ("x", "pre"), ("in", "vcm"), ("vcmf", "vcm")]
CONTROLS = ["rst_n", "settle_p", "settle_n", "settle_in_p", "settle_in_n"]
CYCLE_POINTS = 32
RINGING_CYCLES = 3
# window of the control lines around the release of rst_n at 10 ms
RELEASE_WINDOW = (0.009, 0.015)


def read(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(NAMES) + 1:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, {len(NAMES) + 1} expected")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def cycle_means(rows, value):
    # one point a period in which the tone has been steady, on or off, for
    # three periods, as the posts read the level
    times, values = [], []
    envelope = COLUMNS["envelope"]
    for first in range(0, len(rows) - CYCLE_POINTS + 1, CYCLE_POINTS):
        block = rows[first:first + CYCLE_POINTS]
        before = rows[max(first - RINGING_CYCLES * CYCLE_POINTS, 0):first + CYCLE_POINTS]
        levels = {round(row[envelope], 2) for row in before}
        if len(levels) != 1:
            continue
        times.append(block[-1][0])
        values.append(sum(value(row) for row in block) / CYCLE_POINTS)
    return times, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="settle.txt or settle_tone.txt from a run")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    rows = read(arguments.record)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 7), dpi=80,
                                                 gridspec_kw={"height_ratios": [3, 3, 2]})
    for name in LEVELS:
        column = COLUMNS[name]
        top.plot(*cycle_means(rows, lambda row: row[column]), label=name, linewidth=1)
    for node, net in GATES:
        first, second = COLUMNS[node], COLUMNS[net]
        times, values = cycle_means(rows, lambda row: 1000 * (row[first] - row[second]))
        middle.plot(times, values, label=f"{node} - {net}", linewidth=1,
                    linestyle="-" if node.startswith("o") else "--")
    tone = [row[0] for row in rows if row[COLUMNS["envelope"]] > 0.5]
    burst = [row[0] for row in rows if row[COLUMNS["envelope"]] > 2]
    for axis in (top, middle):
        if burst:
            axis.axvspan(burst[0], burst[-1], color="0.85")
        axis.set_xscale("log")
        axis.set_xlim(1e-3, rows[-1][0])
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="lower right", ncol=3)
    top.sharex(middle)
    top.set_ylabel("level, mean over a period (V)", fontsize=8)
    middle.set_ylabel("node against its input (mV)", fontsize=8)
    note = "grey: 100 mV burst" if burst else ""
    if tone and tone[0] == 0:
        note = "tone at the pin from t = 0"
    middle.set_xlabel(f"time from the start of the supply ramp (s); {note}", fontsize=8)

    window = [row for row in rows if RELEASE_WINDOW[0] <= row[0] <= RELEASE_WINDOW[1]]
    for name in CONTROLS:
        column = COLUMNS[name]
        bottom.plot([1000 * row[0] for row in window], [row[column] for row in window], label=name, linewidth=1)
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=6, loc="center right")
    bottom.set_ylabel("control lines (V)", fontsize=8)
    bottom.set_xlabel("time from the start of the supply ramp (ms), release of rst_n", fontsize=8)
    for axis in (top, middle, bottom):
        axis.tick_params(labelsize=7)
    top.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        sys.exit(1)
