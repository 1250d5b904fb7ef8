* dapple-band long tone: 300 ms of 25, 40 and 60 mV peak at f0 on the analog path, from the operating point
.include $ROOT/benches/rest.spice
VSIG sound 0 dc 0 ac 1 sin(0 0 1k)

* largest step as a fraction of the period; ngspice loses charge on the
* floating gates in proportion to the step, and period/1024 keeps the THD
* within about 6% of the zero-step figure (make long-tone runs its mismatch
* samples at period/256)
.param divisor = 1024
.csparam divisor = {divisor}

.control
set wr_singlescale

* f0 and the microphone divider, as in the tran bench
ac dec 400 200 5k
let gain = mag(v(out) / v(in))
let slope = deriv(gain)
meas ac fpeak when slope=0
let divider = mag(v(in) / v(sound))
meas ac kin find divider at=fpeak
let fsig = fpeak
let tstep = 1 / (divisor * fpeak)
let tstop = 0.3
let amp25 = 0.025 / kin
let amp40 = 0.040 / kin
let amp60 = 0.060 / kin
echo "fsig_hz = $&fsig"
set fsig = $&fsig
set tstep = $&tstep
set tstop = $&tstop
set amp25 = $&amp25
set amp40 = $&amp40
set amp60 = $&amp60

* every node that only a pseudo-resistor holds, after in, out and pre
set nodes = ( in out xdut.pre xdut.x xdut.vcmf xdut.xf.xo1_g1 xdut.xf.xo1_g2 xdut.xf.xo2_g1 xdut.xf.xo2_g2 xdut.xf.xo3_g1 xdut.xf.xo3_g2 xdut.vcm xdut.lp )

save $nodes
alter @vsig[sin] = [ 0 $amp25 $fsig ]
tran $tstep $tstop 0 $tstep
linearize $nodes
wrdata long25.txt $nodes

reset
save $nodes
alter @vsig[sin] = [ 0 $amp40 $fsig ]
tran $tstep $tstop 0 $tstep
linearize $nodes
wrdata long40.txt $nodes

reset
save $nodes
alter @vsig[sin] = [ 0 $amp60 $fsig ]
tran $tstep $tstop 0 $tstep
linearize $nodes
wrdata long60.txt $nodes
.endc
.end
