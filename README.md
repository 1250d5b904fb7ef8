# dapple-band

dapple-band is one analysis channel of a behind-the-ear hearing-aid processor
on SKY130 (sky130A). A capacitive microphone drives the input pin. A
capacitive-feedback preamplifier gives 20 dB, and a 1 kHz OTA-C band-pass
biquad, built from bump-linearised subthreshold OTAs with capacitive input
attenuation, drives the output into 2 pF. pfet_01v8 mirrors bias every block
from a 100 nA reference current, and a static three-bit code sets f0. A test
controller, entered by a serial key, injects a square wave at the
preamplifier's summing node and routes one internal node to a shared pad
through an analog mux and a source follower, so that a production tester can
read the channel's gain on every die.

```
                                     Cinj (1 unit)
                                 inj ---||---+
                                             |
 mic --- in ---||--- x ---[preamp_ota]--- pre ---[biquad]--- out ---+--- 2 pF
         |   Cin     |                |           |                |
         |  (100 u)  +---||---+-pr-+--+          lp           [test_mux]---[sf_buffer]--- atest
     pseudo_res        Cf (10 u)                              (pre, out, lp, vcm)
      to vcm
 iref ---[bias]--- every tail current, vcm, vcmf (vcm low-passed), code[2:0] scales the biquad legs
 clk, rst_n, key, code ---[testctl]--- inj, tap, test_en
```

Every floating node takes its DC from a pseudo-resistor built of MOS-bipolar
elements (a pfet_01v8 with its gate on its drain and its own well on its
source) in back-to-back pairs. While rst_n is low, complementary settle
switches (a pfet_01v8 and an nfet_01v8 each) short the feedback stack, the
vcm low-pass, every floating gate and every gate pair's middle well to its
input, and the input stack to vcm. When rst_n rises, the bias cell opens all
of them within 5 us except the input stack's, which opens about 0.7 ms later,
so that no switch opens while its node swings with a tone at the pin. Below 70 C an element conducts less than ngspice's gmin, so every
bench that takes an operating point holds each such node at its stack's
level through 1 ohm and 1e15 H (benches/holds.spice), and gives no figure
when the operating point leaves vcm outside the supply.

## Results

Every row of the specification, from `signoff run signoff/channel.toml` as
`.ci/run` ran it on a clean clone of commit 7324200 on 2026-12-25 (corners
tt, slow, fast and slow_cold, 30 fixed-seed mismatch samples a corner where a
row has them). The biquad is simulated from its extracted layout and every
other block from its schematic (signoff's table labels the rows schematic,
because most blocks are). The model rows come from the real-number model,
whose parameters the model bench fits to block simulations of the same
corner. Margin is the distance from the worst figure to the nearer limit.
The same figures, with the main curves, are in the
[datasheet](doc/datasheet.rst).

| row | limit | worst figure | where | margin | source |
|---|---|---|---|---|---|
| f0 | 0.70 to 1.35 kHz | 0.927 kHz (0.927 to 1.043) | slow | 0.227 kHz | extracted biquad |
| f0_mismatch | 0.70 to 1.35 kHz | 0.916 kHz (0.916 to 1.053 over 120 runs) | slow, sample 15 | 0.216 kHz | extracted biquad |
| gain | 18.5 to 21.5 dB | 20.18 dB (20.10 to 20.18) | fast | 1.32 dB | extracted biquad |
| gain_mismatch | 18.5 to 21.5 dB | 20.21 dB (20.07 to 20.21 over 120 runs) | fast, sample 26 | 1.30 dB | extracted biquad |
| thd | at most 1% | 0.332% (0.072 to 0.332), periods 7 to 10 of the tone | fast | 0.67% | extracted biquad, clock stopped |
| thd_40mv (stretch) | at most 1% | 2.03%, missed (1.06% at slow) | slow_cold | missed | extracted biquad, clock stopped |
| function_typical | 18.5 to 21.5 dB | 20.17 dB | tt | 1.33 dB | extracted biquad, logic as cell transistors, clock stopped |
| function_corners | 18.5 to 21.5 dB | 20.05 dB (20.05 to 20.18) | slow_cold | 1.45 dB | extracted biquad, logic as cell transistors, clock stopped |
| noise | at most 30 uV | 19.8 uV | slow, 70 C | 10.2 uV | extracted biquad, .noise, switch drains as kit diodes |
| supply_current | at most 6 uA | 2.70 uA | tt | 3.30 uA | extracted biquad, logic as cell transistors |
| testmode_gain | -0.5 to 0.5 dB | -0.003 dB (-0.003 to 0.002) | slow | 0.497 dB | extracted biquad, logic as cell transistors |
| testmode_reads_gain (project row) | 18.5 to 21.5 dB | 20.18 dB (20.10 to 20.18) | fast | 1.32 dB | extracted biquad, logic as cell transistors |
| hpf_corner | at most 100 Hz | 31.3 Hz | fast, 70 C | 68.7 Hz | extracted biquad |
| preamp_stability | at least 45 deg | 80.4 deg | fast | 35.4 deg | extracted biquad |
| settle_s (project row) | at most 1 s | 0.06 s at every corner, the first probe | all | 0.94 s | extracted biquad |
| recover_s (project row) | at most 0.5 s | 0.23 s (0.06 at tt, fast and slow_cold) | slow | 0.27 s | extracted biquad |
| settle_tone_s (project row) | at most 1 s | 0.04 s at every corner, the end of the first tone | all | 0.96 s | extracted biquad |
| model_f0 | -5 to 5% | -0.437% (-0.437 to +0.056) | slow_cold | 4.56% | model against the extracted biquad in the channel |
| dynamic_range (stretch) | at least 60 dB | 67.4 dB, an upper bound (see below) | tt | 7.4 dB | model |
| logic_bench | 0 failures | 0 | | | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | | | RTL and gate netlist in Icarus |
| flow_violations | 0 | 0 | | | routed controller, OpenROAD |
| slack_slow | at least 0 ns | 1.203 ns (hold; setup 35.62 ns) | ss, 100 C, 1.60 V Liberty | 1.203 ns | routed controller, OpenROAD |
| slack_fast | at least 0 ns | 0.226 ns (hold; setup 38.19 ns) | ff, -40 C, 1.95 V Liberty | 0.226 ns | routed controller, OpenROAD |

The thd row reads ten periods of the tone. At slow the THD under a steady
tone keeps rising for about 200 ms, to 0.216% at 300 ms in the long-tone
record, which CI cannot afford to reach, so that corner is listed in
signoff/pending (steady_state). At the other corners the ten-period figure
lies within 7% of the long record's.

The model reaches 1% THD at 59.4 mV peak at tt, against 51.6 mV for the
transistors in the long-tone record (make long-tone, 300 ms at
period/1024, commit 036f972, made before the complementary settle
switches and not run since): 7.8 mV or 15% higher. The model follows the transistors' THD over the first
ten periods of a tone (1.31% at 60 mV at tt in both), but leaves out the
slow shift of pre and out by the pseudo-resistors' rectification, which over
300 ms raises the transistors' THD at 60 mV to 2.1%. Its 1% amplitude and
the dynamic range built on it are therefore upper bounds
(doc/design_notes.rst, real-number model).

The four planted faults are caught: the preamplifier's feedback given twice
its units by the gain row, OTA2's bias drawn onto the ib1 line by the
biquad's LVS, the switch of tail2's code1 leg wired to code2 by the
f0 row (0.646 kHz at slow and 0.669 kHz at slow_cold, below the row's
0.70 kHz, and 0.706 kHz at tt; the model's block benches read the same bias
cell, so the model's f0 moves with it), and the
divider's last count at code 5 written as the period by the logic bench.

Figures at the typical corner (tt, 1.8 V, 27 C), from the same run:

| figure | value | bench |
|---|---|---|
| f0 | 0.998 kHz | ac |
| gain at f0, out over the input pin | 20.17 dB | ac |
| Q | 1.44 | ac |
| biquad peak gain | 0.17 dB | ac |
| THD at 25 mV peak, at f0, clock stopped, tone from 0.11 ms after rst_n rises, before the input's settle switch opens | 0.175% | tran |
| THD at 40 mV peak, the same tone start | 0.349% | tran |
| supply current, reference excluded | 2.70 uA | idle |
| test-mode gain error | 0.0013 dB (20.17 dB read through test mode) | testmode |
| settle_s and recover_s | 0.06 s each, the first probe | settle |
| settle_tone_s | 0.04 s, the end of the first tone | settle_tone |
| release of rst_n | every settle switch but the input's opens in 2.2 us, the input's at 0.69 ms; the pfet switches' off level 0.219 V below vdd | settle_tone, settle |
| highest pseudo-resistor pole at 70 C | 7.58 Hz (the Cf stack's high-pass corner), floating gates 0.30 to 0.54 Hz | hpf |
| floating gates against their inputs at 70 C | +198 mV, the same on all six gates, from the off settle switches' drain diodes (switch_leakage in signoff/pending; held on their inputs in the benches that take an operating point) | hpf |
| preamplifier phase margin | 81.0 deg, unity gain at 139 kHz | loop |

The biquad is drawn (layout/biquad.tcl, [doc/layout_biquad.png](doc/layout_biquad.png)):
79,534 um2. signoff/biquad.toml signs it off on its own with zero DRC errors
in both decks, an LVS match, and f0 of out over pre on the extracted netlist
of 0.927 to 1.043 kHz in the same run (0.998 kHz at tt). The settle lines
run behind the OTAs' inputs, away from the floating gates, and C1 has one
unit more than C2 to bring f0 back to 0.99 kHz after the gate wiring.

The test controller is placed and routed by the stock OpenROAD flow on
sky130hd (flow/run.sh): 183 cells and 2,031 um2 of cell area in a core of
4,817 um2, closing at a 50 ns clock, far above the tester's 43 kHz, at the
slow and fast Liberty corners with a 5% derate, with no routing, antenna,
slew or capacitance violation.

Noise is specified at slow and 70 C only. Every part of the specification
is built, and every locked and project row is met, so the channel's
signoff run ends SIGNOFF PASS. [signoff/pending](signoff/pending) lists the
design faults found on the way and not mended yet, each with its figure:
steady_state, dc_shift, power_up_under_tone (a tone at power-up still leaves
the input's DC at the tone's value, which the preamplifier carries for
minutes at 0 C), switch_leakage (the settle switches' drain diodes lift
every floating gate about 200 mV at 70 C), follower_headroom (at slow_cold
out rests where the follower's sink is at the edge of triode, so atest does not follow
out's test tone linearly) and the stretch row thd_40mv. [doc/design_notes.rst](doc/design_notes.rst) gives the cause of
each, its attempts and the next steps. The microphone model takes 18 pF and a 200 V
polarization from the Microphone Handbook for the Falcon Range of Microphone
Products, chapter 5 (Type 4191), sections 5.7 and 5.8.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| in | input | microphone pin, AC coupled through Cin, DC from a pseudo-resistor to vcm |
| out | output | band-pass output, DC at vcm, specified into 2 pF |
| iref | input | 100 nA reference current sunk from the pin, excluded from the supply current |
| code[2:0] | input, static | f0 code, nominal 3'b011; f0 is within 10% of (code + 1) / 4 of the nominal's at every corner ([doc/code_table.txt](doc/code_table.txt)) |
| clk | input | controller clock, 32.768 kHz in normal mode |
| rst_n | input | active-low reset of the test controller, the only exit from test mode; while low it closes every settle switch of the analog path |
| key | input | serial key, sampled on the rising edge of clk |
| atest | output | shared analog test pad, high impedance unless test mode is on |

## Test mode

After reset the channel is in normal mode: test_en is low, the mux and the
follower are off, and inj is held at mid-supply. The tester shifts 16'hA5C3
into key, most significant bit first, followed by two tap bits (00 pre, 01 out,
10 lp, 11 vcm), one bit per rising clk edge. test_en is then asserted, the
selected tap drives atest, and inj toggles between vss and vdd at
clk / round(128 / (code + 1)), which is clk / 32 at the nominal code.

Because f0 is untrimmed, the tester sweeps clk over 32 times the f0 range,
22.4 to 43.2 kHz at code 3, and takes the peak of the out fundamental. The
test-mode gain is that fundamental over (2 VDD / pi) Cinj / Cin, with
Cin / Cinj = 100 as drawn, and it agrees with the normal-mode gain at f0
within 0.5 dB. The testmode bench clocks at 32 times the corner's f0, which is
the sweep's peak, and compares with the ac gain at f0. Read at atest, the
fundamental also carries the source follower's gain, which the datasheet
gives with the tester's procedure.

## Using it

The project needs these tools on the PATH, with sky130A under `PDK_ROOT`
(default /opt/pdk): `signoff` (the sign-off command), ngspice, xschem,
yosys (with read_slang), Magic, Netgen, KLayout, Icarus Verilog 13 (iverilog
and vvp) and OpenROAD, with the stock OpenROAD flow under `FLOW_HOME`, plus
Python 3 with pytest (and matplotlib for the datasheet's plots). `signoff run` is the sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is on the pending list.

```
make typical    # netlists, then the channel at the typical corner (ac and tran)
make test       # netlists, unit tests, signoff run on every configuration, pending list
```

Records run outside CI from benches/extra.toml, which adds the crossing
corners and the long-tone bench to the channel's configuration:

```
make long-tone  # 300 ms of 25, 40 and 60 mV at f0, every corner at period/1024, then 10 mismatch samples at tt and slow at period/256
make crossings  # ac, hpf, loop and noise at fast_hot_low, slow_passives_low, fast_passives_high, slow_cold
make settle-tone  # power-up under a tone: 25 mV at f0 at four phases, 5 mV at f0, 25 mV at code 0 at four phases
make unheld     # one bump OTA without holds for 1e6 s at tt, fast and slow_cold: where leakage leaves its floating gates
make codes      # the ac bench at codes 0 to 7 at tt, slow, fast and slow_cold, tabled in doc/code_table.txt
```

Their results, with the runs that made them, are in
[doc/design_notes.rst](doc/design_notes.rst) (long-tone record, crossings, power-up under a tone).

`.ci/run` installs pytest and runs `make test`. On a clean clone of commit
7324200 with an empty HOME and the shared folder beside it, `.ci/run` took
23.9 minutes on 8 cores (1435 s) and ended SIGNOFF PASS for the biquad and
the channel, with no time-out. Its simulation runs add up to 150
core-minutes, against a budget of 30 minutes and 180 core-minutes. The three
longest benches are testmode (13.4 to 13.7 minutes a corner), settle (8.0 to
10.2) and tran (3.2 to 4.8). settle_tone takes 3.6 to 4.6 minutes a corner,
the ac bench's 124 runs 12.9 minutes in all, the model bench 1.3 to 1.4
minutes a corner, idle 2.8 and the flow 1.7 minutes. The same machine also
ran these benches (but for settle_tone's breakpoints) 15 to 30% slower in
another clean-clone run, of commit e92539c: 31.9 minutes and 195
core-minutes, its settle_tone run at slow ending last. The last check, a
fresh clone of commit e88aa70 (circuit and benches as 7324200, every
datasheet figure equal), took 17.7 minutes (1064 s) and about 116
core-minutes of runs (testmode 10.8 minutes at its longest, settle 7.5, tran
3.6, settle_tone 3.0, the ac bench's 124 runs 10.8 in all), SIGNOFF PASS
for the biquad and the channel, no time-out. Each bench's time-out
in signoff/channel.toml is three times its longest run in those runs,
rounded up ([doc/design_notes.rst](doc/design_notes.rst), CI time).

The datasheet and its curves are generated from the spec folder of a
signoff run (matplotlib is needed here only):

```
python3 doc/make_datasheet.py --run "the clean-clone CI run of commit 7324200" \
    --codes-run "make codes on the circuit of commit df94ed6" --spec build/signoff/channel/spec
```

| folder | content |
|---|---|
| cells/ | xschem leaf cells: pseudo_res, preamp_ota, bump_ota, bias, test_mux, sf_buffer |
| spice/ | hand-written levels above them: preamp, biquad, channel |
| layout/ | the biquad drawn in Magic from the kit's device generators (`make layout`, checked by signoff/biquad.toml) |
| rtl/ | the test controller in SystemVerilog |
| model/ | the channel's real-number model in SystemVerilog, run in Icarus by the model and logic benches |
| flow/ | the test controller through the stock OpenROAD flow on sky130hd, and its timing at each corner |
| scripts/ | synthesis to sky130_fd_sc_hd and the SPICE netlister for its cells |
| benches/ | ngspice decks (ac, tran, noise, idle, testmode, hpf, loop, settle, settle_tone, powerup, long_tone), their fixtures, post-processing and extra.toml; the model bench with its block decks (benches/model/), the logic bench and the reset test |
| tools/ | the harmonic measurement used by tran and testmode, the model's fits and measurements |
| tests/ | unit tests of the measurements, with their cases in tests/cases/ |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | datasheet with its generator and plots, design review, design notes and the settle plots with their script |

The small-signal benches (ac, noise, hpf, loop) hold the test controller in
its rest state. The transient benches (tran, idle, testmode) simulate its
synthesised netlist as the kit's cell transistors. Each tran tone starts at
0.2 ms, 0.11 ms after the fixture releases rst_n and about 0.6 ms before the
input's settle switch opens, and runs ten periods, and the THD is read over
the last four with the drift of out's level taken out. A tone applied after
the release reads higher (doc/design_notes.rst, THD of the tran bench). The clock
stays stopped for both tones, because in normal mode no output of the
controller moves and a clocked record costs seconds of cell transistors a
clock. The idle bench runs the clock in normal mode (doc/design_notes.rst,
CI time). The settle bench runs the
analog path from a supply ramp with the controller at rest and reads the
gain in probes of 10 ms of 25 mV at f0 before and after a 100 mV burst, and
the settle_tone bench runs the same power-up with 25 mV at f0 on the pin
from t = 0 through the release. The powerup bench runs the whole channel with
its controller for 4 ms from a supply ramp.
