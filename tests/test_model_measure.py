import importlib.util
import math
import pathlib
import random
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_measure", ROOT / "tools" / "model_measure.py")
model_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_measure)


def resonance(f0, q, frequency):
    ratio = frequency / f0
    return 1 / math.hypot(1, q * (ratio - 1 / ratio))


# peak search
@pytest.mark.parametrize("shift", [-0.012, 0.0, 0.009])
def test_peak_search_finds_f0_between_points(shift):
    f0 = 870.0 * (1 + shift)
    frequencies = [870.0 * (0.85 + 0.03 * index) for index in range(11)]
    gains = [10 * resonance(f0, 1.4, f) for f in frequencies]
    found, peak = model_measure.peak_search(frequencies, gains)
    assert found == pytest.approx(f0, rel=5e-4)
    assert peak == pytest.approx(10.0, rel=5e-4)
    found_reversed, _ = model_measure.peak_search(frequencies[::-1], gains[::-1])
    assert found_reversed == pytest.approx(found, rel=1e-12)


def test_peak_search_fails_at_the_edge_of_the_sweep():
    frequencies = [500.0 + 20 * index for index in range(11)]
    with pytest.raises(ValueError, match="edge"):
        model_measure.peak_search(frequencies, [resonance(870.0, 1.4, f) for f in frequencies])


def test_peak_search_fails_on_a_missing_gain():
    with pytest.raises(ValueError):
        model_measure.peak_search([800.0, 850.0, 900.0], [1.0, 1.1])


# 1% crossing
def test_crossing_amplitude_known_answer_in_both_orders():
    amplitudes = [10, 20, 30, 40, 60, 80]
    thds = [(a / 50) ** 2 for a in amplitudes]
    assert model_measure.crossing_amplitude(amplitudes, thds) == pytest.approx(50.0, rel=1e-9)
    assert model_measure.crossing_amplitude(amplitudes[::-1], thds[::-1]) == pytest.approx(50.0, rel=1e-9)


def test_crossing_amplitude_takes_the_first_rise():
    amplitudes = [10, 20, 30, 40, 50]
    assert model_measure.crossing_amplitude(amplitudes, [0.1, 2.0, 0.5, 0.8, 3.0]) == pytest.approx(
        10 * 2 ** (math.log(10) / math.log(20)), rel=1e-9)


def test_crossing_amplitude_fails_without_a_crossing():
    with pytest.raises(ValueError, match="below"):
        model_measure.crossing_amplitude([10, 20, 30], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError, match="already"):
        model_measure.crossing_amplitude([10, 20, 30], [1.5, 2.0, 3.0])


# spectra
def test_fft_known_bin():
    values = [math.cos(2 * math.pi * 3 * index / 16) for index in range(16)]
    spectrum = model_measure.fft(values)
    assert abs(spectrum[3]) == pytest.approx(8.0, rel=1e-9)
    assert abs(spectrum[13]) == pytest.approx(8.0, rel=1e-9)
    assert abs(spectrum[2]) < 1e-9


def test_welch_white_density_and_tone_power():
    step = 2e-6
    density = 1e-12
    generator = random.Random(7)
    sigma = math.sqrt(density / (2 * step))
    values = [generator.gauss(0.0, sigma) + 1e-3 * math.sin(2 * math.pi * 2441.40625 * index * step)
              for index in range(1024 * 40)]
    frequencies, densities = model_measure.welch(values, step, 1024)
    floor = [d for f, d in zip(frequencies, densities) if 20e3 < f < 200e3]
    assert sum(floor) / len(floor) == pytest.approx(density, rel=0.05)
    tone = model_measure.band_rms(frequencies, densities, 1500, 3500)
    noise = math.sqrt(density * 2000)
    assert tone == pytest.approx(math.sqrt(1e-6 / 2 + noise ** 2), rel=0.03)


def test_welch_fails_on_a_short_record():
    with pytest.raises(ValueError):
        model_measure.welch([0.0] * 1500, 2e-6, 1024)


def test_band_rms_flat_density():
    frequencies = [10.0 * index for index in range(2001)]
    assert model_measure.band_rms(frequencies, [4e-12] * 2001, 100, 10e3) == pytest.approx(
        math.sqrt(4e-12 * 9900), rel=1e-9)


def test_band_rms_fails_outside_the_spectrum():
    with pytest.raises(ValueError):
        model_measure.band_rms([0.0, 100.0, 1000.0], [1.0, 1.0, 1.0], 100, 10e3)


def test_dynamic_range_known_value():
    assert model_measure.dynamic_range_db(0.05, 10e-6) == pytest.approx(70.969, abs=1e-3)


# records of the model bench
def test_read_record_and_tone_gain():
    nominal, count, segments = model_measure.read_record(CASES / "record.txt")
    assert nominal == 1000.0 and count == 1
    times, vin, vout = segments[0]
    result = model_measure.tone(times, vin, vout, 1000.0, 4)
    assert result["gain"] == pytest.approx(10.0, rel=1e-3)
    assert result["thd_pct"] < 0.01


def test_tone_second_and_third_harmonics_known_answer():
    step = 1e-6
    times = [index * step for index in range(1, 5001)]
    vin = [0.005 * math.sin(2 * math.pi * 1000 * time) for time in times]
    vout = [0.77 + 10 * value + 0.001 * math.cos(4 * math.pi * 1000 * time)
            + 0.0002 * math.sin(6 * math.pi * 1000 * time) for value, time in zip(vin, times)]
    result = model_measure.tone(times, vin, vout, 1000.0, 4)
    assert result["h2_pct"] == pytest.approx(2.0, rel=1e-3)
    assert result["h3_pct"] == pytest.approx(0.4, rel=1e-3)
    assert result["thd_pct"] == pytest.approx(math.hypot(2.0, 0.4), rel=1e-3)


@pytest.mark.parametrize("name", ["record_cut.txt", "record_garbled.txt", "absent.txt"])
def test_read_record_fails_on_a_cut_garbled_or_missing_record(name):
    with pytest.raises(ValueError):
        model_measure.read_record(CASES / name)


# the model's noise source against its own densities
NOISE_BENCH = """
`timescale 1ns/1ps
module noise_tb;
    logic step = 1'b0;
    real value;
    integer handle;
    noise_source #(.WHITE(2.0e-14), .FLICKER(4.0e-11), .STEP_NS(2000.0), .SEED(5)) source (.step(step), .value(value));
    always #1000 step = ~step;
    initial begin
        handle = $fopen("noise.txt", "w");
        repeat (45056) begin
            @(negedge step);
            $fdisplay(handle, "%.9e", value);
        end
        $fclose(handle);
        $finish;
    end
endmodule
"""


def test_noise_source_density(tmp_path):
    (tmp_path / "noise_tb.sv").write_text(NOISE_BENCH)
    program = tmp_path / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "noise_source.sv"),
                    str(tmp_path / "noise_tb.sv")], check=True)
    subprocess.run(["vvp", "-n", str(program)], check=True, cwd=tmp_path, capture_output=True)
    values = [float(line) for line in (tmp_path / "noise.txt").read_text().split()]
    frequencies, densities = model_measure.welch(values, 2e-6, 4096)
    for low, high in [(150, 250), (900, 1100), (9000, 11000), (60e3, 80e3)]:
        band = [(f, d) for f, d in zip(frequencies, densities) if low <= f <= high]
        measured = sum(d for _, d in band) / len(band)
        expected = sum(2.0e-14 + 4.0e-11 / f for f, _ in band) / len(band)
        assert measured == pytest.approx(expected, rel=0.15), (low, high)


def test_case_files_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.main(tmp_path)
    for stored in CASES.glob("*.txt"):
        assert (tmp_path / stored.name).read_bytes() == stored.read_bytes(), stored.name


# the model's bump pair with its even part
OTA_BENCH = """
module ota_tb;
    initial begin
        $display("%.12e", bump_ota::current(150.0e-9, 1.8, 2.4, 0.0036, 0.0011, 0.665, 0.5));
        $display("%.12e", bump_ota::current(150.0e-9, 1.8, 2.4, 0.0036, 0.0011, 0.665, -0.5));
        $display("%.12e", bump_ota::current(150.0e-9, 1.8, 2.4, 0.0036, 0.0011, 0.665, 1.2));
        $finish;
    end
endmodule
"""


def test_bump_ota_current_with_its_even_part(tmp_path):
    fit_spec = importlib.util.spec_from_file_location("model_fit", ROOT / "tools" / "model_fit.py")
    model_fit = importlib.util.module_from_spec(fit_spec)
    fit_spec.loader.exec_module(model_fit)
    (tmp_path / "ota_tb.sv").write_text(OTA_BENCH)
    program = tmp_path / "ota.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "bump_ota.sv"),
                    str(tmp_path / "ota_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    values = [float(line) for line in result.stdout.splitlines() if "e" in line and " " not in line.strip()]
    assert len(values) == 3
    for value, difference in zip(values, (0.5, -0.5, 1.2)):
        expected = (model_fit.bump_current(150e-9, 1.8, 2.4, difference)
                    + model_fit.even_current(150e-9, 1.8, 0.0036, 0.0011, 0.665, difference))
        assert value == pytest.approx(expected, rel=1e-9)
    assert values[0] + values[1] == pytest.approx(2 * model_fit.even_current(150e-9, 1.8, 0.0036, 0.0011,
                                                                             0.665, 0.5), rel=1e-9)
