import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_fit
import model_measure

MODEL_FILES = ["bump_ota.sv", "noise_source.sv", "preamp.sv", "biquad.sv", "test_path.sv",
               "channel_model.sv", "channel_tb.sv"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.MULTILINE)

# icarus runs: step, probe level, tone settling and the noise record
STEP_NS = 2000
SWEEP_MV = 5.0
SETTLE_S = 5e-3
CYCLES = 4
THD_AMPLITUDES_MV = [10, 20, 25, 30, 40, 50, 60, 70, 80, 90, 100]
THD_REPORTED_MV = [25, 40, 60]
THD_SETTLE_CYCLES = 20
NOISE_SEGMENT = 8192
NOISE_SEGMENTS = 48
NOISE_BAND_HZ = (100.0, 10e3)
NOISE_FIT_HZ = (50.0, 20e3)

# the ports' triangles in benches/model/biquad.sp
RAMP_S = 0.25e-3

# the preamplifier's tone for its soft floor, read after its first period
CURVE_AMPLITUDE = 0.07
CURVE_SKIP_PERIODS = 1
CURVE_UPPER_ERROR = 3e-3


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(setting[name]):
            raise BenchError(f"{name} names no file: {setting[name]}")

    # every ngspice run takes signoff's start-up file, which keeps it on one thread
    start_up = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    try:
        with open(start_up) as handle:
            threads = re.findall(r"^\s*set\s+num_threads\s*=\s*(\d+)", handle.read(), re.MULTILINE)
    except OSError:
        threads = []
    if threads != ["1"]:
        raise BenchError(f"no start-up file that sets num_threads=1 at {start_up}")
    return setting


def listed_cells(netlist):
    with open(netlist) as handle:
        return set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))


def inline(path, cells, depth=0):
    # .include $ROOT/... replaced by the file, and the deck's own copies of
    # listed cells dropped, as signoff composes a deck that it runs itself
    if depth > 8:
        raise BenchError(f"includes nested too deep at {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    result = []
    dropping = False
    for line in lines:
        words = line.split()
        if dropping:
            if words and words[0].lower() == ".ends":
                dropping = False
            continue
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in cells:
            dropping = True
            continue
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            result += inline(os.path.join(ROOT, words[1][len("$ROOT/"):]), cells, depth + 1)
            continue
        if "$ROOT" in line:
            raise BenchError(f"{path}: unresolved $ROOT in {line.strip()!r}")
        result.append(line)
    return result


def compose(setting, cells, deck, levels, extra=None):
    body = inline(os.path.join(ROOT, deck), cells)
    if not body or not body[0].startswith("*"):
        raise BenchError(f"{deck}: no title line")
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError(f"{deck}: does not end with .end")
    lines = [body[0] + f" ({setting['SIGNOFF_CORNER']})"]
    lines.append(f".include {setting['SIGNOFF_HEADER']}")
    lines.append(f".include {setting['SIGNOFF_NETLIST']}")
    for name, value in sorted(levels.items()):
        lines.append(f".param {name}={value:.9g}")
    lines += body[1:-1]
    lines += extra or []
    lines.append(".end")
    return "\n".join(lines) + "\n"


def spice(setting, name, text, required):
    folder = setting["SIGNOFF_DIR"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as handle:
        content = handle.read()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {log}")
    errors = [line for line in content.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()} (see {log})")
    figures = {}
    for key, value in FIGURE.findall(content):
        figures[key] = float(value)
    missing = [key for key in required if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)} (see {log})")
    return figures


def channel_ac(setting, cells):
    # the channel's own ac bench, with its operating levels printed afterwards
    levels = {"pre": "xdut.pre", "out": "out", "lp": "xdut.lp", "vcmf": "xdut.vcmf",
              "tailp": "xdut.tailp", "ibp": "xdut.ibp", "tail1": "xdut.tail1", "tail2": "xdut.tail2",
              "tail3": "xdut.tail3", "ib1": "xdut.ib1", "ib2": "xdut.ib2", "ib3": "xdut.ib3"}
    extra = [".control", "setplot op1"]
    for key, node in levels.items():
        extra += [f"let level = v({node})", f'echo "level_{key} = $&level"']
    extra.append(".endc")
    text = compose(setting, cells, "benches/ac.sp", {}, extra)
    required = ["f0_khz", "gain_db", "q", "vcm_v"] + [f"level_{key}" for key in levels]
    return spice(setting, "channel_ac", text, required)


def columns(path, width):
    rows = model_fit.read_table(path, width)
    return [[row[index] for row in rows] for index in range(width)]


def characterise(setting, cells):
    folder = setting["SIGNOFF_DIR"]
    vdd = float(setting["SIGNOFF_VDD"])
    channel = channel_ac(setting, cells)
    levels = {f"level_{key}": channel[f"level_{key}"]
              for key in ("pre", "out", "lp", "tailp", "ibp", "tail1", "tail2", "tail3", "ib1", "ib2", "ib3")}
    levels["level_vcm"] = channel["vcm_v"]

    # bias cell
    codes = range(8)
    names = [f"{leg}_a_{code}" for code in codes for leg in ("tail1", "tail2", "tail3", "ib1", "ib2", "ib3")]
    bias = spice(setting, "bias", compose(setting, cells, "benches/model/bias.sp", levels),
                 ["tailp_a", "ibp_a", "vcm_v"] + names)
    currents = {f"current_{leg}": bias[f"{leg}_a_3"] for leg in ("tail1", "tail2", "tail3", "ib1", "ib2", "ib3")}

    # biquad, extracted: transconductors, capacitances, transfer curves
    level_vcm = levels["level_vcm"]
    swing = min(0.7, level_vcm - 0.05, vdd - level_vcm - 0.05)
    biquad_levels = dict(levels, **currents, swing=swing)
    gm_codes = [0, 1, 3, 5, 7]
    biquad = spice(setting, "biquad", compose(setting, cells, "benches/model/biquad.sp", biquad_levels),
                   ["gm1_s", "gm2_s", "gm3_s", "lag1_s", "lag2_s", "lag3_s", "cpre_f", "c1_f", "c2_f", "gout_s", "glp_s", "transfer_points"]
                   + [f"gm{ota}_s_{code}" for ota in (1, 2, 3) for code in gm_codes])
    times, pre, _, out, _, lp, _, out_current, _, lp_current = columns(os.path.join(folder, "transfer.txt"), 10)
    sweeps = {1: (0.0, pre, out_current), 2: (6 * RAMP_S, out, lp_current),
              3: (12 * RAMP_S, lp, [-value for value in out_current])}
    otas = {}
    evens = {}
    for ota, (start, drive, current) in sweeps.items():
        volts, amps, even_amps = model_fit.triangle_parts(times, drive, current, start, RAMP_S)
        fit = model_fit.fit_bump(volts, amps)
        ac_gm = biquad[f"gm{ota}_s"]
        if fit["rms_error"] > 0.02:
            raise BenchError(f"OTA{ota}: the bump fit leaves {100 * fit['rms_error']:.2f}% of its peak current")
        if abs(fit["gm"] / ac_gm - 1) > 0.05:
            raise BenchError(f"OTA{ota}: the curve's slope {fit['gm']:.4g} S is not the ac {ac_gm:.4g} S")
        evens[ota] = model_fit.fit_even(volts, even_amps, ac_gm * (1.0 + fit["bump"]) / fit["slope"], fit["slope"])
        scales = [(code + 1) / 4 for code in gm_codes]
        exponent = model_fit.power_exponent(scales, [biquad[f"gm{ota}_s_{code}"] for code in gm_codes])
        otas[ota] = {"curve_gm": fit["gm"], "ac_gm": ac_gm, "slope": fit["slope"], "bump": fit["bump"],
                     "curve_tail": fit["tail"], "rms_error": fit["rms_error"], "swing": swing,
                     "gm_exponent": exponent,
                     "tail": ac_gm * (1.0 + fit["bump"]) / fit["slope"],
                     "gm_by_code": {code: biquad[f"gm{ota}_s_{code}"] for code in gm_codes},
                     "even": evens[ota]}

    # each node's own current when it is pulled low: lp's from its sweep,
    # out's from its sweep less OTA1's fitted response to out
    def ota1(difference):
        return (model_fit.bump_current(otas[1]["tail"], otas[1]["slope"], otas[1]["bump"], difference)
                + model_fit.even_current(otas[1]["tail"], otas[1]["slope"], evens[1]["square"],
                                         evens[1]["fourth"], evens[1]["span"], difference))

    out_weight = biquad["gout_s"] / otas[1]["ac_gm"] if biquad["gout_s"] < otas[1]["ac_gm"] else 1.0
    out_leak = max(biquad["gout_s"] - otas[1]["ac_gm"], 0.0)
    lp_leak = max(biquad["glp_s"], 0.0)
    volts, odd, even = model_fit.triangle_parts(times, out, [-value for value in out_current], 6 * RAMP_S, RAMP_S)
    out_clamp = model_fit.fit_clamp(volts, [o - e - ota1(out_weight * v) - out_leak * v
                                            for v, o, e in zip(volts, odd, even)])
    volts, odd, even = model_fit.triangle_parts(times, lp, [-value for value in lp_current], 12 * RAMP_S, RAMP_S)
    lp_clamp = model_fit.fit_clamp(volts, [o - e - lp_leak * v for v, o, e in zip(volts, odd, even)])

    # biquad noise with its bias cell
    noise = spice(setting, "biquad_noise", compose(setting, cells, "benches/model/biquad_noise.sp", levels),
                  ["gm1_s", "out_noise_points", "lp_noise_points"])
    if abs(noise["gm1_s"] / biquad["gm1_s"] - 1) > 0.02:
        raise BenchError(f"biquad_noise: OTA1 reads {noise['gm1_s']:.4g} S against {biquad['gm1_s']:.4g} S, "
                         "another operating point")
    out_frequency, out_density = columns(os.path.join(folder, "out_noise.txt"), 2)
    lp_frequency, lp_density = columns(os.path.join(folder, "lp_noise.txt"), 2)
    out_noise = model_fit.fit_noise(out_frequency, out_density, *NOISE_FIT_HZ)
    lp_noise = model_fit.fit_noise(lp_frequency, lp_density, *NOISE_FIT_HZ)

    # preamplifier with its bias cell, loaded by the biquad's input
    preamp_levels = dict(levels, load_pre=biquad["cpre_f"], tone_amplitude=0.2, tone_hz=1000.0,
                         curve_amplitude=CURVE_AMPLITUDE, curve_hz=channel["f0_khz"] * 1e3)
    preamp = spice(setting, "preamp", compose(setting, cells, "benches/model/preamp.sp", preamp_levels),
                   ["pre_v", "ac_points", "noise_points", "swing_points", "curve_points"])
    frequency, real, imaginary = columns(os.path.join(folder, "preamp_ac.txt"), 3)
    reference_hz = channel["f0_khz"] * 1e3
    response = model_fit.band_response(frequency, [math.hypot(a, b) for a, b in zip(real, imaginary)],
                                       reference_hz)
    high_pass = response["low_hz"] or 0.0
    midband = (response["reference"] * math.hypot(1, reference_hz / response["high_hz"])
               * math.hypot(1, high_pass / reference_hz))
    noise_frequency, noise_density = columns(os.path.join(folder, "preamp_noise.txt"), 2)
    pre_noise = model_fit.fit_noise(noise_frequency, noise_density, *NOISE_FIT_HZ)
    swing_time, swing_level = columns(os.path.join(folder, "preamp_swing.txt"), 2)
    late = [level for moment, level in zip(swing_time, swing_level) if moment >= 2e-3]
    if len(late) < 100:
        raise BenchError("preamp: the swing record is too short")
    curve_time, curve_in, _, curve_pre = columns(os.path.join(folder, "preamp_curve.txt"), 4)
    skip = CURVE_SKIP_PERIODS / (channel["f0_khz"] * 1e3)
    kept = [index for index, moment in enumerate(curve_time) if moment >= skip]
    soft = model_fit.fit_soft_floor([curve_time[index] for index in kept],
                                    [curve_in[index] - level_vcm for index in kept],
                                    [curve_pre[index] for index in kept])
    if soft["upper_error"] > CURVE_UPPER_ERROR:
        raise BenchError(f"preamp: pre leaves its line by {1e3 * soft['upper_error']:.1f} mV on its upper side, "
                         "which the model does not fit")
    loop = spice(setting, "preamp_loop", compose(setting, cells, "benches/model/preamp_loop.sp", preamp_levels),
                 ["loop_dc_db", "ugf_hz", "pm_deg"])

    # test mux and follower
    spice(setting, "follower", compose(setting, cells, "benches/model/follower.sp", levels), ["follower_points"])
    tap, pad = columns(os.path.join(folder, "follower.txt"), 2)
    follower_gain, follower_out = model_fit.local_line(tap, pad, levels["level_out"], 0.1)

    parameters = {
        "VDD": vdd,
        "PRE_GAIN": midband, "PRE_HIGH_PASS_HZ": high_pass,
        "PRE_LOW_PASS_HZ": response["high_hz"], "PRE_LOW": min(late), "PRE_HIGH": max(late),
        "PRE_KNEE": soft["knee"], "PRE_SOFTNESS": soft["softness"],
        "VCM": level_vcm,
        "C1": biquad["c1_f"], "C2": biquad["c2_f"],
        "OUT_LEAK": out_leak, "LP_LEAK": lp_leak,
        "CURVE_SPAN": evens[1]["span"],
        "OUT_CLAMP_DEPTH": out_clamp["depth"], "OUT_CLAMP_SLOPE": out_clamp["slope"],
        "LP_CLAMP_DEPTH": lp_clamp["depth"], "LP_CLAMP_SLOPE": lp_clamp["slope"],
        "PRE_NOISE_WHITE": pre_noise["white"], "PRE_NOISE_FLICKER": pre_noise["flicker"],
        "OUT_NOISE_WHITE": out_noise["white"], "OUT_NOISE_FLICKER": out_noise["flicker"],
        "LP_NOISE_WHITE": lp_noise["white"], "LP_NOISE_FLICKER": lp_noise["flicker"],
        "FOLLOWER_GAIN": follower_gain, "FOLLOWER_SHIFT": levels["level_out"] - follower_out,
        "FOLLOWER_LEVEL": levels["level_out"],
    }
    for ota in (1, 2, 3):
        parameters[f"TAIL{ota}"] = otas[ota]["tail"]
        parameters[f"SLOPE{ota}"] = otas[ota]["slope"]
        parameters[f"BUMP{ota}"] = otas[ota]["bump"]
        parameters[f"EXPONENT{ota}"] = otas[ota]["gm_exponent"]
        parameters[f"LAG{ota}"] = biquad[f"lag{ota}_s"]
        parameters[f"EVEN_SQUARE{ota}"] = evens[ota]["square"]
        parameters[f"EVEN_FOURTH{ota}"] = evens[ota]["fourth"]
    parameters["OUT_WEIGHT"] = out_weight
    for code in codes:
        parameters[f"SHARE{code}"] = bias[f"tail2_a_{code}"] / bias["tail2_a_3"]

    record = {
        "corner": setting["SIGNOFF_CORNER"], "vdd": vdd, "temp": float(setting["SIGNOFF_TEMP"]),
        "parameters": parameters,
        "transistors": {"f0_khz": channel["f0_khz"], "gain_db": channel["gain_db"], "q": channel["q"]},
        "levels": levels,
        "bias": {"tailp_a": bias["tailp_a"], "ibp_a": bias["ibp_a"],
                 "by_code": {code: {leg: bias[f"{leg}_a_{code}"] for leg in ("tail1", "tail2", "tail3",
                                                                             "ib1", "ib2", "ib3")}
                             for code in codes}},
        "otas": otas,
        "capacitance_source": "ac admittance of each held node of the extracted biquad at 1 kHz",
        "biquad": {"cpre_f": biquad["cpre_f"], "gout_s": biquad["gout_s"], "glp_s": biquad["glp_s"]},
        "preamp": {"response": response, "loop": loop, "noise": pre_noise, "pre_v": preamp["pre_v"],
                   "soft_floor": soft},
        "clamps": {"out": out_clamp, "lp": lp_clamp},
        "noise": {"out": out_noise, "lp": lp_noise},
        "follower": {"gain": follower_gain, "atest_at_level": follower_out},
    }
    return record


def small_signal(parameters, code=3):
    scale = parameters[f"SHARE{code}"]
    gms = {}
    for ota in (1, 2, 3):
        tail = parameters[f"TAIL{ota}"] * scale
        slope = parameters[f"SLOPE{ota}"] * scale ** (parameters[f"EXPONENT{ota}"] - 1)
        gms[ota] = tail * slope / (1 + parameters[f"BUMP{ota}"])
    f0 = math.sqrt(gms[2] * gms[3] / (parameters["C1"] * parameters["C2"])) / (2 * math.pi)
    q = math.sqrt(gms[2] * gms[3] * parameters["C1"] / parameters["C2"]) / (gms[1] * parameters["OUT_WEIGHT"])
    return f0, q


def write_parameters(folder, parameters):
    entries = [f".{name}({value:.9g})," for name, value in sorted(parameters.items())]
    with open(os.path.join(folder, "channel_params.svh"), "w") as handle:
        handle.write("// written by benches/model.py from the block benches of this run\n")
        handle.write("`define CHANNEL_PARAMETERS \\\n    " + " \\\n    ".join(entries) + "\n")


def compile_model(folder, noise):
    program = os.path.join(folder, f"channel_{'noise' if noise else 'quiet'}.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in MODEL_FILES]
    command = ["iverilog", "-g2012", "-I", folder, "-P", f"channel_tb.STEP_NS={STEP_NS}",
               "-P", f"channel_tb.NOISE_ON={1 if noise else 0}", "-o", program] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return program


def play(folder, program, name, plan):
    plan_path = os.path.join(folder, f"{name}_plan.txt")
    record_path = os.path.join(folder, f"{name}_record.txt")
    with open(plan_path, "w") as handle:
        for frequency, amplitude, duration, keep in plan:
            handle.write(f"{frequency:.9g} {amplitude:.9g} {duration:.9g} {keep}\n")
    result = subprocess.run(["vvp", "-n", program, f"+plan={plan_path}", f"+record={record_path}"],
                            capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise BenchError(f"{name}: the model run failed, see {name}.log")
    nominal, count, segments = model_measure.read_record(record_path)
    if count != len(plan):
        raise BenchError(f"{name}: {count} tones played, {len(plan)} planned")
    return nominal, segments


def tone_plan(frequency, amplitude, settle):
    periods = math.ceil(settle * frequency)
    return [(frequency, amplitude, (periods + CYCLES) / frequency, 1)]


def measure_model(folder, parameters):
    quiet = compile_model(folder, noise=False)
    guess_f0, guess_q = small_signal(parameters)

    # f0 and q: a stepped sine around f0 and around each -3 dB point
    centre = [guess_f0 * (0.85 + 0.03 * index) for index in range(11)]
    half = 1 / (2 * guess_q)
    edges = [guess_f0 * (math.sqrt(1 + half * half) + sign * half) * factor
             for sign in (-1, 1) for factor in (0.92, 0.96, 1.0, 1.04, 1.08)]
    frequencies = sorted(centre + edges)
    plan = []
    for frequency in frequencies:
        plan += tone_plan(frequency, SWEEP_MV * 1e-3, SETTLE_S)
    nominal, segments = play(folder, quiet, "sweep", plan)
    gains = []
    for index, frequency in enumerate(frequencies):
        times, vin, vout = segments[index]
        gains.append(model_measure.tone(times, vin, vout, frequency, CYCLES)["gain"])
    in_centre = [(f, g) for f, g in zip(frequencies, gains) if f in centre]
    f0, peak = model_measure.peak_search([f for f, _ in in_centre], [g for _, g in in_centre])
    corners = model_fit.response_corners(frequencies, gains)
    q = f0 / (corners["high_hz"] - corners["low_hz"])

    # thd against amplitude at f0, read after the tone's level has settled
    plan = []
    for amplitude in THD_AMPLITUDES_MV:
        plan += tone_plan(f0, amplitude * 1e-3, THD_SETTLE_CYCLES / f0)
    _, segments = play(folder, quiet, "thd", plan)
    thd_rows = []
    for index, amplitude in enumerate(THD_AMPLITUDES_MV):
        times, vin, vout = segments[index]
        result = model_measure.tone(times, vin, vout, f0, CYCLES)
        thd_rows.append((amplitude, result["gain"], result["thd_pct"], result["h2_pct"], result["h3_pct"]))
    thd1 = model_measure.crossing_amplitude([row[0] for row in thd_rows], [row[2] for row in thd_rows])

    # output noise with the pin at rest
    noisy = compile_model(folder, noise=True)
    step = STEP_NS * 1e-9
    length = NOISE_SEGMENT * (NOISE_SEGMENTS + 1) // 2 * step
    _, segments = play(folder, noisy, "noise", [(1000.0, 0.0, 0.02, 0), (1000.0, 0.0, length, 1)])
    frequency_axis, density = model_measure.welch(segments[1][2], step, NOISE_SEGMENT)
    out_rms = model_measure.band_rms(frequency_axis, density, *NOISE_BAND_HZ)
    noise_input = out_rms / peak

    with open(os.path.join(folder, "thd_vs_amplitude.csv"), "w") as handle:
        handle.write("amplitude_mv_peak,gain_db,thd_pct,h2_pct,h3_pct\n")
        for amplitude, gain, thd, h2, h3 in thd_rows:
            handle.write(f"{amplitude:g},{20 * math.log10(gain):.4f},{thd:.5g},{h2:.5g},{h3:.5g}\n")
    with open(os.path.join(folder, "noise_spectrum.csv"), "w") as handle:
        handle.write("frequency_hz,out_density_v_per_sqrt_hz\n")
        for frequency, power in zip(frequency_axis, density):
            if frequency > 0:
                handle.write(f"{frequency:.6g},{math.sqrt(power):.6g}\n")
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("frequency_hz,gain_db\n")
        for frequency, gain in zip(frequencies, gains):
            handle.write(f"{frequency:.6g},{20 * math.log10(gain):.5f}\n")

    thd_at = {row[0]: row[2] for row in thd_rows}
    return {"f0_hz": f0, "gain": peak, "q": q, "thd1_v": thd1 * 1e-3, "noise_v": noise_input,
            "thd_pct": {amplitude: thd_at[amplitude] for amplitude in THD_REPORTED_MV},
            "formula_f0_hz": guess_f0, "formula_q": guess_q, "nominal_f0_hz": nominal}


def main():
    started = time.process_time()
    setting = environment()
    folder = setting["SIGNOFF_DIR"]
    cells = listed_cells(setting["SIGNOFF_NETLIST"])
    if "biquad" not in cells:
        raise BenchError("the netlist holds no biquad")

    record = characterise(setting, cells)
    write_parameters(folder, record["parameters"])
    model = measure_model(folder, record["parameters"])
    record["model"] = model
    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(record, handle, indent=2, sort_keys=True)

    transistor_f0 = record["transistors"]["f0_khz"] * 1e3
    figures = {
        "f0_error_pct": 100 * (model["f0_hz"] - transistor_f0) / transistor_f0,
        "model_f0_khz": model["f0_hz"] / 1e3,
        "transistor_f0_khz": record["transistors"]["f0_khz"],
        "model_gain_db": 20 * math.log10(model["gain"]),
        "transistor_gain_db": record["transistors"]["gain_db"],
        "model_q": model["q"],
        "thd1_mv": model["thd1_v"] * 1e3,
        "model_noise_uv": model["noise_v"] * 1e6,
        "dr_db": model_measure.dynamic_range_db(model["thd1_v"], model["noise_v"]),
    }
    for amplitude in THD_REPORTED_MV:
        figures[f"thd{amplitude}_pct"] = model["thd_pct"][amplitude]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = os.times()
    used = time.process_time() - started + children.children_user + children.children_system
    print(f"model: {used:.0f} s of processor time", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
