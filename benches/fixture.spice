* channel with microphone, reference, static code, clock and reset
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/mic.spice

VDD vdd 0 {vdd}
IREF iref 0 100n

* static code 3'b011
VC0 code0_s 0 {vdd}
VC1 code1_s 0 {vdd}
VC2 code2_s 0 0
RC0 code0_s code0 1k
RC1 code1_s code1 1k
RC2 code2_s code2 1k

* clock, reset and key through 1 kohm with 5 ns edges
.param tclk = {1 / 32768}
VCLK clk_s 0 pulse(0 {vdd} {tclk / 2} 5n 5n {tclk / 2 - 5n} {tclk})
RCLK clk_s clk 1k
VRST rst_s 0 pwl(0 0 {3 * tclk} 0 {3 * tclk + 5n} {vdd})
RRST rst_s rst_n 1k
RKEY key_s key 1k

XDUT vdd 0 in out iref code0 code1 code2 clk rst_n key atest channel
XMIC in sound 0 mic
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15
