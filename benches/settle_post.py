import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "tools"))
import harmonics

LEVEL_TOLERANCE = 0.050
GAIN_TOLERANCE_DB = 1.0
SAMPLES_PER_CYCLE = 16
PROBE_LEVEL = 1.0
BURST_LEVEL = 4.0
ENVELOPE_TOLERANCE = 0.01
# the band-pass rings for a few periods after the tone starts
READ_CYCLES = 4
RINGING_CYCLES = 3
PASSING_PROBES = 2
PASSING_CYCLES = 10


def figures(log_path, names):
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{log_path}: expected one '{name} = number' line, found {len(values)}")
        found[name] = float(values[0])
    return found


def check_record(times, columns):
    for column in columns:
        if len(column) != len(times):
            raise ValueError("columns differ in length")
    if len(times) < 2:
        raise ValueError("record has fewer than 2 points")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if not step > 0:
        raise ValueError("record does not advance in time")
    for index in range(1, len(times)):
        if abs(times[index] - times[index - 1] - step) > 0.01 * step:
            raise ValueError(f"sample spacing is not uniform at point {index} (write the record with linearize)")
    if abs(times[0]) > 0.01 * step:
        raise ValueError(f"record starts at {times[0]!r}, not at 0")
    for column in columns:
        for index, value in enumerate(column):
            if not math.isfinite(value):
                raise ValueError(f"point {index} is not finite")
    return step


def windows(times, envelope, level):
    # (start, end) of every stretch where the envelope sits at level
    found = []
    start = None
    for time, value in zip(times, envelope):
        inside = abs(value - level) <= ENVELOPE_TOLERANCE * level
        if inside and start is None:
            start = time
        elif not inside and start is not None:
            found.append((start, time))
            start = None
    if start is not None:
        found.append((start, times[-1]))
    return found


def means(times, out, envelope, frequency, step):
    # one row per whole period from t = 0 without tone: end time and mean of out.
    # A period that holds part of a probe, or the band-pass ringing after it,
    # carries a share of the tone in its mean.
    per_cycle = 1.0 / (frequency * step)
    if per_cycle < SAMPLES_PER_CYCLE:
        raise ValueError(f"record has {per_cycle:.1f} samples a period, at least {SAMPLES_PER_CYCLE} are needed")
    count = round(per_cycle)
    rows = []
    cycle = 0
    while True:
        first = round(cycle * per_cycle)
        last = first + count
        if last > len(times):
            break
        quiet_from = max(first - RINGING_CYCLES * count, 0)
        if max(abs(value) for value in envelope[quiet_from:last]) <= ENVELOPE_TOLERANCE:
            rows.append((times[first] + count * step, sum(out[first:last]) / count))
        cycle += 1
    if not rows:
        raise ValueError("record holds no whole period without tone")
    return rows


def probe_gain(times, pin, out, frequency, step, end):
    # gain in dB over the last READ_CYCLES whole periods before end
    count = round(1.0 / (frequency * step))
    last = round(end / step)
    first = last - READ_CYCLES * count
    if first < 0:
        raise ValueError(f"probe ending at {end:.4f} s is shorter than {READ_CYCLES} periods")
    pin_sum = [0.0, 0.0]
    out_sum = [0.0, 0.0]
    for index in range(first, last):
        phase = 2 * math.pi * frequency * times[index]
        pin_sum[0] += pin[index] * math.cos(phase)
        pin_sum[1] += pin[index] * math.sin(phase)
        out_sum[0] += out[index] * math.cos(phase)
        out_sum[1] += out[index] * math.sin(phase)
    pin_peak = math.hypot(*pin_sum)
    out_peak = math.hypot(*out_sum)
    if pin_peak == 0:
        raise ValueError(f"no tone at the pin in the probe ending at {end:.4f} s")
    if out_peak == 0:
        return -math.inf
    return 20 * math.log10(out_peak / pin_peak)


def settled_after(rows, probes, start, end, level, gain_db):
    # time after start by which out stays within its band and every later
    # probe reads the gain, or None when the window does not close settled
    window = [row for row in rows if row[0] > start and row[0] <= end]
    inside = [probe for probe in probes if probe[0] >= start and probe[1] <= end]
    if len(inside) < PASSING_PROBES or not window:
        return None
    failing = [row[0] for row in window if abs(row[1] - level) > LEVEL_TOLERANCE]
    level_time = failing[-1] if failing else start
    if sum(1 for row in window if row[0] > level_time) < PASSING_CYCLES:
        return None
    passing = [abs(probe[2] - gain_db) <= GAIN_TOLERANCE_DB for probe in inside]
    if not all(passing[-PASSING_PROBES:]):
        return None
    first = len(passing)
    while first > 0 and passing[first - 1]:
        first -= 1
    gain_time = inside[first][1]
    return max(level_time, gain_time)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    log = figures(os.path.join(folder, "run.log"), ["fsig_hz", "out_op_v", "gain_ac_db"])
    record = os.path.join(folder, "settle.txt")
    times, pin = harmonics.read_wrdata(record, 2)
    _, out = harmonics.read_wrdata(record, 3)
    _, envelope = harmonics.read_wrdata(record, 4)
    step = check_record(times, [pin, out, envelope])
    frequency = log["fsig_hz"]

    bursts = windows(times, envelope, BURST_LEVEL)
    if len(bursts) != 1:
        raise ValueError(f"record holds {len(bursts)} bursts, one is needed")
    burst_start, burst_end = bursts[0]
    probes = [(start, end, probe_gain(times, pin, out, frequency, step, end))
              for start, end in windows(times, envelope, PROBE_LEVEL)]
    rows = means(times, out, envelope, frequency, step)

    for start, end, gain in probes:
        print(f"probe_{round(1000 * start)}ms_db = {gain:.4f}")
    before = [row for row in rows if row[0] <= burst_start][-1]
    print(f"out_before_burst_v = {before[1]:.4f}")
    print(f"out_end_v = {rows[-1][1]:.4f}")

    settle = settled_after(rows, probes, 0.0, burst_start, log["out_op_v"], log["gain_ac_db"])
    recover = settled_after(rows, probes, burst_end, times[-1], log["out_op_v"], log["gain_ac_db"])
    if settle is None:
        print("settle_post: out did not settle before the burst, settle_s not measured", file=sys.stderr)
    else:
        print(f"settle_s = {settle:.4f}")
    if recover is None:
        print("settle_post: out did not recover before the end of the record, recover_s not measured",
              file=sys.stderr)
    else:
        print(f"recover_s = {recover - burst_end:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        sys.exit(1)
