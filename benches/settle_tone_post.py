import math
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "tools"))
import settle_post

COLUMNS = ["in", "out", "envelope", "pre", "x", "o2_g1", "o2_g2", "o1_g1", "o1_g2", "o3_g1", "o3_g2", "lp",
           "vcm", "vcmf", "rst_n", "settle_p", "settle_n", "settle_in_p", "settle_in_n"]
# each floating node against the net that its pseudo-resistor returns it to
PAIRS = [("o1_g1", "pre"), ("o1_g2", "out"), ("o2_g1", "out"), ("o2_g2", "vcm"), ("o3_g1", "vcm"),
         ("o3_g2", "lp"), ("x", "pre"), ("in", "vcm")]
SWING_NODES = ["x", "pre", "out", "o1_g1", "o1_g2", "o2_g1", "o2_g2", "o3_g1", "o3_g2"]
# control lines and the way each moves when its switches open
EARLY = [("settle_p", 1), ("settle_n", -1)]
LATE = [("settle_in_p", 1), ("settle_in_n", -1)]
SWING_CYCLES = 2
LATE_READ_S = 1.0
TONE_LEVEL = 1.0


def read_record(path):
    names = ["time"] + COLUMNS
    columns = {name: [] for name in names}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns["time"]:
        raise ValueError(f"{path}: no data")
    return columns


def crossing(times, values, level, after, direction):
    # first time after `after` at which values pass level in direction
    # (1 rising, -1 falling), interpolated between samples
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before = direction * (values[index - 1] - level)
        now = direction * (values[index] - level)
        if before < 0 <= now:
            fraction = -before / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def period_mean(values, first, count):
    if first < 0 or first + count > len(values):
        raise ValueError("period outside the record")
    return sum(values[first:first + count]) / count


def swing(times, values, frequency, step, end, cycles):
    # peak of the f0 component over whole periods before end. The levels
    # still move in reset and a ramp leaks into the bin, so the line through
    # the means of the first and last period, which hold no tone, is taken out.
    count = round(1.0 / (frequency * step))
    last = math.floor(end / step + 1e-9)
    first = last - cycles * count
    if first < 0 or cycles < 2:
        raise ValueError(f"fewer than {max(cycles, 2)} periods before {end:.4f} s")
    start_mean = sum(values[first:first + count]) / count
    end_mean = sum(values[last - count:last]) / count
    slope = (end_mean - start_mean) / (times[last - count] - times[first])
    middle = times[first] + (count - 1) * step / 2
    real = imaginary = 0.0
    for index in range(first, last):
        residue = values[index] - start_mean - slope * (times[index] - middle)
        phase = 2 * math.pi * frequency * times[index]
        real += residue * math.cos(phase)
        imaginary += residue * math.sin(phase)
    return 2 * math.hypot(real, imaginary) / (last - first)


def steady_means(times, out, envelope, frequency, step):
    # one row per whole period from t = 0 in which the envelope has stayed at
    # one level (off or on) since three periods before: end time and mean of out
    count = round(1.0 / (frequency * step))
    if count < settle_post.SAMPLES_PER_CYCLE:
        raise ValueError(f"record has {count} samples a period, at least {settle_post.SAMPLES_PER_CYCLE} are needed")
    rows = []
    cycle = 0
    while (cycle + 1) * count <= len(times):
        first = cycle * count
        last = first + count
        segment = envelope[max(first - settle_post.RINGING_CYCLES * count, 0):last]
        for level in (0.0, TONE_LEVEL):
            if all(abs(value - level) <= settle_post.ENVELOPE_TOLERANCE for value in segment):
                rows.append((times[first] + count * step, sum(out[first:last]) / count))
                break
        cycle += 1
    if not rows:
        raise ValueError("record holds no steady period")
    return rows


def release(columns, supply):
    # rst_n's rise and each control line's crossing of mid-rail after it
    times = columns["time"]
    middle = supply / 2
    rise = crossing(times, columns["rst_n"], middle, 0.0, 1)
    if rise is None:
        raise ValueError("rst_n does not rise through mid-rail")
    found = {}
    for name, direction in EARLY + LATE:
        time = crossing(times, columns[name], middle, rise, direction)
        if time is None:
            edge = "rise" if direction > 0 else "fall"
            raise ValueError(f"{name} does not {edge} through mid-rail after rst_n rises")
        found[name] = time
    return rise, found


def main():
    folder = os.environ["SIGNOFF_DIR"]
    log = settle_post.figures(os.path.join(folder, "run.log"),
                              ["fsig_hz", "out_op_v", "pre_op_v", "gain_ac_db", "supply_v"])
    columns = read_record(os.path.join(folder, "settle_tone.txt"))
    times = columns["time"]
    step = settle_post.check_record(times, [columns[name] for name in COLUMNS])
    frequency = log["fsig_hz"]
    count = round(1.0 / (frequency * step))
    if times[-1] < LATE_READ_S + 1.0 / frequency:
        raise ValueError(f"record ends at {times[-1]:.4f} s, short of {LATE_READ_S} s and a period")

    # release sequence
    rise, lines = release(columns, log["supply_v"])
    for name, time in lines.items():
        print(f"release_{name}_ms = {1000 * (time - rise):.4f}")
    early = max(lines[name] for name, _ in EARLY)
    late = max(lines[name] for name, _ in LATE)
    print(f"early_open_ms = {1000 * (early - rise):.4f}")
    print(f"late_open_ms = {1000 * (late - rise):.4f}")
    end = max(early, late)

    # tone on the nodes that the early group releases, until it has opened,
    # on each node and across each switch (node against its input)
    worst = 0.0
    for name in SWING_NODES:
        value = swing(times, columns[name], frequency, step, early, SWING_CYCLES)
        print(f"swing_{name}_uv = {1e6 * value:.2f}")
        worst = max(worst, value)
    print(f"swing_max_uv = {1e6 * worst:.2f}")
    worst = 0.0
    for node, net in PAIRS:
        difference = [a - b for a, b in zip(columns[node], columns[net])]
        value = swing(times, difference, frequency, step, early, SWING_CYCLES)
        print(f"swing_across_{node}_uv = {1e6 * value:.2f}")
        if node != "in":
            worst = max(worst, value)
    print(f"swing_across_max_uv = {1e6 * worst:.2f}")

    # floating nodes against their inputs, over the period after the sequence
    # and the period that ends at 1 s
    after = math.ceil(end / step - 1e-9)
    at_late = round(LATE_READ_S / step) - count
    for node, net in PAIRS:
        difference = [a - b for a, b in zip(columns[node], columns[net])]
        print(f"{node}_release_mv = {1000 * period_mean(difference, after, count):.3f}")
        print(f"{node}_1s_mv = {1000 * period_mean(difference, at_late, count):.3f}")
    for name, level in (("out", log["out_op_v"]), ("pre", log["pre_op_v"])):
        print(f"{name}_release_mv = {1000 * (period_mean(columns[name], after, count) - level):.3f}")
        print(f"{name}_1s_mv = {1000 * (period_mean(columns[name], at_late, count) - level):.3f}")

    # settling under the tone
    envelope = columns["envelope"]
    rows = steady_means(times, columns["out"], envelope, frequency, step)
    tones = [(start, stop, settle_post.probe_gain(times, columns["in"], columns["out"], frequency, step, stop))
             for start, stop in settle_post.windows(times, envelope, TONE_LEVEL)]
    if not tones or tones[0][0] > step / 2:
        raise ValueError("no tone at the pin from t = 0")
    for start, stop, gain in tones:
        print(f"tone_{round(1000 * start)}ms_db = {gain:.4f}")
    settle = settle_post.settled_after(rows, tones, 0.0, times[-1], log["out_op_v"], log["gain_ac_db"])
    if settle is None:
        print("settle_tone_post: out did not settle under the tone, settle_tone_s not measured", file=sys.stderr)
    else:
        print(f"settle_tone_s = {settle:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"settle_tone_post: {error}", file=sys.stderr)
        sys.exit(1)
