* holdlin: the K*V1*V2 surface at the end of the recalibration interval (second review, case 2)
*
* The gates have no DC path after DONE; junction leakage moves all four together. The IP is to
* be recalibrated within 1 ms at 85 C (the hold row). This deck checks the square law is still
* there at the end of that millisecond: supply ramp, calibration at common mode, the clock
* stops after its 45th pulse (after DONE), gmin = 1e-15 (as the hold bench), and the grid of
* benches/grid.spice starts at 1.06 ms. meas/surface.tcl prints error_pct on grid.txt.

.param nclk = 45
.param tg = 1.06m tmax = 0.1u
.option gmin=1e-15
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice
.include $ROOT/benches/grid.spice
.end
