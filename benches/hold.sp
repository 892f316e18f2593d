* hold: offset drift of dewtrim_multiplier over 1 ms with the clock stopped after calibration
*
* Supply ramp, calibration at common mode, the clock stops after its 45th pulse (44.5 us,
* after DONE); the inputs stay at common mode. gmin = 1e-15 so that ngspice's own conductance
* (1e-12 S by default, larger than the kit's junction leakage) holds no gate (review R7).
* Prints
*   vo_start_mv  VOUT - VREF averaged over 50-60 us
*   vo_end_mv    VOUT - VREF averaged over 1.05-1.06 ms
*   drift_mv     vo_end_mv - vo_start_mv
* The hold bench (benches/hold.tcl) runs this deck twice: as it is, and with one extra kit
* diode the size of a reset switch's floating-side junction on one squarer gate (the stress
* case of architecture, Budgets: Hold), and reports the worse drift.

.param nclk = 45
.option gmin=1e-15
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

vs1p s1p 0 0.9
vs1n s1n 0 0.9
vs2p s2p 0 0.9
vs2n s2n 0 0.9

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save vdd vout vref done clk
tran 10n 1.06m 0 0.5u
let vh = vdd[length(vdd)-1] / 2
let vo = v(vout) - v(vref)
meas tran t_done when v(done)=vh rise=1
if t_done lt 11u
  echo "hold: DONE did not rise"
  quit 1
end
if t_done gt 44u
  echo "hold: DONE rose after the clock stopped"
  quit 1
end
meas tran vo_a avg vo from=50u to=60u
meas tran vo_b avg vo from=1.05m to=1.06m
let vo_start_mv = 1e3 * vo_a
let vo_end_mv = 1e3 * vo_b
let drift_mv = vo_end_mv - vo_start_mv
print vo_start_mv vo_end_mv drift_mv
.endc
.end
