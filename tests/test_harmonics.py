import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "harmonics.py"
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


harmonics = load("harmonics", TOOL)
make_cases = load("make_cases", CASES / "make_cases.py")

FREQUENCY = 1e3
AMPLITUDE = 0.25


def record(harmonic_fractions=None, offset=0.0, step=1e-6, stop=5e-3):
    times = make_cases.uniform_times(step, stop)
    return times, make_cases.tone(times, FREQUENCY, AMPLITUDE, harmonic_fractions, offset)


def write(path, times, values):
    make_cases.write_wrdata(path, times, values)
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          capture_output=True, text=True)


# stored case

def test_case_file_is_current(tmp_path):
    make_cases.main(tmp_path)
    for stored in CASES.glob("*.txt"):
        assert (tmp_path / stored.name).read_bytes() == stored.read_bytes(), stored.name


def test_case_file():
    times, values = harmonics.read_wrdata(CASES / "tone_h2.txt")
    result = harmonics.measure(times, values, FREQUENCY, 2)
    assert result["fundamental"] == pytest.approx(0.25, rel=2e-4)
    assert result["h2"] == pytest.approx(0.005, rel=1e-3)
    assert result["h3"] == pytest.approx(0.00125, rel=1e-3)
    assert result["thd_pct"] == pytest.approx(2.0616, rel=1e-3)


# distortion

@pytest.mark.parametrize("second, third", [(0.02, 0.005), (0.005, 0.02)])
def test_second_and_third(second, third):
    times, values = record({2: second, 3: third})
    result = harmonics.measure(times, values, FREQUENCY, 3)
    assert result["fundamental"] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert result["h2"] == pytest.approx(second * AMPLITUDE, rel=1e-3)
    assert result["h3"] == pytest.approx(third * AMPLITUDE, rel=1e-3)
    assert result["thd_pct"] == pytest.approx(100 * math.hypot(second, third), rel=1e-3)
    assert result["thd_pct"] == pytest.approx(2.0616, rel=1e-3)


def test_higher_harmonics_count():
    times, values = record({5: 0.01, 9: 0.01})
    result = harmonics.measure(times, values, FREQUENCY, 3)
    assert result["thd_pct"] == pytest.approx(100 * math.hypot(0.01, 0.01), rel=1e-3)


def test_pure_tone():
    times, values = record()
    result = harmonics.measure(times, values, FREQUENCY, 3)
    assert result["fundamental"] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert result["thd_pct"] < 0.01


def test_offset_is_ignored():
    times, values = record(offset=0.8)
    result = harmonics.measure(times, values, FREQUENCY, 3)
    assert result["fundamental"] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert result["thd_pct"] < 0.01

    times, values = record({2: 0.02, 3: 0.005}, offset=0.8)
    result = harmonics.measure(times, values, FREQUENCY, 3)
    assert result["thd_pct"] == pytest.approx(2.0616, rel=1e-3)


def test_window_is_at_the_end():
    # the first 2.3 ms carry a larger, distorted tone that must not be seen
    times, values = record()
    settling_values = make_cases.tone(times, FREQUENCY, 0.6, {2: 0.2})
    values = [early if time < 2.3e-3 else late
              for time, early, late in zip(times, settling_values, values)]
    result = harmonics.measure(times, values, FREQUENCY, 2)
    assert result["fundamental"] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert result["thd_pct"] < 0.01


def test_whole_record_can_be_used():
    times, values = record({2: 0.02}, stop=3e-3)
    result = harmonics.measure(times, values, FREQUENCY, 3)
    assert result["h2"] == pytest.approx(0.02 * AMPLITUDE, rel=1e-3)


def test_column_choice(tmp_path):
    times, first = record()
    _, second = record({3: 0.01})
    path = tmp_path / "two.txt"
    with open(path, "w") as handle:
        for time, a, b in zip(times, first, second):
            handle.write(f" {time:.8e}  {a:.8e}  {time:.8e}  {b:.8e} \n")
    times, values = harmonics.read_wrdata(path, 4)
    assert harmonics.measure(times, values, FREQUENCY, 3)["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    times, values = harmonics.read_wrdata(path)
    assert harmonics.measure(times, values, FREQUENCY, 3)["thd_pct"] < 0.01
    with pytest.raises(ValueError, match="column"):
        harmonics.read_wrdata(path, 5)


def test_drift_taken_out():
    # 0.5% third harmonic on a level that rises 5 mV over the four periods
    times, values = record({3: 0.005}, stop=4e-3)
    drifting = [value + 5e-3 * time / 4e-3 for time, value in zip(times, values)]
    plain = harmonics.measure(times, drifting, FREQUENCY, 4)
    taken_out = harmonics.measure(times, drifting, FREQUENCY, 4, detrend=True)
    assert taken_out["thd_pct"] == pytest.approx(0.5, abs=1e-3)
    assert taken_out["h2"] < 1e-6
    assert abs(plain["thd_pct"] - 0.5) > 0.01


def test_drift_either_way():
    times, values = record({2: 0.004}, stop=4e-3)
    for sign in (1, -1):
        drifting = [value + sign * 8e-3 * time / 4e-3 for time, value in zip(times, values)]
        result = harmonics.measure(times, drifting, FREQUENCY, 4, detrend=True)
        assert result["thd_pct"] == pytest.approx(0.4, abs=1e-3)


def test_detrend_leaves_a_steady_record():
    times, values = record({2: 0.01, 3: 0.003}, offset=0.7)
    steady = harmonics.measure(times, values, FREQUENCY, 3)
    taken_out = harmonics.measure(times, values, FREQUENCY, 3, detrend=True)
    assert taken_out["thd_pct"] == pytest.approx(steady["thd_pct"], rel=1e-6)


def test_detrend_needs_two_cycles():
    times, values = record()
    with pytest.raises(ValueError, match="2 cycles"):
        harmonics.measure(times, values, FREQUENCY, 1, detrend=True)


# bad records

def test_truncated_record():
    times, values = record(stop=2.5e-3)
    with pytest.raises(ValueError, match="periods"):
        harmonics.measure(times, values, FREQUENCY, 3)


def test_nonuniform_spacing():
    times, _ = record()
    times = [time + (0.05e-6 if index % 2 else 0.0) for index, time in enumerate(times)]
    values = make_cases.tone(times, FREQUENCY, AMPLITUDE)
    with pytest.raises(ValueError, match="spacing"):
        harmonics.measure(times, values, FREQUENCY, 3)


def test_too_few_samples():
    times, values = record(step=1e-5)
    with pytest.raises(ValueError, match="samples per period"):
        harmonics.measure(times, values, FREQUENCY, 3)


@pytest.mark.parametrize("times, values, frequency, cycles, message", [
    ([0.0], [0.0], FREQUENCY, 1, "at least 2"),
    ([0.0, 1e-6, 1e-6], [0.0, 0.0, 0.0], FREQUENCY, 1, "strictly increasing"),
    ([0.0, 2e-6, 1e-6], [0.0, 0.0, 0.0], FREQUENCY, 1, "strictly increasing"),
    ([0.0, 1e-6, 2e-6], [0.0, math.nan, 0.0], FREQUENCY, 1, "not finite"),
    ([0.0, 1e-6, 2e-6], [0.0, math.inf, 0.0], FREQUENCY, 1, "not finite"),
    ([0.0, 1e-6], [0.0, 0.0], 0.0, 1, "frequency"),
    ([0.0, 1e-6], [0.0, 0.0], -FREQUENCY, 1, "frequency"),
    ([0.0, 1e-6], [0.0, 0.0], FREQUENCY, 0, "cycles"),
])
def test_bad_arguments(times, values, frequency, cycles, message):
    with pytest.raises(ValueError, match=message):
        harmonics.measure(times, values, frequency, cycles)


def test_silent_record():
    times, _ = record()
    with pytest.raises(ValueError, match="fundamental"):
        harmonics.measure(times, [0.0] * len(times), FREQUENCY, 3)


# bad files

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        harmonics.read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        harmonics.read_wrdata(path)


def test_garbled_line(tmp_path):
    path = write(tmp_path / "tone.txt", *record())
    lines = path.read_text().splitlines()
    lines[100] = " 1.00000000e-04  2.5e-0x1 "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":101:"):
        harmonics.read_wrdata(path)


def test_short_line(tmp_path):
    path = write(tmp_path / "tone.txt", *record())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="columns"):
        harmonics.read_wrdata(path)


# command line

def test_cli_output(tmp_path):
    path = write(tmp_path / "tone.txt", *record({2: 0.02, 3: 0.005}))
    result = run(path, "--frequency", 1000, "--cycles", 3)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    number = r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?"
    assert re.fullmatch(rf"fundamental = {number}", lines[0])
    assert re.fullmatch(rf"thd_pct = {number}", lines[1])
    assert float(lines[1].split(" = ")[1]) == pytest.approx(2.0616, rel=1e-3)

    result = run(path, "--frequency", 1000, "--cycles", 3, "--prefix", "tran")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["tran_fundamental", "tran_thd_pct"]


def test_cli_errors(tmp_path):
    truncated = write(tmp_path / "short.txt", *record(stop=2.5e-3))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0  0.1 \n 1e-6 nokit \n")
    cases = [
        (tmp_path / "absent.txt", "--frequency", 1000, "--cycles", 3),
        (truncated, "--frequency", 1000, "--cycles", 3),
        (garbled, "--frequency", 1000, "--cycles", 1),
        (truncated, "--cycles", 1),
        (truncated, "--frequency", "fast", "--cycles", 1),
        (truncated, "--frequency", 1000, "--cycles", 1, "--column", 1),
    ]
    for arguments in cases:
        result = run(*arguments)
        assert result.returncode == 1, arguments
        assert result.stderr.strip(), arguments
        assert "thd_pct" not in result.stdout, arguments
