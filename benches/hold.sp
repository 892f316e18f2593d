* hold: offset drift of dewtrim_multiplier over 1 ms with the clock stopped after calibration
*
* Supply ramp, calibration at common mode, the clock stops after its 45th pulse (44.5 us,
* after DONE); the inputs stay at common mode. gmin = 1e-15 so that ngspice's own conductance
* (1e-12 S by default, larger than the kit's junction leakage) holds no gate (review R7).
* Prints
*   vo_start_mv  VOUT - VREF averaged over 50-60 us
*   vo_end_mv    VOUT - VREF averaged over 1.05-1.06 ms
*   drift_mv     vo_end_mv - vo_start_mv
*   k_per_v      K from the four full-scale points of benches/fourpoints.spice applied after
*                the millisecond (from 1.06 ms), still with the clock stopped: the gain at the
*                end of the recalibration interval (second review, case 2)
* The hold bench (benches/hold.tcl) runs this deck twice: as it is, and with one extra kit
* diode the size of a reset switch's floating-side junction on one squarer gate (the stress
* case of architecture, Budgets: Hold), and reports the worse drift.

.param nclk = 45
.param t4 = 1.06m
.option gmin=1e-15
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

.include $ROOT/benches/harness.spice
.csparam t_inputs = 44.5u

.control
set num_threads=1
save vdd vout vref done clk rstg
tran 10n 1.1m 0 0.5u
let vo = v(vout) - v(vref)
meas tran vo_a avg vo from=50u to=60u
meas tran vo_b avg vo from=1.05m to=1.06m
let vo_start_mv = 1e3 * vo_a
let vo_end_mv = 1e3 * vo_b
let drift_mv = vo_end_mv - vo_start_mv
print vo_start_mv vo_end_mv drift_mv
.endc
.include $ROOT/benches/fourpoints.spice
.include $ROOT/benches/fsmdone.spice
.end
