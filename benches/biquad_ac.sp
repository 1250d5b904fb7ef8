* dapple-band biquad_ac: centre frequency of the biquad alone, out over pre
VDD vdd 0 {vdd}

* vcm at the replica's tt ratio of the supply; pre sits on it
VCM vcm 0 {0.43 * vdd}
VPRE pre vcm dc 0 ac 1

* the bias cell's outputs at the nominal code, which move by under 0.5% over the corners
ITAIL1 vdd tail1 132n
ITAIL2 vdd tail2 198n
ITAIL3 vdd tail3 198n
IB1 vdd ib1 66.7n
IB2 vdd ib2 100n
IB3 vdd ib3 100n

* settle switches off: nfet gates at 0, pfet gates at the bias cell's off level
VSP settle_p 0 {vdd - 0.27}
XDUT vdd 0 vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 settle_p 0 biquad
CLOAD out 0 2p

.include $ROOT/benches/biquad_holds.spice
.nodeset v(out)={0.43 * vdd} v(lp)={0.43 * vdd}
+ v(xdut.xo1_g1)={0.43 * vdd} v(xdut.xo1_g2)={0.43 * vdd}
+ v(xdut.xo2_g1)={0.43 * vdd} v(xdut.xo2_g2)={0.43 * vdd}
+ v(xdut.xo3_g1)={0.43 * vdd} v(xdut.xo3_g2)={0.43 * vdd}
.option klu

.control
op
let vsd_tail1_v = v(vdd) - v(tail1)
let vsd_tail2_v = v(vdd) - v(tail2)
let vsd_tail3_v = v(vdd) - v(tail3)
echo "vsd_tail1_v = $&vsd_tail1_v"
echo "vsd_tail2_v = $&vsd_tail2_v"
echo "vsd_tail3_v = $&vsd_tail3_v"

* dc level of out and lp against vcm
let out_mv = 1000 * (v(out) - v(vcm))
let lp_mv = 1000 * (v(lp) - v(vcm))
echo "out_mv = $&out_mv"
echo "lp_mv = $&lp_mv"

ac dec 400 200 5k
let core = mag(v(out))
let peak = vecmax(core)
let slope = deriv(core)
meas ac fpeak when slope=0
let core_norm = core / peak
meas ac flow when core_norm=0.70711 rise=1
meas ac fhigh when core_norm=0.70711 fall=1
let q = fpeak / (fhigh - flow)
let peak_db = 20 * log10(peak)
let f0_khz = fpeak / 1000
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "peak_db = $&peak_db"
.endc
.end
