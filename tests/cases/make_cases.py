#!/usr/bin/env python3
# generates the wrdata records in this folder, rerun it after changing a case
import math
import pathlib


def tone(times, frequency, amplitude, harmonics=None, offset=0.0):
    # harmonic amplitudes are fractions of the fundamental
    harmonics = harmonics or {}
    values = []
    for time in times:
        value = offset + amplitude * math.sin(2 * math.pi * frequency * time)
        for order, fraction in harmonics.items():
            phase = 0.3 * order
            value += fraction * amplitude * math.sin(2 * math.pi * order * frequency * time + phase)
        values.append(value)
    return values


def uniform_times(step, stop):
    count = round(stop / step)
    return [index * step for index in range(count + 1)]


def write_wrdata(path, times, values):
    # same layout as ngspice wrdata, one time and one value column
    with open(path, "w") as handle:
        for time, value in zip(times, values):
            handle.write(f" {time:.8e}  {value:.8e} \n")


def main(folder=None):
    here = pathlib.Path(folder or pathlib.Path(__file__).resolve().parent)

    # 1 kHz, 0.25 V, 2% second and 0.5% third harmonic, 200 samples a period over 2.5 ms
    times = uniform_times(5e-6, 2.5e-3)
    write_wrdata(here / "tone_h2.txt", times, tone(times, 1e3, 0.25, {2: 0.02, 3: 0.005}))


if __name__ == "__main__":
    main()
