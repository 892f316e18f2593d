* harness.spice: the bench around dtm_top

* The including deck sets nclk (clock pulses sent, 1e6 to keep it running), drives the nodes
* s1p s1n s2p s2n from its own generators and defines the model dtm_cal_vlog.

* supply: the corner's vdd, 10 us ramp, 1 ohm source
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1

* reference current from the SoC, ramped with the supply, 100 Mohm source
* A plain deck's run can set iref_current (signoff sim --at iref_current=...), because the
* tool's .param comes after the deck and the last one wins.
.param iref_current = 1u
iref 0 irefs pwl(0 0 10u {iref_current})
rirefs irefs 0 100meg
rireff irefs iref 1k

* calibration clock, 1 MHz with 1 ns edges, first rising edge at 0.5 us; RST_N released at 11 us
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u {nclk})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 11u 0 11.001u {vdd})
rrst rsts rst_n 1k

* gain calibration mode, tied with the supply: a deck that sets gain_mode = 1 after this file
* calibrates K at power-up
.param gain_mode = 0
vgcal gcals 0 pwl(0 0 10u {gain_mode*vdd})
rgcal gcals gaincal 1k

* inputs through 1 kohm each
r1p s1p v1p 1k
r1n s1n v1n 1k
r2p s2p v2p 1k
r2n s2n v2n 1k

* the IP
xdut vdd 0 v1p v1n v2p v2n vout vref iref clk rst_n done
+ rstg trim5 trim4 trim3 trim2 trim1 trim0 cmpen q clkc gaincal dtm_top

* load: the SoC's 2 pF on VOUT
cload vout 0 2p
