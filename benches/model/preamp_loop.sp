* dapple-band model: preamplifier loop gain by voltage and current injection at the ota output
.include $ROOT/spice/preamp.spice

* the loop opened between the ota output (drive) and pre, as in the loop bench
.subckt preamp_open vdd vss vcm in x pre inj tail ib vcmf drive settle_p settle_n settle_in_p settle_in_n
XN vss vcm in x pre inj vdd settle_p settle_n settle_in_p settle_in_n preamp_network
XA vdd vss vcmf x drive tail ib preamp_ota
.ends

VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VTE test_en 0 0
VRST rst_n 0 {vdd}
XB vdd 0 iref code0 code1 code2 test_en vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf rst_n settle_p settle_n settle_in_p settle_in_n bias
XP vdd 0 vcm in x pre inj tailp ibp vcmf drive settle_p settle_n settle_in_p settle_in_n preamp_open
VIN in 0 {level_vcm}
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

* injection: series voltage, then shunt current
VINJ pre drive dc 0 ac 0
IINJ 0 pre dc 0 ac 0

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
let ugf_hz = fcross
echo "loop_dc_db = $&low_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
