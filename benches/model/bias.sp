* dapple-band model: the bias cell's currents into the working levels of their loads
VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VTE test_en 0 0
VRST rst_n 0 {vdd}
XB vdd 0 iref code0 code1 code2 test_en vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf rst_n settle_p settle_n settle_in_p settle_in_n bias

* every output into a source at its level in the channel's operating point
VTP tailp 0 {level_tailp}
VIP ibp 0 {level_ibp}
VT1 tail1 0 {level_tail1}
VT2 tail2 0 {level_tail2}
VT3 tail3 0 {level_tail3}
VB1 ib1 0 {level_ib1}
VB2 ib2 0 {level_ib2}
VB3 ib3 0 {level_ib3}
VSF isf 0 0
CWV vcm 0 50f
CWF vcmf 0 30f
CWJ inj 0 20f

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
op
let supply = v(vdd)
set supply = "$&supply"
let level = v(vcm)
echo "vcm_v = $&level"
let level = v(inj)
echo "inj_v = $&level"
let level = i(vtp)
echo "tailp_a = $&level"
let level = i(vip)
echo "ibp_a = $&level"

* every code, the biquad legs
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  let level0 = bit0 * $supply
  let level1 = bit1 * $supply
  let level2 = bit2 * $supply
  alter @vc0[dc] = $&level0
  alter @vc1[dc] = $&level1
  alter @vc2[dc] = $&level2
  op
  let level = i(vt1)
  echo "tail1_a_$code = $&level"
  let level = i(vt2)
  echo "tail2_a_$code = $&level"
  let level = i(vt3)
  echo "tail3_a_$code = $&level"
  let level = i(vb1)
  echo "ib1_a_$code = $&level"
  let level = i(vb2)
  echo "ib2_a_$code = $&level"
  let level = i(vb3)
  echo "ib3_a_$code = $&level"
end
.endc
.end
