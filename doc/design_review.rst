Design review
=============

The channel plan was reviewed against the specification before design work,
by hand calculation of concrete failing cases at the worst corner. Each
finding below has its fix and the run that covers it. A second review of the
plan added A1, the review of the first channel added L1 to L10, the review
of the revised plan V1 to V5, the review of the corners and the drawn biquad
P1 to P5, the review of the revised settle path Q1 to Q5, and the review of
the datasheet D1. The figures of R1 to R11 and of P1 to Q5 are from the
clean-clone CI run of commit 2ee6eef (``signoff run signoff/channel.toml``:
tt, slow, fast and slow_cold, 30 mismatch samples where a row has them, the
biquad extracted from its layout and every other block from its schematic)
unless the entry says otherwise. The entries from A1 to V5 give the figures
of the runs that closed them, and the design notes give D1's.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With f0 at 0.96 kHz at tt, the slow corner reaches 0.70 kHz, and small
       unit plates lose another 2% to edge shrink, so mismatch samples fall
       out of range.
     - f0 centred at 0.99 kHz on the extracted biquad, C1 and C2 drawn as
       plates 22.4 um wide, mismatch sigma of 1.5% or less.
     - Rows f0 and f0_mismatch. Met: 0.925 to 1.041 kHz over corners
       (0.996 kHz at tt), 0.908 to 1.056 kHz with mismatch.
   * - R2
     - high
     - With G3 larger than G1, lp swings Q times out and OTA3's gates see
       75 mV, which gives up to 3.6% HD3.
     - C1 = C2 and G2 = G3, so lp swings no more than out (C1 is now one
       unit above C2, which recentred f0). Attenuation of about 8. At most
       31 mV at any pair's gates.
     - Rows thd (met, 0.334% worst at fast) and thd_40mv (stretch, missed:
       2.10% at slow_cold and 1.02% at slow, listed in signoff/pending).
   * - R3
     - high
     - Each floating-gate attenuator is a lag network. Poles of 30 Hz raise
       the peak by 6 dB at slow, and poles of 100 Hz make the biquad
       oscillate at fast and 70 C.
     - Every floating-gate pole at 0.5 Hz or below at fast and 70 C. Every
       transient starts from its operating point.
     - Rows gain and hpf_corner. The hpf bench reads every floating-gate
       pole at 70 C: 0.30 to 0.54 Hz at tt and 0.28 to 0.62 Hz over the
       corners, above 0.5 Hz on some gate at every corner, because the
       switches' drain diodes hold every gate about 200 mV above its input
       at 70 C, where its elements conduct more (switch_leakage in
       signoff/pending). The gain row is met at every corner.
   * - R4
     - high
     - Plain OTA outputs load the biquad and take up to 1.8 dB off its
       peak.
     - Cascoded OTA outputs with G1 at least 100 times the loading of out
       and lp. The ac bench prints the biquad's own peak.
     - Rows gain (met, 20.04 to 20.13 dB) and gain_mismatch (met, 20.01 to
       20.15 dB). Biquad peak 0.13 dB at tt.
   * - R5
     - high
     - PMOS tails run out of headroom at slow_cold and 1.62 V, where the pfet
       VSG of 0.75 to 0.84 V puts the common source near the supply.
     - vcm from a replica of the input pairs, bump-pair polarity chosen for
       headroom, every tail keeps 4 UT + 50 mV. The ac bench prints the
       drain-source voltage of every tail.
     - Every row at slow_cold (met). Tail VSD at tt 0.254 V (preamp), 0.276,
       0.258 and 0.259 V (biquad), at slow_cold 0.215, 0.247, 0.229 and
       0.229 V.
   * - R6
     - high
     - Cinj on the input pin shares its charge with Cin, the microphone and
       the pad, so test mode reads 1.2 dB low.
     - Cinj on the summing node x (spice/preamp.spice).
     - Row testmode_gain (met, -0.005 to +0.002 dB).
   * - R7
     - high
     - inj resting at 0 V steps pre by 0.18 V on entry, which takes seconds
       to decay at 0 C and moves the test gain by up to 1.2 dB.
     - inj tri-stated in normal mode and held at mid-supply. Ten biquad time
       constants of settling before readback.
     - Row testmode_gain. The testmode bench prints the DC step of pre on
       entry (pre_entry_mv) and after the reset exit (pre_exit_mv), both
       against pre at the start of the record: 5.0 and 6.7 mV at tt, 2.6 and
       3.3 mV at slow, 12.7 and 14.4 mV at fast, 1.7 and 2.3 mV at
       slow_cold. The record now starts before the in switch has opened,
       so both include the release's own step of pre (+4.2 mV at tt and
       +11.1 mV at fast in the settle bench), and they pass the plan's 5 mV
       at tt and fast. The test gain error stays within 0.005 dB.
   * - R8
     - high
     - At fast, a fixed 1.024 kHz tone sits on the skirt of the response,
       where G3 compression and the f0 shift move the test gain by up to
       0.7 dB.
     - Fixes of R2 and R7, and A1. Injection of 11.5 mV input equivalent.
     - Row testmode_gain at every corner: 0.0013 dB at tt, -0.0050 dB at
       slow, 0.0023 dB at fast, -0.0004 dB at slow_cold.
   * - R9
     - medium
     - The biquad gives about 16 uV at slow instead of 10 uV, and
       floating-gate noise reaches out through OTA2's low-pass path.
     - C of about 12 pF, floating-gate poles of 0.5 Hz or below, 15 uV
       budget. C is now 21 pF, with strong-inversion sinks and mirrors and
       a low-passed vcm (design notes, noise above its limit).
     - Row noise: 19.3 uV at slow and 70 C, with every settle switch's
       drain a kit diode (Q5).
   * - R10
     - medium
     - A floating gate's ac response is a shelf from 1 to 1/8 with no -3 dB
       point, so a corner cannot be read there.
     - The hpf bench reports the pole of each shelf, and the -3 dB corner of
       in and pre.
     - Row hpf_corner (met, 31.3 Hz worst, the Cf stack's corner at fast
       and 70 C), and every gate's pole (R3).
   * - R11
     - medium
     - A fixed divide by 32 puts inj at 0.4 to 0.53 f0 at code 7, where its
       third harmonic dominates out.
     - inj at clk / round(128 / (code + 1)) (rtl/testctl.sv).
     - The logic bench checks the divider's period at every code: row
       logic_bench, 0 failures.
   * - A1
     - high
     - Injection at a fixed 1.024 kHz, compared with the ac gain at that same
       frequency, hides an f0 shift. At slow (f0 0.73 kHz, Q 1.5) both read
       3.2 dB low and the error still reads near 0 dB, so a tester cannot
       check 20 +- 1.5 dB on a die.
     - The tester sweeps clk to find the response peak, over 32 times the
       f0 range (22.4 to 43.2 kHz at code 3). The testmode bench clocks at
       32 times the corner's f0 and compares with the normal-mode gain at f0.
     - Row testmode_gain at every corner, and the project's own row
       testmode_reads_gain, which holds the gain read through test mode to
       18.5 to 21.5 dB at every corner.
   * - L1
     - high
     - The first pseudo-resistor conducted only the leakage of a pfet at VGS = 0 in
       one polarity, so after a supply ramp pre stayed at the rail for more
       than 20 s at tt, fast and slow_cold.
     - MOS-bipolar elements (gate on drain, own well on source) in back-to-back
       pairs, and settle switches on rst_n across the in stack, the Cf stack
       and the vcm low-pass.
     - Rows settle_s and recover_s at every corner (settle bench, extracted
       biquad, settle switches on every floating gate). Met at tt and slow
       (0.06 s each); no figure at fast (out 55 mV high from the release) and
       slow_cold (the switches lack drive in reset); listed in
       signoff/pending with the figures.
   * - L2
     - high
     - The same wells forward-biased under a tone and moved the DC of pre and out by
       up to 190 mV under 40 mV.
     - The element of L1, whose pairs are odd-symmetric.
     - Long-tone record (make long-tone, design notes), on the switches as
       kept: under 25 mV pre moves 23 mV at tt and 22 mV at slow in 300 ms,
       over the plan's 20 mV budget at 40 mV (29.5 and 29.8 mV). At 0 C and
       27 C out does not move at zero step (its drift scales with the step);
       at slow the floating gates on out charge and out falls 58 mV, so the
       THD rises from 0.076% to 0.216% (steady_state in signoff/pending).
   * - L3
     - high
     - Noise of 78.7 uV at slow against 30 uV, mostly flicker noise of weak-inversion
       sinks and vcm noise.
     - Sinks and mirrors in strong inversion, larger input pairs, vcm low-passed for
       the preamp reference, 21 pF integrators.
     - Row noise: 18.3 uV at slow and 19.0 uV at tt (noise bench outside CI), the
       contribution table in the design notes.
   * - L4
     - high
     - The simulated controller raced at fast: ngspice stepped across the
       cells' switching and inj toggled on a falling clock edge, or the key
       register lost bits, so test mode had no figure there.
     - Breakpoints every 0.1 ns from 0.2 to 1.3 ns after each clock edge.
       The plan's chgtol=1e-16 without breakpoints was run and failed at
       fast and at tt (design notes, key and count registers). The testmode
       bench fails its row when inj does not swing pre or when a half period
       is not 16 clocks.
     - Rows testmode_gain and testmode_reads_gain at every corner.
   * - L5
     - medium
     - The tran bench reads THD over four of seven cycles while the DC path still
       moves.
     - The long-tone record is compared with the short record, and the bench changes
       where they differ by more than 10%.
     - Long-tone record and the tran bench (design notes, THD of the tran
       bench). The tones now start after the reset, run ten periods and are
       read with the drift taken out: at tt 0.131% against 0.133% after
       300 ms, within 7% of the zero-step figure at tt, fast and slow_cold.
       At slow the window reads 0.076% against 0.216% after 300 ms, a
       state that would take over half an hour of the clocked fixture a
       corner; listed in signoff/pending.
   * - L6
     - medium
     - The microphone model carried placeholder figures.
     - 18 pF and 200 V from the Microphone Handbook for the Falcon Range of
       Microphone Products, chapter 5 (Type 4191), sections 5.7 and 5.8, in
       benches/mic.spice.
     - Every bench that includes the microphone.
   * - L7
     - medium
     - CI's critical path is the clocked benches, and more long runs are still to
       come.
     - Breakpoint sources stopped wherever no register moves, idle averaged over 32
       clocks, faults aimed at short benches.
     - CI time in the README.
   * - L8
     - low
     - The loop bench copied the preamp's capacitor network.
     - preamp_network in spice/preamp.spice, used by preamp and by the loop bench.
     - Row preamp_stability (loop bench).
   * - L9
     - low
     - pseudo_res was defined twice in every run.
     - The floating-gate elements are drawn inside bump_ota, so no leaf cell
       instantiates another and signoff copies no child into a parent's
       section.
     - Every bench log: no redefinition warning in the runs of the merged channel.
   * - L10
     - high
     - Wells on nodes that only a pseudo-resistor holds leak into the substrate,
       which the kit's MOS models leave out.
     - A kit junction diode (pd2nw) on every pair's middle well, sized from an
       estimated well; the in switch's well on vcm; vcmf feeds gates only and
       the mux taps vcm.
     - hpf bench, which takes every hold out at 70 C and prints every floating
       gate's DC level against its input: 66 to 69 mV above, the same
       on all six gates, on the extracted biquad with the settle switches'
       wells on vdd (CI run of 9225f2c, and the crossings of 440e295). The
       schematic reads the same, and 0.2 mV with the switches' drain
       junctions taken out, so the offset is the off switches' junction
       leakage at 70 C (design notes, crossings). Below 70 C the benches hold every node that only
       a stack holds at its stack's level, so gmin no longer sets them
       (design notes, operating point at 0 C).
   * - V1
     - high
     - A settle bench of 1.2 s with the controller clocked would cost hours a corner.
     - The settle bench runs the analog path with the controller at rest and rst_n
       driving the switches; the powerup bench runs the controller's own
       power-up for 4 ms.
     - settle and powerup benches; CI time in the README.
   * - V2
     - high
     - A vcm low-pass below 10 Hz at 70 C takes seconds at 0 C, and in and the Cf
       stack are short by 60 to 110 mV after 1 s.
     - Settle switches across the vcm low-pass, the in stack and the Cf stack, closed
       while rst_n is low.
     - settle_s at every corner: met at tt and slow, open at fast and
       slow_cold, see L1.
   * - V3
     - high
     - A 200 V polarization ramp pushes 3.6 nC through the in stack.
     - The settle bench holds the polarization at 200 V from t = 0.
     - settle bench (benches/mic.spice, ic=200).
   * - V4
     - medium
     - The in stack on the filtered vcm puts its noise and the signal it carries on
       that node.
     - The in stack and the test mux return to the unfiltered vcm; vcmf feeds only
       the preamp OTA's reference. The biquad's vcm-side inputs stay on vcm,
       because with a floating gate behind vcmf the operating point failed at
       slow_cold in 25 of 30 mismatch samples.
     - Row noise; row testmode_gain.
   * - V5
     - medium
     - Element mismatch breaks a pair's symmetry and shifts DC under a tone.
     - Ten fixed-seed mismatch samples at tt and slow in the long-tone record.
     - make long-tone, ten mismatch samples at tt and at slow at period/256
       on the switches as kept: pre's shift under 25 mV is 18.7 to 32.7 mV
       at tt and 12.3 to 29.7 mV at slow, and up to 47.8 mV under 60 mV,
       against the 20 mV budget under 40 mV; the 1% amplitude is 33.1 to
       39.1 mV.
   * - P1
     - high
     - The pfet settle switch, its well on vdd, passes a node at vcm only in
       deep subthreshold at slow_cold (34 pA at 10 mV across), so the gates
       stored the reset's error and out sat at 0.08 to 0.14 V there.
     - Complementary switches: an nfet_01v8 beside each pfet_01v8, W 0.42
       L 0.15, its gate on settle_n, the inverse of rst_n from the bias cell.
     - settle_s at every corner: 0.06 s. The hpf bench's levels
       at 70 C show that the two switches' kit drain diodes do not cancel:
       every gate 188 to 207 mV above its input (switch_leakage in
       signoff/pending).
   * - P2
     - medium
     - At fast out sat 55 mV high from the release on.
     - Each gate pair's middle well returned to its input by a switch pair
       while rst_n is low; the settle lines drawn behind the inputs; the
       settle bench steps finely around the release.
     - settle_s at fast: 0.06 s, out 6.2 mV low after a release from the
       operating point.
   * - P3
     - high
     - A tone present at power-up was trapped: in 24 mV below vcm and pre
       230 mV off at tt.
     - Superseded by Q1: a sequenced release in place of a slow one.
     - Row settle_tone_s, 25 mV at f0 from t = 0: 0.04 s at every corner. The record
       make settle-tone reads 0.04 s at four phases at tt and slow_cold, at
       5 mV at tt, fast and slow_cold, and at code 0 except one phase at
       slow_cold. in still
       keeps the tone's value at the in switch's release
       (power_up_under_tone in signoff/pending).
   * - P4
     - medium
     - The code does not scale f0 at the top: code 7 reads 1.19 kHz and Q
       1.14 at slow.
     - The top mirrors of the bump OTA are W 2.52, so the folding cascode
       keeps its headroom at 8 units and 1.62 V, and the code legs are
       weighted for the pairs' Gm, which grows as about the 0.83 power of
       the tail current.
     - make codes (doc/code_table.txt): f0 within 10% of (code + 1) / 4 of
       code 3's and Q 1.40 to 1.51 at every code and corner.
   * - P5
     - high
     - CI took 44 minutes on 8 cores elsewhere, about 330 core-minutes.
     - Each bench's time-out three times its run under a full CI load; the
       run times measured on a clean clone.
     - README's CI line: 23.9 minutes and 150 core-minutes for the
       clean-clone run of 7324200 (testmode 13.4 to 13.7 minutes a corner,
       settle 8.0 to 10.2, settle_tone 3.6 to 4.6), no time-out, and 31.9
       minutes and 195 core-minutes for a slower run of e92539c. tran runs
       with the clock stopped, testmode reads the fourth period after entry,
       four breakpoints 0.3 ns apart follow each clock edge, and settle and
       settle_tone dropped the probes that no figure needed, and
       settle_tone's breakpoints start after the supply ramp (design notes,
       CI time).
   * - Q1
     - high
     - A slow release rectifies a tone instead of averaging it.
     - A sequenced release: gate, middle-well, x and vcm low-pass switches
       open within 5 us of rst_n, while the in switch still holds in at vcm;
       the in switch opens 0.63 to 0.78 ms later.
     - settle_tone bench at every corner (row settle_tone_s), printing each
       floating node against its input at the release and at 1 s; make
       settle-tone adds 5 mV at tt, fast and slow_cold (the slow run passed
       the record's time-out). No node moves against its input by more than 0.42 uV before the
       early switches open (0.17 uV at tt), while pre swings 6 mV.
   * - Q2
     - medium
     - A switch opening under a swing averages over a window set by its
       gate's slope, not by the edge.
     - Only the in switch opens under a tone, and it opens hard (two logic
       inverters after the ramp).
     - make settle-tone: 25 mV at f0 and at code 0's f0, four phases, tt
       and slow_cold. Every case reads settle_tone_s 0.04 s except code 0 at
       slow_cold and phase 0, where pre keeps 216 mV below vcm and the gain
       reads 1.24 dB low (power_up_under_tone).
   * - Q3
     - medium
     - Below 70 C an off pfet with its gate at vdd leaks by gate-induced
       drain leakage and lifts every floating gate.
     - The pfet switches' off level from a pfet_01v8_lvt diode below vdd.
     - The settle bench prints it: 0.219 V below vdd at tt and slow,
       0.187 V at fast and 0.367 V at slow_cold, outside the intended 0.25 to
       0.3 V there. make unheld, one bump OTA without holds for 1e6 s with
       the pfet gates at vdd - 0.27 V: both gates 14.5 to 14.7 mV below
       their inputs at tt from 1e3 s on, and the ac bench with the holds
       offset to that level within 0.03% of f0. fast and slow_cold had not
       finished (design notes, floating gates left to their own leakage).
   * - Q4
     - high
     - A slow release would put every clocked record inside it.
     - The release ends within 0.8 ms of rst_n rising; the controller keeps
       rst_n alone.
     - settle_tone bench's release times; README's CI line.
   * - Q5
     - medium
     - ngspice's MOS junctions carry no shot noise.
     - Every switch drain on a floating node as a kit diode sized from the
       drawn drain (0.1218 um2, 1.42 um).
     - Row noise at slow and 70 C with those diodes: 19.3 uV against 30 uV (18.9 uV before).
   * - D1
     - medium
     - Tester gain at atest omits the follower's 0.67 to 0.82, failing good
       dies. Typical THD named no tone start.
     - Divide by the follower's gain, and name the tone start.
     - Model bench's FOLLOWER_GAIN, tran bench at tt.
