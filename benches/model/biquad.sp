* dapple-band model: the biquad's transconductors and node capacitances, out and lp held
VDD vdd 0 {vdd}
* settle switches off: nfet gates at 0, pfet gates at the bias cell's off level
VSP settle_p 0 {vdd - 0.27}
VSN settle_n 0 0
VCM vcm 0 {level_vcm}

* held ports: dc at the channel's operating levels, an ac drive each, and
* one triangle each in turn for the transfer curves, with flat gaps between
.param ramp=0.25m
VPRE pre 0 dc {level_pre} ac 0 pwl(0 {level_pre} {ramp} {level_pre} {2*ramp} {level_pre+swing}
+ {4*ramp} {level_pre-swing} {5*ramp} {level_pre})
VOUT out 0 dc {level_out} ac 0 pwl(0 {level_out} {7*ramp} {level_out} {8*ramp} {level_out+swing}
+ {10*ramp} {level_out-swing} {11*ramp} {level_out})
VLP lp 0 dc {level_lp} ac 0 pwl(0 {level_lp} {13*ramp} {level_lp} {14*ramp} {level_lp+swing}
+ {16*ramp} {level_lp-swing} {17*ramp} {level_lp})

* the bias cell's currents at the nominal code
ITAIL1 vdd tail1 {current_tail1}
ITAIL2 vdd tail2 {current_tail2}
ITAIL3 vdd tail3 {current_tail3}
IB1 vdd ib1 {current_ib1}
IB2 vdd ib2 {current_ib2}
IB3 vdd ib3 {current_ib3}

XDUT vdd 0 vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 settle_p settle_n biquad
CLOAD out 0 2p

* the off test mux and follower on pre, out, lp and vcm
XM vdd 0 pre out lp vcm 0 0 0 0 0 mux test_mux
XS vdd 0 mux atest 0 sf_buffer
CPAD atest 0 10p

.include $ROOT/benches/biquad_holds.spice
.nodeset v(xdut.xo1_g1)={level_pre} v(xdut.xo1_g2)={level_out}
+ v(xdut.xo2_g1)={level_out} v(xdut.xo2_g2)={level_vcm}
+ v(xdut.xo3_g1)={level_vcm} v(xdut.xo3_g2)={level_lp}
.option sparse

.control
op

* transconductance of each ota and the capacitance of each held node, at
* 1 kHz where the holds are open and the attenuators are flat
alter @vpre[acmag] = 1
ac lin 1 1k 1k
let gm1 = real(i(vout))
let lag1 = -imag(i(vout)) / gm1 / (2 * pi * 1k)
let cpre = imag(-i(vpre)) / (2 * pi * 1k)
echo "gm1_s = $&gm1"
echo "lag1_s = $&lag1"
echo "cpre_f = $&cpre"

alter @vpre[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1k 1k
let gm2 = real(i(vlp))
let lag2 = -imag(i(vlp)) / gm2 / (2 * pi * 1k)
let c1 = imag(-i(vout)) / (2 * pi * 1k)
let gout = real(-i(vout))
echo "gm2_s = $&gm2"
echo "lag2_s = $&lag2"
echo "c1_f = $&c1"
echo "gout_s = $&gout"

alter @vout[acmag] = 0
alter @vlp[acmag] = 1
ac lin 1 1k 1k
let gm3 = -real(i(vout))
let lag3 = imag(i(vout)) / gm3 / (2 * pi * 1k)
let c2 = imag(-i(vlp)) / (2 * pi * 1k)
let glp = real(-i(vlp))
echo "gm3_s = $&gm3"
echo "lag3_s = $&lag3"
echo "c2_f = $&c2"
echo "glp_s = $&glp"

* transconductance against tail current, every leg at a code's share of
* the nominal: OTA1 read from out's own conductance
let nominal = @itail1[dc]
set nominal1 = "$&nominal"
let nominal = @itail2[dc]
set nominal2 = "$&nominal"
let nominal = @itail3[dc]
set nominal3 = "$&nominal"
let nominal = @ib1[dc]
set nominal4 = "$&nominal"
let nominal = @ib2[dc]
set nominal5 = "$&nominal"
let nominal = @ib3[dc]
set nominal6 = "$&nominal"
alter @vlp[acmag] = 0
foreach code 0 1 3 5 7
  let scale = ($code + 1) / 4
  let current = scale * $nominal1
  alter @itail1[dc] = $&current
  let current = scale * $nominal2
  alter @itail2[dc] = $&current
  let current = scale * $nominal3
  alter @itail3[dc] = $&current
  let current = scale * $nominal4
  alter @ib1[dc] = $&current
  let current = scale * $nominal5
  alter @ib2[dc] = $&current
  let current = scale * $nominal6
  alter @ib3[dc] = $&current
  alter @vlp[acmag] = 0
  alter @vout[acmag] = 1
  ac lin 1 1k 1k
  let gm = real(-i(vout))
  echo "gm1_s_$code = $&gm"
  let gm = real(i(vlp))
  echo "gm2_s_$code = $&gm"
  alter @vout[acmag] = 0
  alter @vlp[acmag] = 1
  ac lin 1 1k 1k
  let gm = -real(i(vout))
  echo "gm3_s_$code = $&gm"
end
alter @vlp[acmag] = 0
alter @itail1[dc] = $nominal1
alter @itail2[dc] = $nominal2
alter @itail3[dc] = $nominal3
alter @ib1[dc] = $nominal4
alter @ib2[dc] = $nominal5
alter @ib3[dc] = $nominal6

* transfer curves through the attenuators: pre, then out, then lp swept
tran 5u 4.5m 0 5u
linearize
wrdata transfer.txt v(pre) v(out) v(lp) i(vout) i(vlp)
let points = length(time)
echo "transfer_points = $&points"
.endc
.end
