import importlib.util
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "settle_tone_post.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("settle_tone_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# the log in tests/cases/settle_tone_run.log
FREQUENCY = 200.0
LEVEL = 0.77
PRE_LEVEL = 0.76
VCM = 0.75
GAIN_DB = 20.0
SUPPLY = 1.8
STEP = 1 / (32 * FREQUENCY)
TONE_END = 0.04
PROBES = [0.1, 0.3, 0.6, 0.94]
PROBE_LENGTH = 0.05
STOP = 1.02
RELEASE = 0.010
# control lines ramp over 1 ms from these times
LINES = {"settle_p": 0.0101, "settle_n": 0.0102, "settle_in_p": 0.0111, "settle_in_n": 0.0112}


def envelope(t):
    if t < TONE_END:
        return 1.0
    for start in PROBES:
        if start <= t < start + PROBE_LENGTH:
            return 1.0
    return 0.0


def ramp(t, start, low, high):
    if t <= start:
        return low
    if t >= start + 0.001:
        return high
    return low + (high - low) * (t - start) / 0.001


def record(level_error=lambda t: 0.0, gain_error_db=lambda t: 0.0, offsets=None, swings=None, lines=None,
           stop=STOP, drift=lambda t: 0.0):
    # offsets: node -> function of t added to the node against its input;
    # swings: node -> peak of a tone at f0 added to it
    offsets = offsets or {}
    swings = swings or {}
    lines = {**LINES, **(lines or {})}
    rows = []
    for index in range(round(stop / STEP) + 1):
        t = index * STEP
        sine = math.sin(2 * math.pi * FREQUENCY * t)
        pin = 0.025 * envelope(t) * sine
        gain = 10 ** ((GAIN_DB + gain_error_db(t)) / 20)
        value = {"envelope": envelope(t), "vcm": VCM, "vcmf": VCM}
        # in is clamped at vcm until the sequence ends, so nothing downstream swings
        passed = pin if t >= RELEASE + 0.0017 else 0.0
        value["in"] = VCM + passed + offsets.get("in", lambda t: 0.0)(t)
        value["pre"] = PRE_LEVEL + 10 * passed
        value["out"] = LEVEL + level_error(t) + gain * passed
        value["lp"] = 0.74 - gain * passed
        value["x"] = value["pre"] + offsets.get("x", lambda t: 0.0)(t) + drift(t)
        for node, net in post.PAIRS[:6]:
            value[node] = value[net] + offsets.get(node, lambda t: 0.0)(t)
        for node, peak in swings.items():
            value[node] += peak * sine
        value["rst_n"] = ramp(t, RELEASE - 0.0005, 0.0, SUPPLY)
        for name, start in lines.items():
            rising = name.endswith("_p")
            value[name] = ramp(t, start, 0.0, SUPPLY - 0.3) if rising else ramp(t, start, SUPPLY, 0.0)
        rows.append([t] + [value[name] for name in post.COLUMNS])
    return rows


def folder(tmp_path, rows, log="settle_tone_run.log"):
    with open(tmp_path / "settle_tone.txt", "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    shutil.copy(CASES / log, tmp_path / "run.log")
    return tmp_path


def run(path):
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(path), "PATH": "/usr/bin:/bin"})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_clean_power_up(tmp_path):
    # out at its level from the release on and every tone at the gain: the
    # gain is first read at the end of the tone from t = 0, which sets the figure
    level = lambda t: -0.3 if t < RELEASE else 0.0
    code, figures = run(folder(tmp_path, record(level)))
    assert code == 0
    assert figures["settle_tone_s"] == pytest.approx(TONE_END, abs=STEP)
    assert figures["tone_0ms_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["o1_g1_release_mv"] == pytest.approx(0.0, abs=1e-6)


def test_release_timing(tmp_path):
    code, figures = run(folder(tmp_path, record()))
    assert code == 0
    # rst_n crosses mid-rail at 10 ms; a p line crosses 0.6 of its ramp after
    # its start (0.9 V of 1.5 V), an n line half way
    assert figures["release_settle_p_ms"] == pytest.approx(0.7, abs=0.02)
    assert figures["release_settle_n_ms"] == pytest.approx(0.7, abs=0.02)
    assert figures["release_settle_in_p_ms"] == pytest.approx(1.7, abs=0.02)
    assert figures["late_open_ms"] == pytest.approx(1.7, abs=0.02)


def test_early_open_is_the_later_line_in_both_orders(tmp_path):
    lines = {"settle_p": 0.0101, "settle_n": 0.0106}
    code, figures = run(folder(tmp_path, record(lines=lines)))
    assert code == 0
    assert figures["early_open_ms"] == pytest.approx(figures["release_settle_n_ms"], abs=1e-3)
    assert figures["early_open_ms"] == pytest.approx(1.1, abs=0.02)
    lines = {"settle_p": 0.0106, "settle_n": 0.0101}
    code, figures = run(folder(tmp_path, record(lines=lines)))
    assert code == 0
    assert figures["early_open_ms"] == pytest.approx(figures["release_settle_p_ms"], abs=1e-3)
    assert figures["early_open_ms"] == pytest.approx(1.2, abs=0.02)


def test_swapped_edge_fails(tmp_path):
    rows = record()
    index = post.COLUMNS.index("settle_n") + 1
    for row in rows:
        row[index] = SUPPLY - row[index]
    code, figures = run(folder(tmp_path, rows))
    assert code != 0
    assert "settle_tone_s" not in figures


def test_swing_before_release(tmp_path):
    # 0.8 mV on pre and 0.3 mV on a gate, every other node quiet, and x on a
    # ramp of 20 mV over the window, which the fitted line takes out
    drift = lambda t: 2.0 * t
    code, figures = run(folder(tmp_path, record(swings={"pre": 0.0008, "o2_g2": 0.0003}, drift=drift)))
    assert code == 0
    assert figures["swing_pre_uv"] == pytest.approx(800, rel=0.02)
    assert figures["swing_o2_g2_uv"] == pytest.approx(300, rel=0.02)
    assert figures["swing_x_uv"] < 20
    assert figures["swing_max_uv"] == pytest.approx(800, rel=0.02)
    # pre's tone also lies across the x switch and o1_g1's switch, o2_g2's across its own
    assert figures["swing_across_x_uv"] == pytest.approx(800, rel=0.02)
    assert figures["swing_across_o2_g2_uv"] == pytest.approx(300, rel=0.02)
    assert figures["swing_across_o1_g2_uv"] < 1
    assert figures["swing_across_max_uv"] == pytest.approx(800, rel=0.02)
    code, figures = run(folder(tmp_path, record(swings={"pre": 0.0003, "o2_g2": 0.0008})))
    assert figures["swing_max_uv"] == pytest.approx(800, rel=0.02)
    assert figures["swing_across_max_uv"] == pytest.approx(800, rel=0.02)


def test_common_swing_lies_across_no_switch(tmp_path):
    # vcm's tone carried by every node moves no node against its input
    swings = {name: 0.005 for name in ["in", "pre", "out", "lp", "vcm", "x"] + [node for node, _ in post.PAIRS[:6]]}
    code, figures = run(folder(tmp_path, record(swings=swings)))
    assert code == 0
    assert figures["swing_max_uv"] == pytest.approx(5000, rel=0.02)
    assert figures["swing_across_max_uv"] < 1


def test_gates_against_their_inputs(tmp_path):
    # a distinct offset on each node, another after 0.5 s
    offsets = {}
    values = {}
    for number, (node, net) in enumerate(post.PAIRS):
        early, late = -0.02 + 0.003 * number, 0.01 - 0.002 * number
        values[node] = (early, late)
        offsets[node] = lambda t, early=early, late=late: early if t < 0.5 else late
    code, figures = run(folder(tmp_path, record(offsets=offsets)))
    assert code == 0
    for node, (early, late) in values.items():
        assert figures[f"{node}_release_mv"] == pytest.approx(1000 * early, abs=0.01)
        assert figures[f"{node}_1s_mv"] == pytest.approx(1000 * late, abs=0.01)
    assert figures["pre_release_mv"] == pytest.approx(0.0, abs=0.01)


def test_out_and_pre_against_operating_point(tmp_path):
    level = lambda t: 0.04 if t < 0.5 else -0.02
    code, figures = run(folder(tmp_path, record(level)))
    assert code == 0
    assert figures["out_release_mv"] == pytest.approx(40, abs=0.01)
    assert figures["out_1s_mv"] == pytest.approx(-20, abs=0.01)


def test_level_settles_late(tmp_path):
    # 80 mV above the level, tau 200 ms: inside 50 mV after 200 ms * ln 1.6 = 94.0 ms
    level = lambda t: 0.08 * math.exp(-t / 0.2)
    code, figures = run(folder(tmp_path, record(level)))
    assert code == 0
    assert figures["settle_tone_s"] == pytest.approx(0.2 * math.log(1.6), abs=1 / FREQUENCY)


def test_level_low_settles_as_high(tmp_path):
    level = lambda t: -0.08 * math.exp(-t / 0.2)
    code, figures = run(folder(tmp_path, record(level)))
    assert code == 0
    assert figures["settle_tone_s"] == pytest.approx(0.2 * math.log(1.6), abs=1 / FREQUENCY)


def test_gain_settles_late(tmp_path):
    # half the gain until 0.4 s: the tones at 0 and 0.1 and 0.3 s fail, the
    # one at 0.6 s passes and ends at 0.65 s
    gain = lambda t: -6.02 if t < 0.4 else 0.0
    code, figures = run(folder(tmp_path, record(gain_error_db=gain)))
    assert code == 0
    assert figures["settle_tone_s"] == pytest.approx(0.65, abs=STEP)
    assert figures["tone_300ms_db"] == pytest.approx(GAIN_DB - 6.02, abs=0.01)


def test_gain_high_fails_as_low(tmp_path):
    gain = lambda t: 6.02 if t < 0.4 else 0.0
    code, figures = run(folder(tmp_path, record(gain_error_db=gain)))
    assert code == 0
    assert figures["settle_tone_s"] == pytest.approx(0.65, abs=STEP)


def test_never_settled_prints_no_figure(tmp_path):
    code, figures = run(folder(tmp_path, record(lambda t: 0.06)))
    assert code == 0
    assert "settle_tone_s" not in figures


def test_last_tone_failing_prints_no_figure(tmp_path):
    gain = lambda t: -3.0 if t > 0.9 else 0.0
    code, figures = run(folder(tmp_path, record(gain_error_db=gain)))
    assert code == 0
    assert "settle_tone_s" not in figures


def test_short_record_fails(tmp_path):
    code, figures = run(folder(tmp_path, record(stop=0.97)))
    assert code != 0
    assert "settle_tone_s" not in figures


def test_missing_record_fails(tmp_path):
    shutil.copy(CASES / "settle_tone_run.log", tmp_path / "run.log")
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_log_fails(tmp_path):
    code, figures = run(folder(tmp_path, record(), log="settle_tone_garbled.log"))
    assert code != 0
    assert "settle_tone_s" not in figures


def test_garbled_record_fails(tmp_path):
    path = folder(tmp_path, record())
    with open(path / "settle_tone.txt", "a") as handle:
        handle.write("1.03 nan-ish\n")
    code, figures = run(path)
    assert code != 0
    assert not figures


def test_record_without_tone_from_start_fails(tmp_path):
    rows = record()
    index = post.COLUMNS.index("envelope") + 1
    for row in rows:
        if row[0] < 0.005:
            row[index] = 0.0
    code, figures = run(folder(tmp_path, rows))
    assert code != 0
    assert "settle_tone_s" not in figures


def test_crossing_interpolates_and_keeps_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert post.crossing(times, values, 0.25, 0.0, 1) == pytest.approx(0.25)
    assert post.crossing(times, values, 0.25, 0.0, -1) == pytest.approx(1.75)
    assert post.crossing(times, values, 0.25, 1.5, 1) == pytest.approx(2.25)
    assert post.crossing(times, values, 2.0, 0.0, 1) is None
