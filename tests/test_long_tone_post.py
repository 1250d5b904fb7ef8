import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "long_tone_post.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("long_tone_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)
spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

FSIG = 1000.0
CYCLES = 40


def drifting(times, rise, hold=10):
    # a level that moves by rise over the record, then holds for its last cycles
    settle = times[-1] - hold / FSIG
    return [rise * min(t, settle) / settle for t in times]


def record(path, peak_mv, third, out_rise=0.0, pre_rise=0.0, drift_third=0.0, hold=10):
    times = make_cases.uniform_times(1 / (256 * FSIG), CYCLES / FSIG)
    pin = make_cases.tone(times, FSIG, peak_mv / 1000)
    out = make_cases.tone(times, FSIG, 10 * peak_mv / 1000, {3: third}, offset=0.77)
    early = post.SHORT_CYCLES / FSIG
    out = [o + s + (drift_third * 10 * peak_mv / 1000 * math.sin(6 * math.pi * FSIG * t + 0.9) if t <= early else 0.0)
           for t, o, s in zip(times, out, drifting(times, out_rise, hold))]
    pre = [0.77 + 10 * p + s for p, s in zip(pin, drifting(times, pre_rise, hold))]
    with open(path, "w", encoding="utf-8") as handle:
        for row in zip(times, pin, out, pre):
            handle.write(" " + "  ".join(f"{field:.10e}" for field in row) + " \n")


def folder(tmp_path, thirds=(0.002, 0.005, 0.02), **options):
    for amplitude, third in zip(post.AMPLITUDES_MV, thirds):
        record(tmp_path / f"long{amplitude}.txt", amplitude, third, **options)
    (tmp_path / "run.log").write_text(f"fsig_hz = {FSIG}\n", encoding="utf-8")
    return tmp_path


def run(path):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(path), "PATH": "/usr/bin:/bin"})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_record(tmp_path):
    result = run(folder(tmp_path, out_rise=0.030, pre_rise=-0.012))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert math.isclose(found["pin25_peak_mv"], 25.0, rel_tol=1e-3)
    assert math.isclose(found["thd25_steady_pct"], 0.2, abs_tol=0.01)
    assert math.isclose(found["thd60_steady_pct"], 2.0, abs_tol=0.02)
    # against the first point, which carries the third harmonic's phase
    first = 1000 * 0.002 * 0.25 * math.sin(0.9)
    assert math.isclose(found["out25_shift_mv"], 30.0 - first, abs_tol=0.05)
    assert math.isclose(found["pre40_shift_mv"], -12.0, abs_tol=0.05)
    # both levels hold over the last ten of forty cycles
    assert abs(found["out25_late_mv"]) < 0.05
    assert abs(found["pre60_late_mv"]) < 0.05
    assert math.isclose(found["thd40_40_pct"], 0.5, abs_tol=0.01)
    assert found["thd1pct_extrapolated"] == 0


def test_late_drift_of_a_level_still_moving(tmp_path):
    # a ramp of 1 mV a cycle to the very end: over the last fifth of the
    # record, eight cycles, it moves 8 mV
    found = figures(run(folder(tmp_path, out_rise=0.040, pre_rise=-0.040, hold=0)).stdout)
    assert math.isclose(found["out25_late_mv"], 8.0, abs_tol=0.1)
    assert math.isclose(found["pre25_late_mv"], -8.0, abs_tol=0.1)


def test_short_window_sees_early_distortion(tmp_path):
    found = figures(run(folder(tmp_path, drift_third=0.01)).stdout)
    assert math.isclose(found["thd25_steady_pct"], 0.2, abs_tol=0.01)
    assert math.isclose(found["thd25_40_pct"], 0.2, abs_tol=0.01)
    assert found["thd25_short_pct"] > 0.9


def test_cycle_mean_takes_whole_periods():
    # the deck hands ngspice its step in six digits, so by time the last
    # period of this record holds 255 samples and reads 0.8 mV high
    step = float(f"{1 / (256 * 914.1):.5e}")
    times = make_cases.uniform_times(step, 60e-3)
    values = make_cases.tone(times, 914.1, 0.25, offset=0.93)
    for start in (times[-1] - 256 * step, 7 / 914.1, 0.0):
        assert math.isclose(post.cycle_mean(times, values, start, 1 / 914.1), 0.93, abs_tol=1e-6)


def test_one_percent_between_points():
    # THD rising as the square of amplitude: 1% at 40 * sqrt(2) mV
    amplitude, extrapolated = post.one_percent_amplitude([25, 40, 60], [0.5 * (25 / 40) ** 2, 0.5, 0.5 * 1.5 ** 2])
    assert math.isclose(amplitude, 40 * math.sqrt(2), rel_tol=1e-6)
    assert not extrapolated


def test_one_percent_in_either_order():
    forward = post.one_percent_amplitude([25, 40, 60], [0.3, 0.8, 1.6])
    backward = post.one_percent_amplitude([60, 40, 25], [1.6, 0.8, 0.3])
    assert forward == backward
    assert 40 < forward[0] < 60


def test_one_percent_extrapolated():
    amplitude, extrapolated = post.one_percent_amplitude([25, 40, 60], [0.05, 0.1, 0.2])
    assert extrapolated
    assert amplitude > 60


def test_one_percent_below_every_point():
    # every tone above 1%: extrapolate down from the two lowest
    amplitude, extrapolated = post.one_percent_amplitude([60, 25, 40], [8.0, 2.0, 4.0])
    assert extrapolated
    assert amplitude < 25
    exact, _ = post.one_percent_amplitude([25, 40], [2.0, 2.0 * (40 / 25) ** 2])
    assert math.isclose(exact, 25 / math.sqrt(2), rel_tol=1e-6)


def test_one_percent_rejects_bad_input():
    with pytest.raises(ValueError):
        post.one_percent_amplitude([25, 40], [0.5, 0.5])
    with pytest.raises(ValueError):
        post.one_percent_amplitude([25, 40], [0.0, 0.5])
    with pytest.raises(ValueError):
        post.one_percent_amplitude([25], [0.5])


def test_missing_record_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / "long60.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    folder(tmp_path)
    with open(tmp_path / "long40.txt", "a", encoding="utf-8") as handle:
        handle.write(" 1.0e-1 nan? 0.7\n")
    assert run(tmp_path).returncode != 0


def test_short_record_fails(tmp_path):
    folder(tmp_path)
    lines = (tmp_path / "long25.txt").read_text(encoding="utf-8").splitlines()[:300]
    (tmp_path / "long25.txt").write_text("\n".join(lines) + "\n", encoding="utf-8")
    assert run(tmp_path).returncode != 0
