import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "tools"))
import harmonics

CYCLES = 1

# inj half period at code 3, in clocks
HALF_PERIOD_CLOCKS = 16

# drawn capacitors, in unit plates
CIN_UNITS = 100
CINJ_UNITS = 1
CF_UNITS = 10


def figure(text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = number' line in run.log, found {len(found)}")
    return float(found[0])


def window_mean(times, values, start, stop):
    picked = [v for t, v in zip(times, values) if start <= t < stop]
    if len(picked) < 16:
        raise ValueError(f"only {len(picked)} samples between {start:g} and {stop:g} s")
    return sum(picked) / len(picked)


def half_periods(times, values, start, stop, tclk):
    # crossings of pre through its mean, in clocks
    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 16:
        raise ValueError(f"only {len(window)} samples between {start:g} and {stop:g} s")
    mean = sum(v for _, v in window) / len(window)
    crossings = []
    for (t0, v0), (t1, v1) in zip(window, window[1:]):
        if (v0 - mean) * (v1 - mean) < 0:
            crossings.append(t0 + (t1 - t0) * (mean - v0) / (v1 - v0))
    return [(b - a) / tclk for a, b in zip(crossings, crossings[1:])]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        log = handle.read()
    gain_normal_db = figure(log, "gain_normal_db")
    finj = figure(log, "finj_hz")
    tclk = figure(log, "tclk_s")
    tentry = figure(log, "tentry_s")
    tmeasure = figure(log, "tmeasure_s")
    texit = figure(log, "texit_s")

    path = os.path.join(folder, "testmode.txt")
    times, out = harmonics.read_wrdata(path, 2)
    _, pre = harmonics.read_wrdata(path, 3)
    if times[-1] < texit:
        raise ValueError(f"{path}: record ends at {times[-1]:g} s, before the exit at {texit:g} s")

    # inj must swing pre by VDD Cinj / Cf, else test mode was never entered
    window = [v for t, v in zip(times, pre) if tentry + 0.25 / finj <= t <= texit]
    swing = max(window) - min(window) if window else 0.0
    expected = vdd * CINJ_UNITS / CF_UNITS
    if swing < 0.5 * expected:
        raise ValueError(f"pre moved {1000 * swing:.2f} mV peak to peak in test mode, "
                         f"{1000 * expected:.0f} mV expected: inj did not toggle")

    # the divider must have run at exactly 32 clocks a period since entry
    halves = half_periods(times, pre, tentry + 0.25 / finj, texit, tclk)
    if len(halves) < 2 * CYCLES:
        raise ValueError(f"inj made {len(halves)} half periods in test mode, at least {2 * CYCLES} expected")
    wrong = [h for h in halves if abs(h - HALF_PERIOD_CLOCKS) > 0.25]
    if wrong:
        raise ValueError(f"inj half periods of {wrong} clocks, {HALF_PERIOD_CLOCKS} expected")

    # readback: the whole cycles that end at the exit
    keep = [i for i, t in enumerate(times) if t <= texit]
    tone = harmonics.measure([times[i] for i in keep], [out[i] for i in keep], finj, CYCLES)

    injected = (2 * vdd / math.pi) * CINJ_UNITS / CIN_UNITS
    gain_test_db = 20 * math.log10(tone["fundamental"] / injected)

    # dc of pre before entry, during injection and after the reset exit
    period = 1 / finj
    before = pre[0]
    during = window_mean(times, pre, texit - CYCLES * period, texit)
    after = window_mean(times, pre, texit + 0.25 * period, times[-1])

    print(f"inj_half_periods = {len(halves)}")
    print(f"out_fundamental_mv = {1000 * tone['fundamental']:.4f}")
    print(f"out_thd_pct = {tone['thd_pct']:.4f}")
    print(f"gain_test_db = {gain_test_db:.4f}")
    print(f"gain_error_db = {gain_test_db - gain_normal_db:.4f}")
    print(f"pre_entry_mv = {1000 * (during - before):.4f}")
    print(f"pre_exit_mv = {1000 * (after - before):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"testmode_post: {error}", file=sys.stderr)
        sys.exit(1)
