import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "testmode_post.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("testmode_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)
spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

TCLK = 1 / (32 * 1000.0)
VDD = 1.8


def square(times, period, high, low, start=0.0):
    return [high if ((t - start) % period) < period / 2 else low for t in times]


def folder(tmp_path, pre_peak_to_peak, out_amplitude, gain_normal_db, halves=None):
    # test mode from tentry, a clean sine on out, a square on pre
    tentry = 20.5 * TCLK
    period = 32 * TCLK
    texit = tentry + 9 * period
    times = make_cases.uniform_times(TCLK / 8, texit + period)
    pre = []
    for t in times:
        if t < tentry:
            pre.append(0.77)
        elif halves is None or t > texit:
            pre.append(0.77 + (pre_peak_to_peak / 2 if ((t - tentry) % period) < period / 2 else -pre_peak_to_peak / 2))
        else:
            pre.append(halves(t - tentry))
    out = [0.77 + out_amplitude * math.sin(2 * math.pi * t / period) for t in times]
    with open(tmp_path / "testmode.txt", "w", encoding="utf-8") as handle:
        for t, o, p in zip(times, out, pre):
            handle.write(f" {t:.10e}  {o:.10e}  {p:.10e}  {0.0:.10e} \n")
    with open(tmp_path / "run.log", "w", encoding="utf-8") as handle:
        handle.write(f"gain_normal_db = {gain_normal_db}\nfinj_hz = {1 / period}\n"
                     f"tclk_s = {TCLK}\ntentry_s = {tentry}\ntmeasure_s = {tentry + 4 * period}\n"
                     f"texit_s = {texit}\n")
    return tmp_path


def run(path):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_gain_from_the_injected_fundamental(tmp_path):
    # 20 dB through test mode: out fundamental is ten times (2 VDD / pi) / 100
    amplitude = 10 * (2 * VDD / math.pi) / 100
    result = run(folder(tmp_path, 0.18, amplitude, 20.0))
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["gain_test_db"] == pytest.approx(20.0, abs=0.01)
    assert got["gain_error_db"] == pytest.approx(0.0, abs=0.01)


def test_error_sign_and_size(tmp_path):
    # half the amplitude reads 6 dB low, against a normal gain that is 1 dB high
    amplitude = 5 * (2 * VDD / math.pi) / 100
    result = run(folder(tmp_path, 0.18, amplitude, 21.0))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_error_db"] == pytest.approx(20 * math.log10(0.5) - 1.0, abs=0.01)


def test_entry_step_of_pre(tmp_path):
    amplitude = 10 * (2 * VDD / math.pi) / 100
    result = run(folder(tmp_path, 0.18, amplitude, 20.0))
    got = figures(result.stdout)
    assert got["pre_entry_mv"] == pytest.approx(0.0, abs=0.5)


def test_wrong_divider_fails(tmp_path):
    # one long half period of 20 clocks in the readback window
    def halves(elapsed):
        clocks = elapsed / TCLK
        edges = [16, 32, 52, 68, 84, 100, 116, 132, 148, 164, 180, 196, 212, 228, 244, 260, 276, 292]
        count = sum(1 for edge in edges if clocks >= edge)
        return 0.86 if count % 2 == 0 else 0.68
    amplitude = 10 * (2 * VDD / math.pi) / 100
    result = run(folder(tmp_path, 0.18, amplitude, 20.0, halves))
    assert result.returncode != 0
    assert "half periods" in result.stderr


def test_no_entry_fails(tmp_path):
    # key not taken: pre stays at its rest level with a trace of noise
    def halves(elapsed):
        return 0.77 + 1e-6 * math.sin(2 * math.pi * elapsed / (3.3 * TCLK))
    result = run(folder(tmp_path, 0.18, 0.0001, 20.0, halves))
    assert result.returncode != 0
    assert "did not toggle" in result.stderr


def test_missing_record_fails(tmp_path):
    amplitude = 10 * (2 * VDD / math.pi) / 100
    path = folder(tmp_path, 0.18, amplitude, 20.0)
    (path / "testmode.txt").unlink()
    result = run(path)
    assert result.returncode != 0


def test_garbled_log_fails(tmp_path):
    amplitude = 10 * (2 * VDD / math.pi) / 100
    path = folder(tmp_path, 0.18, amplitude, 20.0)
    (path / "run.log").write_text("gain_normal_db = twenty\n", encoding="utf-8")
    result = run(path)
    assert result.returncode != 0
