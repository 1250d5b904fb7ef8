* dapple-band powerup: the whole channel with its controller from a supply ramp, test mode must stay off
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/mic.spice

* supply and reference ramp from zero in 1 ms
VDD vdd 0 pwl(0 0 1m {vdd})
IREF iref 0 pwl(0 0 1m 100n)

* static code 3'b011
RC0 vdd code0 1k
RC1 vdd code1 1k
RC2 0 code2 1k

* the clock starts once the supply is up, reset is released at 2 ms, key idle
.param tclk = {1 / 32768}
VCLK clk_s 0 pulse(0 {vdd} {1.5m} 1n 1n {tclk / 2 - 1n} {tclk})
RCLK clk_s clk 1k
VRST rst_s 0 pwl(0 0 2m 0 {2m + 1n} {vdd})
RRST rst_s rst_n 1k
VKEY key_s 0 0
RKEY key_s key 1k
VSIG sound 0 0

XDUT vdd 0 in out iref code0 code1 code2 clk rst_n key atest channel
XMIC in sound 0 mic
* n-well leakage of each floating-gate pair's middle node, an estimate for a
* 1.3 x 3.5 um well; the biquad's netlists leave these diodes out
XDW11 0 xdut.xa.xf.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW12 0 xdut.xa.xf.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW21 0 xdut.xa.xf.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW22 0 xdut.xa.xf.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW31 0 xdut.xa.xf.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW32 0 xdut.xa.xf.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
* drain junctions of the settle switches on each floating gate and middle
* well, kit diodes of the drawn drain (0.42 x 0.29 um), pfet drain to its
* well on vdd (spice/drain_diode.spice) and nfet drain to the substrate; the
* biquad's netlists leave them out
XDG11P xdut.xa.xf.xo1_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG11N 0 xdut.xa.xf.xo1_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG12P xdut.xa.xf.xo1_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG12N 0 xdut.xa.xf.xo1_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM11P xdut.xa.xf.xo1_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM11N 0 xdut.xa.xf.xo1_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM12P xdut.xa.xf.xo1_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM12N 0 xdut.xa.xf.xo1_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG21P xdut.xa.xf.xo2_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG21N 0 xdut.xa.xf.xo2_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG22P xdut.xa.xf.xo2_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG22N 0 xdut.xa.xf.xo2_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM21P xdut.xa.xf.xo2_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM21N 0 xdut.xa.xf.xo2_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM22P xdut.xa.xf.xo2_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM22N 0 xdut.xa.xf.xo2_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG31P xdut.xa.xf.xo3_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG31N 0 xdut.xa.xf.xo3_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG32P xdut.xa.xf.xo3_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG32N 0 xdut.xa.xf.xo3_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM31P xdut.xa.xf.xo3_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM31N 0 xdut.xa.xf.xo3_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM32P xdut.xa.xf.xo3_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM32N 0 xdut.xa.xf.xo3_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15 chgtol=1e-16

* the sparse solver loses the operating point of the pseudo-resistor nodes,
* whose conductances are ten decades below the rest of the matrix
.option klu

.control
tran 1u 4m 0 2u uic
meas tran test_en_max max v(xdut.test_en)
meas tran sel0_max max v(xdut.sel0)
meas tran sel1_max max v(xdut.sel1)
meas tran sel2_max max v(xdut.sel2)
meas tran sel3_max max v(xdut.sel3)
meas tran inj_rest avg v(xdut.inj) from=3.5m to=4m
meas tran supply avg v(vdd) from=3.5m to=4m
compose selects values $&sel0_max $&sel1_max $&sel2_max $&sel3_max
let sel_max = vecmax(selects)
let inj_rest_mv = 1000 * (inj_rest - supply / 2)
echo "test_en_max_v = $&test_en_max"
echo "sel_max_v = $&sel_max"
echo "inj_rest_mv = $&inj_rest_mv"
.endc
.end
