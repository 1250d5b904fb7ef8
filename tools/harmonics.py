#!/usr/bin/env python3
import argparse
import bisect
import math
import sys

POINTS_PER_PERIOD = 256
HIGHEST_HARMONIC = 9
SAMPLES_PER_TOP_PERIOD = 16
SPACING_TOLERANCE = 0.01


def measure(times, values, frequency, cycles, detrend=False):
    # arguments
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be a positive number, got {frequency!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    times = list(times)
    values = list(values)
    if len(times) != len(values):
        raise ValueError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise ValueError(f"record has {len(times)} points, at least 2 are needed")
    for index, (time, value) in enumerate(zip(times, values)):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"point {index} is not finite (time {time!r}, value {value!r})")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise ValueError(f"times are not strictly increasing at point {index} ({times[index]!r})")

    # analysis window at the end of the record
    period = 1.0 / frequency
    span = cycles * period
    end = times[-1]
    start = end - span
    if start < times[0] - 1e-6 * period:
        covered = (end - times[0]) / period
        raise ValueError(f"record covers {covered:.3f} periods of {frequency:g} Hz, {cycles} requested")
    start = max(start, times[0])

    # sample spacing inside the window
    first = max(bisect.bisect_right(times, start) - 1, 0)
    steps = [times[index] - times[index - 1] for index in range(first + 1, len(times))]
    mean_step = (times[-1] - times[first]) / len(steps)
    worst = max(abs(step - mean_step) for step in steps) / mean_step
    if worst > SPACING_TOLERANCE:
        raise ValueError(f"sample spacing varies by {100 * worst:.2f}% in the window, "
                         f"at most {100 * SPACING_TOLERANCE:g}% is allowed "
                         f"(write the record with a fixed step, e.g. ngspice linearize)")
    # linear interpolation loses about (pi*n/samples per period)**2/3 of harmonic n,
    # which is 1.3% at the 9th harmonic with the fewest samples allowed
    needed = HIGHEST_HARMONIC * SAMPLES_PER_TOP_PERIOD
    per_period = period / mean_step
    if per_period < needed * (1 - 1e-9):
        raise ValueError(f"record has {per_period:.1f} samples per period, at least {needed} are needed")

    # linear resampling
    count = POINTS_PER_PERIOD * cycles
    resampled = []
    index = first
    for point in range(count):
        time = start + point * period / POINTS_PER_PERIOD
        while index < len(times) - 2 and times[index + 1] <= time:
            index += 1
        weight = (time - times[index]) / (times[index + 1] - times[index])
        weight = min(max(weight, 0.0), 1.0)
        resampled.append(values[index] + weight * (values[index + 1] - values[index]))

    # a level still moving through the window leaks into every harmonic; the
    # means of the first and last period are free of the tone and give its slope
    if detrend:
        if cycles < 2:
            raise ValueError("a drift needs at least 2 cycles to be taken out")
        first = sum(resampled[:POINTS_PER_PERIOD]) / POINTS_PER_PERIOD
        last = sum(resampled[-POINTS_PER_PERIOD:]) / POINTS_PER_PERIOD
        slope = (last - first) / (POINTS_PER_PERIOD * (cycles - 1))
        resampled = [value - slope * point for point, value in enumerate(resampled)]

    # single-bin dft per harmonic
    amplitudes = []
    for harmonic in range(1, HIGHEST_HARMONIC + 1):
        real = 0.0
        imaginary = 0.0
        for point, value in enumerate(resampled):
            angle = 2 * math.pi * harmonic * point / POINTS_PER_PERIOD
            real += value * math.cos(angle)
            imaginary += value * math.sin(angle)
        amplitudes.append(2 * math.hypot(real, imaginary) / count)

    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise ValueError("fundamental is zero, THD is undefined")
    distortion = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:]))
    return {
        "fundamental": fundamental,
        "h2": amplitudes[1],
        "h3": amplitudes[2],
        "thd_pct": 100 * distortion / fundamental,
    }


def read_wrdata(path, column=2):
    if isinstance(column, bool) or not isinstance(column, int) or column < 2:
        raise ValueError(f"value column must be 2 or more (column 1 is time), got {column!r}")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error

    times = []
    values = []
    width = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if width is None:
            width = len(numbers)
            if column > width:
                raise ValueError(f"{path}:{number}: column {column} requested, the file has {width}")
        elif len(numbers) != width:
            raise ValueError(f"{path}:{number}: {len(numbers)} columns, earlier lines have {width}")
        times.append(numbers[0])
        values.append(numbers[column - 1])
    if not times:
        raise ValueError(f"{path}: no data")
    return times, values


class _Parser(argparse.ArgumentParser):
    # usage errors exit 1 like every other failure
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(1)


def main(arguments=None):
    parser = _Parser(description="Fundamental and THD of a tone in an ngspice wrdata record.")
    parser.add_argument("file", help="wrdata output, time in column 1")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--cycles", type=int, required=True, help="whole periods taken from the end of the record")
    parser.add_argument("--column", type=int, default=2, help="value column, 1-based (default 2)")
    parser.add_argument("--prefix", default="", help="name put in front of every result")
    options = parser.parse_args(arguments)

    try:
        times, values = read_wrdata(options.file, options.column)
        result = measure(times, values, options.frequency, options.cycles)
    except ValueError as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1

    label = f"{options.prefix}_" if options.prefix else ""
    print(f"{label}fundamental = {result['fundamental']:.6g}")
    print(f"{label}thd_pct = {result['thd_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
