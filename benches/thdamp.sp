* thdamp: distortion against the amplitude of the 10 kHz sine on V1, V2 = 200 mV

.param nclk = 1e6
.param vcm = 0.9
* set amp, the peak of V1, with the run (signoff sim --at amp=...), since the deck holds no default
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* step V2 to +200 mV at 45 us and start the sine on V1 at 50 us
vs1p s1p 0 sin({vcm} {amp/2} 10k 50u)
vs1n s1n 0 sin({vcm} {-amp/2} 10k 50u)
vs2p s2p 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm+0.1})
vs2n s2n 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm-0.1})

.include $ROOT/benches/harness.spice
.csparam t_inputs = 45u

.control
set num_threads=1
save vdd vout vref done rstg
tran 5n 160u 0 20n

* write thd.txt (time, vo) for meas/thd.tcl, which takes whole periods from 60 us
linearize
let vo = v(vout) - v(vref)
set wr_vecnames
set wr_singlescale
wrdata thd.txt vo
.endc
.include $ROOT/benches/fsmdone.spice
.end
