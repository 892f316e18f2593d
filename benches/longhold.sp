* longhold: the gates' droop and the offset drift over a long hold, clock stopped after DONE

* The including command sets tlong, the length of the run, and tmax, its largest time step.
* stop the clock after its 45th pulse (44.5 us, after DONE), inputs at common mode
.param nclk = 45

* Lower gmin to 1e-15 S because ngspice's default 1e-12 S, larger than the kit's junction
* leakage, would hold the floating gates.
.option gmin=1e-15

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

vs1p s1p 0 0.9
vs1n s1n 0 0.9
vs2p s2p 0 0.9
vs2n s2n 0 0.9

.include $ROOT/benches/harness.spice
.csparam t_inputs = 44.5u
.csparam tlong = {tlong}
.csparam tmax = {tmax}

.control
set num_threads=1
save vdd vout vref done rstg xdut.outx xdut.xcore.ga1 xdut.xcore.ga2 xdut.xcore.gb1 xdut.xcore.gb2
tran 10n $&tlong 0 $&tmax

* drift of VOUT - VREF from its average over 50-60 us
let vo = v(vout) - v(vref)
meas tran vo_a avg vo from=50u to=60u
let drift = abs(vo - vo_a)
meas tran drift_max max drift from=60u to=$&tlong
let t_drift = 0
if drift_max gt 5m
  meas tran t_drift when drift=5m cross=1 from=60u
end

* find DONE
let vh = vdd[length(vdd) - 1] / 2
meas tran t_done when v(done)=vh rise=1

* drain voltage of the squarers on OUTX after DONE
meas tran vdrain_v avg v(xdut.outx) from=50u to=60u

* print the figures
let drift_max_mv = 1e3 * drift_max
let t_drift_s = t_drift
let t_done_s = t_done
let vga1_end_v = v(xdut.xcore.ga1)[length(time) - 1]
print drift_max_mv t_drift_s t_done_s vga1_end_v vdrain_v

* write the gates and the output for the strong-inversion search
set wr_singlescale
set wr_vecnames
wrdata longhold.txt v(xdut.xcore.ga1) v(xdut.xcore.ga2) v(xdut.xcore.gb1) v(xdut.xcore.gb2) vo
.endc
.include $ROOT/benches/fsmdone.spice
.end
