Design notes
============

Each entry is a failure met while building the channel, its cause and its fix
or next step. Figures name the bench and corner that made them, and all of
them come from the schematic with estimated wire loads.

Bias mirrors off by tens of percent
-----------------------------------

The first bias cell copied iref through single narrow pfet_01v8 devices. The
legs came out tens of percent away from their ratios, because narrow-width
threshold shift differs between devices of different widths. Every mirror in
the bias cell is now built from equal 4 um fingers, so a ratio is a count of
fingers (the 100 nA master diode is 24 fingers).

Long pfet bin missing at the slow corner
----------------------------------------

Long diodes and rest-level devices were first drawn at L = 20 um. At the ss
corner ngspice stopped with a fatal model-bin error for that length. They are
now L = 16 um, which every corner of the kit covers.

Source follower input range
---------------------------

The sf_buffer follower drops 0.5 to 0.6 V at its bias current, so a tap below
about 0.6 V pushes its sink into triode. Every tap rests at vcm (0.77 V at tt),
so the buffer works for the normal swing, but a tap driven below 0.6 V is read
low. The follower is biased at 100 nA from the bias cell, half the 200 nA it
was sized for, which keeps the supply current down in test mode and moves the
limit by about one UT.

Q below its ratio
-----------------

The ac bench reads Q = 1.42 at tt where the mirror ratio sets 1.5. The
floating-gate attenuators are not exactly equal in their loading, and the
cascode bias legs of each bump OTA take part of its tail. Gain and f0 are set
by ratios that do not depend on Q, so this is left for the corner work.

Pseudo-resistor corner read single-ended
----------------------------------------

The first hpf bench read OTA1's out-side floating gate as v(g2)/v(out) and got
11.5 Hz. Far below f0 the out node barely moves, and the common tail couples
the other gate's signal into it, so the ratio does not show the attenuator's
shelf. The bench now reads that gate through the pair's differential input,
and drives the vcm-side gates with an ac source on the supply in a second run.
Every floating-gate pole then reads 0.41 to 0.46 Hz at tt and 70 C (hpf).

Noise read a hundred times low
------------------------------

With the test controller's 133 standard cells in the deck, the operating point
of a .noise run did not converge. ngspice then fell back to a transient
operating point without an error, which leaves every floating gate far from
its DC level, so the OTAs were nearly off. The first noise figure was 0.21 uV,
with 2 uV rms at the output, less than kT/C of the 12 pF integrators. The same
deck's .ac found the right operating point, so the fault showed only in the
noise figure.

The small-signal benches (ac, noise, hpf) now hold the controller in its rest
state (benches/rest.spice), which is what it does in those analyses, and the
controller's transistors run in tran, idle and testmode, where it acts. The
noise bench also compares the gain that .noise used, out over the source at
1 kHz, with the ac run's, and prints no figure when they differ by more than
1%. Each small-signal run now takes seconds instead of a minute.

Noise above its limit
---------------------

With the first microphone model the noise bench read 78.7 uV at slow and
70 C, and 81.5 uV at tt, against 30 uV (84.0 and 86.2 uV with the datasheet's
microphone). At tt the output then carried 813 uV rms from 100 Hz to 10 kHz.
A breakdown of the .noise contributions at tt (outside CI) gave:

========================================  ==============
source                                    at out, uV rms
========================================  ==============
OTA2 (out to lp)                          575
OTA3 (lp to out)                          444
OTA1 (pre to out)                         317
vcm replica and its sink (bias cell)      170
preamp OTA                                74
========================================  ==============

Flicker noise gives 747 uV of the 813 uV. Inside each bump OTA the two nfet
sinks of the folded cascode (W 3 L 4, in weak inversion) give about two thirds
of its noise, because a sink in weak inversion has the same gm as the input
device that it carries, and nfet flicker noise is several times that of the
pfet pair. OTA2's noise reaches out through the low-pass path of the loop, so
it is not filtered by the band-pass.

The next steps, in order:

1. Put the folded-cascode sinks and the top mirrors of the bump OTA in strong
   inversion with long, narrow devices (gm/I about five times lower), and
   give them more area against flicker noise.
2. Filter vcm with a pseudo-resistor and a MIM capacitor, so that the
   replica's noise is cut far below 100 Hz before it reaches the preamplifier
   and the OTA references.
3. Enlarge the preamp OTA's nfet sinks the same way.
4. Only then trade attenuation against linearity, or C against area.

The row stays in signoff/pending with its figure until then.

Microphone data
---------------

The first microphone model carried placeholder figures (1.5 pF, 0.5 pF of
pad and board, no polarization), because no datasheet of a capacitive
microphone was at hand. benches/mic.spice now takes 18 pF and a 200 V
polarization from the Microphone Handbook for the Falcon Range of Microphone
Products, chapter 5 (Type 4191), sections 5.7 and 5.8, and keeps 0.5 pF of
pad, bond wire and board as an estimate. The pin now sees 0.80 of the open
circuit voltage at f0 instead of 0.24.

The gain rows are referred to the pin and did not move (19.93 dB at tt, ac).
The larger capacitance on in raises the preamplifier's noise gain, the
capacitance on x over Cf, from about 4.5 to 9.3 (estimated from the drawn
capacitors), so the noise figure rose from 81.5 to 86.2 uV at tt (noise, tt)
and from 78.7 to 84.0 uV at slow (CI run of commit a3e5163),
and the loop's unity-gain frequency fell from 393 to 167 kHz with 88.3 deg of
phase margin (loop, tt).

Key and count registers lost bits in ngspice
--------------------------------------------

The first testmode runs never left normal mode at tt, fast and slow_cold,
while the same key entered test mode at slow. Later runs entered test mode but
gave inj half periods of 1 to 24 clocks instead of 16, and one tran run at
fast carried a second tone near 1 kHz. Traced through the key register, a
flip-flop took its neighbour's new value at the same clock edge. ngspice had
taken one step of tens of nanoseconds across the edge, in which the clock
buffer, the first flip-flop and the next flip-flop's data input all switched,
so the order of events inside the step was lost. The result changed with the
clock edge rate, the step limit and the corner, and runs of 5 ms at tt showed
that neither 0.1 ns clock edges, gear integration nor a 0.48 us step limit
removed it.

The controller now has a sky130_fd_sc_hd__clkbuf_4 on its clock input,
inserted by the synthesis script, so every flip-flop sees one sharp edge
whatever the edge at the pin, and its cells are simulated with estimated
drain and source areas, as the analog cells are. The transient benches carry
a source that connects to nothing in the channel and only places breakpoints
0.2 and 1.2 ns after every clock edge (VBREAK in benches/fixture.spice).
ngspice shortens its steps after each breakpoint, so it follows the flip-flops
through their switching. A 5 ms run at tt then gave sixteen clocks for every
half period, as did the signoff runs at tt, slow and slow_cold, and every tran
and idle run. The testmode bench also checks that every inj half period in
test mode is 16 clocks, and prints no figure when one is not, so a register
that the simulator corrupts fails the row instead of moving it.

At fast (ff, 1.98 V, 0 C) those two breakpoints were not enough: inj toggled
every clock for half of each period, because the flip-flops switch sooner
after the clock edge there, between the breakpoints.

ngspice's default chgtol (1e-14 C) is larger than the charge on a cell's
inner nodes, so step control ignores them. chgtol=1e-16 with no breakpoint
source was tried on the testmode bench outside CI, with the microphone of
the datasheet, and failed at both corners that were run. At fast one inj
edge came half a clock early, on a falling clock edge (21 minutes). At tt the
key register lost its first two bits and test mode was never entered (12
minutes). Further runs of the testmode deck at fast, each with
chgtol=1e-16, gave these results:

=============================================  =========================  ========
change                                         inj at fast                minutes
=============================================  =========================  ========
trtol=1                                        17-clock half periods      43
chgtol=1e-17                                   17-clock half periods      28
5 ns clock edges at the pin                    3 half periods             19
0.1 ns clock edges at the pin                  16 clocks, 0.0018 dB       22
=============================================  =========================  ========

0.1 ns clock edges with chgtol=1e-16 then failed at tt in the same way as
before (the first key bits lost). Runs of 24 clocks at tt that check the key
register after every edge showed that the result also changes with the
solver and with whether an .ac analysis ran before the transient, so no
single option was trusted.

The transient benches now carry breakpoints every 0.1 ns from 0.2 to 1.3 ns
after each clock edge (VBREAK1 to VBREAK3 in benches/fixture.spice, sources
that connect to nothing in the channel), without the chgtol change. The
testmode bench then divided correctly at every corner (fast 0.0017 dB, tt
0.0036 dB, slow 0.0645 dB, slow_cold 0.0025 dB), in 22 to 30 minutes a run on one core. The
testmode bench also checks that pre swings by VDD Cinj / Cf in test mode, and
prints no figure when it does not, so a key that the simulator drops fails
the row with a plain message. The gate netlist has not been checked against
the RTL in Icarus yet, and the simulator's sensitivity means that a change of
the analog path can still upset the controller in a run. The divider and
swing checks make such a run fail rather than report a figure.

Transient benches and the controller's clock
--------------------------------------------

Every clock costs seconds of one core, because ngspice takes short steps
through every cell at each edge (idle with chgtol=1e-16 at tt: 2.5 ms in 5.7
minutes). With chgtol=1e-16, the tran bench at slow_cold took 28.5 minutes
with the clock running through both tones, close to the 30-minute limit of
one run.

In normal mode the controller reaches the analog path only through its
static outputs (test_en and sel low, the inj driver off), and the bench's
supply is ideal, so the clock cannot move the analog figures. The 40 mV
tone, which feeds only the stretch row thd_40mv, now runs with the clock
stopped, and the 25 mV tone, which the function rows read, keeps it running.
At slow_cold, with chgtol=1e-16 in both runs, the two versions gave the same
figures (thd_pct 0.1296%, gain_db 19.908 dB, thd40_pct 0.3124% clocked
against 0.3121% stopped), and the bench took 16.2 minutes instead of 28.5.
With the breakpoint sources that the transient benches now use, the tran
bench at slow_cold ran past the 30-minute limit of one run outside CI (with
five other runs on the machine), so tran and testmode now allow 60 and 45
minutes in signoff/channel.toml. In the CI run of commit a3e5163 the 40 mV
tone at fast still took 11 minutes with the clock stopped, because the
breakpoint sources kept placing breakpoints after every clock period, and the
whole CI run took 40 minutes against the 30 that it aims at.

The breakpoint sources now stop with the clock for the 40 mV tone, and the
testmode bench reads out over the last inj period before the exit instead of
the last two, which saves 32 clocks a run. They must
be stopped again after the deck's ``reset``, which restores every altered
source: one run at tt that stopped them only once spent over 9 minutes on the
40 mV tone instead of 40 s. With the sources stopped, the clean-clone CI run
of commit e44117a took 30.0 minutes (1800 s). Its longest runs were tran at
slow (1524 s), slow_cold (1497 s), tt (1222 s) and fast (1077 s), and testmode
at 1128 to 1294 s. The testmode run at slow_cold started only after the idle
run (460 s) had freed a core, so it ended last.

Two further cuts followed. In normal mode every register of the controller
holds zero and no data moves at a clock edge, so no race can corrupt a state,
and the tran bench now stops the breakpoint sources for its 25 mV tone too,
with the clock still running. It records test_en, and tran_post.py gives no
figure when test_en rises in either record. At tt the tran bench then took
9.8 instead of 16.7 minutes on one core, and read 0.1031% THD and 19.940 dB
against 0.1018% and 19.939 dB with the breakpoints running (thd40_pct
0.1924% in both). The idle bench averages the
supply current over 32 whole clock periods after reset instead of 2 ms. At tt
the idle run took 3.7 instead of 7.7 minutes on one core and read the same
2.21 uA.

THD record not settled at slow
------------------------------

In the signoff run on the clean clone, the 25 mV tran record at slow (ss,
1.62 V, 70 C) is still moving in the measured window: the DC level of out
rises by about 8 mV a cycle (0.662 to 0.693 V over cycles 2 to 6) and the
peak-to-peak swing falls by about 1% a cycle. The bench reads 0.62% THD at
25 mV but 0.28% at 40 mV, and 20.31 dB against 20.00 dB from ac, which shows
that the figure carries this drift as well as the distortion. The row is met,
but the figure overstates THD at slow. The cause is the floating-gate and
pseudo-resistor nodes moving away from their operating point once the tone
starts, with poles of about 0.5 Hz. The record was cut from eight to seven
cycles to save CI time, which made this worse. The next step is to remove the
linear drift over the window before the harmonic fit, or to start the tone at
the bench's own DC level, and to show both figures before changing the bench.

The CI run of commit a3e5163, with the datasheet's microphone, shows the same
drift at slow: the mean of out rises from 0.663 to 0.693 V over cycles 2 to 6
(6 to 8 mV a cycle) while its swing falls from 521 to 507 mV peak to peak, and
the bench reads 0.53% there. That figure still comes from a drifting record
and is not a steady-state THD.
