* dapple-band loop: preamplifier loop gain by voltage and current injection at the ota output
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/benches/mic.spice

VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VSIG sound 0 dc 0
XMIC in sound 0 mic

* the preamplifier as in the channel, its loop opened between the ota output and pre
XB vdd 0 iref code0 code1 code2 0 vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf vdd bias
XN 0 vcm in x pre inj vdd vdd preamp_network
XA vdd 0 vcmf x drive tailp ibp preamp_ota

* injection: series voltage, then shunt current
VINJ pre drive dc 0 ac 0
IINJ 0 pre dc 0 ac 0

* real load on pre
XF vdd 0 vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 vdd biquad
* n-well leakage of each floating-gate pair's middle node, an estimate for a
* 1.3 x 3.5 um well; the biquad's netlists leave these diodes out
XDW11 0 xf.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW12 0 xf.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW21 0 xf.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW22 0 xf.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW31 0 xf.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW32 0 xf.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XM vdd 0 pre out lp vcm 0 0 0 0 0 mux test_mux
XS vdd 0 mux atest isf sf_buffer
CLOAD out 0 2p
CPAD atest 0 10p
CWV vcm 0 50f
CWF vcmf 0 30f
CWJ inj 0 20f
CWM mux 0 20f
.option gmin=1e-15

* dc holds as in rest.spice: each node that a pseudo-resistor holds is tied
* to that element's return net through 1 ohm and 1e15 H
RH1 xf.xo1_g1 h1 1
LH1 h1 pre 1e15
RH2 xf.xo1_g2 h2 1
LH2 h2 out 1e15
RH3 xf.xo2_g1 h3 1
LH3 h3 out 1e15
RH4 xf.xo2_g2 h4 1
LH4 h4 vcm 1e15
RH5 xf.xo3_g1 h5 1
LH5 h5 vcm 1e15
RH6 xf.xo3_g2 h6 1
LH6 h6 lp 1e15
RH7 in h7 1
LH7 h7 vcm 1e15
RH8 x h8 1
LH8 h8 pre 1e15
RH9 vcmf h9 1
LH9 h9 vcm 1e15
* and the middle nodes of every stack
RH10 xn.xri1.m h10 1
LH10 h10 vcm 1e15
RH11 xn.cin1 h11 1
LH11 h11 vcm 1e15
RH12 xn.xri2.m h12 1
LH12 h12 vcm 1e15
RH13 xn.xrf1.m h13 1
LH13 h13 pre 1e15
RH14 xn.cf1 h14 1
LH14 h14 pre 1e15
RH15 xn.xrf2.m h15 1
LH15 h15 pre 1e15
RH16 xn.cf2 h16 1
LH16 h16 pre 1e15
RH17 xn.xrf3.m h17 1
LH17 h17 pre 1e15
RH18 xn.cf3 h18 1
LH18 h18 pre 1e15
RH19 xn.xrf4.m h19 1
LH19 h19 pre 1e15
RH20 xb.vf_m1 h20 1
LH20 h20 vcm 1e15
RH21 xb.vf_n1 h21 1
LH21 h21 vcm 1e15
RH22 xb.vf_m2 h22 1
LH22 h22 vcm 1e15
RH23 xf.xo1_w1 h23 1
LH23 h23 pre 1e15
RH24 xf.xo1_w2 h24 1
LH24 h24 out 1e15
RH25 xf.xo2_w1 h25 1
LH25 h25 out 1e15
RH26 xf.xo2_w2 h26 1
LH26 h26 vcm 1e15
RH27 xf.xo3_w1 h27 1
LH27 h27 vcm 1e15
RH28 xf.xo3_w2 h28 1
LH28 h28 lp 1e15

* first guesses as in rest.spice
.nodeset v(vcm)={0.38*vdd} v(vcmf)={0.38*vdd} v(pre)={0.38*vdd} v(x)={0.38*vdd} v(in)={0.38*vdd}
.nodeset v(out)={0.38*vdd} v(lp)={0.38*vdd} v(xb.vf_m1)={0.38*vdd} v(xb.vf_n1)={0.38*vdd} v(xb.vf_m2)={0.38*vdd}
.nodeset v(xn.cin1)={0.38*vdd} v(xn.cf1)={0.38*vdd} v(xn.cf2)={0.38*vdd} v(xn.cf3)={0.38*vdd} v(xn.xri1.m)={0.38*vdd}
.nodeset v(xn.xri2.m)={0.38*vdd} v(xn.xrf1.m)={0.38*vdd} v(xn.xrf2.m)={0.38*vdd} v(xn.xrf3.m)={0.38*vdd} v(xn.xrf4.m)={0.38*vdd}
.nodeset v(xf.xo1_g1)={0.38*vdd} v(xf.xo1_g2)={0.38*vdd} v(xf.xo1_w1)={0.38*vdd} v(xf.xo1_w2)={0.38*vdd} v(xf.xo2_g1)={0.38*vdd}
.nodeset v(xf.xo2_g2)={0.38*vdd} v(xf.xo2_w1)={0.38*vdd} v(xf.xo2_w2)={0.38*vdd} v(xf.xo3_g1)={0.38*vdd} v(xf.xo3_g2)={0.38*vdd}
.nodeset v(xf.xo3_w1)={0.38*vdd} v(xf.xo3_w2)={0.38*vdd} v(tail1)={vdd-0.25} v(tail2)={vdd-0.25} v(tail3)={vdd-0.25}
.nodeset v(iref)={vdd-0.9} v(xb.vb)={0.45*vdd} v(xb.mid)={vdd/2} v(inj)={vdd/2} v(tailp)={vdd-0.2}
.nodeset v(xb.mv2_1)=0.09 v(xb.mv2_2)=0.05 v(xb.mv2_3)=0.02 v(xb.mv1_1)=0.09 v(xb.mv1_2)=0.05 v(xb.mv1_3)=0.02
.option sparse

.control
* t = (tv ti - 1) / (tv + ti + 2)
alter @vinj[acmag] = 1
ac dec 40 10 100meg
let tv = -v(drive) / v(pre)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = i(vinj) / (1 - i(vinj))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 * cph(loop) / pi
let low_gain_db = db(loop[0])
meas ac fcross when loop_mag=1 fall=1
meas ac phase_cross find loop_phase at=fcross
let pm_deg = 180 + phase_cross
let ugf_khz = fcross / 1000
echo "loop_dc_db = $&low_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
