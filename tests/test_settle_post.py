import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "settle_post.py"

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("settle_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

FREQUENCY = 1000.0
LEVEL = 0.77
GAIN_DB = 20.0
PROBE_LENGTH = 0.01
PROBES = [0.05, 0.10, 0.20, 0.30, 0.50, 0.70]
BURST = (0.80, 0.82)
RECOVERY_PROBES = [0.87, 0.92, 1.02, 1.12, 1.32]
STOP = 1.35


def envelope(t):
    if BURST[0] <= t < BURST[1]:
        return 4.0
    for start in PROBES + RECOVERY_PROBES:
        if start <= t < start + PROBE_LENGTH:
            return 1.0
    return 0.0


def record(level_error, gain_error_db=lambda t: 0.0):
    # 25 mV at the pin inside the probes, out at the gain with a dc error,
    # 32 points a period
    step = 1 / (32 * FREQUENCY)
    times, pin, out, env = [], [], [], []
    for index in range(round(STOP / step) + 1):
        t = index * step
        tone = envelope(t) * math.sin(2 * math.pi * FREQUENCY * t)
        gain = 10 ** ((GAIN_DB + gain_error_db(t)) / 20)
        times.append(t)
        pin.append(0.025 * tone)
        out.append(LEVEL + level_error(t) + gain * 0.025 * tone)
        env.append(envelope(t))
    return times, pin, out, env


def folder(tmp_path, times, pin, out, env, log_lines=None):
    with open(tmp_path / "settle.txt", "w") as handle:
        for row in zip(times, pin, out, env, out, out):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    if log_lines is None:
        log_lines = [f"fsig_hz = {FREQUENCY}", f"out_op_v = {LEVEL}", f"gain_ac_db = {GAIN_DB}"]
    (tmp_path / "run.log").write_text("\n".join(log_lines) + "\n")
    return tmp_path


def run(path):
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(path), "PATH": "/usr/bin:/bin"})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_power_up_level(tmp_path):
    # 0.5 V below the level, tau 20 ms: inside 50 mV after 20 ms * ln 10 = 46.05 ms,
    # and the first probe reads the gain, so the figure is the end of that probe
    level = lambda t: -0.5 * math.exp(-t / 0.02) if t < BURST[0] else 0.0
    code, figures = run(folder(tmp_path, *record(level)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.06, abs=1.01e-3)


def test_power_up_level_slower_than_probes(tmp_path):
    # 0.3 V above, tau 100 ms: inside 50 mV after 100 ms * ln 6 = 179.2 ms
    level = lambda t: 0.3 * math.exp(-t / 0.1) if t < BURST[0] else 0.0
    code, figures = run(folder(tmp_path, *record(level)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.1 * math.log(6), abs=1.01e-3)


def test_power_up_gain(tmp_path):
    # half the gain (6 dB low) until 0.25 s: the probe at 0.2 s fails, the one
    # at 0.3 s reads the settled gain and ends at 0.31 s
    gain = lambda t: -6.02 if t < 0.25 else 0.0
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0, gain)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.31, abs=1.01e-3)
    assert figures["probe_200ms_db"] == pytest.approx(GAIN_DB - 6.02, abs=0.01)
    assert figures["probe_300ms_db"] == pytest.approx(GAIN_DB, abs=0.01)


def test_gain_high_fails_as_low(tmp_path):
    gain = lambda t: 6.02 if t < 0.25 else 0.0
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0, gain)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.31, abs=1.01e-3)


def test_gain_within_one_db_passes(tmp_path):
    gain = lambda t: 0.9 if t < 0.25 else -0.9
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0, gain)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.06, abs=1.01e-3)


def test_level_takes_longer_than_gain(tmp_path):
    # gain settled from 0.25 s, level only after 0.4 s
    gain = lambda t: -6.02 if t < 0.25 else 0.0
    level = lambda t: -0.1 if t < 0.4 else 0.0
    code, figures = run(folder(tmp_path, *record(level, gain)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.4, abs=1.01e-3)


def test_recovery_from_burst_end(tmp_path):
    # 0.4 V low after the burst, tau 40 ms: 83.2 ms from the end of the burst,
    # between the probes at 50 and 100 ms, the first of which reads the gain
    def level(t):
        if t < BURST[0]:
            return 0.0
        if t < BURST[1]:
            return -0.4
        return -0.4 * math.exp(-(t - BURST[1]) / 0.04)
    code, figures = run(folder(tmp_path, *record(level)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.06, abs=1.01e-3)
    assert figures["recover_s"] == pytest.approx(0.04 * math.log(8), abs=1.01e-3)


def test_ringing_after_probe_is_not_a_level(tmp_path):
    # the level is not read for three periods after each probe, where the
    # band-pass rings: ringing and a 60 mV offset there leave both figures
    def level(t):
        for start in PROBES + RECOVERY_PROBES:
            end = start + PROBE_LENGTH
            if end <= t < end + 0.002:
                return 0.2 * math.exp(-(t - end) / 0.0005) * math.sin(2 * math.pi * FREQUENCY * t) + 0.06
        return 0.0
    code, figures = run(folder(tmp_path, *record(level)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.06, abs=1.01e-3)
    assert figures["recover_s"] == pytest.approx(0.06, abs=1.01e-3)


def test_recovery_gain(tmp_path):
    # gain 3 dB low until 0.95 s: probes at 0.87 and 0.92 s fail, the one at
    # 1.02 s passes and ends 0.21 s after the burst
    gain = lambda t: -3.0 if BURST[1] <= t < 0.95 else 0.0
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0, gain)))
    assert code == 0
    assert figures["recover_s"] == pytest.approx(1.03 - BURST[1], abs=1.01e-3)


def test_never_settled_prints_nothing(tmp_path):
    code, figures = run(folder(tmp_path, *record(lambda t: -0.1)))
    assert code == 0
    assert "settle_s" not in figures
    assert "recover_s" not in figures


def test_last_probe_failing_prints_nothing(tmp_path):
    gain = lambda t: -3.0 if t > 1.2 else 0.0
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0, gain)))
    assert code == 0
    assert "settle_s" in figures
    assert "recover_s" not in figures


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(f"fsig_hz = {FREQUENCY}\nout_op_v = {LEVEL}\ngain_ac_db = {GAIN_DB}\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert not {"settle_s", "recover_s"} & figures.keys()


def test_missing_log_figure_fails(tmp_path):
    lines = [f"fsig_hz = {FREQUENCY}", f"out_op_v = {LEVEL}"]
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0), log_lines=lines))
    assert code != 0
    assert not figures


def test_garbled_record_fails(tmp_path):
    path = folder(tmp_path, *record(lambda t: 0.0))
    with open(path / "settle.txt", "a") as handle:
        handle.write("1.0 nan-ish\n")
    code, figures = run(path)
    assert code != 0
    assert not figures


def test_record_without_burst_fails(tmp_path):
    times, pin, out, env = record(lambda t: 0.0)
    env = [min(value, 1.0) for value in env]
    code, figures = run(folder(tmp_path, times, pin, out, env))
    assert code != 0
    assert "settle_s" not in figures


def test_uneven_spacing_fails():
    times, pin, out, env = record(lambda t: 0.0)
    times[100] += 0.3 * (times[1] - times[0])
    with pytest.raises(ValueError):
        post.check_record(times, [pin, out, env])
