* linearity: the K*V1*V2 surface of dewtrim_multiplier on a 9 x 9 grid, whole circuit
*
* Supply ramp, calibration at common mode, the clock running; the grid of benches/grid.spice
* from 45 us (after DONE). meas/surface.tcl fits K*V1*V2 + c0 on grid.txt and prints
* error_pct (largest error as % of the fitted full scale).

.param nclk = 1e6
.param tg = 45u tmax = 20n
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice
.include $ROOT/benches/grid.spice
.end
