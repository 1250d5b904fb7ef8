* dapple-band model: test mux and source follower from a tap to the pad
VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VTE test_en 0 {vdd}
VRST rst_n 0 {vdd}
XB vdd 0 iref code0 code1 code2 test_en vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf rst_n settle_p settle_n settle_in_p settle_in_n bias

* tap out selected and swept; the other taps at their levels
VSEL0 sel0 0 0
VSEL1 sel1 0 {vdd}
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VPRE pre 0 {level_pre}
VOUT out 0 {level_out}
VLP lp 0 {level_lp}
XM vdd 0 pre out lp vcm sel0 sel1 sel2 sel3 test_en mux test_mux
XS vdd 0 mux atest isf sf_buffer
CPAD atest 0 10p
VTP tailp 0 {level_tailp}
VIP ibp 0 {level_ibp}
VT1 tail1 0 {level_tail1}
VT2 tail2 0 {level_tail2}
VT3 tail3 0 {level_tail3}
VB1 ib1 0 {level_ib1}
VB2 ib2 0 {level_ib2}
VB3 ib3 0 {level_ib3}
CWV vcm 0 50f
CWF vcmf 0 30f

.option gmin=1e-15
RH1 vcmf h1 1
LH1 h1 vcm 1e15
RH2 xb.vf_m1 h2 1
LH2 h2 vcm 1e15
RH3 xb.vf_n1 h3 1
LH3 h3 vcm 1e15
RH4 xb.vf_m2 h4 1
LH4 h4 vcm 1e15
.nodeset v(vcm)={0.43*vdd} v(vcmf)={0.43*vdd} v(xb.vf_m1)={0.43*vdd} v(xb.vf_n1)={0.43*vdd} v(xb.vf_m2)={0.43*vdd}
.nodeset v(iref)={vdd-0.9} v(xb.vb)={0.45*vdd} v(xb.mid)={vdd/2} v(inj)={vdd/2}
.nodeset v(xb.mv2_1)=0.09 v(xb.mv2_2)=0.05 v(xb.mv2_3)=0.02 v(xb.mv1_1)=0.09 v(xb.mv1_2)=0.05 v(xb.mv1_3)=0.02
.option sparse

.control
dc vout 0.3 1.3 0.01
wrdata follower.txt v(atest)
let points = length(v(atest))
echo "follower_points = $&points"
.endc
.end
