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

* static code 3'b011
VC0 code0_s 0 {vdd}
VC1 code1_s 0 {vdd}
VC2 code2_s 0 0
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
* n-well leakage of each floating-gate pair's middle node, an estimate for a
* 1.3 x 3.5 um well; the biquad's netlists leave these diodes out
XDW11 0 xdut.xf.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW12 0 xdut.xf.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW21 0 xdut.xf.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW22 0 xdut.xf.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW31 0 xdut.xf.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW32 0 xdut.xf.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15

* dc holds: at 27 C and below a pseudo-resistor element conducts less than
* gmin, so ngspice either loses the operating point of a floating node or
* lets gmin set it. Each such node is held at the level of the net that its
* pseudo-resistor returns it to, through 1 ohm and 1e15 H, which is open at
* every frequency that the benches read. A bench takes a hold out by raising
* its resistor to 1e21 ohm.
RH1 xdut.xf.xo1_g1 h1 1
LH1 h1 xdut.pre 1e15
RH2 xdut.xf.xo1_g2 h2 1
LH2 h2 out 1e15
RH3 xdut.xf.xo2_g1 h3 1
LH3 h3 out 1e15
RH4 xdut.xf.xo2_g2 h4 1
LH4 h4 xdut.vcm 1e15
RH5 xdut.xf.xo3_g1 h5 1
LH5 h5 xdut.vcm 1e15
RH6 xdut.xf.xo3_g2 h6 1
LH6 h6 xdut.lp 1e15
RH7 in h7 1
LH7 h7 xdut.vcm 1e15
RH8 xdut.x h8 1
LH8 h8 xdut.pre 1e15
RH9 xdut.vcmf h9 1
LH9 h9 xdut.vcm 1e15

* a first guess for the operating point: near mid-supply for every node that
* pseudo-resistors hold, tails a quarter volt below the supply
.nodeset v(xdut.vcm)={0.38*vdd} v(xdut.vcmf)={0.38*vdd} v(xdut.pre)={0.38*vdd} v(xdut.x)={0.38*vdd} v(in)={0.38*vdd}
.nodeset v(out)={0.38*vdd} v(xdut.lp)={0.38*vdd} v(xdut.xb.vf_m1)={0.38*vdd} v(xdut.xb.vf_n1)={0.38*vdd} v(xdut.xb.vf_m2)={0.38*vdd}
.nodeset v(xdut.xp.xn.cin1)={0.38*vdd} v(xdut.xp.xn.cf1)={0.38*vdd} v(xdut.xp.xn.cf2)={0.38*vdd} v(xdut.xp.xn.cf3)={0.38*vdd} v(xdut.xp.xn.xri1.m)={0.38*vdd}
.nodeset v(xdut.xp.xn.xri2.m)={0.38*vdd} v(xdut.xp.xn.xrf1.m)={0.38*vdd} v(xdut.xp.xn.xrf2.m)={0.38*vdd} v(xdut.xp.xn.xrf3.m)={0.38*vdd} v(xdut.xp.xn.xrf4.m)={0.38*vdd}
.nodeset v(xdut.xf.xo1_g1)={0.38*vdd} v(xdut.xf.xo1_g2)={0.38*vdd} v(xdut.xf.xo1_w1)={0.38*vdd} v(xdut.xf.xo1_w2)={0.38*vdd} v(xdut.xf.xo2_g1)={0.38*vdd}
.nodeset v(xdut.xf.xo2_g2)={0.38*vdd} v(xdut.xf.xo2_w1)={0.38*vdd} v(xdut.xf.xo2_w2)={0.38*vdd} v(xdut.xf.xo3_g1)={0.38*vdd} v(xdut.xf.xo3_g2)={0.38*vdd}
.nodeset v(xdut.xf.xo3_w1)={0.38*vdd} v(xdut.xf.xo3_w2)={0.38*vdd} v(xdut.tail1)={vdd-0.25} v(xdut.tail2)={vdd-0.25} v(xdut.tail3)={vdd-0.25}

* and for the bias: the reference diode, the vcm replica's string and the
* mid-supply divider
.nodeset v(iref)={vdd-0.9} v(xdut.xb.vb)={0.45*vdd} v(xdut.xb.mid)={vdd/2} v(inj)={vdd/2} v(xdut.tailp)={vdd-0.2}
.nodeset v(xdut.xb.mv2_1)=0.09 v(xdut.xb.mv2_2)=0.05 v(xdut.xb.mv2_3)=0.02 v(xdut.xb.mv1_1)=0.09 v(xdut.xb.mv1_2)=0.05 v(xdut.xb.mv1_3)=0.02

* with the holds and this guess the sparse solver finds every operating point
.option sparse
