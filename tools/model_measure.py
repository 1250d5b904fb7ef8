import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harmonics


def read_record(path):
    # lines "segment time vin vout", a "# nominal_f0_hz" head and a "# end N" tail
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error

    segments = {}
    nominal = None
    ended = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if ended is not None:
            raise ValueError(f"{path}:{number}: data after the end line")
        if fields[0] == "#":
            if len(fields) == 3 and fields[1] == "nominal_f0_hz":
                nominal = float(fields[2])
                continue
            if len(fields) == 3 and fields[1] == "end" and fields[2].isdigit():
                ended = int(fields[2])
                continue
            raise ValueError(f"{path}:{number}: unknown comment {line.strip()!r}")
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, 4 expected")
        try:
            segment = int(fields[0])
            time, vin, vout = (float(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a record line: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (time, vin, vout)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        times, vins, vouts = segments.setdefault(segment, ([], [], []))
        times.append(time)
        vins.append(vin)
        vouts.append(vout)
    if ended is None:
        raise ValueError(f"{path}: no end line, the run stopped early")
    if nominal is None:
        raise ValueError(f"{path}: no nominal f0 line")
    return nominal, ended, segments


def tone(times, vin, vout, frequency, cycles):
    # gain and THD of out over the last whole periods of one tone
    drive = harmonics.measure(times, vin, frequency, cycles)
    response = harmonics.measure(times, vout, frequency, cycles)
    return {"gain": response["fundamental"] / drive["fundamental"],
            "fundamental": response["fundamental"], "thd_pct": response["thd_pct"],
            "h2_pct": 100 * response["h2"] / response["fundamental"],
            "h3_pct": 100 * response["h3"] / response["fundamental"]}


def positive_pairs(xs, ys, least, name):
    # positive finite pairs, sorted by x, each x once
    if len(xs) != len(ys) or len(xs) < least:
        raise ValueError(f"at least {least} {name}s are needed, each with a value")
    for value in list(xs) + list(ys):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{value!r} is not a positive number")
    pairs = sorted(zip(xs, ys))
    for index in range(1, len(pairs)):
        if pairs[index][0] == pairs[index - 1][0]:
            raise ValueError(f"{name} {pairs[index][0]:g} appears twice")
    return pairs


def peak_search(frequencies, gains):
    # parabola in log frequency through the highest point and its neighbours
    pairs = positive_pairs(frequencies, gains, 3, "frequency")
    top = max(range(len(pairs)), key=lambda index: pairs[index][1])
    if top == 0 or top == len(pairs) - 1:
        raise ValueError(f"the highest gain lies at the edge of the sweep ({pairs[top][0]:g} Hz)")

    (x0, y0), (x1, y1), (x2, y2) = [(math.log(f), math.log(g)) for f, g in pairs[top - 1:top + 2]]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    c = (x1 * x2 * (x1 - x2) * y0 + x2 * x0 * (x2 - x0) * y1 + x0 * x1 * (x0 - x1) * y2) / denominator
    if a >= 0:
        raise ValueError("the points around the highest gain do not form a peak")
    vertex = -b / (2 * a)
    return math.exp(vertex), math.exp(a * vertex * vertex + b * vertex + c)


def crossing_amplitude(amplitudes, thds, target=1.0):
    # first rise through the target, interpolated in log amplitude and log THD
    pairs = positive_pairs(amplitudes, thds, 2, "amplitude")
    if pairs[0][1] >= target:
        raise ValueError(f"THD is {pairs[0][1]:g}% already at the lowest amplitude")
    for (a0, t0), (a1, t1) in zip(pairs, pairs[1:]):
        if t0 < target <= t1:
            share = math.log(target / t0) / math.log(t1 / t0)
            return math.exp(math.log(a0) + share * (math.log(a1) - math.log(a0)))
    raise ValueError(f"THD stays below {target:g}% up to {pairs[-1][0]:g}")


def fft(values):
    count = len(values)
    if count < 2 or count & (count - 1):
        raise ValueError(f"fft length {count} is not a power of 2")
    data = [complex(value) for value in values]
    swap = 0
    for index in range(1, count):
        bit = count >> 1
        while swap & bit:
            swap ^= bit
            bit >>= 1
        swap |= bit
        if index < swap:
            data[index], data[swap] = data[swap], data[index]
    size = 2
    while size <= count:
        turn = cmath.exp(-2j * math.pi / size)
        for begin in range(0, count, size):
            factor = 1.0
            for offset in range(size // 2):
                even = data[begin + offset]
                odd = data[begin + offset + size // 2] * factor
                data[begin + offset] = even + odd
                data[begin + offset + size // 2] = even - odd
                factor *= turn
        size *= 2
    return data


def welch(values, step, segment):
    # one-sided density, Hann window, half-overlapped segments, means removed
    values = list(values)
    if not (isinstance(step, (int, float)) and step > 0 and math.isfinite(step)):
        raise ValueError(f"step must be a positive number, got {step!r}")
    if len(values) < 2 * segment:
        raise ValueError(f"{len(values)} samples, at least two segments of {segment} are needed")
    for value in values:
        if not math.isfinite(value):
            raise ValueError("a sample is not finite")
    window = [0.5 - 0.5 * math.cos(2 * math.pi * index / segment) for index in range(segment)]
    window_power = sum(weight * weight for weight in window)
    sums = [0.0] * (segment // 2 + 1)
    count = 0
    for begin in range(0, len(values) - segment + 1, segment // 2):
        piece = values[begin:begin + segment]
        mean = sum(piece) / segment
        spectrum = fft([(value - mean) * weight for value, weight in zip(piece, window)])
        for index in range(segment // 2 + 1):
            sums[index] += abs(spectrum[index]) ** 2
        count += 1
    scale = 2.0 * step / (window_power * count)
    densities = [total * scale for total in sums]
    densities[0] /= 2
    densities[-1] /= 2
    frequencies = [index / (segment * step) for index in range(segment // 2 + 1)]
    return frequencies, densities


def band_rms(frequencies, densities, low, high):
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("a band needs at least 2 frequencies, each with a density")
    if not (0 <= low < high):
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    if frequencies[0] > low or frequencies[-1] < high:
        raise ValueError(f"the spectrum ({frequencies[0]:g} to {frequencies[-1]:g} Hz) does not cover the band")
    for index in range(1, len(frequencies)):
        if frequencies[index] <= frequencies[index - 1]:
            raise ValueError(f"frequencies are not increasing at point {index}")

    def at(frequency):
        for index in range(1, len(frequencies)):
            if frequencies[index] >= frequency:
                share = (frequency - frequencies[index - 1]) / (frequencies[index] - frequencies[index - 1])
                return densities[index - 1] + share * (densities[index] - densities[index - 1])
        return densities[-1]

    points = [(low, at(low))]
    points += [(f, d) for f, d in zip(frequencies, densities) if low < f < high]
    points.append((high, at(high)))
    total = sum(0.5 * (d0 + d1) * (f1 - f0) for (f0, d0), (f1, d1) in zip(points, points[1:]))
    return math.sqrt(total)


def dynamic_range_db(amplitude_peak, noise_rms):
    if not (amplitude_peak > 0 and noise_rms > 0):
        raise ValueError("amplitude and noise must be positive")
    return 20 * math.log10(amplitude_peak / math.sqrt(2) / noise_rms)
