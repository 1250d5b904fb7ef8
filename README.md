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
source) in back-to-back pairs. While rst_n is low, settle switches short the
input stack, the feedback stack and the vcm low-pass. Every bench lowers gmin
to 1e-15 S, which still sets the DC level of the floating gates at 27 C and
below (listed in signoff/pending).

## Results

Every row of the specification, from `signoff run signoff/channel.toml` as
`.ci/run` ran it on a clean clone of commit 7b2487c on 2026-12-24 (corners
tt, slow, fast and slow_cold, 30 fixed-seed mismatch samples a corner where a
row has them). Every figure comes from the schematic with estimated wire
loads. No block of the channel is simulated from a layout yet, and the model
is not built. Margin is the distance from the worst figure to the nearer
limit.

| row | limit | worst figure | where | margin | source |
|---|---|---|---|---|---|
| f0 | 0.70 to 1.35 kHz | 0.905 kHz (0.905 to 1.029) | slow | 0.205 kHz | schematic |
| f0_mismatch | 0.70 to 1.35 kHz | not measured: no operating point in 6 of 30 samples at slow_cold; 0.889 to 1.043 kHz at tt, slow and fast | slow_cold | none | schematic |
| gain | 18.5 to 21.5 dB | 19.92 dB (19.92 to 20.01) | slow_cold | 1.42 dB | schematic |
| gain_mismatch | 18.5 to 21.5 dB | 6.75 dB at slow_cold sample 23; 19.96 to 20.03 dB at tt, slow and fast | slow_cold | missed | schematic |
| thd | at most 1% | 0.40%, from a record whose DC still drifts | fast | 0.60% | schematic |
| thd_40mv (stretch) | at most 1% | 4.36%, missed | slow_cold | missed | schematic, clock stopped |
| function_typical | 18.5 to 21.5 dB | 19.98 dB | tt | 1.48 dB | schematic, logic as cell transistors |
| function_corners | 18.5 to 21.5 dB | 19.73 dB (19.73 to 19.98) | slow_cold | 1.23 dB | schematic, logic as cell transistors |
| noise | at most 30 uV | 18.5 uV | slow, 70 C | 11.5 uV | schematic, .noise |
| supply_current | at most 6 uA | 2.57 uA | tt | 3.43 uA | schematic, logic as cell transistors |
| testmode_gain | -0.5 to 0.5 dB | -0.009 dB (-0.009 to 0.001) | slow | 0.49 dB | schematic, logic as cell transistors |
| testmode_reads_gain (project row) | 18.5 to 21.5 dB | 19.92 dB (19.92 to 20.00) | slow_cold | 1.42 dB | schematic, logic as cell transistors |
| hpf_corner | at most 100 Hz | 31.3 Hz | fast, 70 C | 68.7 Hz | schematic |
| preamp_stability | at least 45 deg | 78.7 deg | fast | 33.7 deg | schematic |
| settle_s (project row) | at most 1 s | no figure: not settled 2 s after power-up | every corner | missed | schematic |
| recover_s (project row) | at most 0.5 s | no figure: not settled before the burst | every corner | missed | schematic |
| model_f0 | -5 to 5% | not built | | | model |
| dynamic_range (stretch) | at least 60 dB | not built | | | model |
| logic_bench | 0 failures | not built | | | Icarus |
| logic_reset | 0 unknown outputs | not built | | | Icarus |
| flow_violations | 0 | not built | | | OpenROAD |
| slack_slow | at least 0 ns | not built | | | OpenROAD |
| slack_fast | at least 0 ns | not built | | | OpenROAD |

At slow_cold the floating nodes' DC levels are set by gmin rather than by
their elements, which conduct about 1e-20 S at 0 C: six mismatch samples find
no operating point and four more (3, 13, 22 and 23) read 6.8 to 10.1 dB with
a Q of 41 to 51. The planted faults are caught: an attenuator unit returned
to vss by the gain row, and OTA2's bias drawn onto the ib1 line by the
biquad's LVS.

Figures at the typical corner (tt, 1.8 V, 27 C), from the same run, all on
the schematic:

| figure | value | bench |
|---|---|---|
| f0 | 0.978 kHz (0.99 kHz is the target on the extracted biquad) | ac |
| gain at f0, out over the input pin | 19.99 dB | ac |
| Q | 1.39 | ac |
| biquad peak gain | -0.01 dB | ac |
| THD at 25 mV peak, at f0 | 0.31% | tran |
| THD at 40 mV peak, at f0, clock stopped | 0.30% | tran |
| supply current, reference excluded | 2.57 uA | idle |
| test-mode gain error | 0.0009 dB (19.99 dB read through test mode) | testmode |
| highest pseudo-resistor pole at 70 C | 7.6 Hz (the Cf stack's high-pass corner), floating gates 0.17 to 0.23 Hz | hpf |
| floating gates against their inputs at 70 C | -11.6 mV (held on their inputs below 70 C in the small-signal benches) | hpf |
| preamplifier phase margin | 79.5 deg, unity gain at 164 kHz | loop |

The biquad is drawn (layout/biquad.tcl, [doc/layout_biquad.png](doc/layout_biquad.png)):
380.0 by 206.3 um, 78,394 um2. signoff/biquad.toml signs it off on its own
with zero DRC errors in both decks, an LVS match, and f0 of out over pre on
the extracted netlist of 0.805 to 0.902 kHz (0.866 kHz at tt, 11% below the
schematic because of about 90 fF of wiring on each floating gate). The
channel's benches run the extracted biquad.

Noise is specified at slow and 70 C only, where it reads 18.5 uV (above).
The rows that are not met, and every part not built yet, are listed with
their reasons in [signoff/pending](signoff/pending), and
[doc/design_notes.rst](doc/design_notes.rst) gives the cause of each and the
next steps. The microphone model takes 18 pF and a 200 V
polarization from the Microphone Handbook for the Falcon Range of Microphone
Products, chapter 5 (Type 4191), sections 5.7 and 5.8.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| in | input | microphone pin, AC coupled through Cin, DC from a pseudo-resistor to vcm |
| out | output | band-pass output, DC at vcm, specified into 2 pF |
| iref | input | 100 nA reference current sunk from the pin, excluded from the supply current |
| code[2:0] | input, static | f0 code, biquad bias of (code + 1) units, nominal 3'b011 |
| clk | input | controller clock, 32.768 kHz in normal mode |
| rst_n | input | active-low reset of the test controller, the only exit from test mode, and while low it joins vcmf to vcm |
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
the sweep's peak, and compares with the ac gain at f0.

## Using it

The project needs these tools on the PATH, with sky130A under `PDK_ROOT`
(default /opt/pdk): `signoff` (the sign-off command), ngspice, xschem and
yosys (with read_slang), plus Python 3 with pytest. `signoff run` is the sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is on the pending list.

```
make typical    # netlists, then the channel at the typical corner (ac and tran)
make test       # netlists, unit tests, signoff run on every configuration, pending list
```

Two records run outside CI from benches/extra.toml, which adds the crossing
corners and the long-tone bench to the channel's configuration:

```
make long-tone  # 300 ms of 25, 40 and 60 mV at f0, every corner, then 10 mismatch samples at tt and slow
make crossings  # ac, hpf, loop and noise at fast_hot_low, slow_passives_low, fast_passives_high, slow_cold
```

`.ci/run` installs pytest and runs `make test`. A whole CI run took
24 minutes on 8 cores (1436 s for `.ci/run` on a clean clone of commit
7b2487c with an empty HOME). The longest benches are testmode (about 20
minutes a corner), tran (8 to 10 minutes a corner) and settle (3 to 4
minutes a corner).

| folder | content |
|---|---|
| cells/ | xschem leaf cells: pseudo_res, preamp_ota, bump_ota, bias, test_mux, sf_buffer |
| spice/ | hand-written levels above them: preamp, biquad, channel |
| layout/ | the biquad drawn in Magic from the kit's device generators (`make layout`, checked by signoff/biquad.toml) |
| rtl/ | the test controller in SystemVerilog |
| scripts/ | synthesis to sky130_fd_sc_hd and the SPICE netlister for its cells |
| benches/ | ngspice decks (ac, tran, noise, idle, testmode, hpf, loop, settle, powerup, long_tone), their fixtures, post-processing and extra.toml |
| tools/ | the harmonic measurement used by tran and testmode |
| tests/ | unit tests of the measurements, with their cases in tests/cases/ |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | design review, design notes and the settle plots with their script |

The small-signal benches (ac, noise, hpf, loop) hold the test controller in
its rest state. The transient benches (tran, idle, testmode) simulate its
synthesised netlist as the kit's cell transistors. The tran bench runs its
25 mV tone, which the function rows read, with the clock running, and its
40 mV tone, which only the stretch row thd_40mv reads, with the clock
stopped, because a clocked record costs seconds of cell transistors a clock
(doc/design_notes.rst, transient benches and the controller's clock). The
settle bench runs the analog path from a supply ramp with the controller at
rest, and the powerup bench runs the whole channel with its controller for
4 ms from a supply ramp.
