* linearity: the K*V1*V2 surface on a 9 x 9 grid, whole circuit

.param nclk = 1e6

* start the grid after DONE, with the clock running
.param tg = 45u tmax = 20n

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice
.include $ROOT/benches/grid.spice
.end
