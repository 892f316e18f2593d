* hold: offset drift over 1 ms with the clock stopped

* stop the clock after its 45th pulse (44.5 us, after DONE), inputs at common mode
.param nclk = 45

* apply the four points at the end of the millisecond, still with the clock stopped
.param t4 = 1.06m

* Lower gmin to 1e-15 S because ngspice's default 1e-12 S, larger than the kit's junction
* leakage, would hold the floating gates.
.option gmin=1e-15

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

.include $ROOT/benches/harness.spice
.csparam t_inputs = 44.5u

.control
set num_threads=1
save vdd vout vref done clk rstg
tran 10n 1.1m 0 0.5u

* average VOUT - VREF over 50-60 us and over 1.05-1.06 ms
let vo = v(vout) - v(vref)
meas tran vo_a avg vo from=50u to=60u
meas tran vo_b avg vo from=1.05m to=1.06m

* print the drift
let vo_start_mv = 1e3 * vo_a
let vo_end_mv = 1e3 * vo_b
let drift_mv = vo_end_mv - vo_start_mv
print vo_start_mv vo_end_mv drift_mv
.endc
.include $ROOT/benches/fourpoints.spice
.include $ROOT/benches/fsmdone.spice
.end
