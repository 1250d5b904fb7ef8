Design review
=============

The channel plan was reviewed against the specification before design work,
by hand calculation of concrete failing cases at the worst corner. Each
finding below has its fix and the run that covers it. A second review of the
plan added A1, the review of the first channel added L1 to L10, and the review
of the revised plan added V1 to V5. Figures are from the schematic with estimated wire loads,
taken from ``signoff run signoff/channel.toml`` (tt, slow, fast and slow_cold,
30 mismatch samples where a row has them) unless the entry says otherwise.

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
     - Rows f0 and f0_mismatch. Met: 0.922 to 1.144 kHz over corners,
       0.895 to 1.224 kHz with mismatch.
   * - R2
     - high
     - With G3 larger than G1, lp swings Q times out and OTA3's gates see
       75 mV, which gives up to 3.6% HD3.
     - C1 = C2 and G2 = G3, so lp swings no more than out. Attenuation of
       about 8. At most 31 mV at any pair's gates.
     - Rows thd (met, 0.62% worst at slow) and thd_40mv (stretch, met,
       0.36% worst at tt).
   * - R3
     - high
     - Each floating-gate attenuator is a lag network. Poles of 30 Hz raise
       the peak by 6 dB at slow, and poles of 100 Hz make the biquad
       oscillate at fast and 70 C.
     - Every floating-gate pole at 0.5 Hz or below at fast and 70 C. Every
       transient starts from its operating point.
     - Rows gain and hpf_corner. The hpf bench reads every floating-gate
       pole (0.41 to 0.46 Hz at tt and 70 C). The fast-and-hot crossing at
       1.62 V has not been run and is listed in signoff/pending.
   * - R4
     - high
     - Plain OTA outputs load the biquad and take up to 1.8 dB off its
       peak.
     - Cascoded OTA outputs with G1 at least 100 times the loading of out
       and lp. The ac bench prints the biquad's own peak.
     - Rows gain (met, 19.92 to 20.00 dB) and gain_mismatch (met, 19.89 to
       20.03 dB). Biquad peak -0.02 dB at tt.
   * - R5
     - high
     - PMOS tails run out of headroom at slow_cold and 1.62 V, where the pfet
       VSG of 0.75 to 0.84 V puts the common source near the supply.
     - vcm from a replica of the input pairs, bump-pair polarity chosen for
       headroom, every tail keeps 4 UT + 50 mV. The ac bench prints the
       drain-source voltage of every tail.
     - Every row at slow_cold (met). Tail VSD at tt 0.256 V (preamp), 0.226,
       0.206 and 0.206 V (biquad). The slow-and-cold crossing has not been
       run and is listed.
   * - R6
     - high
     - Cinj on the input pin shares its charge with Cin, the microphone and
       the pad, so test mode reads 1.2 dB low.
     - Cinj on the summing node x (spice/preamp.spice).
     - Row testmode_gain.
   * - R7
     - high
     - inj resting at 0 V steps pre by 0.18 V on entry, which takes seconds
       to decay at 0 C and moves the test gain by up to 1.2 dB.
     - inj tri-stated in normal mode and held at mid-supply. Ten biquad time
       constants of settling before readback.
     - Row testmode_gain. The testmode bench prints the DC step of pre on
       entry (pre_entry_mv) and after the reset exit (pre_exit_mv): 0.06 and
       0.05 mV at tt, 2.4 and 2.7 mV at slow, against 5 mV.
   * - R8
     - high
     - At fast, a fixed 1.024 kHz tone sits on the skirt of the response,
       where G3 compression and the f0 shift move the test gain by up to
       0.7 dB.
     - Fixes of R2 and R7, and A1. Injection of 11.5 mV input equivalent.
     - Row testmode_gain at every corner. Met in the testmode runs outside
       CI with the breakpoint sources of the transient benches: 0.0017 dB at
       fast, 0.0036 dB at tt, 0.0645 dB at slow, 0.0025 dB at slow_cold.
   * - R9
     - medium
     - The biquad gives about 16 uV at slow instead of 10 uV, and
       floating-gate noise reaches out through OTA2's low-pass path.
     - C of about 12 pF, floating-gate poles of 0.5 Hz or below, 15 uV
       budget. C is now 21 pF, with strong-inversion sinks and mirrors and
       a low-passed vcm (design notes, noise above its limit).
     - Row noise. Missed in the CI run, 84.0 uV at slow. After the changes,
       18.3 uV at slow from ``signoff sim`` outside CI, not yet from a CI
       run.
   * - R10
     - medium
     - A floating gate's ac response is a shelf from 1 to 1/8 with no -3 dB
       point, so a corner cannot be read there.
     - The hpf bench reports the pole of each shelf, and the -3 dB corner of
       in and pre.
     - Row hpf_corner (met, 0.76 Hz worst at fast and 70 C).
   * - R11
     - medium
     - A fixed divide by 32 puts inj at 0.4 to 0.53 f0 at code 7, where its
       third harmonic dominates out.
     - inj at clk / round(128 / (code + 1)) (rtl/testctl.sv).
     - The logic bench at every code, not built yet and listed.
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
