import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_fit", ROOT / "tools" / "model_fit.py")
model_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_fit)


# bump current
def test_bump_current_known_value():
    expected = 150e-9 * math.sinh(1.0) / (math.cosh(1.0) + 2.0)
    assert model_fit.bump_current(150e-9, 2.0, 2.0, 0.5) == pytest.approx(expected, rel=1e-12)
    assert model_fit.bump_current(150e-9, 2.0, 2.0, -0.5) == pytest.approx(-expected, rel=1e-12)


def curve(tail, slope, bump, span=0.7, points=41):
    volts = [span * (index + 1) / points for index in range(points)]
    return volts, [model_fit.bump_current(tail, slope, bump, value) for value in volts]


@pytest.mark.parametrize("tail, slope, bump", [(150e-9, 1.8, 2.4), (250e-9, 3.0, 1.0), (90e-9, 1.2, 6.0)])
def test_fit_bump_recovers_a_known_curve(tail, slope, bump):
    volts, currents = curve(tail, slope, bump)
    fit = model_fit.fit_bump(volts, currents)
    assert fit["gm"] == pytest.approx(tail * slope / (1 + bump), rel=2e-3)
    assert fit["slope"] == pytest.approx(slope, rel=0.03)
    assert fit["bump"] == pytest.approx(bump, rel=0.05)
    assert fit["rms_error"] < 1e-3


def test_fit_bump_fails_on_an_inverted_curve():
    volts, currents = curve(150e-9, 1.8, 2.4)
    with pytest.raises(ValueError):
        model_fit.fit_bump(volts, [-value for value in currents])


def test_fit_bump_fails_on_too_few_or_broken_points():
    with pytest.raises(ValueError):
        model_fit.fit_bump([0.1, 0.2], [1e-9, 2e-9])
    volts, currents = curve(150e-9, 1.8, 2.4)
    currents[5] = float("nan")
    with pytest.raises(ValueError):
        model_fit.fit_bump(volts, currents)


# triangle sweep
def triangle(ramp, amplitude, level, capacitance, offset, step=2e-6):
    times = [index * step for index in range(round(6 * ramp / step) + 1)]
    drive = []
    slope = []
    for time in times:
        phase = time / ramp
        if phase < 1 or phase >= 5:
            value, rate = 0.0, 0.0
        elif phase < 2:
            value, rate = amplitude * (phase - 1), amplitude / ramp
        elif phase < 4:
            value, rate = amplitude * (3 - phase), -amplitude / ramp
        else:
            value, rate = amplitude * (phase - 5), amplitude / ramp
        drive.append(level + value)
        slope.append(rate)
    current = [offset + model_fit.bump_current(150e-9, 1.8, 2.4, value - level) + capacitance * rate
               for value, rate in zip(drive, slope)]
    return times, drive, current


def test_triangle_curve_takes_out_offset_and_capacitive_current():
    times, drive, current = triangle(0.25e-3, 0.7, 0.77, 20e-12, 3e-9)
    volts, amps = model_fit.triangle_curve(times, drive, current, 0.0, 0.25e-3)
    assert volts[-1] == pytest.approx(0.95 * 0.7, rel=1e-3)
    for value, amp in zip(volts, amps):
        assert amp == pytest.approx(model_fit.bump_current(150e-9, 1.8, 2.4, value), rel=2e-3, abs=2e-12)


def test_triangle_curve_fails_outside_the_record():
    times, drive, current = triangle(0.25e-3, 0.7, 0.77, 0.0, 0.0)
    with pytest.raises(ValueError):
        model_fit.triangle_curve(times, drive, current, 1e-3, 0.25e-3)
    with pytest.raises(ValueError):
        model_fit.triangle_curve(times, [0.77] * len(times), current, 0.0, 0.25e-3)


# noise fit
def test_fit_noise_recovers_white_and_flicker():
    frequencies = [10 * 10 ** (index / 20) for index in range(81)]
    densities = [math.sqrt(1e-14 + 3e-11 / f) for f in frequencies]
    fit = model_fit.fit_noise(frequencies, densities, 50, 20e3)
    assert fit["white"] == pytest.approx(1e-14, rel=1e-6)
    assert fit["flicker"] == pytest.approx(3e-11, rel=1e-6)


def test_fit_noise_keeps_a_pure_white_floor_non_negative():
    frequencies = [10 * 10 ** (index / 20) for index in range(81)]
    fit = model_fit.fit_noise(frequencies, [1e-7] * len(frequencies), 50, 20e3)
    assert fit["white"] == pytest.approx(1e-14, rel=1e-6)
    assert fit["flicker"] >= 0


def test_fit_noise_fails_without_points_in_the_band():
    with pytest.raises(ValueError):
        model_fit.fit_noise([1, 2, 3, 4, 5], [1e-7] * 5, 50, 20e3)


# band corners
def band_pass(gain, low, high):
    frequencies = [0.01 * 10 ** (index / 20) for index in range(181)]
    gains = [gain * (f / low) / math.hypot(1, f / low) / math.hypot(1, f / high) for f in frequencies]
    return frequencies, gains


def test_response_corners_known_band():
    frequencies, gains = band_pass(10.0, 0.3, 130e3)
    result = model_fit.response_corners(frequencies, gains)
    assert result["peak"] == pytest.approx(10.0, rel=1e-3)
    assert result["low_hz"] == pytest.approx(0.3, rel=0.01)
    assert result["high_hz"] == pytest.approx(130e3, rel=0.01)


def test_band_response_known_band():
    frequencies, gains = band_pass(10.0, 0.3, 130e3)
    result = model_fit.band_response(frequencies, gains, 870.0)
    assert result["reference"] == pytest.approx(10.0, rel=1e-3)
    assert result["low_hz"] == pytest.approx(0.3, rel=0.01)
    assert result["high_hz"] == pytest.approx(130e3, rel=0.01)


def test_band_response_low_corner_hidden_by_a_resonance():
    frequencies, gains = band_pass(10.0, 0.003, 130e3)
    gains = [gain * (1 + 0.5 / (1 + (f / 0.01) ** 2)) for f, gain in zip(frequencies, gains)]
    result = model_fit.band_response(frequencies, gains, 870.0)
    assert result["low_hz"] is None
    assert result["high_hz"] == pytest.approx(130e3, rel=0.01)


def test_band_response_fails_without_a_high_corner_or_reference():
    frequencies, gains = band_pass(10.0, 0.3, 1e12)
    with pytest.raises(ValueError):
        model_fit.band_response(frequencies, gains, 870.0)
    frequencies, gains = band_pass(10.0, 0.3, 130e3)
    with pytest.raises(ValueError):
        model_fit.band_response(frequencies, gains, 1e9)


def test_response_corners_fails_without_a_high_corner():
    frequencies, gains = band_pass(10.0, 0.3, 1e12)
    with pytest.raises(ValueError):
        model_fit.response_corners(frequencies, gains)


# exponent and line
def test_power_exponent_known_value():
    scales = [0.25, 0.5, 1.0, 1.5, 2.0]
    assert model_fit.power_exponent(scales, [3 * s ** 0.83 for s in scales]) == pytest.approx(0.83, rel=1e-9)


def test_local_line_known_slope():
    xs = [0.3 + 0.01 * index for index in range(101)]
    ys = [0.2 + 0.81 * (x - 0.77) for x in xs]
    slope, value = model_fit.local_line(xs, ys, 0.77, 0.1)
    assert slope == pytest.approx(0.81, rel=1e-9)
    assert value == pytest.approx(0.2, abs=1e-12)


# tables
def test_read_table_fails_on_a_short_row():
    with pytest.raises(ValueError, match="columns"):
        model_fit.read_table(CASES / "table_short_row.txt")


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        model_fit.read_table(tmp_path / "absent.txt")


# even part of a transfer curve
def test_triangle_parts_returns_the_even_part():
    times, drive, current = triangle(0.25e-3, 0.7, 0.77, 20e-12, 3e-9)
    current = [value + 4e-9 * (level - 0.77) ** 2 for value, level in zip(current, drive)]
    volts, odd, even = model_fit.triangle_parts(times, drive, current, 0.0, 0.25e-3)
    for value, amp, part in zip(volts, odd, even):
        assert amp == pytest.approx(model_fit.bump_current(150e-9, 1.8, 2.4, value), rel=2e-3, abs=2e-12)
        assert part == pytest.approx(4e-9 * value ** 2, rel=2e-3, abs=2e-12)


def even_curve(square, fourth, offset, tail=150e-9, slope=1.8, span=0.665, points=41):
    volts = [span * (index + 1) / points for index in range(points)]
    return volts, [offset + tail * ((slope * v) ** 2 * square + (slope * v) ** 4 * fourth) for v in volts]


@pytest.mark.parametrize("square, fourth", [(0.0036, 0.0011), (-0.0030, -0.0008), (0.0020, -0.0005)])
def test_fit_even_recovers_both_terms_and_drops_the_offset(square, fourth):
    volts, currents = even_curve(square, fourth, 2.5e-10)
    fit = model_fit.fit_even(volts, currents, 150e-9, 1.8)
    assert fit["square"] == pytest.approx(square, rel=1e-6)
    assert fit["fourth"] == pytest.approx(fourth, rel=1e-6)
    assert fit["offset"] == pytest.approx(2.5e-10, rel=1e-6)
    assert fit["span"] == pytest.approx(0.665, rel=1e-12)
    assert fit["rms_error"] < 1e-9


def test_fit_even_fails_on_garbled_or_missing_input():
    volts, currents = even_curve(0.0036, 0.0011, 0.0)
    currents[7] = float("nan")
    with pytest.raises(ValueError):
        model_fit.fit_even(volts, currents, 150e-9, 1.8)
    with pytest.raises(ValueError):
        model_fit.fit_even(volts[:5], currents[:5], 150e-9, 1.8)
    with pytest.raises(ValueError):
        model_fit.fit_even(volts, currents[:-1], 150e-9, 1.8)
    with pytest.raises(ValueError):
        model_fit.fit_even(volts, even_curve(0.0036, 0.0011, 0.0)[1], 0.0, 1.8)


def test_even_current_known_value_and_hold():
    expected = 150e-9 * 0.9 ** 2 * (0.0036 + 0.0011 * 0.9 ** 2)
    assert model_fit.even_current(150e-9, 1.8, 0.0036, 0.0011, 0.665, 0.5) == pytest.approx(expected, rel=1e-12)
    assert model_fit.even_current(150e-9, 1.8, 0.0036, 0.0011, 0.665, -0.5) == pytest.approx(expected, rel=1e-12)
    edge = model_fit.even_current(150e-9, 1.8, 0.0036, 0.0011, 0.665, 0.665)
    assert model_fit.even_current(150e-9, 1.8, 0.0036, 0.0011, 0.665, 1.2) == pytest.approx(edge, rel=1e-12)


# a node's clamp
def clamp_curve(depth, slope, offset=1.7e-10, span=0.665, points=41):
    drops = [span * (index + 1) / points for index in range(points)]
    return drops, [offset + 1e-9 * math.exp((drop - depth) / slope) for drop in drops]


@pytest.mark.parametrize("depth, slope", [(0.51, 0.038), (0.45, 0.02), (0.60, 0.06)])
def test_fit_clamp_known_depth_and_slope(depth, slope):
    drops, currents = clamp_curve(depth, slope)
    fit = model_fit.fit_clamp(drops, currents)
    assert fit["depth"] == pytest.approx(depth, abs=2e-3)
    assert fit["slope"] == pytest.approx(slope, rel=0.02)


def test_fit_clamp_fails_on_a_node_that_does_not_conduct_or_falls():
    drops, _ = clamp_curve(0.51, 0.038)
    with pytest.raises(ValueError, match="no clamp"):
        model_fit.fit_clamp(drops, [1e-11 * drop for drop in drops])
    falling = [1e-9 * math.exp((0.3 - drop) / 0.04) for drop in drops]
    with pytest.raises(ValueError):
        model_fit.fit_clamp(drops, falling)


def test_fit_clamp_fails_on_garbled_or_unordered_input():
    drops, currents = clamp_curve(0.51, 0.038)
    with pytest.raises(ValueError):
        model_fit.fit_clamp(drops[::-1], currents[::-1])
    currents[3] = float("inf")
    with pytest.raises(ValueError):
        model_fit.fit_clamp(drops, currents)
    with pytest.raises(ValueError):
        model_fit.fit_clamp(drops[:3], currents[:3])


# the preamplifier's soft floor
def test_soft_floor_known_values():
    assert model_fit.soft_floor(0.13, 0.13, 0.06) == pytest.approx(0.13 + 0.06 * math.log(2), rel=1e-12)
    assert model_fit.soft_floor(0.9, 0.13, 0.06) == pytest.approx(0.9, abs=1e-6)
    assert model_fit.soft_floor(-0.5, 0.13, 0.06) == pytest.approx(0.13, abs=1e-5)
    assert model_fit.soft_floor(0.1, 0.13, 0.0) == 0.13


def preamp_tone(knee, softness, amplitude=0.07, gain=-10.0, level=0.775, frequency=870.0, periods=4,
                bump=0.0):
    step = 1 / (256 * frequency)
    times = [index * step for index in range(256 * periods)]
    drive = [amplitude * math.sin(2 * math.pi * frequency * time) for time in times]
    line = [level + gain * value + 1e-4 * time for value, time in zip(drive, times)]
    response = [model_fit.soft_floor(value, knee, softness) for value in line]
    response = [value + bump * max(value - 1.25, 0.0) / 0.2 for value in response]
    return times, drive, response


@pytest.mark.parametrize("knee, softness", [(0.126, 0.062), (0.09, 0.083), (0.16, 0.04)])
def test_fit_soft_floor_known_knee_and_softness(knee, softness):
    times, drive, response = preamp_tone(knee, softness)
    fit = model_fit.fit_soft_floor(times, drive, response)
    assert fit["knee"] == pytest.approx(knee, abs=2e-3)
    assert fit["softness"] == pytest.approx(softness, rel=0.03)
    assert fit["gain"] == pytest.approx(-10.0, rel=1e-3)
    assert fit["upper_error"] < 5e-4


@pytest.mark.parametrize("bump", [4e-3, -4e-3])
def test_fit_soft_floor_reports_the_upper_side_either_way(bump):
    times, drive, response = preamp_tone(0.126, 0.062, bump=bump)
    fit = model_fit.fit_soft_floor(times, drive, response)
    assert fit["upper_error"] == pytest.approx(abs(bump), rel=0.3)


def test_fit_soft_floor_fails_on_a_small_tone_or_garbled_input():
    times, drive, response = preamp_tone(0.126, 0.062, amplitude=0.02)
    with pytest.raises(ValueError, match="compress"):
        model_fit.fit_soft_floor(times, drive, response)
    times, drive, response = preamp_tone(0.126, 0.062)
    response[40] = float("nan")
    with pytest.raises(ValueError):
        model_fit.fit_soft_floor(times, drive, response)
    with pytest.raises(ValueError):
        model_fit.fit_soft_floor(times, drive, response[:-1])
    with pytest.raises(ValueError):
        model_fit.fit_soft_floor(times[::-1], drive, preamp_tone(0.126, 0.062)[2])
