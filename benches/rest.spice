* channel for the small-signal benches (ac, noise, hpf): the analog path with
* the test controller at rest
*
* In an ac or noise analysis the controller does not act: after reset, with
* the key idle, it holds test_en and sel low and leaves inj to the bias rest
* level. Its rest state stands in for its 133 cells here, whose operating
* point ngspice could not find in a .noise run (doc/design_notes.rst, noise
* read a hundred times low). The controller's transistors are simulated in
* tran, idle and testmode, where it acts.
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/mic.spice

* the settle bench ramps the supply, the reference and rst_n through these pwl
VDD vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
IREF iref 0 dc 100n pwl(0 100n 1 100n)
VRST rst_s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
RRST rst_s rst_n 1k

* static code, 3'b011 unless --at code=N sets it
.param code = 3
VC0 code0_s 0 {vdd * (code - 2 * floor(code / 2))}
VC1 code1_s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VC2 code2_s 0 {vdd * floor(code / 4)}
RC0 code0_s code0 1k
RC1 code1_s code1 1k
RC2 code2_s code2 1k

* controller at rest: the pull-down of a sky130_fd_sc_hd _1 output stage, about
* 3 kohm, on test_en and sel; the off tri-state driver on inj, about 3 fF
RTE test_en 0 3k
RS0 sel0 0 3k
RS1 sel1 0 3k
RS2 sel2 0 3k
RS3 sel3 0 3k
CJD inj 0 3f

XDUT vdd 0 in out iref code0 code1 code2 atest inj test_en sel0 sel1 sel2 sel3 rst_n channel_analog
XMIC in sound 0 mic
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15

.include $ROOT/benches/holds.spice

* with the holds and first guesses the sparse solver finds every operating point
.option sparse
