* dapple-band model: preamplifier from the pin, with its bias cell and the biquad's input as load
.include $ROOT/spice/preamp.spice
VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VTE test_en 0 0
VRST rst_n 0 {vdd}
XB vdd 0 iref code0 code1 code2 test_en vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf rst_n settle_p settle_n settle_in_p settle_in_n bias
XP vdd 0 vcm in x pre inj tailp ibp vcmf settle_p settle_n settle_in_p settle_in_n preamp

* the pin driven at its rest level; the biquad's legs into their working levels
VIN in 0 dc {level_vcm} ac 1 sin({level_vcm} {tone_amplitude} {tone_hz})
VT1 tail1 0 {level_tail1}
VT2 tail2 0 {level_tail2}
VT3 tail3 0 {level_tail3}
VB1 ib1 0 {level_ib1}
VB2 ib2 0 {level_ib2}
VB3 ib3 0 {level_ib3}
VSF isf 0 0
CPRE pre 0 {load_pre}
CWV vcm 0 50f
CWF vcmf 0 30f
CWJ inj 0 20f

.option gmin=1e-15
RH1 x h1 1
LH1 h1 pre 1e15
RH2 vcmf h2 1
LH2 h2 vcm 1e15
RH3 xb.vf_m1 h3 1
LH3 h3 vcm 1e15
RH4 xb.vf_n1 h4 1
LH4 h4 vcm 1e15
RH5 xb.vf_m2 h5 1
LH5 h5 vcm 1e15
RH6 xp.xn.cin1 h6 1
LH6 h6 vcm 1e15
RH7 xp.xn.xri1.m h7 1
LH7 h7 vcm 1e15
RH8 xp.xn.xri2.m h8 1
LH8 h8 vcm 1e15
RH9 xp.xn.xrf1.m h9 1
LH9 h9 pre 1e15
RH10 xp.xn.cf1 h10 1
LH10 h10 pre 1e15
RH11 xp.xn.xrf2.m h11 1
LH11 h11 pre 1e15
RH12 xp.xn.cf2 h12 1
LH12 h12 pre 1e15
RH13 xp.xn.xrf3.m h13 1
LH13 h13 pre 1e15
RH14 xp.xn.cf3 h14 1
LH14 h14 pre 1e15
RH15 xp.xn.xrf4.m h15 1
LH15 h15 pre 1e15
.nodeset v(vcm)={0.43*vdd} v(vcmf)={0.43*vdd} v(xb.vf_m1)={0.43*vdd} v(xb.vf_n1)={0.43*vdd} v(xb.vf_m2)={0.43*vdd}
.nodeset v(pre)={0.43*vdd} v(x)={0.43*vdd} v(xp.xn.cin1)={0.43*vdd} v(xp.xn.cf1)={0.43*vdd} v(xp.xn.cf2)={0.43*vdd} v(xp.xn.cf3)={0.43*vdd}
.nodeset v(iref)={vdd-0.9} v(xb.vb)={0.45*vdd} v(xb.mid)={vdd/2} v(inj)={vdd/2} v(tailp)={vdd-0.2}
.nodeset v(xb.mv2_1)=0.09 v(xb.mv2_2)=0.05 v(xb.mv2_3)=0.02 v(xb.mv1_1)=0.09 v(xb.mv1_2)=0.05 v(xb.mv1_3)=0.02
.option sparse
.csparam curve_hz = {curve_hz}
.csparam curve_amplitude = {curve_amplitude}
.csparam curve_level = {level_vcm}

.control
op
let level = v(pre)
echo "pre_v = $&level"
let level = v(vcm)
echo "vcm_v = $&level"

ac dec 20 0.01 10meg
let response = v(pre) / v(in)
wrdata preamp_ac.txt response
let points = length(frequency)
echo "ac_points = $&points"

* input-referred noise at the pin
noise v(pre) vin dec 20 10 100k
setplot noise1
wrdata preamp_noise.txt inoise_spectrum
let points = length(frequency)
echo "noise_points = $&points"

* output swing: a tone that drives pre into both limits
tran 2u 4m 0 2u
linearize
wrdata preamp_swing.txt v(pre)
let points = length(time)
echo "swing_points = $&points"

* soft floor: five periods of a tone at f0 that takes pre well into it
let step = 1 / (256 * curve_hz)
let stop = 5 / curve_hz
set step = $&step
set stop = $&stop
let level = curve_level
set level = $&level
let amplitude = curve_amplitude
set amplitude = $&amplitude
let frequency = curve_hz
set frequency = $&frequency
alter @vin[sin] = [ $level $amplitude $frequency ]
tran $step $stop 0 $step
linearize
wrdata preamp_curve.txt v(in) v(pre)
let points = length(time)
echo "curve_points = $&points"
.endc
.end
