* harness.spice: the bench around dtm_top shared by the whole-circuit decks (included after the
* deck's own parameters and input sources).
*
* The deck defines, before including this file:
*   .param nclk = N        clock pulses sent (the clock stops after the Nth; 1e6 for "running")
*   sources from 0 to the nodes s1p s1n s2p s2n (the signal generators of V1 and V2)
*   .model dtm_cal_vlog d_cosim ...   the calibration FSM (see dtm_top)
*
* As every bench of the project (architecture, Benches): a 10 us supply ramp from 0, RST_N low
* through the ramp and released at 11 us, a 1 MHz clock with 1 ns edges (first rising edge at
* 0.5 us), every source through 1 kohm, 2 pF on VOUT, IREF 1 uA from a source of 100 Mohm.

* supply (the corner's {vdd}), 10 us ramp; the supply's own resistance 1 ohm
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1

* reference current from the SoC, ramped with the supply
iref 0 irefs pwl(0 0 10u 1u)
rirefs irefs 0 100meg
rireff irefs iref 1k

* calibration clock and power-on reset
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u {nclk})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 11u 0 11.001u {vdd})
rrst rsts rst_n 1k

* inputs: the deck's generators through 1 kohm each
r1p s1p v1p 1k
r1n s1n v1n 1k
r2p s2p v2p 1k
r2n s2n v2n 1k

* the IP
xdut vdd 0 v1p v1n v2p v2n vout vref iref clk rst_n done
+ rstg trim5 trim4 trim3 trim2 trim1 trim0 cmpen q clkc dtm_top

* load: the SoC's 2 pF on VOUT
cload vout 0 2p
