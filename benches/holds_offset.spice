* the biquad's gate and well holds of benches/holds.spice, each tied to its
* input plus an offset in mV; a bench that includes this file takes the
* plain holds RH1 to RH6 and RH23 to RH28 out
.param g1_offset_mv = 0 g2_offset_mv = 0 w1_offset_mv = 0 w2_offset_mv = 0

* floating gates
RO1 xdut.xf.xo1_g1 ho1 1
LO1 ho1 hv1 1e15
VO1 hv1 xdut.pre {g1_offset_mv / 1000}
RO2 xdut.xf.xo1_g2 ho2 1
LO2 ho2 hv2 1e15
VO2 hv2 out {g2_offset_mv / 1000}
RO3 xdut.xf.xo2_g1 ho3 1
LO3 ho3 hv3 1e15
VO3 hv3 out {g1_offset_mv / 1000}
RO4 xdut.xf.xo2_g2 ho4 1
LO4 ho4 hv4 1e15
VO4 hv4 xdut.vcm {g2_offset_mv / 1000}
RO5 xdut.xf.xo3_g1 ho5 1
LO5 ho5 hv5 1e15
VO5 hv5 xdut.vcm {g1_offset_mv / 1000}
RO6 xdut.xf.xo3_g2 ho6 1
LO6 ho6 hv6 1e15
VO6 hv6 xdut.lp {g2_offset_mv / 1000}

* middle wells
RO7 xdut.xf.xo1_w1 ho7 1
LO7 ho7 hv7 1e15
VO7 hv7 xdut.pre {w1_offset_mv / 1000}
RO8 xdut.xf.xo1_w2 ho8 1
LO8 ho8 hv8 1e15
VO8 hv8 out {w2_offset_mv / 1000}
RO9 xdut.xf.xo2_w1 ho9 1
LO9 ho9 hv9 1e15
VO9 hv9 out {w1_offset_mv / 1000}
RO10 xdut.xf.xo2_w2 ho10 1
LO10 ho10 hv10 1e15
VO10 hv10 xdut.vcm {w2_offset_mv / 1000}
RO11 xdut.xf.xo3_w1 ho11 1
LO11 ho11 hv11 1e15
VO11 hv11 xdut.vcm {w1_offset_mv / 1000}
RO12 xdut.xf.xo3_w2 ho12 1
LO12 ho12 hv12 1e15
VO12 hv12 xdut.lp {w2_offset_mv / 1000}
