* bandwidth: -3 dB bandwidth from V1 to the output, V2 = 200 mV

.param nclk = 1e6
.param vcm = 0.9
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* stack seven 10 mV tones from 0.1 to 6 MHz on V1 from 50 us, all multiples of 100 kHz, with spread phases
vt1 gt1 0   sin(0 0.01 100k 50u 0 0)
vt2 gt2 gt1 sin(0 0.01 500k 50u 0 71)
vt3 gt3 gt2 sin(0 0.01 1meg 50u 0 143)
vt4 gt4 gt3 sin(0 0.01 2meg 50u 0 214)
vt5 gt5 gt4 sin(0 0.01 3meg 50u 0 286)
vt6 gt6 gt5 sin(0 0.01 4meg 50u 0 17)
vt7 gt  gt6 sin(0 0.01 6meg 50u 0 89)
bs1p s1p 0 v = {vcm} + v(gt)/2
bs1n s1n 0 v = {vcm} - v(gt)/2

* step V2 to +200 mV at 45 us
vs2p s2p 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm+0.1})
vs2n s2n 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm-0.1})

.include $ROOT/benches/harness.spice
.csparam t_inputs = 45u

.control
set num_threads=1
save vdd vout vref done v1p v1n rstg
tran 2n 70u 0 5n

* write tones.txt (time, V1 at the pins, VOUT - VREF) for meas/tones.tcl
* meas/tones.tcl takes one 10 us period of 100 kHz from 60 us and finds the -3 dB point
* against the gain at 100 kHz.
linearize
let v1 = v(v1p) - v(v1n)
let vo = v(vout) - v(vref)
set wr_vecnames
set wr_singlescale
wrdata tones.txt v1 vo
.endc
.include $ROOT/benches/fsmdone.spice
.end
