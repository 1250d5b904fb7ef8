* dapple-band settle: power-up from zero and recovery from a 100 mV burst, analog path with the controller at rest
.include $ROOT/benches/rest.spice

* tone at the pin: the carrier takes f0 and 25 mV at the pin from the control
* section, the envelope is 1 in each probe and 4 in the burst
VAC sound tone dc 0 ac 1
BSIG tone 0 v = v(envelope) * v(carrier)
VCAR carrier 0 dc 0 sin(0 1 1k)

* probes of 10 ms from 50 ms to 1.3 s after the supply ramp starts, the burst
* from 1.5 s to 1.52 s, and probes from 50 ms to 1 s after it
.param p1 = 0.05 p2 = 0.10 p3 = 0.20 p4 = 0.30 p5 = 0.50 p6 = 0.70 p7 = 1.00 p8 = 1.30
.param burst = 1.50
.param p10 = 1.57 p11 = 1.62 p12 = 1.72 p13 = 1.82 p14 = 2.02 p15 = 2.22 p16 = 2.52
.param edge = 50u probe = 10m
VENV envelope 0 dc 0 pwl(0 0
+ {p1} 0 {p1 + edge} 1 {p1 + probe} 1 {p1 + probe + edge} 0
+ {p2} 0 {p2 + edge} 1 {p2 + probe} 1 {p2 + probe + edge} 0
+ {p3} 0 {p3 + edge} 1 {p3 + probe} 1 {p3 + probe + edge} 0
+ {p4} 0 {p4 + edge} 1 {p4 + probe} 1 {p4 + probe + edge} 0
+ {p5} 0 {p5 + edge} 1 {p5 + probe} 1 {p5 + probe + edge} 0
+ {p6} 0 {p6 + edge} 1 {p6 + probe} 1 {p6 + probe + edge} 0
+ {p7} 0 {p7 + edge} 1 {p7 + probe} 1 {p7 + probe + edge} 0
+ {p8} 0 {p8 + edge} 1 {p8 + probe} 1 {p8 + probe + edge} 0
+ {burst} 0 {burst + edge} 4 {burst + 2 * probe} 4 {burst + 2 * probe + edge} 0
+ {p10} 0 {p10 + edge} 1 {p10 + probe} 1 {p10 + probe + edge} 0
+ {p11} 0 {p11 + edge} 1 {p11 + probe} 1 {p11 + probe + edge} 0
+ {p12} 0 {p12 + edge} 1 {p12 + probe} 1 {p12 + probe + edge} 0
+ {p13} 0 {p13 + edge} 1 {p13 + probe} 1 {p13 + probe + edge} 0
+ {p14} 0 {p14 + edge} 1 {p14 + probe} 1 {p14 + probe + edge} 0
+ {p15} 0 {p15 + edge} 1 {p15 + probe} 1 {p15 + probe + edge} 0
+ {p16} 0 {p16 + edge} 1 {p16 + probe} 1 {p16 + probe + edge} 0)

* simulation aid, no part of the channel: a breakpoint every 10 us while the
* tone is on, and every 5 us in the burst. The floating gates carry only
* capacitance, and ngspice loses charge on MOS gate capacitance in
* proportion to its step, so a step of period/32 through seconds of tone
* moves out by hundreds of millivolts. Between the probes the channel is
* quiet and the step may grow to 1 ms.
.param tick = 40u
.param ticks = 250
VT1 t1 0 pulse(0 1 {p1} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT2 t2 0 pulse(0 1 {p2} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT3 t3 0 pulse(0 1 {p3} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT4 t4 0 pulse(0 1 {p4} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT5 t5 0 pulse(0 1 {p5} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT6 t6 0 pulse(0 1 {p6} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT7 t7 0 pulse(0 1 {p7} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT8 t8 0 pulse(0 1 {p8} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT9 t9 0 pulse(0 1 {burst} {tick / 8} {tick / 8} {tick / 8} {tick / 2} {4 * ticks})
VT10 t10 0 pulse(0 1 {p10} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT11 t11 0 pulse(0 1 {p11} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT12 t12 0 pulse(0 1 {p12} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT13 t13 0 pulse(0 1 {p13} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT14 t14 0 pulse(0 1 {p14} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT15 t15 0 pulse(0 1 {p15} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT16 t16 0 pulse(0 1 {p16} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})

.control
set wr_singlescale

* operating level of out, rst_n high and the supply settled
op
* gmin and source stepping can end on a point with vcm outside the supply,
* which is not the channel's: such a run gives no figure
let vcm_level = v(xdut.vcm)
if vcm_level > v(vdd) - 0.4 | vcm_level < 0.2
  echo "false operating point: vcm at $&vcm_level V"
  quit
end
let out_op = v(out)
echo "out_op_v = $&out_op"
set supply = $&v(vdd)

* centre frequency, settled gain and the microphone divider at f0
ac dec 200 200 5k
let gain = mag(v(out) / v(in))
let slope = deriv(gain)
meas ac fpeak when slope=0
meas ac gain_peak find gain at=fpeak
let divider = mag(v(in) / v(sound))
meas ac kin find divider at=fpeak
let gain_ac = 20 * log10(gain_peak)
let fsig = fpeak
let amp25 = 0.025 / kin
let tsample = 1 / (32 * fsig)
echo "fsig_hz = $&fsig"
echo "gain_ac_db = $&gain_ac"
set fsig = $&fsig
set amp25 = $&amp25
set tsample = $&tsample

* charge injection of the settle switches onto pre and out: from the
* operating point, with the supply settled and no tone, rst_n is low from
* 0.2 to 1.2 ms
alter @vrst[pwl] = [ 0 $supply 0.2m $supply 0.200001m 0 1.2m 0 1.200001m $supply 10 $supply ]
save v(xdut.pre) v(out)
tran 2u 1.8m
meas tran pre_reset avg v(xdut.pre) from=1m to=1.2m
meas tran pre_released avg v(xdut.pre) from=1.4m to=1.8m
meas tran out_reset avg v(out) from=1m to=1.2m
meas tran out_released avg v(out) from=1.4m to=1.8m
let inject_pre_mv = 1000 * (pre_released - pre_reset)
let inject_out_mv = 1000 * (out_released - out_reset)
echo "inject_pre_mv = $&inject_pre_mv"
echo "inject_out_mv = $&inject_out_mv"

* power-up from zero with uic: supply and reference ramp in 1 ms, rst_n low
* for 10 ms, then the probes and the burst
alter @vdd[pwl] = [ 0 0 1m $supply 10 $supply ]
alter @iref[pwl] = [ 0 0 1m 100n 10 100n ]
alter @vrst[pwl] = [ 0 0 10m 0 10.000001m $supply 10 $supply ]
alter @vcar[sin] = [ 0 $amp25 $fsig ]
save v(in) v(out) v(envelope) v(xdut.pre) v(xdut.x) v(xdut.xf.xo2_g1) v(xdut.xf.xo2_g2) v(xdut.xf.xo1_g1) v(xdut.xf.xo1_g2) v(xdut.xf.xo3_g1) v(xdut.xf.xo3_g2) v(xdut.lp) v(xdut.vcm) v(xdut.vcmf)
tran $tsample 2.54 0 1m uic
linearize v(in) v(out) v(envelope) v(xdut.pre) v(xdut.x) v(xdut.xf.xo2_g1) v(xdut.xf.xo2_g2) v(xdut.xf.xo1_g1) v(xdut.xf.xo1_g2) v(xdut.xf.xo3_g1) v(xdut.xf.xo3_g2) v(xdut.lp) v(xdut.vcm) v(xdut.vcmf)
wrdata settle.txt v(in) v(out) v(envelope) v(xdut.pre) v(xdut.x) v(xdut.xf.xo2_g1) v(xdut.xf.xo2_g2) v(xdut.xf.xo1_g1) v(xdut.xf.xo1_g2) v(xdut.xf.xo3_g1) v(xdut.xf.xo3_g2) v(xdut.lp) v(xdut.vcm) v(xdut.vcmf)
.endc
.end
