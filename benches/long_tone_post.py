import bisect
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "tools"))
import harmonics

AMPLITUDES_MV = (25, 40, 60)

# the tran bench reads the last four of ten cycles
SHORT_CYCLES = 10
MIDDLE_CYCLES = 40
THD_CYCLES = 4
LATE_FRACTION = 0.2


def frequency(log_path):
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        found = re.findall(r"^fsig_hz = ([-+0-9.eE]+)\s*$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{log_path}: expected one 'fsig_hz = number' line, found {len(found)}")
    return float(found[0])


def cycle_mean(times, values, start, period):
    # a whole period of samples on the record's even grid; picking by time
    # can drop the last sample to rounding, which moves the mean by up to
    # the swing over 256
    step = (times[-1] - times[0]) / (len(times) - 1)
    count = round(period / step)
    first = bisect.bisect_left(times, start - step / 2)
    if count < 16 or first + count > len(times):
        raise ValueError(f"no whole cycle of at least 16 samples from {start:g} s")
    return sum(values[first:first + count]) / count


def dc_shift(times, values, fsig):
    # mean of the last whole cycle against the operating level, the record's
    # first point
    period = 1 / fsig
    last = times[-1] - period
    if last < times[0] + period:
        raise ValueError(f"record of {times[-1] - times[0]:g} s holds fewer than two cycles")
    return cycle_mean(times, values, last, period) - values[0]


def late_drift(times, values, fsig):
    # how far the level still moves over the last fifth of the record
    period = 1 / fsig
    last = times[-1] - period
    earlier = last - LATE_FRACTION * (times[-1] - times[0])
    if earlier < times[0]:
        raise ValueError(f"record of {times[-1] - times[0]:g} s is too short for its late drift")
    return cycle_mean(times, values, last, period) - cycle_mean(times, values, earlier, period)


def head(times, values, stop):
    keep = [i for i, t in enumerate(times) if t <= stop * (1 + 1e-9)]
    return [times[i] for i in keep], [values[i] for i in keep]


def one_percent_amplitude(amplitudes, thds):
    # log-log interpolation between the two amplitudes that bracket 1%,
    # else extrapolation from the two nearest to it
    pairs = sorted(zip(amplitudes, thds))
    if len(pairs) < 2:
        raise ValueError("at least two amplitudes are needed")
    for amplitude, thd in pairs:
        if amplitude <= 0 or thd <= 0 or not (math.isfinite(amplitude) and math.isfinite(thd)):
            raise ValueError(f"amplitude {amplitude!r} and THD {thd!r} must be positive numbers")
    chosen = pairs[:2] if pairs[0][1] > 1.0 else pairs[-2:]
    extrapolated = True
    for low, high in zip(pairs, pairs[1:]):
        if low[1] <= 1.0 <= high[1]:
            chosen = [low, high]
            extrapolated = False
            break
    (a0, t0), (a1, t1) = chosen
    if t1 == t0:
        raise ValueError("THD does not change with amplitude, no 1% point")
    slope = math.log(t1 / t0) / math.log(a1 / a0)
    return a0 * math.exp(math.log(1.0 / t0) / slope), extrapolated


def main():
    folder = os.environ["SIGNOFF_DIR"]
    fsig = frequency(os.path.join(folder, "run.log"))
    thds = []
    for amplitude in AMPLITUDES_MV:
        path = os.path.join(folder, f"long{amplitude}.txt")
        times, pin = harmonics.read_wrdata(path, 2)
        _, out = harmonics.read_wrdata(path, 3)
        _, pre = harmonics.read_wrdata(path, 4)
        steady = harmonics.measure(times, out, fsig, THD_CYCLES, detrend=True)
        short = harmonics.measure(*head(times, out, SHORT_CYCLES / fsig), fsig, THD_CYCLES, detrend=True)
        middle = harmonics.measure(*head(times, out, MIDDLE_CYCLES / fsig), fsig, THD_CYCLES, detrend=True)
        level = harmonics.measure(times, pin, fsig, THD_CYCLES)
        thds.append(steady["thd_pct"])
        print(f"pin{amplitude}_peak_mv = {1000 * level['fundamental']:.4f}")
        print(f"pre{amplitude}_shift_mv = {1000 * dc_shift(times, pre, fsig):.4f}")
        print(f"out{amplitude}_shift_mv = {1000 * dc_shift(times, out, fsig):.4f}")
        print(f"pre{amplitude}_late_mv = {1000 * late_drift(times, pre, fsig):.4f}")
        print(f"out{amplitude}_late_mv = {1000 * late_drift(times, out, fsig):.4f}")
        print(f"thd{amplitude}_steady_pct = {steady['thd_pct']:.4f}")
        print(f"thd{amplitude}_short_pct = {short['thd_pct']:.4f}")
        print(f"thd{amplitude}_40_pct = {middle['thd_pct']:.4f}")
    amplitude, extrapolated = one_percent_amplitude(AMPLITUDES_MV, thds)
    print(f"thd1pct_mv = {amplitude:.2f}")
    print(f"thd1pct_extrapolated = {int(extrapolated)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"long_tone_post: {error}", file=sys.stderr)
        sys.exit(1)
