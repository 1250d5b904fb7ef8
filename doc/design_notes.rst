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
about 0.6 V pushes its sink into triode. The follower is biased at 100 nA from
the bias cell, half the 200 nA it was sized for, which keeps the supply
current down in test mode and moves the limit by about one UT.

Every tap rests at vcm, which is 0.775 V at tt but 0.630 V at slow and
0.553 V at slow_cold. The model bench's FOLLOWER_GAIN, the slope of atest
against out at out's level with 10 pF on atest, reads 0.813 at tt, 0.799 at
slow, 0.825 at fast and 0.666 at slow_cold (one ``signoff sim`` of the model
bench a corner on commit 3cd082b, the circuit of commit 7324200). At
slow_cold the sink is at the edge of triode at rest: atest rests at 61 mV,
against the sink's vdsat of 53 mV, and the sink carries 85 nA of its 100 nA
(operating point of that bench's follower deck). The same sweep puts atest
at 3, 29, 96 and 176 mV for out at 0.4, 0.5, 0.6 and 0.7 V, so atest does
not follow out's test tone linearly there. This stays in signoff/pending
(follower_headroom). The testmode rows read out, so no bench reads the gain
at atest.

The datasheet's tester procedure first took the gain as atest's fundamental
over (2 VDD / pi) / 100. That leaves out the follower's gain, -1.8 dB at tt
by FOLLOWER_GAIN, which puts a die of 20.17 dB at about 18.4 dB, below the
gain row's 18.5 dB. The procedure now divides by the follower's gain and
gives the figures above.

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

Flicker noise gave 747 uV of the 813 uV. Inside each bump OTA the two nfet
sinks of the folded cascode (W 3 L 4, in weak inversion) gave about two
thirds of its noise, because a sink in weak inversion has the same gm as the
input device that it carries, and nfet flicker noise is several times that of
the pfet pair. OTA2's noise reaches out through the low-pass path of the
loop, so it is not filtered by the band-pass. vcm reaches pre with a gain of
about 9.2.

The channel now differs in five ways:

- Each folded-cascode sink of the bump OTA is three parallel strings of six
  nfet_01v8 of W 0.84 L 16 in series, and the ib diode is two such strings,
  so the 1.5 ratio is a count of strings. The top mirrors are strings of two
  pfet_01v8 of W 0.84 L 16. Both run in strong inversion, so their gm is
  several times lower than in weak inversion for the same current.
- The input pair of the bump OTA is six units of W 8 L 1 on each side, and
  each bump device is W 96 L 1, which keeps the bump leg at strength 2. The
  larger gate capacitance is counted in the attenuator: 2 series units and
  10 shunt units now give an attenuation of 8.03 (hpf, tt, 70 C).
- The sinks of the preamp OTA are four strings of four nfet_01v8 of
  W 1.68 L 16 against one string for its 100 nA diode (400 nA each), and its
  top mirror is W 4 L 16.
- vcm is low-passed in the bias cell (vcm low-pass below), and the filtered
  vcmf drives the preamp OTA's reference input, a gate. The vcm-side inputs
  of OTA2 and OTA3, the in stack and the test mux's vcm tap stay on the
  unfiltered vcm. The replica's sink and its diode are strings of four
  nfet_01v8 of W 0.84 L 16, in strong inversion.
- The integrating capacitors are 21 pF (C1 is 19 plates and the 2 pF load,
  C2 is 21 plates) instead of 12 pF, and every biquad tail and ib leg of the
  bias cell has twice its fingers, so f0 is unchanged while the thermal noise
  of every biquad device falls.

The breakdown below comes from the noise bench's deck as `signoff sim
signoff/channel.toml noise --corner slow` left it (run.sp), run outside CI
with its control block replaced by `noise v(out) vsig dec 40 100 10k 1`,
`setplot noise2` and `print all`. The per-device totals of the noise2 plot
were summed in power by instance path. The bench itself reads 18.3 uV at
slow and 19.0 uV at tt, against 30 uV.

========================  ==============  ==============  ===============
source                    at out, slow    at out, tt      input referred,
                          (uV rms)        (uV rms)        slow (uV rms)
========================  ==============  ==============  ===============
OTA2 (out to lp)          111.0           115.9           11.1
OTA3 (lp to out)          101.6           103.9           10.1
OTA1 (pre to out)         85.2            86.7            8.5
preamp OTA                50.6            53.0            5.0
bias cell, vcm and vcmf   36.9            32.8            3.7
total                     183.9           188.8           18.3
========================  ==============  ==============  ===============

Flicker noise is now 106 uV of the 184 uV at slow, so thermal noise leads.
Inside OTA2 at slow the input pair gives 76 uV (52 uV flicker), the sinks
66 uV (56 uV thermal), the top mirrors 43 uV and the nfet cascodes 22 uV.
The pair's thermal noise is set by its gm, which the attenuation and f0 fix
for a given C, so the remaining levers are C against area and attenuation
against linearity. In the bias cell the replica's pfet diode gives 27 uV,
because its gate is vcm itself and its size sets the level of vcm. The
figure comes from the schematic. The biquad is not drawn yet, and the row is
specified on the extracted biquad.

Each step was run on the noise bench (schematic):

=================================================================  =========  =========
change                                                             tt (uV)    slow (uV)
=================================================================  =========  =========
first channel, datasheet microphone                                86.2       84.0
sinks and top mirrors as two W 0.42 L 16 in series, vcm low-pass   35.4       not run
sinks of four in series, pair of four W 8 units, 9 shunt units     27.0       not run
preamp OTA sinks and mirror in strong inversion, 11 shunt units    24.1       23.6
sinks of six in series, pair of six units, 10 shunt units          not run    21.8
C of 24 pF, biquad currents doubled, strings of W 0.84             not run    17.1
C of 21 pF to bring f0 back to 0.989 kHz at tt                     18.6       17.9
biquad's vcm inputs back on vcm, replica sink in strong inversion  19.0       18.3
=================================================================  =========  =========

f0 at tt was 1.13 kHz in the third step, with the attenuation at 6.9, and
0.87 kHz in the sixth.

The supply current rose from 2.21 to 2.57 uA (idle, tt), against 6 uA. THD
at tt rose from 0.10% to 0.21% at 25 mV peak and from 0.19% to 0.38% at
40 mV peak (tran, tt), against 1%. The cause has not been traced. The input
pair's gate capacitance, which depends on its bias, is now about a quarter of
the attenuator's capacitance and is one candidate. At slow the tran bench
reads 0.51% at 25 mV peak, from a record that still drifts as before
(0.53% in the CI run of commit a3e5163), and 0.25% at 40 mV peak. The tran
bench was not run at fast or slow_cold.

vcm low-pass
------------

The bias cell low-passes the replica's vcm into vcmf through a stack of two
back-to-back pairs of MOS-bipolar elements (pfet_01v8, gate on drain, own
n-well on source, the two elements of a pair sharing source and well) and
8 pF of MIM. A pfet_01v8 settle switch with its well on vdd joins vcm and
vcmf while rst_n is low, so vcmf does not take seconds to settle at 0 C. The
new ports of the bias cell are appended after isf:

=========  ===========================================================
port       function
=========  ===========================================================
vcmf       low-passed vcm, drives the preamp OTA's reference input
rst_n      settle switch on while low, last port
=========  ===========================================================

vcmf was first taken to the vcm-side inputs of OTA2 and OTA3 as well. With a
floating gate behind vcmf (the attenuator's pseudo-resistor from that gate to
vcmf), ngspice failed to find the operating point at slow_cold in 25 of 30
mismatch samples (ac bench): gmin and source stepping failed, and the
transient operating point that it fell back on put vcm at 2.37 V, above the
supply. Nodesets, gmin steps and a shunt of 1e-16 S on every node did not
make it converge in every sample. With vcmf on the preamp alone, every
sample that had failed converged, so the biquad's vcm-side inputs stay on
vcm. The noise that this lets through is held down by putting the replica's
sink in strong inversion: the bias cell gives 37 uV at out at slow, against
66 uV with the weak-inversion sink.

The elements are W 0.42 L 0.15. Elements of L 1 were tried first (four in
series). Near zero bias such a pair is about 1e14 ohm at 27 C and 4e15 ohm
at 0 C, so the currents that hold vcmf are at the solver's precision (about
1e-16 A): the tt operating point left vcmf 170 mV above vcm. One pair of
L 0.2 reached the operating point at slow_cold in some runs and not in
others. A pair of L 0.15 is about 4e12 ohm at ss and 0 C, and 3e8 ohm at ff
and 70 C. The benches that tie rst_n high (benches/rest.spice and
benches/loop.sp) carry a nodeset of 0.75 V on vcm and vcmf for the first
Newton iterations only, because without it the operating point at slow_cold
still failed in some runs. Where it converges, the solution does not depend
on the value (0.55, 0.75 and 0.95 V on vcmf gave the same vcmf).

The pole of vcmf against vcm, with the supply driving, and the offset of
vcmf, from ac runs of the hpf and ac decks outside CI (schematic):

=====================  ==========  ==============
corner                 pole        vcmf - vcm
=====================  ==========  ==============
tt, 1.8 V, 70 C        6.1 Hz      0.2 mV
ss, 1.62 V, 70 C       0.82 Hz     1.4 mV
ff, 1.98 V, 70 C       37 Hz       0.04 mV
ss, 1.62 V, 0 C        not run     11 mV
ff, 1.98 V, 0 C        not run     0.08 mV
=====================  ==========  ==============

The pole misses its aim of 10 Hz at ff and 70 C. The noise row is set at
slow, where the pole is 0.82 Hz. A longer element lowers the fast pole but
leaves the operating point at 0 C to the solver's precision again, so this
stays open. The wells of the elements sit on the two middle nodes of the
stack, which only the stack holds. Their leakage to the substrate is not
simulated (design review L10).

OTA3's vcm-side floating gate
-----------------------------

With the larger input pair the hpf bench reads the pole of OTA3's vcm-side
floating gate at 2.02 Hz at tt and 70 C, 1.03 Hz at slow and 2.84 Hz at
fast, against 0.28 to 0.62 Hz for every other floating gate. That gate is
read with the supply driving, which moves both inputs of OTA3 together, and
the larger pair couples them through its gate capacitance, so the reading is
probably high. This has not been shown. The row's limit is 100 Hz, and the
plan's 0.5 Hz at fast and 70 C is not shown for that gate.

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

The transient benches then carried breakpoints every 0.1 ns from 0.2 to
1.3 ns after each clock edge (VBREAK1 to VBREAK3 in benches/fixture.spice,
sources that connect to nothing in the channel), without the chgtol change.
Four breakpoints 0.3 ns apart have since replaced them (CI time). The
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
2.21 uA. The idle bench now stops the breakpoint sources too, as the tran
bench does, and gives no figure if test_en rises: at tt it read 2.586 uA
against 2.584 uA with them (extracted biquad) and took 2.5 minutes instead of
4, with other runs alongside. Because signoff starts the testmode runs after
tran, noise and idle, the last testmode corner waits for idle, so this cut
shortens CI's critical path.

Since then the 25 mV tone runs with the clock stopped as well (CI time).

CI time
-------

The clean-clone CI run of commit b060abf took 53 minutes on 8 cores, and
its runs added up to about 356 core-minutes: testmode 142, settle 67, tran
59, settle_tone 47, the ac bench's 124 runs 25 and the rest 16 (a run's
time is taken from its run folder, first file to last). Each transient
bench now runs only what its rows read. The clean-clone CI run of commit
7324200 took 23.9 minutes (1435 s) with 150 core-minutes of runs (149.2 for
the channel's rows, 1.0 for its planted faults and 0.3 for the biquad's
configuration), SIGNOFF PASS for the biquad and the channel, and no
time-out. Two runs before it, of commits a715d6f and e92539c, had the same
benches except settle_tone's breakpoints (below) and took 25.9 and 31.9
minutes with 156 and 195 core-minutes. The second ran every bench 15 to 30%
slower on the same machine with nothing else on it, and its settle_tone run
at slow, 21.9 minutes from 8.4 minutes in, ended last. Every figure of the
run of 7324200 equals that of a715d6f.

ngspice cuts its step at every breakpoint to a tenth of the gap to the next
one and restarts at first order, then doubles it, so a breakpoint costs
about five steps, and by that count the fixture's twelve breakpoints 0.1 ns
apart after each clock edge cost about sixty steps an edge. It now places four, 0.3 ns apart,
0.2 to 1.1 ns after each edge (VBREAK in benches/fixture.spice). Breakpoints
after the rising edges alone were tried first, since the flip-flops only
switch there: at fast the key was lost and test mode never entered, so the
falling edges keep theirs. With the four breakpoints the testmode bench
divided correctly at every corner and read the test gain within 0.001 dB of
the twelve (outside CI, circuit of commit dcfd437, 10.5 to 12.5 minutes a
corner with eight runs on the machine).

The testmode bench reads the fourth inj period after entry instead of the
sixth, 164.5 clocks a run instead of 228.5. In the CI run of b060abf the
fourth period's fundamental lay within 0.03% of the sixth's at every corner
and the third 0.2% below it.

The tran bench runs both tones with the clock stopped (clock_from moved past
the record). In normal mode no output of the controller moves, and the idle
bench still runs the clock in normal mode for the supply current and checks
test_en. On the circuit of dcfd437 the stopped clock left the gain within
0.001 dB at tt, slow and slow_cold and the 40 mV THD unchanged, and raised
the 25 mV THD by 0.7% at tt (0.1747 against 0.1735%), 3% at slow_cold
(0.0859 against 0.0835%) and 9% at slow (0.0616 against 0.0567%). Whether
the clock's edges reached out through the controller's static outputs or
only forced finer steps on the analog path was not separated. The thd row
is set at fast, 0.33%. tran now takes 2.6 to 3.8 minutes a corner instead of
14.5 to 15.3.

The settle bench keeps its probes at 50 ms, 100 ms and 1.3 s after the ramp
and at 50, 100 and 200 ms and 1 s after the burst, and drops those at 0.3 and
0.7 s and at 0.5 s after the burst. The burst's breakpoints are 5 us apart
instead of 2.5 us. On the circuit of dcfd437 the dropped probes left
settle_s and recover_s as they were at tt and slow (0.2318 s at slow), and
the wider breakpoints left them too and put out 5 mV higher at the end of
the record at tt. Dropping also the probes at 100 ms and at 100 ms after the
burst moved recover_s at slow from 0.2299 to 0.2245 s (the probes' own
charge on the gates moves out's level after the burst), so those two stay.
settle_tone drops its probes at 0.3 and 0.6 s and still reads 0.04 s at
every corner.

Every row's figure of the run of 7324200 lies within 2% of the run of
b060abf, except where the top mirrors and the weighted code legs (code
scaling below) moved it: the noise row (19.78 against 19.33 uV), the stretch
row thd_40mv (2.03 against 2.10% at slow_cold) and model_f0, whose worst
became -0.44% at slow_cold (+0.06% at slow before), where the ac bench's
operating point is solved only to about 1% of f0. Per corner, the 25 mV THD
rose from 0.057 to 0.072% at slow and from 0.084 to 0.120% at slow_cold,
where the clock and the circuit both moved it, and fell from 0.334 to
0.332% at fast, which sets the row.

=================== =================== ===================
row                 b060abf             7324200
=================== =================== ===================
f0                  0.925 kHz, slow     0.927 kHz, slow
f0_mismatch         0.908 kHz           0.916 kHz
gain                20.13 dB, fast      20.18 dB, fast
thd                 0.334%, fast        0.332%, fast
function_corners    19.99 dB            20.05 dB
noise               19.33 uV            19.78 uV
supply_current      2.697 uA            2.697 uA
testmode_gain       -0.0050 dB          -0.0026 dB
testmode_reads_gain 20.13 dB            20.18 dB
hpf_corner          31.31 Hz            31.31 Hz
preamp_stability    80.44 deg           80.44 deg
settle_s            0.06 s              0.06 s
recover_s           0.2318 s            0.2299 s
settle_tone_s       0.04 s              0.04 s
=================== =================== ===================

=============== ==================== ==================== ====================
minutes         b060abf              a715d6f              7324200
=============== ==================== ==================== ====================
testmode        34.3 to 36.9         12.1 to 13.8         13.4 to 13.7
settle_tone     6.8 to 24.8          3.1 to 18.1          3.6 to 4.6
settle          14.1 to 18.1         8.9 to 9.8           8.0 to 10.2
tran            14.5 to 15.3         2.6 to 3.8           3.2 to 4.8
ac, 124 runs    25.3 in all          13.8 in all          12.9 in all
whole run       53 min, 356 core-min 25.9 min, 156        23.9 min, 150
=============== ==================== ==================== ====================

The run of b060abf had another job's three simulations alongside
throughout. The later runs had the machine to themselves.

settle_tone at slow was then the longest run. Its first 2 ms, the supply
ramp with the tone on, took 14,058 steps and 351,571 Newton iterations
(826 s outside CI, circuit of commit dcfd437), against 679 steps for the
first 1 ms at tt, with 3,250 steps rejected. The steps crowded where the
bias cell's settle lines come up, 0.15 to 0.2 ms and 0.3 to 0.45 ms into the
ramp (vdd near 0.3 and 0.6 V). The tone was not the cause (the same ramp
without it was as slow), nor itl4 (40 gave the same steps): the bench's
breakpoints ran from t = 0, and at each one ngspice restarts at first order
with a tenth of the step. The breakpoints now start 5 ms after the supply,
as the settle bench's do, because while rst_n is low the switches hold every
floating node. The first 2 ms at slow then took 282 steps and 29 s, and the
four corners read the same settle_tone_s, gains within 0.0002 dB and levels
within 1.3 mV of the breakpoints from t = 0 (circuit of df94ed6, outside
CI). settle_tone now takes 3.6 to 4.6 minutes a corner.

The ac bench's operating point takes 1,822 Newton iterations, 7.7 s of the
12 s of a run at tt, because the plain Newton iterations fail and ngspice
falls back to gmin stepping. Skipping them (option noopiter) cut the ac
runs' time by 18% at tt and slow_cold with 30 samples, but moved the
nominal f0 at slow_cold from 0.943 to 0.938 kHz, so it was not kept.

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
and is not a steady-state THD. The tran bench now takes the drift out and
starts its tones after the reset (THD of the tran bench).

Pseudo-resistor element
-----------------------

The first pseudo_res put each gate on an outer terminal and every well on
terminal b. In one polarity it passed only the leakage of a pfet at VGS = 0,
so after a supply ramp from zero pre stayed at the rail, and under a 40 mV
tone the wells forward-biased and pumped the DC of pre.

Every pseudo-resistor is now built from MOS-bipolar elements: a pfet_01v8
with its gate on its drain and its own well on its source. It conducts
exponentially both ways, as a diode-connected MOS one way and through its
drain-to-well junction the other. The elements are used in back-to-back
pairs whose two elements share their source and well in the middle (E1 with
drain and gate on a, E2 with drain and gate on b, both sources and wells on
m), so each pair is its own mirror image and its I-V is odd-symmetric.

===============  ============  ==========  =========================  ==============
place            elements      W / L (um)  pole at 70 C, tt and fast  DC at 70 C, tt
===============  ============  ==========  =========================  ==============
across Cf        8 (4 pairs)   0.42 / 0.2  7.6 Hz, 31.3 Hz            pre -3.9 mV
in to vcm        4 (2 pairs)   0.42 / 0.2  0.29 Hz, 1.0 Hz            in -0.3 mV
floating gates   2 (1 pair)    0.42 / 1    0.23 to 0.31 Hz            -11.6 mV
===============  ============  ==========  =========================  ==============

The poles come from the hpf bench and the DC levels (against vcm for pre and
in, against its own input for each floating gate) from the ac bench, all on
the schematic. The pairs across Cf and from in use pseudo_res. The
floating-gate pairs are drawn inline in bump_ota, because signoff copies a
child cell into its parent's section and pseudo_res was defined twice in
every run.

One pair at W 0.42 L 1 has a small-signal resistance of 1.1e14 ohm at 27 C
and 1.2e12 ohm at 70 C at tt (ngspice dc sweeps, abstol 1e-20). At 70 C it
is about the same at ff and ss, because the drain junction sets it. At L 0.2
the channel takes over: 1.25e10 ohm at 70 C at tt, 3.6e9 at ff and 4.6e10 at
ss. From 70 C to 0 C the resistance rises about 350 to 1,400 times.

Well leakage along a stack
--------------------------

The shared well of each pair sits on its middle node, which only the stack
holds, and no element allows its well on the driven end of a pair because
each well is on its own source. The junction of that well to the substrate
is not part of the kit's MOS models, so every pair carries a kit junction
diode (sky130_fd_pr__model__parasitic__diode_pd2nw of the combined models,
whose junction parameters equal those of the ps2nw parasitic diode in
libs.tech/ngspice) sized from an estimated well: 1.3 x 3.5 um (4.6 um2,
9.6 um) at L 1 and 1.3 x 1.9 um (2.5 um2, 6.4 um) at L 0.2. The anode is the
global ground. Both sizes are estimates.

The leakage of a well is supplied through the elements between it and the
driven end, so it adds up along a stack: n pairs offset the floating end by
about n^2 times the drop of one pair. With four pairs on each floating gate
the operating point did not converge at gmin 1e-15, and at gmin 1e-14 every
floating gate sat 660 mV below its input at tt. Two pairs read -46.7 mV at tt
and 70 C, -434 mV at fast, and did not converge at slow_cold. One pair reads
-11.6 mV at 70 C, so the floating gates keep one pair each.

gmin (1e-15 S) sits across every junction, so a junction on a
pseudo-resistor node leaks about 1 fA whatever its size. At 27 C and below
that is more than the real leakage, and it sets the DC level of those
nodes: the ac bench reads -29.3 to -29.9 mV at the floating gates at tt,
-126 mV at fast and -100 to -105 mV at slow_cold, with pre -68 mV at
slow_cold. Gain and f0 still
meet their rows there (ac: 19.96 dB and 1.131 kHz at fast, 19.95 dB and
0.942 kHz at slow_cold).

Operating point lost by the sparse solver
-----------------------------------------

With the new element the ac bench failed its operating point: gmin and source
stepping failed, and ngspice fell back to a transient operating point that
left in at 7 V and x at -8 V. The same netlist converged with gmin of 1e-14
or more, and with the KLU solver at 1e-15. The ac, hpf, loop and settle
benches and benches/fixture.spice now set `.option klu`. The noise bench
keeps the sparse solver, because KLU breaks .noise, and its operating point
converged at tt (86.6 uV, noise, tt).

The fixture of the tran, idle and testmode benches held rst_n low in its
operating point, which the controller's reset had needed. With the settle
switches closed there, the .ac that tran and testmode run before their
transients saw in shorted to vcm and Cf shorted: the tran bench read the
microphone divider as 0.19 instead of 0.80, drove the pin at 108 mV and read
14.2% THD at 15.6 dB, and the testmode bench read an error of 11.2 dB (tt).
rst_n now has a dc value of vdd in the fixture, so the operating point and
the .ac are taken in normal mode, and reset is asserted from t = 0 as before.
At tt the tran bench then read 0.112% THD, 0.209% at 40 mV and 19.96 dB, the
testmode bench 0.0025 dB (19.97 dB through test mode, ten half periods of
16 clocks) and the idle bench 2.21 uA. At fast the tran bench read 0.182%,
0.346% at 40 mV and 19.96 dB, and the testmode bench 0.0023 dB, and at
slow_cold the testmode bench read -0.016 dB, each with ten half periods of
16 clocks. tran at slow and slow_cold and testmode at slow have not been run
with KLU and the new fixture. The controller's behaviour in ngspice was seen
to change with the solver (key and count registers above), so those runs
must be made before their rows are trusted.

Settle switches
---------------

The in stack and the Cf stack each have a pfet_01v8 in parallel with gate on
rst_n, which conducts while rst_n is low. rst_n is the last port of
preamp_network, preamp and channel_analog, and preamp_network also gained vdd.
benches/rest.spice and benches/loop.sp tie rst_n to vdd.

===========  ==========  ========  ===============================================
switch       W / L (um)  well      DC level of its node at 70 C, off (ac)
===========  ==========  ========  ===============================================
in to vcm    1 / 0.15    vcm       in -0.3 mV at tt, -1.1 mV at slow
x to pre     1 / 0.15    vdd       pre -3.9 mV at tt, -14.5 mV at slow
===========  ==========  ========  ===============================================

The drain junction of an off switch whose well is on vdd sits 1 V reverse
biased and leaks 67 fA at 70 C into its node (1 fA at 0 C, from gmin). Through
eight elements of W 0.42 L 1 that moved pre by 420 mV at 70 C, which is why
the Cf and in stacks use L 0.2. An in switch with its well on vdd also had too
little drive at slow_cold, where vcm is 0.55 V and the body effect is large:
W 0.42 L 0.5 charged in to 0.38 V of 0.77 V in 10 ms at tt, and W 4 L 0.15
to 0.35 V of 0.55 V at slow_cold. W 16 L 0.15 reached vcm but leaked enough to
put in 96 mV above vcm at slow. The in switch therefore has its well on vcm,
the driven side: its junction on in is at zero bias, it has no body effect,
and in swings far less than a junction drop. The x switch keeps its well on
vdd. With its well on pre, pre's swing in a burst forward-biased
its junction on x and left pre up to 540 mV high after the burst at tt. With
its well on vcm the gain at slow_cold was 45.6 dB low after the burst.

The charge injection when rst_n rises, read by the settle bench from the
operating point with rst_n low from 0.2 to 1.2 ms and no tone, moves pre by
-0.53 mV at tt, -0.43 mV at slow and -0.84 mV at fast. At slow_cold the
1 ms reset does not bring pre back to x through the x switch, so that run
reads +15.3 mV, which is not an injection figure.

Power-up and overload settling
------------------------------

The settle bench (benches/settle.sp) runs channel_analog with the controller
at rest (benches/rest.spice) and drives rst_n through 1 kohm. It takes the
operating level of out from a .op with rst_n high and the settled gain from
an .ac at that point. It then ramps the supply and the 100 nA reference from
zero in 1 ms, with every capacitor discharged except the microphone (uic),
and holds rst_n low for 10 ms. A tone of 25 mV peak at f0 is applied at the
pin in probes of 10 ms that start 50, 100, 200, 300, 500 and 700 ms and 1
and 1.3 s after the ramp, a burst of 100 mV peak runs from 1.5 to 1.52 s,
and probes start 50, 100, 200, 300, 500, 700 and 1000 ms after the burst.

benches/settle_post.py reads the gain of each probe over its last four
periods, and the level of out as the mean of every period without tone that
lies at least three periods after a probe, where the band-pass has stopped
ringing. settle_s is the later of the end of the last such period more than
50 mV from the operating level and the end of the first probe from which
every probe reads the gain within 1 dB of the settled gain. recover_s is the
same, counted from the end of the burst. A figure is printed only when ten
quiet periods follow it and the last two probes pass, and its resolution is
the probe spacing: 0.06 s means that the first probe already read the gain.

Between the probes the channel carries no tone and ngspice may step up to
1 ms. While a probe or the burst is on, the sources VT1 to VT16, which
connect to nothing in the channel, place a breakpoint every 10 us (every
5 us in the burst), so the step stays near 2.5 us. The floating gates carry
only capacitance, and ngspice loses charge on such nodes in proportion to
its step (settle switch on every floating gate), so the first bench, which
applied the tone throughout at period/32, read mostly that error. A run
takes about 7 minutes a corner on one core.

The first bench applied the tone from t = 0 through the burst, and a tone
present when rst_n rises is trapped at in (below). The probe bench starts
its first tone 40 ms after the release, so it does not cover that case, and
a channel powered up under sound is not yet shown to settle. The tables and
plots that follow down to the attempts come from the first bench.

The first bench ran the same power-up, but applied the tone at the pin from
t = 0, with the burst from about 2 s, and read the record one period at a
time. settle_s was the end of the last period before the burst in which the
mean of out was more than 50 mV from its operating level or the gain more
than 1 dB from the settled gain. Each corner took 65 to 85 s on one core.

==========  ========  ================  =================  ==========================
corner      out .op   at 2 s, out       at 2 s, gain       0.6 s after the burst
==========  ========  ================  =================  ==========================
tt          0.774 V   0.754 V           17.01 dB           0.772 V, 1.80 dB
slow        0.629 V   0.544 V           19.91 dB           0.550 V, 19.92 dB
fast        0.930 V   0.884 V           19.96 dB           0.177 V, -59.8 dB
slow_cold   0.553 V   0.466 V           19.48 dB           0.449 V, 19.51 dB
==========  ========  ================  =================  ==========================

The settled gain from .ac is 19.96 dB at tt and fast, 19.985 dB at slow and
19.95 dB at slow_cold. settle_s reads 1.78 s at fast against its limit of
1 s, and gives no figure at the other corners, where out had not settled
2 s after power-up. recover_s gives no figure at any corner.

Those runs predate the noise changes. With them (larger input pairs, 21 pF
integrators, the vcm low-pass), the settle runs of the channel as merged
(``signoff sim signoff/channel.toml settle`` at each corner, schematic) read
worse, and neither row has a figure at any corner:

==========  ========  =====================  =====================
corner      out .op   before the burst       0.6 s after it
==========  ========  =====================  =====================
tt          0.775 V   0.873 V, -8.3 dB       0.862 V, -7.2 dB
slow        0.630 V   0.630 V, -5.3 dB       0.630 V, -4.3 dB
fast        0.932 V   1.192 V, 14.3 dB       1.205 V, 14.5 dB
slow_cold   0.553 V   0.430 V, -50.5 dB      0.431 V, -50.5 dB
==========  ========  =====================  =====================

The runs before the noise changes showed two causes.

A tone that is present when the switches open is trapped. in keeps its
instantaneous value, and pre takes ten times the difference between that
value and the mean of the tone at in: 142 mV low at tt after release. The
in stack has about 22 pF to charge, so that offset decays over tens of
seconds at 27 C, while the Cf stack pulls pre back within a second, and pre
overshoots to 57 mV above vcm. At slow_cold the x switch is too weak to
bring pre to x within the 10 ms reset: pre is 208 mV low when rst_n rises
and 230 mV low after it.

Every floating gate starts near an eighth of its input (0.15 to 0.20 V),
where the attenuator's charge sharing leaves it, and its one pair raises it
by only 0.2 V in 2 s at 27 C. While the gates travel, their inputs differ
(pre, out, lp and vcm), so the two gates of OTA1 and of OTA3 charge at
different rates and are driven apart. At tt OTA1's gates were 140 mV apart
2 s after power-up, which is why the gain there reads 17 dB. Because the
attenuator divides by eight, a charge difference between the gates of a pair
shows eight times over at out. A burst pumps the gate on the swinging input
much harder (OTA1's gate on pre rose by 220 mV in the burst at tt), and at
tt and fast the gain is still 18 to 80 dB low 0.6 s after the burst.

Attempts, each on the schematic:

===  ===============================================  ===================================================
no.  change                                           result
===  ===============================================  ===================================================
1    switches W 0.42 L 0.5, wells on vdd              tt: in 0.38 V at release, out 110 to 130 mV low for 1 s, gain 0.9 dB after the burst
2    switches W 4 and W 1, L 0.15, wells on vdd       tt: out 0.730 V and 17.1 dB at 2 s; slow_cold: in 0.35 V at release
3    floating-gate pairs at L 0.5                     tt: out 0.765 V but 3.1 dB at 2 s; fast: 0.831 V, -11 dB after the burst
4    two pairs on each floating gate                  tt: out 0.873 V, 19.95 dB before and after the burst; slow_cold .op fails
5    four pairs on each floating gate                 .op fails at tt
6    in switch W 16, well on vdd                      slow_cold: in reaches vcm, pre about 200 mV low; in 96 mV high at slow
7    x switch well on pre, then on vcm                on pre, tt: pre up to 540 mV high after the burst; on vcm, slow_cold: -45.6 dB after it
8    in switch well on vcm (kept)                     the table above
9    tone started after reset (0.4 s record, tt)      pre within 27 mV of vcm, out still 130 mV low at 0.1 s
===  ===============================================  ===================================================

A floating gate cannot be both slow enough for its 0.5 Hz pole at 70 C and
fast enough to travel 0.6 V in a second at 0 C, since the element's
resistance rises about a thousand times from 70 C to 0 C. The next step is
for every floating gate to start near its input: a settle switch on each gate
closed by rst_n, or attenuator shunt capacitors returned to a node at the
input level instead of vss. A soft release of the in and Cf switches over
several periods of the tone would remove the trapped tone.

Settle switch on every floating gate
------------------------------------

Attempt 10 followed the next step above. It gave each bump OTA a settle
switch on each floating gate (pfet_01v8 W 0.42 L 0.15, gate on rst_n, well on the
input that the gate follows), so the gates sat exactly at their inputs while
rst_n is low. The vcm low-pass switch had been W 0.42 L 0.5 with its well on
vdd: under body effect it left vcmf at 0.49 V when rst_n rose at tt, and pre
with it, so it became W 2 L 0.15 with its well on vcm. rst_n reached the
gates through the biquad and channel_analog.

Both changes were run at tt on the schematic (``signoff sim
signoff/channel.toml settle --corner tt``). With the tone taken out (the
run's deck with amp25 = 0 and a 1 s record), every node sits within
0.3 mV of its operating level from the release at 10 ms to 1 s: power-up
from zero without a tone was clean. With the tone, 2 s after power-up the
gain reads 19.85 dB against 19.96 dB settled (it read -8.3 dB), but out sits
306 mV above its operating level, so settle_s still has no figure. The
trapped tone remains: in keeps its value at the release, 24 mV below vcm,
and pre takes 230 mV of it at once.

With attempt 10 the settle runs (``signoff sim signoff/channel.toml settle``
at each corner, schematic) read:

==========  ========  =====================  =====================  ==============
corner      out .op   before the burst       0.6 s after it         inject_pre_mv
==========  ========  =====================  =====================  ==============
tt          0.775 V   1.111 V, 19.28 dB      1.026 V, -8.1 dB       -0.02
slow        0.630 V   0.727 V, 20.09 dB      1.022 V, 27.7 dB       -0.07
fast        0.932 V   1.230 V, -12.3 dB      1.223 V, -12.2 dB      -0.05
slow_cold   0.554 V   0.810 V, -22.4 dB      0.807 V, -21.9 dB      14.7
==========  ========  =====================  =====================  ==============

Two more changes were tried and taken back:

====  ======================================================  =================================================================
no.   change                                                  result (schematic)
====  ======================================================  =================================================================
11    wells of the input pairs and bump legs on vdd           a 100 mV step of the tail moved a floating gate 23 mV instead of
                                                              most of it, but ac at slow_cold read 11.8 dB and Q = 76: tail1
                                                              kept 0.17 V, out of saturation
12    x switch W 2 with its well on pre                       ac at slow_cold read 11.4 dB: the gmin floor put pre 150 mV above
                                                              vcmf and saturated OTA1
====  ======================================================  =================================================================

The drift of out under a tone is mostly numerical. A bump OTA alone, output
held at 0.775 V and 200 mV peak at 1 kHz on inp, with the pairs and switches
replaced by 1e16 ohm (nothing but capacitance on the gates), still moves its
non-inverting gate in 0.1 s by -27, -5.3, -2.0 and -0.36 mV at a largest
time step of 25, 5, 2 and 0.5 us: ngspice does not hold the charge of a node
that has only MOS gate capacitance, and the error shrinks with the step. A
tighter reltol, abstol and vntol did not remove it, and gear integration
changed it little. The settle deck of attempt 11, run 0.3 s at three largest
steps (period/20, /100, /400), put out at 1.162, 1.051 and 0.882 V, while
pre read 0.842, 0.847 and 0.849 V in all three. pre's drift under the tone is
therefore the circuit's (the trapped tone and the Cf stack), while most of
out's drift, read through the divide-by-eight attenuators, is the step of the
run. The first settle bench took a step of period/20 to period/32 through
seconds of tone, which is why the settle bench now applies the tone only in
short probes at a step near 2.5 us (power-up and overload settling). The tran
bench reads seven periods at period/256, and the long-tone record 300 ms at
period/256; the step study under "Long-tone record" gives the error of each.

In the CI run of 9225f2c the tran bench at slow_cold, the corner with the
highest THD (0.51%), shows out settling 24 mV below its operating level of
0.554 V within two periods of the 25 mV tone (period means 0.496, 0.527, then
0.529 V to within 0.1 mV over periods 3 to 7), swinging 0.283 to 0.777 V,
so the THD window is steady in its DC level over those seven periods.

The operating point also became harder to find. At slow_cold, where an
element conducts about 1e-20 S against gmin's 1e-15 S on every junction, the
.op behind the ac bench failed in 6 of 30 mismatch samples before these
changes and in 13 of 30 with attempt 10 (9 of 30 with the former vcm switch);
more gmin and source steps, nodesets on every floating gate and the sparse
solver did not help, and gmin of 1e-14 or an rshunt of 1e15 ohm found a
point that gmin sets (floating gates 0.4 V from their inputs). ngspice's
transient operating point takes the dc value of rst_n, so it cannot start
from the reset state. f0_mismatch and gain_mismatch at slow_cold are listed
in signoff/pending with this reason. In the CI run of attempt 10 the tran,
testmode and loop benches also lost their operating point at slow_cold, and
the loop bench still did with the gates' switches or the former vcm switch
taken out of that run's deck, so the failure moves with small changes of
the netlist rather than with one of them. Attempt 10 was taken back for that
reason, and the channel is again the one of the table before it. The gates'
switches come back once the operating point at 0 C no longer rests on gmin.

The switches came back once the holds carried the operating point (operating
point at 0 C), together with the probe bench above. Each attempt below was
run with ``signoff sim signoff/channel.toml settle`` (and tran where named)
on the extracted biquad:

====  ===========================================================  ==================================================================
no.   change                                                       result
====  ===========================================================  ==================================================================
13    attempt 10 again: W 0.42 L 0.15, well on the input, with     tt: settle_s 1.31 s, out 40 mV high before the burst; the burst
      the holds, and the vcm switch W 2 L 0.15 on vcm              left OTA1's gate on pre 207 mV low and the gain 16 dB low.
                                                                   tran at slow: THD 1.78% at 25 mV and 93% at 40 mV (0.26% and
                                                                   3.8% without the switches)
14    wells of the gate switches on vdd                            tt and slow: settle_s and recover_s 0.06 s; tran at slow: THD
                                                                   0.263% and 3.81%; fast: out 55 mV high from the release on;
                                                                   slow_cold: the switches do not hold the gates in reset
15    two switches in series, sharing a well on their middle       fast: settle_s 0.20 s, recover_s 0.06 s; slow_cold still open;
      node                                                         the .op at slow_cold failed in 18 of 30 mismatch samples and in
                                                                   the clocked fixture, so it was taken back
====  ===========================================================  ==================================================================

In attempt 13 a switch whose well sits on its input has its junction on the
gate forward biased whenever the input swings more than a junction drop
below the gate. Under 25 mV at 70 C that junction already rectifies the
swing of pre and out and pumps the gates, and the 100 mV burst pumps them by
hundreds of millivolts at any temperature. With the well on vdd (attempt 14,
kept) both of the switch's junctions stay reverse biased. Their leakage
flows into the gates. At 70 C, with every hold out (hpf bench), the six gates
of the extracted biquad sit 66 to 69 mV above their inputs at every corner,
all by the same amount, so the pairs see no difference and f0 and gain do not
move, while the schematic read -4.3 mV at slow. The extracted switches' drain
areas, larger than the schematic's estimate, are the likely cause, which has
not been traced further. The gate poles there fall to 0.10 to 0.15 Hz, inside
the plan's 0.5 Hz. Below 70 C ngspice's gmin across those junctions
(1e-15 S with about 1 V across it) outweighs the elements and would set the
gates 100 to 190 mV above their inputs in a bench without holds. The
biquad's own bench therefore holds its gates as the channel's benches do.

The body effect of the well on vdd weakens the switches at slow_cold, where
their source sits at 0.55 V. A switch of W 0.42 L 0.15 at ss and 0 C passes
0.8 nA at 10 mV across it (against 35 nA for a pfet_01v8_lvt of W 0.42
L 0.35), and in the settle run at slow_cold out stays 100 mV below vcm
through the reset, the gates on out and lp do not follow their inputs, and
out jumps to 1.4 V at the release. At fast out is 55 mV high from the
release on, because the release moves the two gates of OTA2 by different
amounts (-3.5 and +2.3 mV) while the charge injection measured from the
operating point is only -1.5 mV at out, so the cause lies in the state that
power-up leaves in the gate pairs' wells rather than in the switches alone.
Both corners are listed in signoff/pending with their figures.

The full run of commit 6679e79 (``signoff run signoff/channel.toml``,
extracted biquad, every other block from its schematic) read:

==========  ========  ==============================  ==========  ==========  ============
corner      out .op   before the burst, probe gains   settle_s    recover_s   inject, out
==========  ========  ==============================  ==========  ==========  ============
tt          0.775 V   0.790 V, 20.12 dB               0.06 s      0.06 s      -1.07 mV
slow        0.630 V   0.628 V, 20.08 to 20.11 dB      0.06 s      0.06 s      -0.63 mV
fast        0.932 V   1.007 V, 20.14 dB               none        none        -1.53 mV
slow_cold   0.554 V   0.140 V, -3.8 to 1.7 dB         none        none        (reset fails)
==========  ========  ==============================  ==========  ==========  ============

The settled gain from .ac is 20.12 to 20.14 dB.

The run ``signoff sim signoff/channel.toml settle --corner tt,slow_cold`` on
commit 036f972 (extracted biquad) read the same settle_s and recover_s at tt
(0.06 s each) and again no figure at slow_cold, where out sat at 0.22 V
before the burst and the probes read 9.8 to 13.8 dB. Its plots, drawn with
doc/plot_settle.py from its settle.txt, have since been redrawn for the
complementary switches below.

At tt those waveforms showed three things that the printed figures did not.
Out steps 18 mV down at the release of rst_n and stays there, while the two
gates on out keep the level they had in reset, so both read 20 mV above out
for the rest of the power-up. OTA3's gate on lp gains about 5 mV in each
10 ms probe and none between them, 55 mV after the eight probes, so a tone
pumps charge onto that gate, and a steady tone keeps moving lp's DC level.
After the burst OTA1's gate on pre sits 33 mV above pre and out 20 mV above
its operating level, within the 50 mV of the rows. At slow_cold out falls to
0.19 V at the release while OTA2's gate on out stays near 0.55 V, 360 mV
above it, and both hold there, which is the drive fault of the switch
described above.

The next steps are a low-threshold or complementary switch for slow_cold, and for
fast a switch that also returns each gate pair's middle well to its input in
reset.

Complementary settle switches and the release sequence
------------------------------------------------------

Every settle switch is now a pfet_01v8 and an nfet_01v8 in parallel, both
W 0.42 L 0.15, with their drains on the floating node and their wells on vdd
and vss. The pfet alone passed a node at vcm only in deep subthreshold at
slow_cold (34 pA at 10 mV across, against 738 nA for the nfet). The pairs
are:

==================  =========================  ==================  ===============
switch              nodes                      control lines       opens
==================  =========================  ==================  ===============
gate (6)            each floating gate, input  settle_p, settle_n  first
middle well (6)     each gate pair's well,     settle_p, settle_n  first
                    input
x (Cf stack)        x, pre                     settle_p, settle_n  first
vcm low-pass        vcmf, vcm                  settle_p, settle_n  first
in                  in, vcm                    settle_in_p,        last
                                               settle_in_n
==================  =========================  ==================  ===============

The bias cell makes the four lines from rst_n alone. settle_n is rst_n
inverted (MEP, MEN). settle_p is pulled to 0 by MON while settle_n is high
and to the off level voff by MOP. voff sits one Vsg of a pfet_01v8_lvt diode
(MVOF, W 4 L 0.5) below vdd, biased by about 25 nA from eight series nfets
on vb and decoupled by 1 pF to vdd, so that an off pfet's gate sits below
vdd and its gate-induced drain leakage stays below the nfet's junction
leakage at 0 C. The in pair waits for a ramp: four series pfets on iref
(about 1 nA) charge a 1.4 pF plate that MDR holds at 0 while settle_n is
high, and an inverter with L 2 and two more inverters turn that ramp into
settle_in_n, and MT4P and MT4N into settle_in_p at voff.

The settle bench prints the off level below vdd, and the settle_tone bench
the time from rst_n's rise to each line's mid-rail crossing (extracted
biquad, ``signoff sim signoff/channel.toml settle settle_tone`` at each
corner):

==========  ==================  ===================  =================
corner      voff below vdd      early lines open     in switch opens
==========  ==================  ===================  =================
tt          0.219 V             2.2 us               0.69 ms
slow        0.219 V             3.0 us               0.78 ms
fast        0.187 V             1.6 us               0.63 ms
slow_cold   0.367 V             4.9 us               0.71 ms
==========  ==================  ===================  =================

The whole sequence ends within 0.8 ms of rst_n rising, before the first
record of any bench, and the controller keeps rst_n as its only reset
output. The off level misses the intended 0.25 to 0.3 V at fast (0.187 V)
and at slow_cold (0.367 V), because it follows the lvt device's threshold
over process.

Injection at the release
~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the switches ran settle_p beside g1's line and settle_n
beside g2's above the small wells, 0.9 um apart over 20 to 35 um. The
extraction put 3.1 fF from settle_p on g1 and 1.8 fF from settle_n on g2, so
the release stepped each g1 up and each g2 down by 2 to 5 mV, and the settle
bench read out 66 mV low at tt, 47 mV low at slow_cold and 88 mV low at fast
after a 1 ms reset from the operating point. The schematic read 0.03 mV. The
lines now run g2, inn, settle_n, settle_p, inp, g1, so each gate lies beside
its own input and the settle lines sit behind the inputs, and the injection
reads -2.9 mV at tt, -1.1 mV at slow, -6.2 mV at fast and -0.25 mV at
slow_cold. Each gate now couples a few femtofarads more to its own input,
which raised f0 at tt from 0.999 to 1.019 kHz. C1 went from 19 to 20 units
(one of the two dummy sites), which brought f0 at tt to 0.996 kHz and Q from
1.40 to 1.43, and f0 reads 0.925 kHz at slow, 1.041 kHz at fast and
0.933 kHz at slow_cold.

Ringing stored at the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the injection gone the settle bench still read out 38 mV high at fast
from the release on. Between the supply ramp and the release the bench had
no breakpoints, so ngspice stepped about 0.5 ms and the biquad rang at
500 Hz with 3.5 mV at out through the whole reset, which a run of the same
deck at a 5 us step does not show. The gates took out's level at the
instant of the release, and the offset between OTA2's gates showed about
eight times over at out. The bench now places breakpoints from 5 to 15 ms,
as it does in the probes, and the release then reads -0.2 to -6.1 mV at
out at every corner.

Junction leakage of the off switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each switch's drain on a floating node is simulated as a kit diode sized
from the drawn drain (0.42 by 0.29 um, area 0.1218 um2, perimeter 1.42 um),
because ngspice's MOS junctions carry no shot noise: the pfet's as
drain_pd2nw (spice/drain_diode.spice, the kit's pd2nw card without its
series resistance) and the nfet's as sky130_fd_pr__diode_pw2nd_05v5. The
schematic gives the floating-side MOS drain 1e-6 um2, so the diodes alone
carry the junction there. The extracted biquad keeps the drawn drain on
its devices as well, so it counts each of those junctions twice at DC.

With their own junctions the two devices leak against each other, as the
plan expects: into a 0.775 V node at tt and 70 C the pfet gives +67 fA and
the nfet -72 fA (gmin 1e-15). The kit's diode cards do not: the p+ drain
leaks 236 fA and the n+ drain 134 fA at 70 C, 0.73 fA and 0.80 fA at
27 C, and 8 and 18 aA at 0 C (gmin 1e-20), with the perimeter term
dominant in both. So every floating node gains about 100 fA at 70 C, and the
hpf bench, which takes the holds out at 70 C, reads every gate 198 mV
above its input at tt, 207 mV at slow and slow_cold and 188 mV at fast (66
to 69 mV with the pfet switches alone). With the gates that high the tails
keep 0.09 to 0.12 V at slow in the same operating point, against 0.25 V
with the holds, which the ac bench, holding every gate on its input, does
not see.

No one nfet size cancels the pfet's diode from 0 to 70 C, because the two
cards follow temperature differently. One floating gate with its pair of
elements, its middle well and both switch pairs, every switch drain a kit
diode and the nfet's drain scaled with its width, settles at (tt, gmin
1e-18, one run of a deck of its own):

=========  ========  ========  ========  ========
nfet W     0 C       27 C      50 C      70 C
=========  ========  ========  ========  ========
0.42 um    -45 mV    -15 mV    +90 mV    +204 mV
0.64 um    -76 mV    -63 mV    -5 mV     +143 mV
0.84 um    -97 mV    -114 mV   -57 mV    +18 mV
1.00 um    -97 mV    -144 mV   -108 mV   -34 mV
=========  ========  ========  ========  ========

The switches stay at equal size and the fault is listed in signoff/pending
(switch_leakage). An nfet drain about twice the pfet's balances the cards
at 70 C, but moves the gates about 110 mV down at 27 C, and how far the
tails and pairs tolerate either shift over the corners has not been run.

Floating gates left to their own leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench that takes an operating point holds the floating nodes on their
inputs, so the level that the leakage sets is read from one bump OTA with
nothing but its elements, its switches and its diodes on them
(benches/unheld.sp, make unheld): inputs and out at vcm, the nominal tail
and bias currents, the switches closed for the operating point and then
off, with the pfet gates at vdd - 0.27 V, and a transient of 1e6 s at gmin
1e-21. At tt both gates settle 14.5 to 14.7 mV and both middle wells about
10 mV below their inputs within 1e3 s and stay there to 1e6 s, and the tail
keeps 0.27 V. At slow_cold (make unheld on the circuit of commit dcfd437,
before the top mirrors were widened, and not run since) the gates
are 0.29 mV below their inputs at 1 s, 24.7 mV at 1e3 s, 55.5 mV at 1e5 s
and 64.0 mV at 1e6 s, still moving at the end, and the wells 9.9, 23.5,
27.4 and 29.4 to 30.7 mV below. The tail keeps 0.084 V at 1 s and 0.147 V at
1e6 s. The run at fast was stopped unfinished and gave no figure, and the ac
bench has not been run with the slow_cold levels. The ac bench with every biquad gate held 14.5 to 14.7 mV and every
middle well 10.1 mV below its input (benches/ac_offset.sp, the holds of
benches/holds_offset.spice, ``signoff sim benches/extra.toml ac_offset
--corner tt``) reads f0 0.996 kHz, gain 20.12 dB and Q 1.43, within 0.03%
of the plain ac bench. The same bench at slow with the gates 207 mV above
their inputs, the level that the hpf bench reads at 70 C, and the wells on
their inputs, reads f0 0.907 kHz against 0.925 kHz, gain 20.18 dB and Q
1.44, with the biquad's tails at 0.09 to 0.11 V.

Power-up under a tone
~~~~~~~~~~~~~~~~~~~~~

The settle_tone bench (benches/settle_tone.sp, benches/settle_tone_post.py)
ramps the supply from zero as the settle bench does, with a tone at the pin
from t = 0 through the release to 40 ms, then probes of ten periods at 0.1
and 0.99 s (also at 0.3 and 0.6 s in the records below, made before CI's
time was cut). Its parameters are the level at the pin, the code and
the tone's phase at t = 0, CI runs 25 mV at f0 at phase 0 for the row
settle_tone_s, and make settle-tone adds the other phases, 5 mV, and code 0.
The post prints the swing on each floating node and across each switch over
the two periods before the early lines open, the level of each floating
node against its input over the period after the sequence and the period
that ends at 1 s, and settle_tone_s: from the supply ramp until out stays
within 50 mV of its operating level and every probe reads the gain within
1 dB, read as settle_s is.

Before the early lines open, every node swings with the tone (about 6 mV
at pre and out) but no node moves against its input by more than 0.23 uV,
because the in switch still holds in at vcm (40 to 50 uV across it). So the
gates, x and vcmf leave reset at their inputs' levels whatever the tone.
The in switch then opens under the tone and in keeps the tone's value at
that instant, which pre takes ten times over. The band-pass blocks pre's
DC, so at f0 out stays within 50 mV and settle_tone_s reads 0.04 s, the
end of the first tone, at every phase and corner run. But pre carries the offset
for as long as the in stack takes to discharge it, which at 0 C is
minutes, and that offset takes headroom from the preamplifier.

The record below is make settle-tone on commit 2ee6eef (extracted biquad),
with each node's level in mV against its operating level (in against vcm),
over the period after the sequence and the period that ends at 1 s, and the
largest difference of any probe's gain from the .ac gain. Code 0 puts f0 at
0.297 kHz at tt and 0.309 kHz at slow_cold. The 5 mV run at slow passed the
20 minutes that the record then allowed, with three runs alongside, and has
no figure.

=============  =========  =======  ===========  ============  ========  ============  ========  ==========  =============
case           corner     phase    in, release  pre, release  pre, 1 s  out, release  out, 1 s  gain error  settle_tone_s
=============  =========  =======  ===========  ============  ========  ============  ========  ==========  =============
25 mV, f0      tt         0 deg    -14.5 mV     +94 mV        +37 mV    +44.6 mV      +20.8 mV  0.01 dB     0.04 s
25 mV, f0      tt         90 deg   -19.1 mV     +160 mV       +44 mV    -11.0 mV      +15.3 mV  0.00 dB     0.04 s
25 mV, f0      tt         180 deg  +14.7 mV     -87 mV        -26 mV    -49.6 mV      +16.7 mV  0.01 dB     0.04 s
25 mV, f0      tt         270 deg  +19.1 mV     -151 mV       -33 mV    +6.2 mV       +18.2 mV  0.02 dB     0.04 s
25 mV, f0      slow_cold  0 deg    -9.7 mV      +110 mV       +109 mV   -31.1 mV      +15.7 mV  0.01 dB     0.04 s
25 mV, f0      slow_cold  90 deg   +22.2 mV     -150 mV       -154 mV   -33.5 mV      +9.2 mV   0.83 dB     0.04 s
25 mV, f0      slow_cold  180 deg  +9.9 mV      -108 mV       -109 mV   +29.6 mV      +20.9 mV  0.51 dB     0.04 s
25 mV, f0      slow_cold  270 deg  -22.0 mV     +158 mV       +157 mV   +32.7 mV      +20.3 mV  0.01 dB     0.04 s
5 mV, f0       tt         0 deg    -2.9 mV      +22 mV        +10 mV    +7.0 mV       -1.2 mV   0.00 dB     0.04 s
5 mV, f0       fast       0 deg    +1.0 mV      +9 mV         +6 mV     -14.1 mV      -5.1 mV   0.00 dB     0.04 s
5 mV, f0       slow_cold  0 deg    -2.0 mV      +23 mV        +22 mV    -6.4 mV       +0.9 mV   0.00 dB     0.04 s
25 mV, code 0  tt         0 deg    +24.1 mV     -255 mV       -37 mV    -16.4 mV      +0.3 mV   0.08 dB     0.04 s
25 mV, code 0  tt         90 deg   -5.9 mV      +73 mV        +20 mV    +36.6 mV      +3.2 mV   0.00 dB     0.04 s
25 mV, code 0  tt         180 deg  -24.2 mV     +265 mV       +53 mV    +10.6 mV      +7.0 mV   0.01 dB     0.04 s
25 mV, code 0  tt         270 deg  +6.0 mV      -65 mV        -3 mV     -43.7 mV      +4.4 mV   0.01 dB     0.04 s
25 mV, code 0  slow_cold  0 deg    +21.5 mV     -216 mV       -226 mV   -35.4 mV      +5.9 mV   1.24 dB     none
25 mV, code 0  slow_cold  90 deg   +13.2 mV     -133 mV       -135 mV   +17.4 mV      +11.0 mV  0.34 dB     0.04 s
25 mV, code 0  slow_cold  180 deg  -21.2 mV     +232 mV       +229 mV   +38.7 mV      +11.4 mV  0.01 dB     0.04 s
25 mV, code 0  slow_cold  270 deg  -13.1 mV     +138 mV       +136 mV   -18.7 mV      +10.3 mV  0.00 dB     0.04 s
=============  =========  =======  ===========  ============  ========  ============  ========  ==========  =============

Where the trapped offset drives pre more than about 130 mV below vcm at
slow_cold, the preamplifier loses swing and the gain reads 0.3 to 1.2 dB
low for the whole second. At code 0 and phase 0 it stays 1.24 dB low, so
that case gives no settle_tone_s.

A release that leaves in at vcm under a tone needs the in node to pass the
tone with its DC at vcm before it floats: for example a second stage of the
in switch, a resistance whose corner with in's capacitance lies well below
code 0's f0, which stays closed for several of its time constants after the
hard switch opens and then opens in turn. The node then carries the tone
around vcm, and opening the second stage changes its charge by only the
current that it carries at that instant. With a corner near 15 Hz that
stage needs some 50 ms, against the 2 ms within which the release must end
before the clocked benches' records, so the benches would have to start
later. This has not been built, and power_up_under_tone stays in
signoff/pending with these figures.

Settling with the new switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts continue the numbering of the settle switch's record above;
each was run with ``signoff sim signoff/channel.toml settle`` at every
corner on the extracted biquad:

====  ===========================================================  ==================================================================
no.   change                                                       result
====  ===========================================================  ==================================================================
16    complementary switches on every floating node, middle wells  settle_s 0.06 s at tt and fast, 0.52 s at slow_cold; recover_s
      returned, sequenced release, settle lines beside the gates   0.06 s at all three (slow not run); out 66 mV low after a 1 ms
                                                                   reset at tt
17    settle lines behind the inputs, C1 at 20 units               release within 6.2 mV of out's level from the operating point;
                                                                   at fast no settle_s or recover_s, out 38 mV high from the
                                                                   release of the power-up on
18    breakpoints from 5 to 15 ms in the settle bench              settle_s 0.06 s at every corner; recover_s 0.06 s at tt and
                                                                   0.32 s at slow, none at fast and slow_cold (out 76 and 58 mV
                                                                   high at the end)
19    breakpoints every 5 us in the probes and 2.5 us in the       settle_s and recover_s met at every corner (table below)
      burst, five probes on each side of the burst
====  ===========================================================  ==================================================================

Attempt 18's misses came from the bench. With a breakpoint every 2.5 us in
the probes and the burst, four times finer, the deck read recover_s 0.06 s
at fast and slow_cold, with out 23 to 28 mV high at the end with its sixteen
probes and 15 mV high with five. With every 5 us and five probes, as kept,
out ends 28 mV high at fast and 26 mV at slow_cold, and a run takes about 11
minutes a corner with other runs alongside, against 7 before.

The clean-clone CI run of commit 2ee6eef (extracted biquad) read, with out
against its operating level:

==========  ============  ==================  ===============  ==========  ==========  ==========
corner      out .op       release from .op    before burst     end         settle_s    recover_s
==========  ============  ==================  ===============  ==========  ==========  ==========
tt          0.775 V       -2.9 mV             +7.1 mV          +10.7 mV    0.06 s      0.06 s
slow        0.630 V       -1.1 mV             +3.5 mV          +38.5 mV    0.06 s      0.23 s
fast        0.932 V       -6.2 mV             +11.5 mV         +27.6 mV    0.06 s      0.06 s
slow_cold   0.554 V       -0.2 mV             +9.7 mV          +26.0 mV    0.06 s      0.06 s
==========  ============  ==================  ===============  ==========  ==========  ==========

The same run read settle_tone_s 0.04 s at every corner, with out 50.0 mV
low over the period after the release at fast and within 26 mV at 1 s
everywhere. The release from the operating point moves pre by +4.2 mV at
tt, +1.2 mV at slow, +11.1 mV at fast and +0.4 mV at slow_cold (the pfet
switch alone moved it by -0.5 to -0.8 mV), mostly the charge of the
stronger nfet on x; the band-pass blocks it.

.. image:: settle_tt.png

.. image:: settle_slow_cold.png

The plots show every node that only a pseudo-resistor holds, from the
supply ramp through the burst to the end of the record, as the mean over
each quiet period: out, pre, in, x, vcmf and vcm at the top, each floating
node against the net that its elements return it to in the middle, and the
control lines around the release at the bottom (doc/plot_settle.py on the settle.txt of the clean-clone CI run of commit
2ee6eef at tt and slow_cold).
Every gate and x leave the reset within 7 mV of their inputs. OTA3's gate
on lp still gains a few millivolts in each probe, 29 mV at tt and 17 mV at
slow_cold before the burst, which is mostly the step error described above.
The burst drives pre 111 mV below vcm at tt and 50 mV below at slow_cold,
with x and OTA1's gate on pre holding their levels above it. At tt pre comes
back to 36 mV low by the end of the record, while at slow_cold it stays 50
to 62 mV low, because the Cf stack hardly conducts at 0 C. Out stays within
27 mV of its level throughout.

Operating point at 0 C
----------------------

At slow_cold a pseudo-resistor element conducts about 1e-20 S, five decades
below gmin's 1e-15 S on every junction, so the .op of the small-signal
benches either failed or let gmin place the floating nodes. In the CI run of
commit 7b2487c (KLU, one first guess of 0.75 V on seven nodes) 6 of the 30
slow_cold mismatch samples of the ac bench found no operating point, and
samples 3, 13, 22 and 23 converged with OTA1's gates so far apart that the
gain read 6.8 to 10.1 dB and Q 41 to 51. Each attempt below ran the ac bench
at slow_cold on the schematic, with 30 samples from attempt 2 on.

====  ===========================================================  ==============================
no.   change                                                       slow_cold samples without .op
====  ===========================================================  ==============================
1     more gmin and source steps, itl1 of 1000                     no change on the sample tried
2     sparse solver in place of KLU                                15 of 30
3     1e15 H holds from every floating gate, in, x and vcmf to     8 of 30, and every sample that
      the net its element returns it to, sparse solver             converges reads 19.90 to 19.95 dB
4     as 3, with a first guess near 0.38 vdd on every node that    6 of 30
      pseudo-resistors hold and on the stack middles
5     as 4, with first guesses for the bias (reference diode,      3 of 30 (samples 4, 23 and 30)
      vcm replica string, mid-supply divider)
====  ===========================================================  ==============================

The holds stay in benches/rest.spice, which the ac, hpf, noise and long-tone
benches include. Each is 1 ohm in series with 1e15 H,
which is open at every frequency that the benches read (6e15 ohm at 1 Hz
against about 1e12 ohm for a gate's pair at 70 C), and it stands for the level
that the node keeps over any test at 27 C and below. With them the gates sit
on their inputs at every corner, where gmin had put them 30 mV low at tt and
105 mV low at slow_cold. The hpf bench runs at 70 C, where the elements
conduct far more than gmin, so it takes the holds out (their resistors raised
to 1e21 ohm) and prints
the floating gates' levels against their inputs there: -11.5 to -11.7 mV at
every corner, with pre 1 to 13 mV and in 0.1 to 1.1 mV below vcm. In the three
samples left, vcm itself ends above the supply after gmin and source stepping
fail, so those runs still give no figure, and the rows f0_mismatch and
gain_mismatch stay in signoff/pending. The loop bench and the transient
benches keep their own decks and gmin levels.

With the extracted biquad in the channel, the fixture of the tran, testmode
and idle benches (KLU, seven first guesses) lost the .op at slow_cold too,
and its .ac read a peak at 1.001 kHz with the first guesses alone, against
0.814 kHz. benches/fixture.spice now carries the same holds, first guesses
and sparse solver as benches/rest.spice, which found the peak at 0.814 kHz.
In a transient each hold carries the current of the operating point, so it
neither pulls a node back nor sets a new level. The first holds were
voltage-controlled switches in series with the inductors; in the transients
ngspice stopped at the first time point on the node between switch and
inductor (timestep too small, every corner), and 1 ohm in place of each
switch ran the idle bench at tt to 2.58 uA.

The holds now live in one file, benches/holds.spice, with the gate pairs'
well diodes and the first guesses. benches/rest.spice includes it, and so
does benches/fixture.spice, which places channel_analog and the controller
side by side so that both reach the analog path by the same names. The loop
bench carries the same holds and guesses, and the settle bench takes its
operating level through rest.spice, so no bench takes an operating point
from gmin any more.

The fixture solves with KLU. At tt the testmode bench took 19.8 minutes with
KLU against 27.4 with the sparse solver in the CI run of 02f41bb, and the
tran bench 7 minutes against 16.6 (one core each, other runs alongside). With
the settle switches' wells on vdd, KLU found both operating points of the
tran bench at slow_cold. The small-signal benches keep the sparse solver: with
KLU and the series switches of attempt 15, 18 of the 30 slow_cold mismatch
samples of the ac bench ended with vcm at 2.2 V, above the supply, while with
the sparse solver and the switches as kept 1 of 31 runs did.

Such a point still produced an f0 and a gain within their limits, because
the ac response around it resembles the channel's. The ac, tran, testmode,
idle and settle benches now check vcm after the operating point and give no
figure when it lies outside 0.2 V to vdd - 0.4 V. Read back through the
logs, the CI run of commit 02f41bb had 11 such runs among its slow_cold
mismatch samples, whose f0 and gain it counted, and the full run of commit
6679e79 (settle switches as kept, holds on the gates, x, in and vcmf only)
had 17 of 30, which the check turned into missing figures.

Every node that only a stack of elements holds is now held as well: the
middle nodes of the in stack and the vcm low-pass at vcm, those of the Cf
stack at pre, and each gate pair's middle well at the gate's input. Both ends
of each stack sit at one level at DC, so no current flows and the middle
node sits at that level too. With these holds all 30 slow_cold mismatch
samples of the ac bench found the channel's point (vcm 0.544 to 0.559 V),
and the ac bench over the four corners with 30 samples each read f0 from
0.801 to 0.921 kHz and gain from 20.02 to 20.17 dB (``signoff sim
signoff/channel.toml ac hpf loop noise --samples 30`` on commit b119f00,
extracted biquad). The hpf bench takes every hold out at 70 C.

Planted circuit fault lost to the layout
----------------------------------------

The first planted circuit fault returned one series unit of the bump OTA's
attenuator to vss in cells/bump_ota.sch, and the gain row caught it. Once the
channel simulated the drawn biquad, no bench read that schematic any more,
and the fault check failed (no item of spec:gain went from pass to fail, CI
run of e2218da). The fault now gives the preamplifier's feedback capacitor 20
units instead of 10, in spice/preamp.spice, which the channel still
simulates from its schematic, and the gain row catches it. A slip in the
biquad is planted in its layout and caught by its LVS.

Crossings
---------

``make crossings`` runs the ac, hpf, loop and noise benches of the channel
(extracted biquad, every other block from its schematic) at the crossing
corners of benches/extra.toml and at slow_cold. The run below is of commit
440e295, with the settle switches as kept (wells on vdd on every floating
gate), and took 46 s on three cores. Every row holds:

===================  ===========================  =======  ========  ==========  =========  =======
corner               process, supply, temp, R C   f0       gain      noise       hpf 70 C   PM
===================  ===========================  =======  ========  ==========  =========  =======
fast_hot_low         ff, 1.62 V, 70 C, low        0.887    20.22 dB  22.5 uV     31.3 Hz    79.8
slow_passives_low    ss, 1.62 V, 70 C, low        0.887    20.20 dB  21.9 uV     2.40 Hz    79.7
fast_passives_high   ff, 1.98 V, 0 C, high        0.827    20.09 dB  18.0 uV     23.0 Hz    81.9
slow_cold            ss, 1.62 V, 0 C, high        0.816    20.04 dB  18.0 uV     1.77 Hz    81.8
===================  ===========================  =======  ========  ==========  =========  =======

f0 is in kHz and PM in degrees. Noise runs at each corner's own temperature
here, so the 22.5 uV at fast_hot_low is not the row's corner (slow, 70 C),
but it stays below the 30 uV limit. The tails keep 0.21 to 0.32 V, the least
at slow_cold (0.215 V on the preamp's tail). Every floating-gate pole lies
at 0.085 to 0.20 Hz at 70 C.

The floating gates sit 66.2 to 69.2 mV above their inputs at 70 C at every
crossing, the same on all six gates. The settle switches cause it. Each is
a pfet_01v8 with its well on vdd, so its drain junction on the gate is
reverse biased by about 1 V when the switch is off and leaks into the gate
at 70 C. The hpf bench at slow on the schematic reads +69.1 mV, and +0.2 to
+0.3 mV with the six switches' drain area and perimeter set to zero in a
scratch copy of the biquad's netlist, so the extraction adds nothing. The
offset is common to both gates of each pair and moves no figure of the
channel, but it takes the same amount from every biquad tail's headroom at
70 C. An nfet_01v8 beside each pfet, whose off junction leaks the other way,
cancels it (the complementary switch of the power-up work).

Controller power-up
-------------------

benches/powerup.sp runs the whole channel, the controller as cell
transistors with chgtol=1e-16, for 4 ms from a supply and reference ramp of
1 ms with uic. The clock starts at 1.5 ms, rst_n is released at 2 ms and key
stays low. It prints the highest level that test_en and any sel line reach
over the run, and the level of inj against half the supply over the last
0.5 ms. It has no row. Each corner took about 200 s on one core.

==========  ============  ============  ===========
corner      test_en max   sel max       inj rest
==========  ============  ============  ===========
tt          0.168 V       0.096 V       0.0 mV
slow        0.150 V       0.057 V       0.0 mV
fast        0.155 V       0.110 V       0.0 mV
slow_cold   0.259 V       0.154 V       0.0 mV
==========  ============  ============  ===========

test_en and sel stay low through the ramp and after reset, and inj rests at
half the supply (the rest level's two equal diodes set it, with the inj
driver off), so the controller powers up into normal mode at every corner.

Long-tone record
----------------

``make long-tone`` runs benches/long_tone.sp on the analog path with the
controller at rest: 300 ms of 25, 40 and 60 mV peak at the pin at f0, each
from the operating point, with every node that only a pseudo-resistor holds
saved. benches/long_tone_post.py prints the DC shift of pre and out (mean of
the last period against the operating level), how far each still moves over
the last fifth of the record (late), the THD of out over the last four
periods (steady), over periods 7 to 10 (short, the window of the tran bench)
and over periods 37 to 40, each with the level's drift through the window
taken out, and the amplitude at which the steady THD reaches 1%,
interpolated in log-log between the tones that bracket it. Every figure in
this section comes from the extracted biquad with every other block from its
schematic, on commit 036f972 (the settle switches as kept, wells on vdd),
and the benches hold every floating node as described under operating point
at 0 C.

Step error
~~~~~~~~~~

A bump OTA whose floating gates carry only capacitance drifts in ngspice by
an amount that grows with the time step. The 25 mV tone was run for 100 ms
at period/256 (a scratch copy of the deck cut to that tone, ``signoff sim``
with ``--at divisor=256``) beside the record at period/1024. Linear in the
step, the two give the zero-step figures:

==========  ============  =============  =============  ==========  ==========  ==========
corner      time          out, /256      out, /1024     out, zero   THD /1024   THD zero
==========  ============  =============  =============  ==========  ==========  ==========
tt          10 periods    +2.2 mV        -0.2 mV        -1.0 mV     0.1350%     0.1348%
tt          100 ms        +29.0 mV       +5.7 mV        -2.0 mV     0.1335%     0.1257%
fast        10 periods    +2.6 mV        +0.1 mV        -0.8 mV     0.1837%     0.1834%
fast        100 ms        +34.1 mV       +7.9 mV        -0.8 mV     0.1891%     0.1789%
slow_cold   10 periods    +2.7 mV        +0.3 mV        -0.5 mV     0.1276%     0.1283%
slow_cold   100 ms        +28.5 mV       +6.7 mV        -0.6 mV     0.1142%     0.1205%
==========  ============  =============  =============  ==========  ==========  ==========

At 0 C and 27 C out does not move under a tone: its whole drift is step
error, about 0.2 mV a millisecond at period/256 and a quarter of that at
period/1024. pre is free of it (10.1 mV after 115 ms at /1024, 8.9 mV after
100 ms at /256 at tt, on a drift of its own). With the drift taken out of
the window, the THD at ten periods reads within 1.6% at either step, so the
tran bench runs at period/256.

Nominal corners
~~~~~~~~~~~~~~~

``signoff sim benches/extra.toml long_tone --corner tt,slow,fast,slow_cold``
at period/1024 (the first half of ``make long-tone``), with the post of
commit d516d13 run again on its records, which reads the short window over
periods 7 to 10 and takes the drift out of every window:

==========  ======  ==========  ==========  ==========  ====================  ============
corner      tone    pre shift   pre late    out shift   THD 7-10 / 300 ms     1% at
==========  ======  ==========  ==========  ==========  ====================  ============
tt          25 mV   23.3 mV     3.8 mV      20.0 mV     0.135 / 0.133%        51.6 mV
tt          40 mV   29.5 mV     4.7 mV      51.6 mV     0.259 / 0.295%
tt          60 mV   34.2 mV     5.0 mV      64.2 mV     1.28 / 2.08%
slow        25 mV   22.0 mV     0.6 mV      -58.5 mV    0.076 / 0.216%        35.4 mV
slow        40 mV   29.8 mV     0.6 mV      -15.0 mV    1.44 / 1.70%
slow        60 mV   27.3 mV     0.2 mV      -12.9 mV    8.68 / 8.29%
fast        25 mV   12.6 mV     2.4 mV      25.3 mV     0.184 / 0.201%        59.3 mV
fast        40 mV   17.1 mV     3.2 mV      59.3 mV     0.352 / 0.421%
fast        60 mV   20.6 mV     3.8 mV      109.1 mV    0.639 / 1.03%
slow_cold   25 mV   0.3 mV      0.0 mV      21.1 mV     0.128 / 0.094%        34.9 mV
slow_cold   40 mV   4.0 mV      0.0 mV      27.7 mV     2.50 / 2.60%
slow_cold   60 mV   27.9 mV     0.0 mV      20.7 mV     11.0 / 9.49%
==========  ======  ==========  ==========  ==========  ====================  ============

out's shift at tt, fast and slow_cold is the step error of the table above
(0.07 mV a millisecond at period/1024), and so is the rise of the 300 ms THD
there, most of all under 60 mV, where the THD follows out's level. At tt
the 25 mV THD at ten periods lies within 1.2% of its 300 ms figure. pre
moves by the Cf stack's own rectification: 22 to 34 mV at tt and slow, less
at fast, and not at 0 C and slow_cold, where a shift of 4 and 28 mV under 40
and 60 mV comes in the first period and then holds. At tt pre still moves
4 to 5 mV over the last 60 ms, and its shift under 40 mV misses the plan's
20 mV budget at tt and slow.

At slow (70 C) the elements conduct, and the tone charges the two floating
gates on out: after 300 ms under 25 mV they sit 64 and 58 mV above out,
while out's level has fallen 58.5 mV and still moves 2.3 mV over the last
60 ms (time constant about 80 ms). The 25 mV THD rises with it from 0.076%
after ten periods to 0.216% at 300 ms (detrended). That is the steady state
that the tran bench does not reach (signoff/pending, steady_state). The same
run without the holds, in which the off switches' leakage puts every gate
about 69 mV above its input from the start, reads 0.133% after seven
periods falling to 0.079% at 100 ms, with out 13 mV low (period/256, scratch
copy with every hold raised to 1e21 ohm), so the state that the tone
settles to depends on that leakage as well.

The 1% amplitude lies between 40 and 60 mV at tt and fast and between 25
and 40 mV at slow and slow_cold, where the 40 mV tone already reads 1.43 to
2.59%.

Mismatch samples
~~~~~~~~~~~~~~~~

The second half of ``make long-tone`` runs ten fixed-seed mismatch samples
at tt and slow at period/256, a quarter of the cost. All twenty samples
finished (commit 036f972, the post of d516d13 run again as above). Ranges over the
samples:

==========  ======  ==============  ================  ==============  ==============
corner      tone    pre shift (mV)  out shift (mV)    THD 7-10 (%)    THD 300 ms (%)
==========  ======  ==============  ================  ==============  ==============
tt          25 mV   18.7 to 32.7    88.1 to 91.1      0.076 to 0.179  0.080 to 0.266
tt          40 mV   20.3 to 41.1    170 to 182        0.142 to 0.322  2.17 to 2.55
tt          60 mV   24.2 to 47.8    173 to 205        0.896 to 1.24   5.18 to 5.71
slow        25 mV   12.3 to 29.7    -46.1 to -30.5    0.060 to 0.183  0.111 to 0.246
slow        40 mV   17.8 to 38.3    -10.0 to 17.7     1.19 to 1.56    1.09 to 1.68
slow        60 mV   14.0 to 38.4    -19.9 to 11.0     8.07 to 9.13    7.50 to 8.73
==========  ======  ==============  ================  ==============  ==============

The 1% amplitude lies between the tones in every sample: 33.1 to 35.8 mV at
tt and 35.7 to 39.1 mV at slow. At period/256 out's shift and the 300 ms THD
at tt are step error (about 60 mV over the record, against 20 mV at
period/1024 nominally), so only pre's shift and the short-window THD say
something of the circuit there, and the tt 1% amplitudes carry that error
too. pre's shift is the figure that mismatch spreads: 18.7 to 32.7 mV under
25 mV at tt against 23.3 mV nominal, and up to 47.8 mV under 60 mV, against
the plan's budget of 20 mV under 40 mV.

An earlier record (commits 59e0cb7 to 7b780ca) ran on the settle switches
of attempt 13, whose wells sat on their inputs and rectified the swing at
70 C, and read each DC shift against the first period, which holds most of
the band-pass's start. Its figures are superseded by the ones above.

THD of the tran bench
---------------------

Read as waveforms, the tran bench's records showed two faults in the figure
that it printed. The fixture holds rst_n low for the first three clocks of
every transient, and the tones started at t = 0, so the settle switches
closed and opened under the first 92 us of each tone and stored its
instantaneous value on the floating gates. At tt the 25 mV record then read
0.283% THD, and 0.144% with rst_n held high through a scratch copy of the
bench. Each window also read a level that still moved, which leaks into
every harmonic. The bench now starts each tone at 0.2 ms, 0.11 ms after
rst_n rises, runs ten periods at period/256 and reads the last four, and the
post takes the drift out of the window (the slope between the means of its
first and last period). The clock then ran only from half a clock before
that window, because the clocked cells cost most of the run, and the post
failed the run when fewer clock edges than the window holds were found in it
(the clock has since been stopped for both tones, CI time). All runs
below are ``signoff sim signoff/channel.toml tran --corner tt`` on the
extracted biquad, with 8 to 11 other runs on the machine, THD at 25 and
40 mV in percent:

==================================================  ==========  ==========  ===========
bench                                               25 mV       40 mV       run
==================================================  ==========  ==========  ===========
as before (7 periods, /256, tone under the reset)   0.283       0.192       782 s
the same with rst_n high from t = 0                 0.144       0.228       709 s
tone after the release, 10 periods, /256            0.131       0.260       1064 s
the same at /1024                                   0.131       0.256       1550 s
clock only through the window, /512                 0.132       0.257       664 s
clock only through the window, /1024                0.132       0.256       834 s
analog path alone, long-tone record at /1024        0.135       0.259
==================================================  ==========  ==========  ===========

The last four rows are detrended, the first two are not. The gain read from
the 25 mV record moved from 20.120 to 20.129 dB. Against the long-tone
record the ten-period window reads the steady THD at 0 C and 27 C (within
1.2% of the 300 ms figure at tt, and within 7% of the zero-step figure at
100 ms at tt, fast and slow_cold), but not at slow, where the floating gates
on out charge over about 200 ms and the THD rises to 0.216% (long-tone
record). Reading that state would take about 300 ms of the clocked fixture,
over half an hour a corner, so steady_state stays in signoff/pending for
slow.

The clean-clone CI run of commit aff0086 read 0.132, 0.076, 0.179 and
0.130% at tt, slow, fast and slow_cold, against 0.135, 0.076, 0.184 and
0.128% at ten periods in the long-tone record, and 0.260, 1.35, 0.350 and
2.40% at 40 mV. The bench took 7 to 9.5 minutes a corner there, against 9
to 11 before. In every record out comes within 1 mV of its operating level
by the fourth period, and the clock gave 145 to 163 edges through the last
four and a half periods.

The sequenced release of the complementary settle switches (commit 2ee6eef)
opens the input's switch about 0.69 ms after rst_n rises, so since then the
tone is already on when that switch opens, and the pin keeps the tone's
value at that instant (power_up_under_tone). The bench's comment, the README
and the datasheet kept the earlier words, a tone after the release, and the
typical THD figures named no tone start. At tt in's DC through the read
window sits 5.1 mV below its level before the tone at 25 mV, and 8.1 mV
below at 40 mV. A scratch copy of the bench with only its tone start moved
to 2.5 ms keeps in at its level and reads 0.248% at 25 mV and 0.463% at
40 mV, against 0.175% and 0.349% for the bench as it stands (both
``signoff sim signoff/channel.toml tran --corner tt`` on commit 3cd082b). In
both, out's level drifts by 0.46 mV a period at 25 mV and 1.1 mV at 40 mV
through the read window, and the post takes that out. The README and the
datasheet now name the tone's start beside each typical THD figure. The thd
row's 1% is far from either figure.

Biquad layout
-------------

The biquad is drawn by layout/biquad.tcl in Magic, with the kit's device
generators for every transistor and MIM unit and hand-placed wires. ``make
layout`` writes build/layout/biquad.gds and the LVS schematic, and
signoff/biquad.toml checks the cell alone. Each bump OTA is one cell of
115.8 by 104.0 um. From the bottom up it holds the nfet strings in a
substrate ring, with their source ends on the ring and their drains on buses
at the right; the vdd well with MB3, MB4, M9, M10, M11 and M12; beside it the
tail well with the input pair over the bump legs; the two small wells of the
gate pairs; and the attenuators on top. The pair's twelve W 8 units
alternate ABBAABBAABBA, so both sides share one centroid. The
attenuators are 8 by 3 units in columns ABBAABBA, with the four series units
in the middle row and 26 dummies around them. The three OTAs sit side by side
over a band of metal4 lines, one a net, which carries every port to the
block's left edge. C1 and C2 are 14 by 3 units of 22.4 um below the band, C2
on the top row and the right half of the middle row, with two dummies.

The layout was first drawn with the settle switches MS1 and MS2 of attempt
10, each in a well of its own beside the gate pairs, and with rst_n as a
port on its own metal4 line. Both went when attempt 10 was taken back. The
lines above the small wells and the attenuators moved down by the freed
track, and C1 and C2 moved up by the freed line of the band, so the OTA is
0.9 um lower and 0.9 um narrower and the biquad 2.5 um lower. The space of
the two switch wells beside the gate pairs is left empty.

XDR1 and XDR2 model the junction under each gate pair's n-well, which is no
drawn device and which Magic does not extract, so the LVS schematic
(build/netlist/biquad_lvs.spice) is the OTA's netlist without them. The
leakage comes back beside the cell: benches/biquad_ac.sp adds the six diodes
on xdut.xo1.w1 to xdut.xo3.w2, which signoff maps onto the extracted nets,
and the channel's benches need the same six lines once they simulate the
drawn biquad. Without them the floating gates sit within 0.6 mV of their
inputs at tt instead of 30 mV below them, and the .op fails at fast and
slow_cold.

==========  =====================  =====================
corner      f0, schematic          f0, extracted
==========  =====================  =====================
tt          0.978 kHz, Q 1.39      0.866 kHz, Q 1.40
slow        0.902 kHz, Q 1.40      0.805 kHz, Q 1.41
fast        1.027 kHz, Q 1.39      0.902 kHz, Q 1.40
slow_cold   0.915 kHz, Q 1.37      0.815 kHz, Q 1.38
==========  =====================  =====================

The bench drives the biquad from ideal sources of the bias cell's currents
at the nominal code (132 and 198 nA of tail, 66.7 and 100 nA of ib), with vcm
at 0.43 of the supply. On the schematic it reads within 0.3% of the
channel's ac bench, 1.2% at slow_cold, where the channel's vcm is lower. The
extracted biquad is 11 to 12% lower at every corner, so f0 at tt would be
0.87 kHz in the channel against the 0.99 kHz planned.

Taking out the switches lowered f0 by 0.2 to 0.4% on the schematic, where
the floating gates now sit 30 mV below their inputs at tt instead of 14 mV,
and by about 1% extracted. With the switches' wiring each gate also lost up
to 1 fF of coupling to its input, which acts like part of an input unit.
The gates' wiring fell from 95 to 93 fF on g1 and from 90 to 88 fF on g2.

=================  ==========  ======================
cell               area        size
=================  ==========  ======================
bump_ota           12,047 um2  115.8 by 104.0 um
biquad             78,394 um2  380.0 by 206.3 um
=================  ==========  ======================

Failures met on the way:

- Magic's DRC flagged the first OTA under five rules. M11 and M12 sat
  0.16 um from the gate contacts of MB4 (licon.14, licon.9, li.3) and moved
  up by 0.6 um. The rest were a notch in first metal at each settle switch's
  well tap (met1.2), since taken out with the switches, and a 0.01 um gap in
  metal2 between the pair's gate strap and a via (met2.2).
- The first extraction read f0 at 0.774 kHz at tt. out and lp each carried
  1.4 pF of wiring, most of it the metal4 contact over each 22.4 um unit,
  which Magic counts against the metal3 plate although the top plate lies
  between them, and 270 fF between out and lp from straps crossing plates of
  the other net. The top-plate contacts now cover 10% of each integrating
  unit and 25% of each attenuator unit, and C1 and C2 sit in blocks: 390 and
  360 fF remain, and f0 rose to 0.877 kHz.
- Each floating gate then carried 113 fF of wiring, 62 fF of it to vss. The
  gate tracks of the attenuator ran under the plates; they now run in the
  channels between rows, which leaves 95 fF. About 26 fF of the rest lies at
  the pair's and legs' own gates, and 12 fF couples g1 to g2 in the shared
  channels. f0 did not move, because the gates also lost 2 fF of coupling to
  their inputs, which acts in series with the 2 units. Each 10 fF on every
  gate lowers f0 by about 1%, and this, not C1 or C2, is the 11%.
- At fast and slow_cold the bench's .op fell back to a transient and ended
  on a false point, with no peak in the response. Nodesets of the six
  floating gates at vcm fixed it on the schematic; the extracted cell also
  needed the well diodes beside it.

Bringing f0 back to 0.99 kHz is a change of the schematic and is not made
here. The 88 to 93 fF on each gate is worth about two shunt units: with two
fewer, the attenuation would go from about 9.2 back to about 8.2.

The channel simulates the drawn biquad. signoff/channel.toml lists it with
its layout in place of bump_ota, so every channel bench runs the extracted
cell. A first try reached the biquad's inner nets two levels down by their
schematic names (xdut.xf.xo1.w1), which the extracted cell calls xo1_w1, so
the well diodes and holds hung on nets of their own and the .op failed at
slow_cold. The biquad's schematic is therefore written flat
(scripts/flatten_biquad.py expands the three OTAs with the extracted names),
and the benches name those nets xdut.xf.xo1_w1 and xdut.xf.xo1_g1 in both
views. With the extracted biquad (``signoff sim signoff/channel.toml ac hpf
loop noise``) f0 reads 0.867 kHz at tt and 0.806 to 0.904 kHz over the
corners, the gain 20.02 to 20.12 dB, noise 18.0 to 21.0 uV, the highest
high-pass corner 31.3 Hz and the phase margin 80.4 to 81.8 deg. At slow_cold
one of 30 mismatch samples finds no operating point (7 with the first holds,
23 with the holds as committed, in the CI run of 02f41bb).

Code scaling
------------

The code sets every biquad tail and sink bias through binary-weighted legs of
pfet_01v8 fingers of W 4 L 4 (4.17 nA a finger). The legs are weighted, not
made (code + 1) units, because f0 grows only as about the 0.83 power of the
tail current. Over codes 0 to 7 of equal units, the pair's gm/id falls from
25 to 20 per volt (17 to 134 nA a side, tt) and its gate capacitance raises
the attenuation from 9.1 to 9.8, so code 0 read 1.24 and code 7 0.88 of
(code + 1) / 4 times code 3's f0 at tt. The legs are now:

========  =================  ======  ==============  =====
leg       tail2, tail3       tail1   ib2, ib3        ib1
========  =================  ======  ==============  =====
fixed     9 (0.75 unit)      6       5               3
code0     12 (1 unit)        8       6               4
code1     27 (2.25 units)    18      13              9
code2     57 (4.75 units)    38      28              19
========  =================  ======  ==============  =====

tail1 keeps 2/3 of tail2 in every leg, so Q does not move with the code. The
ib legs are half of their tails, rounded where the count is odd, and every
tail and ib line keeps its code-3 finger count. The headroom fault below
is mended in the OTA, not in the legs.

At 1.62 V the top code also ran out of headroom in the bump OTA. The top
mirror M9/M10 runs in strong inversion, and at 8 units its vsg (1.36 V at
slow, 1.43 V at slow_cold, W 0.84) left a1, its gate and the drain of the
folding cascode M7, at 0.26 and 0.19 V. f1 sat at 0.25 and 0.19 V because the
sinks need about 0.3 V at that current, so M7 kept 13 and 6 mV across it
(gds/id 64 and 144 per volt, against 0.46 at code 3) and the sinks went
deeper into triode. The signal current of the mirror side then split into
the sinks: OTA2's transconductance at its gates fell to 0.78 of its pair's
gm at slow (0.94 at tt), and code 7 read 1.35 kHz and Q 1.17 at slow and
1.32 kHz and Q 1.14 at slow_cold (extracted). The fault follows the supply,
because a1 sits a fixed vsg below vdd. The top mirrors are now W 2.52, three
times as wide, which lowers their overdrive by about the square root of 3
and to first order keeps their flicker noise, which goes as the current
over L squared in strong inversion. The wider mirror is no longer in strong
inversion: an operating point of OTA2 (schematic) gives vsg - vth of 90 mV
at code 3 at tt, slow and slow_cold and 150 mV at code 7, so it sits in
moderate inversion and its noise rose (below). At code 7 (8.75 units) a1 is then at 0.40 V at slow and 0.31 V at slow_cold,
and M7 keeps 103 and 67 mV against a vdsat of 54 and 43 mV (schematic). The
thin margin at slow_cold is the next limit if the top code rises. A lower ib
at the top codes also frees M7, but it takes the cascodes' current headroom
from the largest signals, so it was not used.

At code 3 the ac bench moved by 0.2 to 1.0% in f0 and 0.5 to 1.4% in Q, the
most at slow_cold, where the old top mirror already took some of OTA2's
signal. Noise at slow rose from 19.33 to 19.78 uV, from the mirrors' wider
channel (gm and thermal noise up by the square root of 3). ``make codes``
runs the ac bench at every code and corner and writes doc/code_table.txt.
Every row now meets f0 within 10% of (code + 1) / 4 of the corner's code-3
f0 and Q from 1.3 to 1.6; the closest are code 0 at slow (0.911) and code 7
at slow_cold (0.939).

The record below is ``make codes`` on the circuit of commit df94ed6 (the ac
bench on the extracted biquad, no mismatch), run twice with the same table;
doc/code_table.txt, which it writes, gives every corner's row. f0 is in kHz
at each corner, the ratio is f0 over (code + 1) / 4 times the same corner's
code-3 f0, and the Q, gain and tail columns give the least and greatest, or
the least, over the four corners (tails as vdd less each tail node).

====  =====  =====  =====  =========  ===========  ===========  =============  ========
code  tt     slow   fast   slow_cold  f0 ratio     Q            gain, dB       tails, V
====  =====  =====  =====  =========  ===========  ===========  =============  ========
0     0.240  0.211  0.259  0.232      0.911-0.994  1.465-1.507  20.16-20.28    0.298
1     0.501  0.454  0.531  0.475      0.978-1.017  1.441-1.481  20.14-20.22    0.265
2     0.787  0.726  0.826  0.742      1.043-1.055  1.428-1.463  20.12-20.20    0.241
3     0.998  0.927  1.043  0.943      1.000-1.000  1.429-1.452  20.10-20.18    0.228
4     1.295  1.213  1.352  1.218      1.034-1.046  1.418-1.441  20.07-20.16    0.214
5     1.484  1.394  1.550  1.397      0.988-1.002  1.417-1.440  20.05-20.15    0.206
6     1.714  1.610  1.792  1.612      0.977-0.992  1.413-1.442  20.04-20.14    0.197
7     1.894  1.773  1.983  1.769      0.939-0.956  1.401-1.443  20.02-20.14    0.191
====  =====  =====  =====  =========  ===========  ===========  =============  ========

At slow_cold the ac bench's operating point is solved only to about 1% of f0
with ngspice's default tolerances. Two bias cells with the same fingers at
code 3, split differently between legs, read 1.008 and 0.997 kHz
(schematic), and both read 0.997 kHz with reltol 1e-6.

Real-number model
-----------------

The channel model (model/channel_model.sv) is a SystemVerilog model with real
ports, run in Icarus with -g2012. It advances its own state on a fixed step
(STEP_NS, 1 us by default), so a testbench only drives the pin, the injection
driver, the tap and the code, and reads out and atest. Every parameter is
fitted at each corner by the model bench (benches/model.py), which simulates
the channel's blocks in ngspice through the corner's models and netlists,
writes the parameters, runs the model and compares its f0 with the
transistors'. The defaults in the model are the tt figures of that bench.

Equations
~~~~~~~~~

The preamplifier is a band-pass of one pole each side. The pin and the
injection capacitor share its input, because both charge the summing node
x::

   pre = vcm - PRE_GAIN * HP(LP(vin + (Cinj / Cin) (v_inj - VDD / 2)))

LP is the closed loop's pole at PRE_LOW_PASS_HZ and HP the pseudo-resistor
corner across Cf at PRE_HIGH_PASS_HZ. Each pole is integrated exactly for an
input held over the step, so the loop's pole stays stable at any step. The
injection driver is at VDD for 1, at ground for 0 and at VDD / 2 when it is
released, so the test-mode input is (Cinj / Cin) (VDD / 2) peak and its
fundamental is (2 VDD / pi) Cinj / Cin.

The preamplifier's output compresses softly as pre approaches ground, while
its upper side stays linear to within 1 mV up to the swing of a 70 mV tone.
The linear level p above passes through a soft floor before it is clipped to
the output swing (PRE_LOW, PRE_HIGH)::

   F(p) = PRE_KNEE + PRE_SOFTNESS ln(1 + exp((p - PRE_KNEE) / PRE_SOFTNESS))
   pre  = vcm + (F(p) - F(vcm)) / F'(vcm)

The floor is scaled to unit slope and no shift at vcm, because PRE_GAIN is
already the ac gain at rest.

The biquad follows the architecture's equations with levels taken about vcm::

   C1 d(out)/dt = I1(pre - LAG1 d(pre)/dt - OUT_WEIGHT out) - I3(lp - LAG3 d(lp)/dt)
                  - OUT_LEAK out + K_out(out) + i_out
   C2 d(lp)/dt  = I2(out - LAG2 d(out)/dt) - LP_LEAK lp + K_lp(lp) + i_lp

Each OTA's large-signal current is that of a bump-linearised pair plus an
even part::

   I = TAIL (sinh(x) / (cosh(x) + BUMP) + EVEN_SQUARE xh^2 + EVEN_FOURTH xh^4)

with x = SLOPE v and xh equal to x held within SLOPE CURVE_SPAN, the span of
the fitted curve. The odd part is the form of equation
3.12 in Hasan, "Design of Low Power Electronic Circuits for Bio-Medical
Applications", section 3.3.2 (Bumping MOSFETs Technique), where BUMP is
1 + St / 2 and equals 2 for the drawn strength of 2. SLOPE is taken at the
OTA's outer inputs, so it contains the capacitive attenuator. The
small-signal transconductance is TAIL SLOPE / (1 + BUMP). The tanh macromodel
without the bump term is the one of Ramachandran, "Nonlinearity and Noise
Modeling of Operational Transconductance Amplifiers for Continuous Time
Analog Filters", chapter II.

The even part is the second-order mechanism of the biquad at small and
moderate tones. At f0, pre and out are nearly equal, so OTA1 sees a small
difference and its own even part adds little. The second harmonic at out
therefore comes from OTA2 (driven by out) and OTA3 (driven by lp), whose
currents hold an even part of 1 to 2% of the odd part at 0.6 V.

K_out and K_lp are the currents into out and lp when the node is pulled low.
In the triangle sweeps, each node draws a current that grows exponentially
once it falls below about 0.3 V, which the ac leak does not show. With DEPTH
and SLOPE the node's OUT_CLAMP or LP_CLAMP pair::

   E(v) = 1 nA exp((-v - DEPTH) / SLOPE)
   K(v) = E(v) - E(0) (1 - v / SLOPE)

The value and tangent at the level are taken off, because the ac leak already
holds them. Beyond CURVE_SPAN the current continues along its tangent, which
keeps Heun's step stable. Below 1 nA exp(-10) the exponential is left out.

The code scales every tail by its share of the code-3 current (SHARE0 to
SHARE7, read from the bias cell's legs at the corner). The pairs leave weak
inversion as their current rises, so Gm grows as the tail current to the
power EXPONENT (0.72 to 0.89), and each SLOPE is scaled by the share to the
power EXPONENT - 1. The legs are weighted for that exponent (code scaling
above), so f0 moves nearly in proportion to code + 1. OUT_WEIGHT (0.984 at tt) is OTA1's gain from
out over its gain from pre, which sets the biquad's peak of 0.14 dB. The
LAG terms are each transconductance's excess phase at 1 kHz, written as a
delay and applied as its first-order term with the rate of the last step.
They raise Q by about 1% and the peak by 0.08 dB. The biquad is integrated by
Heun's method.

Noise enters as three seeded sources: an input-referred voltage at the pin
and short-circuit currents into out and lp. Each is white plus 1/f. The 1/f
part is white noise through ten shelving sections (1 + s / z) / (1 + s / p),
poles half a decade apart from 1 Hz, which gives 1/f from about 3 Hz to
about 30 kHz. The model's test path gives atest from the selected tap through
the follower's fitted gain and level shift while test_en is asserted, and
0.0 otherwise.

Model bench
~~~~~~~~~~~

The bench runs these decks through the corner's header and netlist, each in
one ngspice process with the sparse solver, and every node that a
pseudo-resistor holds is held through 1 ohm and 1e15 H as in the channel's
benches:

============================= ==================================================================
deck                          content
============================= ==================================================================
the channel's ac bench        benches/rest.spice and the body of benches/ac.sp, then the
                              operating levels of pre, out, lp, every tail and every sink bias
benches/model/bias.sp         the bias cell's currents at every code, each output into a
                              source at its level in the channel
benches/model/biquad.sp       the extracted biquad with pre, out and lp held by sources:
                              each OTA's transadmittance and each node's admittance at 1 kHz,
                              Gm at codes 0, 1, 3, 5 and 7, and a triangle of up to 0.7 V on
                              pre, out and lp in turn for the transfer curves
benches/model/biquad_noise.sp the biquad fed by its bias cell, out and lp held: .noise of the
                              current in each hold
benches/model/preamp.sp       the preamplifier and its bias cell from the pin, pre loaded by the
                              biquad's input: .ac, input-referred .noise, a 200 mV tone
                              for the output swing and five periods of a 70 mV tone at the
                              transistors' f0 (period/256) for the soft floor
benches/model/preamp_loop.sp  the loop gain by voltage and current injection, as in the loop
                              bench
benches/model/follower.sp     the test mux and follower with the out tap swept
============================= ==================================================================

The transistors' f0 and gain are those of the channel's own ac bench at the
same corner, and they equal the figures that the ac bench prints. The two
triangle passes are averaged at each level, which takes out the capacitive
current. The odd part of the curve gives the bump fit and the even part the
even terms. The even fit has a constant as well, which is dropped. It is
there because the floating gates gain charge through their pseudo-resistors
while a port swings to 0.7 V, so the current at the level during the sweep is
not that of the flat before it.

The clamps come from the lower branch of each node's own current in its
sweep. For lp this is the current in the lp source less LP_LEAK. For out it is
the current in the out source less OTA1's fitted response to out and
OUT_LEAK. The branch's value at the first point is taken off, and a line is
fitted to the logarithm of the points above 2% of the largest.

The soft floor is fitted to the 70 mV tone after its first period. A line in
the pin, its rate and time is fitted where pre lies within 0.2 V of its
median, and PRE_KNEE and PRE_SOFTNESS are then fitted to every point by
least squares.

============================ =================================================================
parameter                    source
============================ =================================================================
PRE_GAIN                     pre over the pin at the transistors' f0, with the two poles
                             taken out
PRE_LOW_PASS_HZ              upper -3 dB point of the preamplifier's ac response
PRE_HIGH_PASS_HZ             lower -3 dB point; 0 (no high-pass) where the holds' own
                             resonance near 0.01 Hz rises above it, at slow_cold
PRE_LOW, PRE_HIGH            lowest and highest pre under the 200 mV tone
PRE_KNEE, PRE_SOFTNESS       soft floor fitted to pre under the 70 mV tone
VCM                          vcm in the channel's operating point
C1, C2                       imaginary part of the admittance of held out and lp at 1 kHz,
                             which includes the 2 pF load, the wiring and the attenuators
TAIL, SLOPE, BUMP            least-squares fit of the transfer curve's shape, with TAIL then
                             set so that the small-signal Gm equals the ac transadmittance
EVEN_SQUARE, EVEN_FOURTH     least-squares fit of the even part of the transfer curve, with a
                             constant that is dropped
CURVE_SPAN                   0.95 of the triangle's swing, the end of the fitted curves
OUT_CLAMP_DEPTH, _SLOPE      line through the logarithm of out's own current below its level
LP_CLAMP_DEPTH, _SLOPE       the same for lp
EXPONENT                     slope of log Gm against log tail current over the codes
LAG                          imaginary part of each transadmittance at 1 kHz
OUT_WEIGHT, OUT_LEAK         real part of the admittance of out against OTA1's Gm from pre
LP_LEAK                      real part of the admittance of lp
PRE_NOISE_WHITE, _FLICKER    fit of the preamplifier's input-referred density, 50 Hz to 20 kHz
OUT_NOISE, LP_NOISE          fit of the hold currents' densities, 50 Hz to 20 kHz
FOLLOWER_GAIN, _SHIFT        line through atest against the tap within 0.1 V of out's level
============================ =================================================================

The bench then runs the model in Icarus at a 2 us step. A stepped sine of
5 mV (eleven tones 3% apart around the model's own f0 and five around each
-3 dB point, each settled for 5 ms and read over four periods by the
harmonic measurement of the tran bench) gives f0 by a parabola in log
frequency through the highest point and its neighbours, the gain at f0 and
Q. Tones of 10 to 100 mV at that f0 (10 mV apart, and 25 mV), each settled
for 20 periods, give the THD, second and third harmonic against amplitude,
and the 1% point is interpolated in log amplitude and log THD. The THD at 25,
40 and 60 mV is printed as well. A 0.4 s record with noise on and the pin at
rest gives out's density by Welch's method (8192 points, Hann window, half
overlap), which is
integrated from 100 Hz to 10 kHz and divided by the gain at f0. The dynamic
range is 20 log10((A_1% / sqrt 2) / noise). At tt the model's f0 at a 1 us
step is within 0.001% of the figure at 2 us.

The bench leaves params.json (every fitted figure and the block figures
behind them), channel_params.svh, thd_vs_amplitude.csv, noise_spectrum.csv
and sweep.csv in its run folder. It exits non-zero on a failed simulation, a
missing or unparsed figure or file, a bump fit that leaves more than 2% of
the peak current, a curve whose slope is more than 5% off the ac
transconductance, a node without a clamp current of at least 0.1 nA within
the span, a tone that does not compress pre, pre leaving its line by more
than 3 mV on its upper side, or a measurement that cannot be made.

Results
~~~~~~~

The figures below are from the model bench against the extracted biquad in
the channel, in the clean-clone CI run of commit f854baa. The run column is
the bench's wall time there, with the rest of CI sharing the machine.

========== ======= ======= ====== ======= ======= ====== ====== ======= ====== ====== ====
corner     model   trans.  error  model   trans.  model  trans. 1% THD  noise  DR     run
           f0, kHz f0, kHz %      gain dB gain dB Q      Q      mV peak uV rms dB     s
========== ======= ======= ====== ======= ======= ====== ====== ======= ====== ====== ====
tt         0.87009 0.87009 -0.000 20.125  20.131  1.401  1.402  58.4    18.8   66.8   70
slow       0.80978 0.80924 +0.067 20.122  20.135  1.411  1.411  36.1    18.3   62.9   74
fast       0.90769 0.90768 +0.001 20.140  20.145  1.403  1.403  86.8    20.1   69.7   71
slow_cold  0.81603 0.81596 +0.008 20.030  20.038  1.376  1.376  32.3    17.4   62.4   63
========== ======= ======= ====== ======= ======= ====== ====== ======= ====== ====== ====

The small-signal figures are those of the model without its large-signal
terms to within 0.003% in f0, 0.002 dB in gain, 0.02% in Q and 0.03% in
noise, because each new term is taken off at rest or has no slope there.

The transistors' THD below is that of the long-tone record (300 ms of each
tone at f0 from the operating point, period/1024) read over four periods
with the drift removed. The short window is periods 7 to 10 and the steady
window the last four periods. The model's tones settle for 20 periods.

========== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======= =======
corner     25 mV THD %          40 mV THD %          60 mV THD %          1% point, mV
---------- -------------------- -------------------- -------------------- ---------------
\          model  short  steady model  short  steady model  short  steady model   steady
========== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======= =======
tt         0.179  0.137  0.128  0.281  0.255  0.287  1.31   1.31   2.08   58.4    51.6
slow       0.185  0.094  0.218  1.65   1.41   1.70   7.95   8.68   8.29   36.1    35.4
fast       0.206  0.182  0.204  0.358  0.346  0.426  0.582  0.624  1.02   86.8    59.5
slow_cold  0.331  0.128  0.090  2.80   2.53   2.59   10.8   11.1   9.49   32.3    35.0
========== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======= =======

At tt the harmonics split as follows, against the transistors' out node in
the short window (and the steady window at 60 mV).

====== ============= ============= ============= =============
tone   model H2, %   trans. H2, %  model H3, %   trans. H3, %
====== ============= ============= ============= =============
25 mV  0.176         0.132         0.035         0.030
40 mV  0.270         0.250         0.079         0.069
60 mV  1.04          0.99 (1.98)   0.62          0.59 (0.56)
====== ============= ============= ============= =============

Before the even terms, the soft floor and the clamps were added, the model
had no second harmonic, its THD at tt was 0.035%, 0.078% and 0.12% at 25, 40
and 60 mV, and its 1% point was 85.8 mV, set by the hard clip of pre.

At 40 and 60 mV the model's THD is within 17% of the short window at every
corner. At 25 mV it lies above it, by 13% at fast, by a third at tt and by a
factor of 2 to 2.6 at slow and slow_cold. At tt the excess is the second
harmonic. The 0.7 V triangle charges the floating gates through their
pseudo-resistors while it sweeps, and this adds to the even part. The lp
triangle run alone at 0.4 V (a scratch deck, tt only) gives a quarter less
even current at 0.25 V than the 0.7 V triangle. At 50 mV the preamplifier's
second harmonic and the biquad's own cancel in part at out, so the model's
THD at 50 mV (0.22% at tt) lies below its THD at 40 mV.

The model's 1% point follows its own THD, which tracks the short window. The
long-tone figure is read in the steady window, where the pseudo-resistors'
rectification has moved the levels of pre and out by 34 and 64 mV at 60 mV
(tt) and raised the THD from 1.3% to 2.1%. The model leaves out that slow
shift, so at tt and fast its 1% point lies above the transistors' (58.4
against 51.6 mV, and 86.8 against 59.5 mV), and so does its dynamic range.

The model's noise leaves out the input stack's own noise, which the pin
source shorts in the preamplifier deck, and any correlation between the
sources. The channel's .noise (noise bench) reads 19.5 uV at tt and 18.9 uV at
slow, against 18.8 and 18.3 uV from the model.

Failures met on the way:

- The first model fitted only the odd part of each transfer curve and took
  the preamplifier as linear up to a hard clip. Its THD at tt was 0.035% at
  25 mV against the transistors' 0.137%, because the transistors' distortion
  at out is mostly second harmonic, and its 1% point, 85.8 mV, was set by the
  clip. The even terms, the soft floor and the clamps above are the fix.
- An early run at slow_cold stopped with "the response does not fall 3 dB
  on both sides of its peak". At that corner the holds' own resonance near
  0.01 Hz lies above the preamplifier's lower -3 dB point, and the bench now
  takes no high-pass there (PRE_HIGH_PASS_HZ = 0), which has no effect near
  f0. Every slow_cold run since has finished. The failing run's folder was
  not kept, so that this was its whole cause is not shown.

Test controller: bench, reset test and flow
-------------------------------------------

The controller's own checks run in Icarus and OpenROAD as command benches of
signoff/channel.toml, once a run, since no process corner bears on them.

The logic bench (benches/logic_bench.sv, run by benches/logic.sh) drives
rtl/testctl.sv and the real-number model with its typical parameters. It
first checks its own single-bin DFT on a 0.3 V sine and on a fundamental of
0.2 V beside a third harmonic of 0.05 V, each within 1e-6 in amplitude and
phase, and refuses a record that is not a whole number of periods. Then:

===================== =========================================================
case                  checked
===================== =========================================================
key, each tap         test_en rises on the last tap bit and not before, sel is
                      one-hot, atest follows the tapped node (a line fitted
                      through atest against it, gain 0.5 to 1.05, residual under
                      2% of the swing), key bits in test mode change nothing
wrong key             one bit flipped at each of the 16 positions: no unlock,
                      inj stays released
key one bit short     last bit missing with tap 01: no unlock; with tap 11 the
                      first tap bit completes the key, and the controller unlocks
                      one clock late with tap 10; first bit missing: no unlock
leading extra bit     0 and 1: the bit leaves the 18-bit window, and the key
                      unlocks with its own tap
reset within a key    after 9 bits: the rest of the key does not unlock, a whole
                      key afterwards does
injection, codes 0-7  first high phase full length, then two periods whose high
                      phase, low phase and period match round(128 / (code + 1))
                      and the divider table; inj released in normal mode and
                      after reset
readback, code 3      clk at 32 times the model's f0, out tap: the fundamental
                      over (2 VDD / pi) Cinj / Cin against the model's gain from
                      a 10 mV tone at the pin, within 0.5 dB, each read over two
                      4-period windows that agree within 0.05 dB
===================== =========================================================

In the clean-clone CI run of commit f854baa the bench printed failures = 0,
reading 20.134 dB through test mode at 870.0 Hz against the model's 20.123 dB
in normal mode, in about 7 s.

The reset test (benches/reset_test.sv, run by benches/reset.sh) starts with
every register, key and code unknown, lowers rst_n from x, and checks test_en,
sel and inj at 29 points: in reset without and with clock edges, after the
release and over 24 idle key bits. inj must be released (z), which is its
reset state, and every other output 0 or 1. It runs on the RTL and on the
synthesised netlist (build/testctl/testctl.v) with the kit's functional cell
views (FUNCTIONAL, UNIT_DELAY=#1) and prints the sum, unknown_outputs = 0.

flow/run.sh takes rtl/testctl.sv through the stock OpenROAD flow on
sky130hd, synthesis to the final report, with CORNERS = slow fast and the
kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, all of it under build/flow.
The inj output is mapped to an ebufn before synthesis (flow/tristate.tcl),
because stock synthesis leaves it an unmapped tri-state cell and stops, and
flow/layout.tcl fails unless exactly one ebufn drives inj in the routed
block. The routed block is then timed once per corner with only that
corner's Liberty loaded, the flow's OpenRCX parasitics and a derate of 0.95
early and 1.05 late. The figures below are from the clean-clone CI run of
commit f854baa, and equal four earlier runs of the flow bench alone:

=================  =========  ==================================================
figure             value      content
=================  =========  ==================================================
violations         0          router violations, antenna nets, max slew,
                              capacitance and fanout violations at both corners
slack_slow_ns      1.203      worse of setup (35.62) and hold (1.203) at slow
slack_fast_ns      0.226      worse of setup (38.19) and hold (0.226) at fast
clock_period_ns    50         clk period of the constraints
area_um2           2,031      standard-cell area, fill and tap cells excluded;
                              the core is 4,817 um2 at 30% utilisation
cells              183        instances, fill and tap cells excluded
=================  =========  ==================================================

The 50 ns clock is far tighter than the tester's 22 to 43 kHz, so the slack
bounds every tester clock. The hold slack includes 0.25 ns of clock
uncertainty. OpenROAD crashed (signal 11) when it counted fanout violations
in a fresh session, so flow/timing.tcl runs report_check_types first. The flow repairs hold without the derate, so HOLD_SLACK_MARGIN
is 0.25 ns. With 0.1 ns the fast hold slack after the derate was only
0.068 ns. rst_n keeps an input delay like key's, so the flip-flops' recovery
and removal checks stay timed. Neither the kit's Liberty nor the constraints
set a fanout limit, so the fanout count can only be zero. Both corners use
the one OpenRCX rules file of the platform, so the parasitics are not
cornered. The flow takes about 2 minutes on two threads.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a
copy of the project and its build:

=============================== ================ =========================================
patch                           caught by        effect
=============================== ================ =========================================
feedback_units_doubled          row gain         Cf of 20 units: the gain falls by 6 dB
ota2_bias_on_ib1                biquad LVS       OTA2's sink bias drawn on the ib1 line
tail2_leg_on_code2              row f0           the switch of tail2's code1 leg on
                                                 code2_n: at code 3 OTA2 has 21 of 48 fingers
divider_code5_last_count        row logic_bench  the divider's last count at code 5 is the
                                                 period, 21, so inj runs at clk / 22
=============================== ================ =========================================

The code-mirror fault moves the model with the transistors. Run by hand on
a patched copy of commit f854baa at tt (``signoff sim signoff/channel.toml ac``
and ``model``), the ac bench reads f0 0.651 kHz and Q 1.04 against 0.870
kHz and 1.40, and the model bench, whose bias deck reads the same bias cell,
puts the model's f0 at 0.651 kHz and its Q at 1.04, so f0_error_pct stays at
-0.007%: the model tracks the fault, and the f0 row, under 0.70 kHz,
catches it. The divider fault leaves code 3 as it was and gives four failures
in the logic bench (the low phase and the period at code 5, in each of two
periods).
