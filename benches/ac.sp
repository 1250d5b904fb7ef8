* dapple-band ac: centre frequency, gain at f0, q, biquad peak and tail headroom
.include $ROOT/benches/rest.spice
* the sparse solver loses the operating point of the pseudo-resistor nodes,
* whose conductances are ten decades below the rest of the matrix
.option klu
VSIG sound 0 dc 0 ac 1

.control
op
let vsd_tailp = v(vdd) - v(xdut.tailp)
let vsd_tail1 = v(vdd) - v(xdut.tail1)
let vsd_tail2 = v(vdd) - v(xdut.tail2)
let vsd_tail3 = v(vdd) - v(xdut.tail3)
let vcm = v(xdut.vcm)
echo "vcm_v = $&vcm"
echo "vsd_tailp_v = $&vsd_tailp"
echo "vsd_tail1_v = $&vsd_tail1"
echo "vsd_tail2_v = $&vsd_tail2"
echo "vsd_tail3_v = $&vsd_tail3"

* dc level of every floating gate against its own input, and of pre and in
let fg_o1p_mv = 1000 * (v(xdut.xf.xo1.g1) - v(xdut.pre))
let fg_o1n_mv = 1000 * (v(xdut.xf.xo1.g2) - v(out))
let fg_o2p_mv = 1000 * (v(xdut.xf.xo2.g1) - v(out))
let fg_o2n_mv = 1000 * (v(xdut.xf.xo2.g2) - v(xdut.vcm))
let fg_o3p_mv = 1000 * (v(xdut.xf.xo3.g1) - v(xdut.vcm))
let fg_o3n_mv = 1000 * (v(xdut.xf.xo3.g2) - v(xdut.lp))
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

ac dec 400 200 5k
let gain = mag(v(out) / v(in))
let peak = vecmax(gain)
let slope = deriv(gain)
meas ac fpeak when slope=0
let gain_f0 = 20 * log10(peak)

* biquad alone, out over pre
let core = mag(v(out) / v(xdut.pre))
let core_peak = vecmax(core)
let core_norm = core / core_peak
meas ac flow when core_norm=0.70711 rise=1
meas ac fhigh when core_norm=0.70711 fall=1
let q = fpeak / (fhigh - flow)
let core_db = 20 * log10(core_peak)
let f0_khz = fpeak / 1000

echo "f0_khz = $&f0_khz"
echo "gain_db = $&gain_f0"
echo "q = $&q"
echo "biquad_peak_db = $&core_db"

* the same dc levels at 70 C, where the wells leak most
option temp=70
op
let fg70_o1p_mv = 1000 * (v(xdut.xf.xo1.g1) - v(xdut.pre))
let fg70_o1n_mv = 1000 * (v(xdut.xf.xo1.g2) - v(out))
let fg70_o2p_mv = 1000 * (v(xdut.xf.xo2.g1) - v(out))
let fg70_o2n_mv = 1000 * (v(xdut.xf.xo2.g2) - v(xdut.vcm))
let fg70_o3p_mv = 1000 * (v(xdut.xf.xo3.g1) - v(xdut.vcm))
let fg70_o3n_mv = 1000 * (v(xdut.xf.xo3.g2) - v(xdut.lp))
let pre70_mv = 1000 * (v(xdut.pre) - v(xdut.vcm))
let in70_mv = 1000 * (v(in) - v(xdut.vcm))
echo "fg70_o1p_mv = $&fg70_o1p_mv"
echo "fg70_o1n_mv = $&fg70_o1n_mv"
echo "fg70_o2p_mv = $&fg70_o2p_mv"
echo "fg70_o2n_mv = $&fg70_o2n_mv"
echo "fg70_o3p_mv = $&fg70_o3p_mv"
echo "fg70_o3n_mv = $&fg70_o3n_mv"
echo "pre70_mv = $&pre70_mv"
echo "in70_mv = $&in70_mv"
.endc
.end
