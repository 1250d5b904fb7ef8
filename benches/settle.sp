* dapple-band settle: power-up from zero and recovery from a 100 mV burst, analog path with the controller at rest
.include $ROOT/benches/rest.spice

* tone at the pin: the carrier takes f0 and 25 mV at the pin from the control
* section, the envelope is 1 in each probe and 4 in the burst
VAC sound tone dc 0 ac 1
BSIG tone 0 v = v(envelope) * v(carrier)
VCAR carrier 0 dc 0 sin(0 1 1k)

* probes of 10 ms at 50 ms, 100 ms and 1.3 s after the supply ramp starts,
* the burst from 1.5 s to 1.52 s, and probes at 50, 100 and 200 ms and 1 s
* after it
.param p1 = 0.05 p2 = 0.10 p3 = 1.30
.param burst = 1.50
.param q1 = 1.57 q2 = 1.62 q3 = 1.72 q4 = 2.52
.param edge = 50u probe = 10m
VENV envelope 0 dc 0 pwl(0 0
+ {p1} 0 {p1 + edge} 1 {p1 + probe} 1 {p1 + probe + edge} 0
+ {p2} 0 {p2 + edge} 1 {p2 + probe} 1 {p2 + probe + edge} 0
+ {p3} 0 {p3 + edge} 1 {p3 + probe} 1 {p3 + probe + edge} 0
+ {burst} 0 {burst + edge} 4 {burst + 2 * probe} 4 {burst + 2 * probe + edge} 0
+ {q1} 0 {q1 + edge} 1 {q1 + probe} 1 {q1 + probe + edge} 0
+ {q2} 0 {q2 + edge} 1 {q2 + probe} 1 {q2 + probe + edge} 0
+ {q3} 0 {q3 + edge} 1 {q3 + probe} 1 {q3 + probe + edge} 0
+ {q4} 0 {q4 + edge} 1 {q4 + probe} 1 {q4 + probe + edge} 0)

* simulation aid, no part of the channel: a breakpoint every 5 us while the
* tone is on, the burst included. The floating gates carry only
* capacitance, and ngspice loses charge on MOS gate capacitance in
* proportion to its step: at breakpoints twice as far apart each probe
* pumped out up by about 4 mV at fast and slow_cold. Breakpoints every
* 2.5 us in the burst gave the same settle_s and recover_s at tt and slow
* and out 5 mV lower at the end of the record at tt, at a third more steps.
* Between the probes the channel is quiet and the step may grow to 1 ms,
* except from 5 to 15 ms around the release of rst_n: there a step near
* 0.5 ms rang the biquad at 500 Hz and 3.5 mV (trapezoidal ringing, absent
* at a 5 us step), and the gates stored that ringing at the release, which
* put out 38 mV high at fast.
.param tick = 20u
.param ticks = 500
VT0 t0 0 pulse(0 1 5m {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT1 t1 0 pulse(0 1 {p1} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT2 t2 0 pulse(0 1 {p2} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT3 t3 0 pulse(0 1 {p3} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT4 t4 0 pulse(0 1 {burst} {tick / 4} {tick / 4} {tick / 4} {tick} {2 * ticks})
VT5 t5 0 pulse(0 1 {q1} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT6 t6 0 pulse(0 1 {q2} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT7 t7 0 pulse(0 1 {q3} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})
VT8 t8 0 pulse(0 1 {q4} {tick / 4} {tick / 4} {tick / 4} {tick} {ticks})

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

* off level of the pfet settle switches, below vdd
let off_below_vdd_v = v(vdd) - v(xdut.xb.voff)
echo "off_below_vdd_v = $&off_below_vdd_v"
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
* 0.2 to 1.2 ms. The bias cell opens the in switch up to 2 ms after the
* others, so the level after the release is read from 3.4 to 3.8 ms.
alter @vrst[pwl] = [ 0 $supply 0.2m $supply 0.200001m 0 1.2m 0 1.200001m $supply 10 $supply ]
save v(xdut.pre) v(out)
tran 2u 3.8m
meas tran pre_reset avg v(xdut.pre) from=1m to=1.2m
meas tran pre_released avg v(xdut.pre) from=3.4m to=3.8m
meas tran out_reset avg v(out) from=1m to=1.2m
meas tran out_released avg v(out) from=3.4m to=3.8m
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
set nodes = ( in out envelope xdut.pre xdut.x xdut.xf.xo2_g1 xdut.xf.xo2_g2 xdut.xf.xo1_g1 xdut.xf.xo1_g2 xdut.xf.xo3_g1 xdut.xf.xo3_g2 xdut.lp xdut.vcm xdut.vcmf rst_n xdut.settle_p xdut.settle_n xdut.settle_in_p xdut.settle_in_n )
save $nodes
tran $tsample 2.54 0 1m uic
linearize $nodes
wrdata settle.txt $nodes
.endc
.end
