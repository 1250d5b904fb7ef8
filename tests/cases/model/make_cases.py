#!/usr/bin/env python3
# generates the model records in this folder, rerun it after changing a case
import math
import pathlib


def record_lines(frequency=1000.0, amplitude=0.005, gain=10.0, step=5e-6, periods=5):
    lines = ["# nominal_f0_hz 1.000000000e+03"]
    count = round(periods / frequency / step)
    for index in range(1, count + 1):
        time = index * step
        vin = amplitude * math.sin(2 * math.pi * frequency * time)
        vout = 0.77 + gain * vin
        lines.append(f"0 {time:.9e} {vin:.9e} {vout:.9e}")
    return lines


def main(folder=None):
    here = pathlib.Path(folder or pathlib.Path(__file__).resolve().parent)

    # a 1 kHz tone of 5 mV through a gain of 10, and the same cut short or garbled
    lines = record_lines()
    (here / "record.txt").write_text("\n".join(lines + ["# end 1"]) + "\n")
    (here / "record_cut.txt").write_text("\n".join(lines[:500]) + "\n")
    garbled = list(lines)
    garbled[300] = "0 1.5e-03 0.0031 x.77"
    (here / "record_garbled.txt").write_text("\n".join(garbled + ["# end 1"]) + "\n")

    # a wrdata transfer table with a row short of its columns
    rows = [f" {0.01 * index:.6e}  {0.7 + 0.01 * index:.6e}  {1e-9 * index:.6e}" for index in range(20)]
    rows[12] = rows[12].rsplit(None, 1)[0]
    (here / "table_short_row.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
