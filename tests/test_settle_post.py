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
BURST_START = 0.5
BURST_END = 0.52
STOP = 0.9


def record(level_error, gain_error_db=lambda t: 0.0):
    # 25 mV at the pin, out at the gain with a dc error, 32 points a period
    step = 1 / (32 * FREQUENCY)
    times, pin, out = [], [], []
    for index in range(round(STOP / step) + 1):
        t = index * step
        tone = math.sin(2 * math.pi * FREQUENCY * t)
        gain = 10 ** ((GAIN_DB + gain_error_db(t)) / 20)
        times.append(t)
        pin.append(0.025 * tone)
        out.append(LEVEL + level_error(t) + gain * 0.025 * tone)
    return times, pin, out


def folder(tmp_path, times, pin, out, log_lines=None):
    with open(tmp_path / "settle.txt", "w") as handle:
        for row in zip(times, pin, out, out, out, out):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    if log_lines is None:
        log_lines = [f"fsig_hz = {FREQUENCY}", f"out_op_v = {LEVEL}", f"gain_ac_db = {GAIN_DB}",
                     f"burst_start_s = {BURST_START}", f"burst_end_s = {BURST_END}"]
    (tmp_path / "run.log").write_text("\n".join(log_lines) + "\n")
    return tmp_path


def run(path):
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(path), "PATH": "/usr/bin:/bin"})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def decay(start, amplitude, tau):
    return lambda t: amplitude * math.exp(-(t - start) / tau) if t >= start else (amplitude if start else 0.0)


def test_power_up_level(tmp_path):
    # 0.5 V below the level, tau 20 ms: inside 50 mV after 20 ms * ln 10 = 46.05 ms
    level = lambda t: -0.5 * math.exp(-t / 0.02) if t < BURST_START else 0.0
    code, figures = run(folder(tmp_path, *record(level)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.02 * math.log(10), abs=1.01e-3)


def test_power_up_level_above(tmp_path):
    level = lambda t: 0.3 * math.exp(-t / 0.05) if t < BURST_START else 0.0
    code, figures = run(folder(tmp_path, *record(level)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.05 * math.log(6), abs=1.01e-3)


def test_power_up_gain(tmp_path):
    # half the gain (6 dB low) until 0.2 s, then the settled gain
    gain = lambda t: -6.02 if t < 0.2 else 0.0
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0, gain)))
    assert code == 0
    assert figures["settle_s"] == pytest.approx(0.2, abs=1.01e-3)


def test_gain_within_one_db_passes(tmp_path):
    gain = lambda t: 0.9 if t < 0.2 else 0.0
    code, figures = run(folder(tmp_path, *record(lambda t: 0.0, gain)))
    assert code == 0
    assert figures["settle_s"] < 0.002


def test_recovery_from_burst_end(tmp_path):
    # 0.4 V low after the burst, tau 30 ms: 62.4 ms from the end of the burst
    def level(t):
        if t < BURST_START:
            return 0.0
        if t < BURST_END:
            return -0.4
        return -0.4 * math.exp(-(t - BURST_END) / 0.03)
    code, figures = run(folder(tmp_path, *record(level)))
    assert code == 0
    assert figures["settle_s"] < 0.002
    assert figures["recover_s"] == pytest.approx(0.03 * math.log(8), abs=1.01e-3)


def test_never_settled_prints_nothing(tmp_path):
    code, figures = run(folder(tmp_path, *record(lambda t: -0.1)))
    assert code == 0
    assert "settle_s" not in figures
    assert "recover_s" not in figures


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(f"fsig_hz = {FREQUENCY}\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert not {"settle_s", "recover_s"} & figures.keys()


def test_missing_log_figure_fails(tmp_path):
    lines = [f"fsig_hz = {FREQUENCY}", f"out_op_v = {LEVEL}", f"burst_start_s = {BURST_START}",
             f"burst_end_s = {BURST_END}"]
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


def test_uneven_spacing_fails():
    times, pin, out = record(lambda t: 0.0)
    times[100] += 0.3 * (times[1] - times[0])
    with pytest.raises(ValueError):
        post.cycles(times, pin, out, FREQUENCY)
