* dapple-band idle: supply current with the clock running and test mode off
.include $ROOT/benches/fixture.spice
VKEY key_s 0 0
VSIG sound 0 dc 0

.control
* reset is released after three clocks; average over whole clock periods
let tclk = 1 / 32768
let tfrom = 8 * tclk
let tto = 40 * tclk
set tfrom = $&tfrom
set tto = $&tto
tran 1u $tto 0 2u
meas tran supply avg i(vdd) from=$tfrom to=$tto
* IREF is an ideal 100 nA sink fed from vdd through the bias diode: the
* reference itself is excluded
let idd_ua = 1e6 * (-supply) - 0.1
let total_ua = 1e6 * (-supply)
echo "total_ua = $&total_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
