* dapple-band hpf: pseudo-resistor corners of in and pre, and the pole of every floating-gate shelf
.include $ROOT/benches/rest.spice
VSIG sound 0 dc 0 ac 1

.control
* the bench runs at 70 C, where the elements conduct far more than gmin, so
* the holds come out and every node takes its level from its own element
alter rh1 = 1e21
alter rh2 = 1e21
alter rh3 = 1e21
alter rh4 = 1e21
alter rh5 = 1e21
alter rh6 = 1e21
alter rh7 = 1e21
alter rh8 = 1e21
alter rh9 = 1e21
alter rh10 = 1e21
alter rh11 = 1e21
alter rh12 = 1e21
alter rh13 = 1e21
alter rh14 = 1e21
alter rh15 = 1e21
alter rh16 = 1e21
alter rh17 = 1e21
alter rh18 = 1e21
alter rh19 = 1e21
alter rh20 = 1e21
alter rh21 = 1e21
alter rh22 = 1e21
alter rh23 = 1e21
alter rh24 = 1e21
alter rh25 = 1e21
alter rh26 = 1e21
alter rh27 = 1e21
alter rh28 = 1e21
op
let fg_o1p_mv = 1000 * (v(xdut.xf.xo1_g1) - v(xdut.pre))
let fg_o1n_mv = 1000 * (v(xdut.xf.xo1_g2) - v(out))
let fg_o2p_mv = 1000 * (v(xdut.xf.xo2_g1) - v(out))
let fg_o2n_mv = 1000 * (v(xdut.xf.xo2_g2) - v(xdut.vcm))
let fg_o3p_mv = 1000 * (v(xdut.xf.xo3_g1) - v(xdut.vcm))
let fg_o3n_mv = 1000 * (v(xdut.xf.xo3_g2) - v(xdut.lp))
let pre_mv = 1000 * (v(xdut.pre) - v(xdut.vcm))
let in_mv = 1000 * (v(in) - v(xdut.vcm))
echo "fg_o1p_mv = $&fg_o1p_mv"
echo "fg_o1n_mv = $&fg_o1n_mv"
echo "fg_o2p_mv = $&fg_o2p_mv"
echo "fg_o2n_mv = $&fg_o2n_mv"
echo "fg_o3p_mv = $&fg_o3p_mv"
echo "fg_o3n_mv = $&fg_o3n_mv"
echo "pre_mv = $&pre_mv"
echo "in_mv = $&in_mv"

* signal path, driven from the microphone
ac dec 20 1m 10k

let front_in = mag(v(in) / v(sound))
meas ac in_mid find front_in at=1k
let in_norm = front_in / in_mid
meas ac corner_in when in_norm=0.70711 rise=1

let front_pre = mag(v(xdut.pre) / v(sound))
meas ac pre_mid find front_pre at=1k
let pre_norm = front_pre / pre_mid
meas ac corner_pre when pre_norm=0.70711 rise=1

* a shelf from 1 to hinf has its pole where the ratio is sqrt((1 + hinf^2) / 2)
let shelf = mag(v(xdut.xf.xo1_g1) / v(xdut.pre))
let hinf = shelf[length(shelf) - 1]
let level = sqrt((1 + hinf^2) / 2)
meas ac pole_o1p when shelf=level fall=1
let attenuation = 1 / hinf

* out carries almost no signal far below f0, where the tail's coupling swamps the
* out-side gate, so that gate is read through the pair's differential input
let shelf = mag((v(xdut.xf.xo1_g1) - v(xdut.xf.xo1_g2)) / (v(xdut.pre) - v(out)))
let hinf = shelf[length(shelf) - 1]
let level = sqrt((1 + hinf^2) / 2)
meas ac pole_o1d when shelf=level fall=1

let shelf = mag(v(xdut.xf.xo2_g1) / v(out))
let hinf = shelf[length(shelf) - 1]
let level = sqrt((1 + hinf^2) / 2)
meas ac pole_o2p when shelf=level fall=1

let shelf = mag(v(xdut.xf.xo3_g2) / v(xdut.lp))
let hinf = shelf[length(shelf) - 1]
let level = sqrt((1 + hinf^2) / 2)
meas ac pole_o3n when shelf=level fall=1

set poles = ( $&corner_in $&corner_pre $&pole_o1p $&pole_o1d $&pole_o2p $&pole_o3n )
echo "corner_in_hz = $&corner_in"
echo "corner_pre_hz = $&corner_pre"
echo "pole_o1p_hz = $&pole_o1p"
echo "pole_o1d_hz = $&pole_o1d"
echo "pole_o2p_hz = $&pole_o2p"
echo "pole_o3n_hz = $&pole_o3n"
echo "attenuation = $&attenuation"

* gates on vcm carry no signal, so the supply drives them
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1m 10k

let shelf = mag(v(xdut.xf.xo2_g2) / v(xdut.vcm))
let hinf = shelf[length(shelf) - 1]
let level = sqrt((1 + hinf^2) / 2)
meas ac pole_o2n when shelf=level fall=1

let shelf = mag(v(xdut.xf.xo3_g1) / v(xdut.vcm))
let hinf = shelf[length(shelf) - 1]
let level = sqrt((1 + hinf^2) / 2)
meas ac pole_o3p when shelf=level fall=1

echo "pole_o2n_hz = $&pole_o2n"
echo "pole_o3p_hz = $&pole_o3p"

compose all values $poles $&pole_o2n $&pole_o3p
let corner_hz = vecmax(all)
echo "corner_hz = $&corner_hz"
.endc
.end
