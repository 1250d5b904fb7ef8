import importlib.util
import math
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "tran_post.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

FSIG = 1000.0
VDD = 1.8


def record(path, pin_peak, gain, third, test_en_from=None, columns=4, out_rise=0.0):
    # pin and out tones over ten periods, out with a known third harmonic
    times = make_cases.uniform_times(1 / (1024 * FSIG), 10 / FSIG)
    pin = make_cases.tone(times, FSIG, pin_peak)
    out = make_cases.tone(times, FSIG, gain * pin_peak, {3: third}, offset=0.77)
    out = [value + out_rise * t * FSIG / 10 for t, value in zip(times, out)]
    with open(path, "w", encoding="utf-8") as handle:
        for t, a, b in zip(times, pin, out):
            test_en = VDD if test_en_from is not None and t >= test_en_from else 0.0
            fields = [t, a, b, test_en][:columns]
            handle.write(" " + "  ".join(f"{field:.10e}" for field in fields) + " \n")


def folder(tmp_path, third25=0.01, third40=0.005, **options):
    record(tmp_path / "tran25.txt", 0.025, 10.0, third25, **options)
    record(tmp_path / "tran40.txt", 0.040, 10.0, third40)
    (tmp_path / "run.log").write_text(f"fsig_hz = {FSIG}\n", encoding="utf-8")
    return tmp_path


def run(path):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_tones(tmp_path):
    result = run(folder(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert math.isclose(found["gain_db"], 20.0, abs_tol=0.01)
    assert math.isclose(found["pin_peak_mv"], 25.0, rel_tol=1e-3)
    assert math.isclose(found["pin40_peak_mv"], 40.0, rel_tol=1e-3)
    assert math.isclose(found["thd_pct"], 1.0, abs_tol=0.02)
    assert math.isclose(found["thd40_pct"], 0.5, abs_tol=0.02)


def test_drift_in_window_taken_out(tmp_path):
    # out still rising by 1 mV a period reads the same THD
    found = figures(run(folder(tmp_path, out_rise=0.010)).stdout)
    assert math.isclose(found["thd_pct"], 1.0, abs_tol=0.005)


def test_tones_kept_apart(tmp_path):
    # the two records must not be swapped
    found = figures(run(folder(tmp_path, third25=0.004, third40=0.012)).stdout)
    assert math.isclose(found["thd_pct"], 0.4, abs_tol=0.02)
    assert math.isclose(found["thd40_pct"], 1.2, abs_tol=0.02)


def test_test_mode_entered_fails(tmp_path):
    result = run(folder(tmp_path, test_en_from=3e-3))
    assert result.returncode != 0
    assert "test_en rose" in result.stderr


def test_record_without_test_en_fails(tmp_path):
    result = run(folder(tmp_path, columns=3))
    assert result.returncode != 0


def test_missing_record_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / "tran40.txt").unlink()
    assert run(tmp_path).returncode != 0
