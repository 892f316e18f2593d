* thd: distortion of dewtrim_multiplier with a 100 mV-peak 10 kHz sine on V1 and V2 = 200 mV
*
* Whole circuit; the specification judges this row on the extracted core: until the core is
* drawn, the core here is its schematic, and the figure says so (sign-off's "schematic").
* Supply ramp, calibration at common mode; V2 steps to +200 mV at 45 us; the sine on V1 starts
* at 50 us. VOUT - VREF is written to thd.txt (time, vo) from 55 us to 160 us; meas/thd.tcl
* takes the DFT over the whole periods from 60 us (one period) and prints thd_pct.

.param nclk = 1e6
.param vcm = 0.9
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

vs1p s1p 0 sin({vcm} 0.05 10k 50u)
vs1n s1n 0 sin({vcm} -0.05 10k 50u)
vs2p s2p 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm+0.1})
vs2n s2n 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm-0.1})

.include $ROOT/benches/harness.spice
.csparam t_inputs = 45u

.control
set num_threads=1
save vdd vout vref done rstg
tran 5n 160u 0 20n
linearize
let vo = v(vout) - v(vref)
set wr_vecnames
set wr_singlescale
wrdata thd.txt vo
.endc
.include $ROOT/benches/fsmdone.spice
.end
