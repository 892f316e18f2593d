* holdsine: drift of the mean output with correlated sines after calibration

* stop the clock after its 45th pulse (44.5 us, after DONE)
.param nclk = 45
.param vcm = 0.9

* Lower gmin to 1e-15 S because ngspice's default 1e-12 S would hold the floating gates.
.option gmin=1e-15

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* apply V1 = V2 = 200 mV-peak 10 kHz sines in phase from 50 us
* An off reset switch that conducted more on one half of the swing would charge its gate here
* and move the mean output, which is K*A^2/2 (about 200 mV).
vs1p s1p 0 sin({vcm} 0.1 10k 50u)
vs1n s1n 0 sin({vcm} -0.1 10k 50u)
vs2p s2p 0 sin({vcm} 0.1 10k 50u)
vs2n s2n 0 sin({vcm} -0.1 10k 50u)

.include $ROOT/benches/harness.spice
.csparam t_inputs = 44.5u

.control
set num_threads=1
save vdd vout vref done rstg
tran 10n 1.1m 0 0.5u

* average VOUT - VREF over whole periods at 100-200 us and at 1.0-1.1 ms
let vo = v(vout) - v(vref)
meas tran m_a avg vo from=100u to=200u
meas tran m_b avg vo from=1.0m to=1.1m

* print the drift
let mean_start_mv = 1e3 * m_a
let mean_end_mv = 1e3 * m_b
let drift_mv = mean_end_mv - mean_start_mv
print mean_start_mv mean_end_mv drift_mv
.endc
.include $ROOT/benches/fsmdone.spice
.end
