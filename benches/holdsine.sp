* holdsine: drift of the mean output with correlated sines on both inputs after calibration
*
* The design review's case "off reset switches rectify correlated inputs" (issue 4, case 1):
* an off switch whose channel conducts more on one half of the gate's swing charges the gate
* and moves the offset. The reset switches' gates sit at VSS when off, so their channels carry
* nothing at full swing. This bench shows it: supply ramp, calibration at common mode, the
* clock stops after its 45th pulse (after DONE); from 50 us V1 = V2 = 200 mV-peak 10 kHz sine
* (in phase). The mean of VOUT - VREF over a whole period is K*A^2/2 (about 200 mV); prints
*   mean_start_mv  mean over 100-200 us
*   mean_end_mv    mean over 1.0-1.1 ms
*   drift_mv       mean_end_mv - mean_start_mv
* gmin = 1e-15, as in the hold bench.

.param nclk = 45
.param vcm = 0.9
.option gmin=1e-15
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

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
let vo = v(vout) - v(vref)
meas tran m_a avg vo from=100u to=200u
meas tran m_b avg vo from=1.0m to=1.1m
let mean_start_mv = 1e3 * m_a
let mean_end_mv = 1e3 * m_b
let drift_mv = mean_end_mv - mean_start_mv
print mean_start_mv mean_end_mv drift_mv
.endc
.include $ROOT/benches/fsmdone.spice
.end
