* multiply: K from the four full-scale points, whole circuit

.param nclk = 1e6

* start the four points after DONE
.param t4 = 45u

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

.include $ROOT/benches/harness.spice
.csparam t_inputs = {t4}

.control
set num_threads=1
save vdd vout vref done rstg
tran 5n 85u 0 20n

.endc
.include $ROOT/benches/fourpoints.spice
.include $ROOT/benches/fsmdone.spice
.end
