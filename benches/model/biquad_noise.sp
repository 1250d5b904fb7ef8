* dapple-band model: short-circuit noise currents into out and lp, biquad fed by its bias cell
VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VTE test_en 0 0
VRST rst_n 0 {vdd}
XB vdd 0 iref code0 code1 code2 test_en vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf rst_n settle_p settle_n settle_in_p settle_in_n bias
XDUT vdd 0 vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 settle_p settle_n biquad
CLOAD out 0 2p
XM vdd 0 pre out lp vcm 0 0 0 0 0 mux test_mux
XS vdd 0 mux atest isf sf_buffer
CPAD atest 0 10p

* pre, out and lp held at their levels; each hold's current read as a voltage
VPRE pre 0 dc {level_pre} ac 1
VOUT out 0 {level_out}
VLP lp 0 {level_lp}
HOUT out_current 0 VOUT 1
HLP lp_current 0 VLP 1
VTP tailp 0 {level_tailp}
VIP ibp 0 {level_ibp}
CWV vcm 0 50f
CWF vcmf 0 30f
CWJ inj 0 20f
CWB tail1 0 20f
CWC tail2 0 20f
CWD tail3 0 20f

.include $ROOT/benches/biquad_holds.spice
RH13 vcmf h13 1
LH13 h13 vcm 1e15
RH14 xb.vf_m1 h14 1
LH14 h14 vcm 1e15
RH15 xb.vf_n1 h15 1
LH15 h15 vcm 1e15
RH16 xb.vf_m2 h16 1
LH16 h16 vcm 1e15
.nodeset v(vcm)={0.43*vdd} v(vcmf)={0.43*vdd} v(xb.vf_m1)={0.43*vdd} v(xb.vf_n1)={0.43*vdd} v(xb.vf_m2)={0.43*vdd}
.nodeset v(xdut.xo1_g1)={level_pre} v(xdut.xo1_g2)={level_out} v(xdut.xo2_g1)={level_out}
+ v(xdut.xo2_g2)={0.43*vdd} v(xdut.xo3_g1)={0.43*vdd} v(xdut.xo3_g2)={level_lp}
.nodeset v(iref)={vdd-0.9} v(xb.vb)={0.45*vdd} v(xb.mid)={vdd/2} v(inj)={vdd/2} v(tail1)={vdd-0.25} v(tail2)={vdd-0.25} v(tail3)={vdd-0.25}
.nodeset v(xb.mv2_1)=0.09 v(xb.mv2_2)=0.05 v(xb.mv2_3)=0.02 v(xb.mv1_1)=0.09 v(xb.mv1_2)=0.05 v(xb.mv1_3)=0.02
.option sparse

.control
op
let level = v(vcm)
echo "vcm_v = $&level"

* a transconductance that must match the biquad bench's, so that a fallback
* operating point gives no figure
ac lin 1 1k 1k
let gm = real(v(out_current))
echo "gm1_s = $&gm"

noise v(out_current) vpre dec 20 10 100k
setplot noise1
wrdata out_noise.txt onoise_spectrum
let points = length(frequency)
echo "out_noise_points = $&points"

noise v(lp_current) vpre dec 20 10 100k
setplot noise3
wrdata lp_noise.txt onoise_spectrum
let points = length(frequency)
echo "lp_noise_points = $&points"
.endc
.end
