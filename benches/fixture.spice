* channel with microphone, reference, static code, clock and reset
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/mic.spice

VDD vdd 0 {vdd}
IREF iref 0 100n

* static code 3'b011
VC0 code0_s 0 {vdd}
VC1 code1_s 0 {vdd}
VC2 code2_s 0 0
RC0 code0_s code0 1k
RC1 code1_s code1 1k
RC2 code2_s code2 1k

* clock, reset and key through 1 kohm, with the 1 ns edges of on-chip logic
* reset is released after three clocks and asserted again at texit
.param tclk = {1 / 32768}
.param texit = 1
VCLK clk_s 0 pulse(0 {vdd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
RCLK clk_s clk 1k

* simulation aid, no part of the channel: breakpoints every 0.1 ns from 0.2
* to 1.3 ns after each clock edge make ngspice take short steps while the
* flip-flops switch, else it can solve a whole shift in one step and a
* register races through
VBREAK1 tick1 0 pulse(0 1 {tclk / 2 + 0.2n} 0.1n 0.1n 0.1n {tclk / 2})
VBREAK2 tick2 0 pulse(0 1 {tclk / 2 + 0.6n} 0.1n 0.1n 0.1n {tclk / 2})
VBREAK3 tick3 0 pulse(0 1 {tclk / 2 + 1.0n} 0.1n 0.1n 0.1n {tclk / 2})
RBREAK1 tick1 0 1k
RBREAK2 tick2 0 1k
RBREAK3 tick3 0 1k
VRST rst_s 0 dc {vdd} pwl(0 0 {3 * tclk} 0 {3 * tclk + 1n} {vdd} {texit} {vdd} {texit + 1n} 0
+ {texit + 3 * tclk} 0 {texit + 3 * tclk + 1n} {vdd})
RRST rst_s rst_n 1k
RKEY key_s key 1k

XDUT vdd 0 in out iref code0 code1 code2 clk rst_n key atest channel
XMIC in sound 0 mic
* n-well leakage of each floating-gate pair's middle node, an estimate for a
* 1.3 x 3.5 um well; the biquad's netlists leave these diodes out
XDW11 0 xdut.xa.xf.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW12 0 xdut.xa.xf.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW21 0 xdut.xa.xf.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW22 0 xdut.xa.xf.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW31 0 xdut.xa.xf.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW32 0 xdut.xa.xf.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15

* rst_n also closes the settle switches, so the .op behind each .ac takes the
* dc value of VRST (normal mode), while a transient starts in reset from the
* pwl; the nodeset steers that .op to the controller's reset state
.nodeset v(xdut.test_en)=0 v(xdut.sel0)=0 v(xdut.sel1)=0 v(xdut.sel2)=0 v(xdut.sel3)=0

* dc holds and a first guess for the analog path, as in rest.spice; in a
* transient each hold carries the current of its operating point
RH1 xdut.xa.xf.xo1_g1 h1 1
LH1 h1 xdut.xa.pre 1e15
RH2 xdut.xa.xf.xo1_g2 h2 1
LH2 h2 out 1e15
RH3 xdut.xa.xf.xo2_g1 h3 1
LH3 h3 out 1e15
RH4 xdut.xa.xf.xo2_g2 h4 1
LH4 h4 xdut.xa.vcm 1e15
RH5 xdut.xa.xf.xo3_g1 h5 1
LH5 h5 xdut.xa.vcm 1e15
RH6 xdut.xa.xf.xo3_g2 h6 1
LH6 h6 xdut.xa.lp 1e15
RH7 in h7 1
LH7 h7 xdut.xa.vcm 1e15
RH8 xdut.xa.x h8 1
LH8 h8 xdut.xa.pre 1e15
RH9 xdut.xa.vcmf h9 1
LH9 h9 xdut.xa.vcm 1e15
.nodeset v(xdut.xa.vcm)={0.38*vdd} v(xdut.xa.vcmf)={0.38*vdd} v(xdut.xa.pre)={0.38*vdd} v(xdut.xa.x)={0.38*vdd}
.nodeset v(in)={0.38*vdd} v(out)={0.38*vdd} v(xdut.xa.lp)={0.38*vdd} v(xdut.xa.xb.vf_m1)={0.38*vdd}
.nodeset v(xdut.xa.xb.vf_n1)={0.38*vdd} v(xdut.xa.xb.vf_m2)={0.38*vdd} v(xdut.xa.xp.xn.cin1)={0.38*vdd} v(xdut.xa.xp.xn.cf1)={0.38*vdd}
.nodeset v(xdut.xa.xp.xn.cf2)={0.38*vdd} v(xdut.xa.xp.xn.cf3)={0.38*vdd} v(xdut.xa.xp.xn.xri1.m)={0.38*vdd} v(xdut.xa.xp.xn.xri2.m)={0.38*vdd}
.nodeset v(xdut.xa.xp.xn.xrf1.m)={0.38*vdd} v(xdut.xa.xp.xn.xrf2.m)={0.38*vdd} v(xdut.xa.xp.xn.xrf3.m)={0.38*vdd} v(xdut.xa.xp.xn.xrf4.m)={0.38*vdd}
.nodeset v(xdut.xa.xf.xo1_g1)={0.38*vdd} v(xdut.xa.xf.xo1_g2)={0.38*vdd} v(xdut.xa.xf.xo1_w1)={0.38*vdd} v(xdut.xa.xf.xo1_w2)={0.38*vdd}
.nodeset v(xdut.xa.xf.xo2_g1)={0.38*vdd} v(xdut.xa.xf.xo2_g2)={0.38*vdd} v(xdut.xa.xf.xo2_w1)={0.38*vdd} v(xdut.xa.xf.xo2_w2)={0.38*vdd}
.nodeset v(xdut.xa.xf.xo3_g1)={0.38*vdd} v(xdut.xa.xf.xo3_g2)={0.38*vdd} v(xdut.xa.xf.xo3_w1)={0.38*vdd} v(xdut.xa.xf.xo3_w2)={0.38*vdd}
.nodeset v(xdut.xa.tail1)={vdd-0.25} v(xdut.xa.tail2)={vdd-0.25} v(xdut.xa.tail3)={vdd-0.25}
.nodeset v(iref)={vdd-0.9} v(xdut.xa.xb.vb)={0.45*vdd} v(xdut.xa.xb.mid)={vdd/2} v(xdut.inj)={vdd/2}
.nodeset v(xdut.xa.tailp)={vdd-0.2} v(xdut.xa.xb.mv2_1)=0.09 v(xdut.xa.xb.mv2_2)=0.05 v(xdut.xa.xb.mv2_3)=0.02
.nodeset v(xdut.xa.xb.mv1_1)=0.09 v(xdut.xa.xb.mv1_2)=0.05 v(xdut.xa.xb.mv1_3)=0.02

* KLU runs the clocked transients two to three times faster than the sparse
* solver, and with the holds it finds the same operating point
.option klu
