* dapple-band settle: power-up from zero and recovery from a 100 mV burst, analog path with the controller at rest
.include $ROOT/benches/rest.spice

* tone at the pin: the carrier takes f0 and 25 mV at the pin from the control
* section, the envelope is 1 in each probe and 4 in the burst
VAC sound tone dc 0 ac 1
BSIG tone 0 v = v(envelope) * v(carrier)
VCAR carrier 0 dc 0 sin(0 1 1k)

* probes of 10 ms from 50 ms to 1.3 s after the supply ramp starts, the burst
* from 1.5 s to 1.52 s, and probes from 50 ms to 1 s after it
VENV envelope 0 dc 0 pwl(0 0
+ 0.05 0 0.05005 1 0.06 1 0.06005 0
+ 0.10 0 0.10005 1 0.11 1 0.11005 0
+ 0.20 0 0.20005 1 0.21 1 0.21005 0
+ 0.30 0 0.30005 1 0.31 1 0.31005 0
+ 0.50 0 0.50005 1 0.51 1 0.51005 0
+ 0.70 0 0.70005 1 0.71 1 0.71005 0
+ 1.00 0 1.00005 1 1.01 1 1.01005 0
+ 1.30 0 1.30005 1 1.31 1 1.31005 0
+ 1.50 0 1.50005 4 1.52 4 1.52005 0
+ 1.57 0 1.57005 1 1.58 1 1.58005 0
+ 1.62 0 1.62005 1 1.63 1 1.63005 0
+ 1.72 0 1.72005 1 1.73 1 1.73005 0
+ 1.82 0 1.82005 1 1.83 1 1.83005 0
+ 2.02 0 2.02005 1 2.03 1 2.03005 0
+ 2.22 0 2.22005 1 2.23 1 2.23005 0
+ 2.52 0 2.52005 1 2.53 1 2.53005 0)

* simulation aid, no part of the channel: a breakpoint every 10 us while the
* tone is on, and every 5 us in the burst. The floating gates carry only
* capacitance, and ngspice loses charge on MOS gate capacitance in
* proportion to its step, so a step of period/32 through seconds of tone
* moves out by hundreds of millivolts. Between the probes the channel is
* quiet and the step may grow to 1 ms.
.param tick = 40u
.param ticks = 250
VT1 t1 0 pulse(0 1 0.05 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT2 t2 0 pulse(0 1 0.10 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT3 t3 0 pulse(0 1 0.20 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT4 t4 0 pulse(0 1 0.30 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT5 t5 0 pulse(0 1 0.50 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT6 t6 0 pulse(0 1 0.70 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT7 t7 0 pulse(0 1 1.00 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT8 t8 0 pulse(0 1 1.30 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT9 t9 0 pulse(0 1 1.50 {tick / 8} {tick / 8} {tick / 8} {tick / 2} {4 * ticks})
VT10 t10 0 pulse(0 1 1.57 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT11 t11 0 pulse(0 1 1.62 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT12 t12 0 pulse(0 1 1.72 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT13 t13 0 pulse(0 1 1.82 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT14 t14 0 pulse(0 1 2.02 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT15 t15 0 pulse(0 1 2.22 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT16 t16 0 pulse(0 1 2.52 {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})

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
