#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "slow_cold"]
CORNER_WORDS = {
    "tt": "tt, 1.80 V, 27 C",
    "slow": "ss, 1.62 V, 70 C, passives high",
    "fast": "ff, 1.98 V, 0 C, passives low",
    "slow_cold": "ss, 1.62 V, 0 C, passives high",
}

# the simulated view behind each bench's figures
VIEWS = {
    "ac": "transistors, biquad extracted",
    "tran": "transistors, biquad extracted, logic as cell transistors, clock stopped",
    "noise": "transistors, biquad extracted, .noise estimate",
    "idle": "transistors, biquad extracted, logic as cell transistors",
    "testmode": "transistors, biquad extracted, logic as cell transistors",
    "hpf": "transistors, biquad extracted",
    "loop": "transistors, biquad extracted",
    "settle": "transistors, biquad extracted, controller at rest",
    "settle_tone": "transistors, biquad extracted, controller at rest",
    "model": "real-number model, parameters from the transistors",
    "logic": "RTL in Icarus, around the model",
    "reset": "RTL and gate netlist in Icarus",
    "flow": "routed controller, OpenROAD",
}


class InputError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing input {path}")
    return path


# rows and their results

def read_rows(configs):
    rows = []
    for config in configs:
        with open(need(config), "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            rows.append(spec)
    if not rows:
        raise InputError("no [[spec]] rows in " + ", ".join(str(config) for config in configs))
    return rows


def read_table(path):
    """The rows of signoff's spec/table.md, in its order."""
    lines = need(path).read_text().splitlines()
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if not lines or lines[0].strip() != header:
        raise InputError(f"{path}: not signoff's row table")
    entries = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise InputError(f"{path}:{number}: {len(cells)} cells, 8 expected")
        entries.append(dict(zip(["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells)))
    if not entries:
        raise InputError(f"{path}: no rows")
    return entries


def join_rows(rows, entries):
    # signoff writes the table in the order of the configuration's rows, and a
    # row is known by its words there, which two rows may share
    if len(rows) != len(entries):
        raise InputError(f"{len(entries)} rows in the table, {len(rows)} in the configuration")
    for row, entry in zip(rows, entries):
        if row.get("about", row["name"]) != entry["about"]:
            raise InputError(f"row {row['name']}: the table has '{entry['about']}' in its place")
        entry["name"] = row["name"]
        entry["bench"] = row["figure"].split(".")[0]
        entry["figure"] = row["figure"]
        entry["stretch"] = row.get("stretch", False)
    return entries


def read_pending(path):
    pending = {}
    for line in need(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


def read_values(path):
    values = {}
    with open(need(path)) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: not signoff's values file")
        for record in reader:
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


# curves

def read_columns(path, count):
    rows = []
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise InputError(f"{path}:{number}: {len(fields)} columns, {count} expected")
        rows.append([float(field) for field in fields])
    if not rows:
        raise InputError(f"{path}: no data")
    return rows


def read_csv(path, x, y):
    with open(need(path)) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {x, y} <= set(reader.fieldnames):
            raise InputError(f"{path}: columns {x} and {y} expected")
        points = [(float(record[x]), float(record[y])) for record in reader]
    if not points:
        raise InputError(f"{path}: no data")
    return points


def read_model_thd(path):
    return read_csv(path, "amplitude_mv_peak", "thd_pct")


def read_tran_thd(spec):
    """THD at 25 and 40 mV, periods 7 to 10 of the tone, from the tran bench at each corner."""
    record = {}
    for corner in CORNERS:
        figures = read_printed(spec / "tran" / corner / "post.log",
                               ["pin_peak_mv", "thd_pct", "pin40_peak_mv", "thd40_pct"])
        record[corner] = [(figures["pin_peak_mv"], figures["thd_pct"]),
                          (figures["pin40_peak_mv"], figures["thd40_pct"])]
    return record


CODE_CORNERS = ("tt", "slow", "fast", "slow_cold")


def read_code_table(path):
    # rows of doc/code_table.txt: corner, code, f0, ratio, Q, gain, three tails
    found = {}
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("#") or fields[0] == "corner" or line.startswith("Rows that miss"):
            continue
        if len(fields) != 9 or fields[0] not in CODE_CORNERS:
            raise InputError(f"{path}:{number}: not a row of the code table")
        try:
            code = int(fields[1])
            f0, ratio, q, gain = (float(field) for field in fields[2:6])
        except ValueError:
            raise InputError(f"{path}:{number}: not a row of numbers") from None
        found[(fields[0], code)] = {"f0": f0, "ratio": ratio, "q": q, "gain": gain}
    missing = [f"{corner} code {code}" for corner in CODE_CORNERS for code in range(8)
               if (corner, code) not in found]
    if missing:
        raise InputError(f"{path}: no row for {', '.join(missing)}")
    return found


def code_table(codes):
    lines = []
    for code in range(8):
        row = [codes[(corner, code)] for corner in CODE_CORNERS]
        ratios = [entry["ratio"] for entry in row]
        qs = [entry["q"] for entry in row]
        gains = [entry["gain"] for entry in row]
        lines.append([str(code)] + [f"{entry['f0']:.3f}" for entry in row]
                     + [f"{min(ratios):.3f} to {max(ratios):.3f}", f"{min(qs):.2f} to {max(qs):.2f}",
                        f"{min(gains):.2f} to {max(gains):.2f}"])
    return table(["code", "f0 tt (kHz)", "f0 slow", "f0 fast", "f0 slow_cold", "f0 / scaled code 3", "Q",
                  "gain at f0 (dB)"], lines)


def plot_bandpass(spec, output, plt):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner in CORNERS:
        rows = read_columns(spec / "ac" / corner / "ac_response.txt", 2)
        axis.plot([row[0] for row in rows], [row[1] for row in rows], label=CORNER_WORDS[corner], linewidth=1)
    axis.set_xscale("log")
    plain_log_axis(axis.xaxis, [200, 500, 1000, 2000, 5000])
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("out over the input pin (dB)", fontsize=8)
    axis.set_ylim(0, 22)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_thd(spec, output, plt):
    transistors = read_tran_thd(spec)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        model = read_model_thd(spec / "model" / corner / "thd_vs_amplitude.csv")
        axis.plot([point[0] for point in model], [point[1] for point in model], color=colour, linewidth=1,
                  label=f"{corner}, model")
        points = transistors[corner]
        axis.plot([point[0] for point in points], [point[1] for point in points], "o", color=colour, markersize=4,
                  label=f"{corner}, transistors")
    axis.axhline(1.0, color="0.4", linewidth=0.6, linestyle="--")
    axis.set_yscale("log")
    axis.set_xlabel("tone at the input pin, at f0 (mV peak)", fontsize=8)
    axis.set_ylabel("THD at out (%)", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_noise(spec, output, plt):
    rows = read_columns(spec / "noise" / "slow" / "noise_spectrum.txt", 2)
    model = [point for point in read_csv(spec / "model" / "slow" / "noise_spectrum.csv", "frequency_hz",
                                      "out_density_v_per_sqrt_hz")
             if 100 <= point[0] <= 10e3]
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=90)
    axis.plot([row[0] for row in rows], [1e9 * row[1] for row in rows], linewidth=1,
              label="transistors, .noise")
    axis.plot([point[0] for point in model], [1e9 * point[1] for point in model], linewidth=0.6,
              label="model, seeded record")
    axis.legend(fontsize=7)
    axis.set_xscale("log")
    axis.set_yscale("log")
    plain_log_axis(axis.xaxis, [100, 200, 500, 1000, 2000, 5000, 10000])
    plain_log_axis(axis.yaxis, [200, 500, 1000, 2000, 5000])
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise (nV/sqrt Hz)", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_powerup(spec, output, plt):
    # levels as mean over a quiet period, as doc/plot_settle.py draws them
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import plot_settle

    rows = read_columns(spec / "settle" / "tt" / "settle.txt", len(plot_settle.COLUMNS) + 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    for name in ("out", "pre", "in", "x", "vcmf", "vcm"):
        column = plot_settle.COLUMNS[name]
        axis.plot(*plot_settle.cycle_means(rows, lambda row: row[column]), label=name, linewidth=1)
    envelope = plot_settle.COLUMNS["envelope"]
    burst = [row[0] for row in rows if row[envelope] > 2]
    if burst:
        axis.axvspan(burst[0], burst[-1], color="0.85")
    axis.set_xscale("log")
    axis.set_xlabel("time from the start of the supply ramp (s); grey: 100 mV burst", fontsize=8)
    axis.set_ylabel("level, mean over a period (V)", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plain_log_axis(axis, ticks):
    from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(ScalarFormatter())
    axis.set_minor_formatter(NullFormatter())


# text

def number(text):
    return f"{float(text):.4g}"


def figure_text(entry, spec=None):
    unit = f" {entry['unit']}" if entry["unit"] else ""
    if not entry["worst"]:
        return partial_text(entry, spec, unit) if spec else "no figure"
    text = f"{number(entry['worst'])}{unit}"
    if entry["least"] != entry["greatest"]:
        text += f" ({number(entry['least'])} to {number(entry['greatest'])})"
    return text


def partial_text(entry, spec, unit):
    # a row that some corners leave without a figure has none in signoff's
    # table, so the corners that gave one are read from the bench's own output
    figure = entry["figure"].split(".")[1]
    found, missing = [], []
    for corner in CORNERS:
        printed = []
        for log in ("post.log", "run.log"):
            path = spec / entry["bench"] / corner / log
            if path.is_file():
                printed += re.findall(rf"^{figure} = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE)
        if printed:
            found.append(f"{number(printed[-1])}{unit} at {corner}")
        else:
            missing.append(corner)
    if not found:
        return "no figure"
    return ", ".join(found) + (f"; no figure at {', '.join(missing)}" if missing else "")


def status_text(entry, pending):
    status = entry["status"].replace(" on the schematic", "")
    key = f"channel:spec:{entry['name']}"
    if key in pending and not status.startswith("met"):
        status = "missed at some corners, listed in signoff/pending"
    return status


def table(headers, lines):
    widths = [max(len(headers[index]), *(len(line[index]) for line in lines)) for index in range(len(headers))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(header.ljust(width) for header, width in zip(headers, widths)), rule]
    out += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in lines]
    out.append(rule)
    return "\n".join(out)


def value_of(values, row, where="tt"):
    for place, value in values.get(row, []):
        if place == where:
            return value
    raise InputError(f"no figure of row {row} at {where}")


def write_datasheet(path, entries, values, pending, run, model_thd1, flow, spec, codes, codes_run):
    rows = []
    for entry in entries:
        name = entry["name"] + (" (stretch)" if entry["stretch"] else "")
        limit = entry["limit"] + (f" {entry['unit']}" if entry["unit"] else "")
        rows.append([name, limit, figure_text(entry, spec), entry["where"] or "-", VIEWS[entry["bench"]],
                     status_text(entry, pending)])

    f0 = value_of(values, "f0")
    gain = value_of(values, "gain")
    current = value_of(values, "supply_current")
    thd = value_of(values, "thd")
    noise = value_of(values, "noise", "slow")
    text = TEMPLATE.format(
        run=run, **CORNER_WORDS, f0=f0, gain=gain, current=current, thd=thd, noise=noise, model_thd1=model_thd1,
        controller_area=flow["area_um2"], controller_cells=int(flow["cells"]), period=flow["clock_period_ns"],
        rows=table(["row", "limit", "figure", "worst at", "view", "status"], rows),
        codes=code_table(codes), codes_run=codes_run)
    Path(path).write_text(text)


TEMPLATE = """\
.. generated by doc/make_datasheet.py from {run}; do not edit

dapple-band analysis channel
============================

dapple-band is one analysis channel of a behind-the-ear hearing-aid
processor on SKY130. A capacitive microphone on the input pin drives a
capacitive-feedback preamplifier of 20 dB, followed by a second-order OTA-C
band-pass biquad centred near 1 kHz. The biquad's transconductors are
bump-linearised subthreshold pairs behind capacitive attenuators, so the
channel holds 1% THD at 25 mV peak at the pin while drawing under 6 uA from
1.8 V. No trim is needed. A test mode, entered by a serial key, lets a
production tester read the channel's gain on every die through a shared pad.

At the typical corner the channel is centred at {f0:.3f} kHz with a gain of
{gain:.2f} dB from the input pin, draws {current:.2f} uA, and reads {thd:.3f}%
THD at 25 mV peak for a tone that starts 0.11 ms after rst_n rises, before
the input's settle switch opens. A tone applied after the release reads
higher (design notes, THD of the tran bench). Its input-referred noise from
100 Hz to 10 kHz is {noise:.1f} uV rms at the slow corner and 70 C. These
figures come from the transistors with the extracted biquad, in {run}.

Pins
----

=========== ============== =================================================
pin         direction      function
=========== ============== =================================================
vdd, vss    supply         1.62 to 1.98 V, one supply for analog and logic
in          input          microphone pin, AC coupled, DC set to vcm inside
out         output         band-pass output, DC at vcm, into 2 pF
iref        input          100 nA reference current sunk from the pin
code[2:0]   input, static  f0 code, f0 near (code + 1) / 4 of code 3's, nominal 3
clk         input          tester clock, 32.768 kHz nominal
rst_n       input          active-low reset, closes the settle switches
key         input          serial key, sampled on the rising edge of clk
atest       output         shared test pad, high impedance in normal mode
=========== ============== =================================================

Operating conditions
--------------------

=================== ===================================================
condition           range
=================== ===================================================
supply              1.62 to 1.98 V
temperature         0 to 70 C
reference current   100 nA, constant over temperature, from outside
output load         2 pF
microphone          18 pF capacitive, 200 V polarization
f0 code             3'b011 (nominal)
=================== ===================================================

Electrical characteristics
--------------------------

Every row of the specification from ``signoff run signoff/channel.toml`` in
{run}, at the corners tt ({tt}), slow ({slow}), fast ({fast}) and slow_cold
({slow_cold}), with 30 fixed-seed mismatch samples a corner where a row has
them. The biquad is simulated from its extracted layout, every other analog
block from its schematic. A stretch row gates nothing. Rows that are not met
are listed with their reasons in signoff/pending.

{rows}

Typical curves
--------------

.. figure:: datasheet_bandpass.png

   Gain from the input pin to out at the nominal code at every corner (ac
   bench, transistors with the extracted biquad, {run}).

.. figure:: datasheet_thd.png

   THD at out against the tone at the input pin, at f0. Lines: the
   real-number model with its parameters from the block benches of each
   corner. Points: the transistors with the extracted biquad at 25 and 40 mV,
   read over periods 7 to 10 of a tone that starts 0.11 ms after rst_n rises,
   before the input's settle switch opens (tran bench). Both are from {run}.
   The model reaches 1% THD at {model_thd1:.1f} mV peak at tt. Under a tone
   held for 300 ms the transistors' THD rises further at slow, as the design
   notes give (long-tone record).

.. figure:: datasheet_noise.png

   Output noise density at the slow corner and 70 C, where the
   specification sets the noise row: .noise on the transistors with the
   extracted biquad (noise bench) and the model's seeded noise record (model
   bench), both from {run}. The microphone's own noise is excluded.

.. figure:: datasheet_powerup.png

   Power-up at tt: the supply, the reference and the microphone's
   polarization ramp from zero, rst_n is held low for the first 10 ms, and
   a 20 ms burst of 100 mV peak later overloads the channel (settle bench,
   {run}).

.. figure:: layout_biquad.png

   The drawn biquad: three bump OTAs with their attenuators in common
   centroid and the two integrating capacitors.

f0 code
-------

The static code sets f0 in eight steps. Its legs are weighted so that f0
follows (code + 1) / 4 of the nominal code's f0 within 10%, with Q between
1.3 and 1.6, at every code and corner. The figures below come from the ac
bench on the transistors with the extracted biquad ({codes_run}). The ratio
column is f0 over (code + 1) / 4 times the same corner's f0 at code 3, and
the Q and gain columns give the least and greatest over the four corners.
Only the nominal code is held to the specification's rows.

{codes}

Test mode
---------

After reset the channel is in normal mode: the mux and the buffer are off,
atest is high impedance and the injection driver is tri-stated. Bits on key
are shifted in on every rising clk edge. When the last 16 bits equal
16'hA5C3, the next two bits select the tap (0 pre, 1 out, 2 lp, 3 vcm) and
test mode starts. In test mode the injection capacitor (1 unit, against
100 units of input capacitance) is driven by a square wave at clk divided by
round(128 / (code + 1)), which is clk / 32 at the nominal code, and the
selected tap drives atest through a source follower. Reset is the only exit.

To read the gain on a tester, enter the key with tap 1 (out), sweep clk
over 32 times the f0 window (22.4 to 43.2 kHz at the nominal code) and take
the largest fundamental of atest at clk / 32. The gain is that fundamental
over (2 VDD / pi) / 100, the square wave's fundamental referred to the input
pin through the drawn capacitor ratio, divided by the follower's gain.
Because f0 is untrimmed the sweep, not a fixed clock, finds the peak.

The follower's gain is the slope of atest against out at out's operating
level, with 10 pF on atest: 0.813 at tt, 0.799 at slow, 0.825 at fast and
0.666 at slow_cold (FOLLOWER_GAIN of the model bench, one signoff sim a
corner on commit 3cd082b, whose circuit is that of commit 7324200). At
slow_cold out rests where the follower's current sink is at the edge of
triode, so atest does not follow out's test tone linearly there
(follower_headroom in signoff/pending). The testmode rows read out itself,
and no bench reads the gain at atest.

Power-up and overload recovery
------------------------------

Every node that takes its DC through a pseudo-resistor (the input, the
preamplifier's summing node, the filtered vcm, every floating gate and every
gate pair's middle well) is shorted to its level by a complementary settle
switch while rst_n is low. Hold rst_n low for at least 10 ms after the
supply is within range. When rst_n rises, every switch but the input's opens
within 5 us and the input's about 0.7 ms later, so the release ends within
1 ms. The channel then settles within the settle_s row, also with a tone at
the pin during power-up (settle_tone_s), and recovers from a 20 ms overload
of 100 mV peak within the recover_s row. A tone present at the release
leaves the input's DC at the tone's value at that instant, which the
preamplifier carries for as long as the input stack takes to discharge it
(seconds at 27 C, minutes at 0 C); at 0 C and code 0 it can take up to
1.2 dB of gain for that time.

Area
----

The biquad is drawn at 79,534 um2. The test controller, placed and routed
by the stock OpenROAD flow on sky130hd, holds {controller_cells} cells in
{controller_area:,.0f} um2 of cell area and closes at a {period:.0f} ns clock
at the slow and fast corners with a 5% derate ({run}). The preamplifier,
the bias cell, the test mux and the follower are not drawn yet.
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--spec", default="build/signoff/channel/spec", help="spec folder of a signoff run")
    parser.add_argument("--codes", default="doc/code_table.txt", help="code table written by make codes")
    parser.add_argument("--codes-run", required=True, help="the run that made the code table, in words")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(arguments.spec)
    out = Path(arguments.out)
    rows = read_rows(["signoff/channel.limits.toml", "signoff/channel.toml"])
    entries = join_rows(rows, read_table(spec / "table.md"))
    values = read_values(spec / "values.csv")
    pending = read_pending("signoff/pending")
    model_thd1 = read_printed(spec / "model" / "tt" / "command.log", ["thd1_mv"])["thd1_mv"]
    flow = read_printed(spec / "flow" / "tt" / "command.log", ["area_um2", "clock_period_ns", "cells"])

    plot_bandpass(spec, out / "datasheet_bandpass.png", plt)
    plot_thd(spec, out / "datasheet_thd.png", plt)
    plot_noise(spec, out / "datasheet_noise.png", plt)
    plot_powerup(spec, out / "datasheet_powerup.png", plt)
    codes = read_code_table(arguments.codes)
    write_datasheet(out / "datasheet.rst", entries, values, pending, arguments.run, model_thd1, flow, spec, codes,
                    arguments.codes_run)


def read_printed(path, names):
    text = need(path).read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise InputError(f"{path}: {len(found)} lines of {name}, 1 expected")
        figures[name] = float(found[0])
    return figures


if __name__ == "__main__":
    try:
        main()
    except (InputError, OSError, ValueError, KeyError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
