* n-well leakage of each floating-gate pair's middle node, an estimate for a
* 1.3 x 3.5 um well; the biquad's netlists leave these diodes out
XDW11 0 xdut.xf.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW12 0 xdut.xf.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW21 0 xdut.xf.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW22 0 xdut.xf.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW31 0 xdut.xf.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW32 0 xdut.xf.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6

* drain junctions of the settle switches on each floating gate and middle
* well, kit diodes of the drawn drain (0.42 x 0.29 um), pfet drain to its
* well on vdd (spice/drain_diode.spice) and nfet drain to the substrate; the
* biquad's netlists leave them out
XDG11P xdut.xf.xo1_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG11N 0 xdut.xf.xo1_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG12P xdut.xf.xo1_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG12N 0 xdut.xf.xo1_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM11P xdut.xf.xo1_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM11N 0 xdut.xf.xo1_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM12P xdut.xf.xo1_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM12N 0 xdut.xf.xo1_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG21P xdut.xf.xo2_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG21N 0 xdut.xf.xo2_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG22P xdut.xf.xo2_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG22N 0 xdut.xf.xo2_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM21P xdut.xf.xo2_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM21N 0 xdut.xf.xo2_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM22P xdut.xf.xo2_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM22N 0 xdut.xf.xo2_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG31P xdut.xf.xo3_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG31N 0 xdut.xf.xo3_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG32P xdut.xf.xo3_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG32N 0 xdut.xf.xo3_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM31P xdut.xf.xo3_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM31N 0 xdut.xf.xo3_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM32P xdut.xf.xo3_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM32N 0 xdut.xf.xo3_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42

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
* and the middle nodes of every stack, which carry no current when both
* ends of the stack sit at one level
RH10 xdut.xp.xn.xri1.m h10 1
LH10 h10 xdut.vcm 1e15
RH11 xdut.xp.xn.cin1 h11 1
LH11 h11 xdut.vcm 1e15
RH12 xdut.xp.xn.xri2.m h12 1
LH12 h12 xdut.vcm 1e15
RH13 xdut.xp.xn.xrf1.m h13 1
LH13 h13 xdut.pre 1e15
RH14 xdut.xp.xn.cf1 h14 1
LH14 h14 xdut.pre 1e15
RH15 xdut.xp.xn.xrf2.m h15 1
LH15 h15 xdut.pre 1e15
RH16 xdut.xp.xn.cf2 h16 1
LH16 h16 xdut.pre 1e15
RH17 xdut.xp.xn.xrf3.m h17 1
LH17 h17 xdut.pre 1e15
RH18 xdut.xp.xn.cf3 h18 1
LH18 h18 xdut.pre 1e15
RH19 xdut.xp.xn.xrf4.m h19 1
LH19 h19 xdut.pre 1e15
RH20 xdut.xb.vf_m1 h20 1
LH20 h20 xdut.vcm 1e15
RH21 xdut.xb.vf_n1 h21 1
LH21 h21 xdut.vcm 1e15
RH22 xdut.xb.vf_m2 h22 1
LH22 h22 xdut.vcm 1e15
RH23 xdut.xf.xo1_w1 h23 1
LH23 h23 xdut.pre 1e15
RH24 xdut.xf.xo1_w2 h24 1
LH24 h24 out 1e15
RH25 xdut.xf.xo2_w1 h25 1
LH25 h25 out 1e15
RH26 xdut.xf.xo2_w2 h26 1
LH26 h26 xdut.vcm 1e15
RH27 xdut.xf.xo3_w1 h27 1
LH27 h27 xdut.vcm 1e15
RH28 xdut.xf.xo3_w2 h28 1
LH28 h28 xdut.lp 1e15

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
