* holdlin: the K*V1*V2 surface after 1 ms of hold

* stop the clock after its 45th pulse, after DONE
.param nclk = 45

* start the grid at the end of the recalibration interval
.param tg = 1.06m tmax = 0.1u

* Lower gmin to 1e-15 S because ngspice's default 1e-12 S would hold the floating gates.
.option gmin=1e-15

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice
.include $ROOT/benches/grid.spice
.end
