import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "tools"))
import harmonics

LEVEL_TOLERANCE = 0.050
GAIN_TOLERANCE_DB = 1.0
PASSING_CYCLES = 10
SAMPLES_PER_CYCLE = 16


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


def cycles(times, pin, out, frequency):
    # one row per whole period from t = 0: end time, mean of out, gain in dB
    if not (len(times) == len(pin) == len(out)):
        raise ValueError("columns differ in length")
    if len(times) < 2:
        raise ValueError("record has fewer than 2 points")
    period = 1.0 / frequency
    step = (times[-1] - times[0]) / (len(times) - 1)
    for index in range(1, len(times)):
        if abs(times[index] - times[index - 1] - step) > 0.01 * step:
            raise ValueError(f"sample spacing is not uniform at point {index} (write the record with linearize)")
    per_cycle = period / step
    if per_cycle < SAMPLES_PER_CYCLE:
        raise ValueError(f"record has {per_cycle:.1f} samples a period, at least {SAMPLES_PER_CYCLE} are needed")
    if abs(times[0]) > 0.01 * step:
        raise ValueError(f"record starts at {times[0]!r}, not at 0")

    rows = []
    count = round(per_cycle)
    cycle = 0
    while True:
        first = round(cycle * per_cycle)
        last = first + count
        if last > len(times):
            break
        pin_sum = [0.0, 0.0]
        out_sum = [0.0, 0.0]
        mean = 0.0
        for index in range(first, last):
            phase = 2 * math.pi * frequency * times[index]
            pin_sum[0] += pin[index] * math.cos(phase)
            pin_sum[1] += pin[index] * math.sin(phase)
            out_sum[0] += out[index] * math.cos(phase)
            out_sum[1] += out[index] * math.sin(phase)
            mean += out[index]
        pin_peak = 2 * math.hypot(*pin_sum) / count
        out_peak = 2 * math.hypot(*out_sum) / count
        if pin_peak > 0 and out_peak > 0:
            gain_db = 20 * math.log10(out_peak / pin_peak)
        else:
            gain_db = -math.inf
        rows.append((times[first] + count * step, mean / count, gain_db))
        cycle += 1
    if not rows:
        raise ValueError("record is shorter than one period")
    return rows


def settled_after(rows, start, end, level, gain_db):
    # end of the last failing cycle inside [start, end], or None when the window
    # does not close with enough passing cycles
    period = rows[1][0] - rows[0][0] if len(rows) > 1 else None
    window = [row for row in rows if row[0] - period >= start - 1e-9 * period and row[0] <= end + 1e-9 * period]
    if len(window) < PASSING_CYCLES:
        return None
    failing = [row[0] for row in window
               if abs(row[1] - level) > LEVEL_TOLERANCE or abs(row[2] - gain_db) > GAIN_TOLERANCE_DB]
    if not failing:
        return start
    last = failing[-1]
    passing = sum(1 for row in window if row[0] > last)
    if passing < PASSING_CYCLES:
        return None
    return last


def main():
    folder = os.environ["SIGNOFF_DIR"]
    log = figures(os.path.join(folder, "run.log"),
                  ["fsig_hz", "out_op_v", "gain_ac_db", "burst_start_s", "burst_end_s"])
    times, pin = harmonics.read_wrdata(os.path.join(folder, "settle.txt"), 2)
    _, out = harmonics.read_wrdata(os.path.join(folder, "settle.txt"), 3)
    rows = cycles(times, pin, out, log["fsig_hz"])

    end_of_power_up = settled_after(rows, 0.0, log["burst_start_s"], log["out_op_v"], log["gain_ac_db"])
    end_of_burst = settled_after(rows, log["burst_end_s"], rows[-1][0], log["out_op_v"], log["gain_ac_db"])
    final = rows[-1]
    print(f"out_end_v = {final[1]:.4f}")
    print(f"gain_end_db = {final[2]:.4f}")
    before = [row for row in rows if row[0] <= log["burst_start_s"]][-1]
    print(f"out_before_burst_v = {before[1]:.4f}")
    print(f"gain_before_burst_db = {before[2]:.4f}")
    if end_of_power_up is None:
        print("settle_post: out did not settle before the burst, settle_s not measured", file=sys.stderr)
    else:
        print(f"settle_s = {end_of_power_up:.4f}")
    if end_of_burst is None:
        print("settle_post: out did not recover before the end of the record, recover_s not measured",
              file=sys.stderr)
    else:
        print(f"recover_s = {end_of_burst - log['burst_end_s']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        sys.exit(1)
