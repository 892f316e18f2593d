* power: supply power after calibration, whole circuit

.param nclk = 1e6
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* hold the inputs at common mode with the clock running, the worst case for the buffers and the clock gate
vs1p s1p 0 0.9
vs1n s1n 0 0.9
vs2p s2p 0 0.9
vs2n s2n 0 0.9

.include $ROOT/benches/harness.spice
.csparam t_inputs = 45u

.control
set num_threads=1
save vdd done i(vsup) rstg
tran 5n 55u 0 20n

* average power and current over 45-55 us, after DONE
let p = -v(vdd) * i(vsup)
meas tran p_avg avg p from=45u to=55u
meas tran i_avg avg i(vsup) from=45u to=55u

* print the figures
let total_uw = 1e6 * p_avg
let idd_ua = -1e6 * i_avg
print total_uw idd_ua
.endc
.include $ROOT/benches/fsmdone.spice
.end
