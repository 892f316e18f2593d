* headroom: saturation margin at OUTX and OUTY over the four full-scale points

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
+ @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xma2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xma2a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmb1b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmb1b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmb2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmb2b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmlx.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmlx.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmly.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmly.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmpao.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmpao.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmpbo.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmpbo.msky130_fd_pr__pfet_01v8[vdsat]
tran 5n 85u 0 20n

* find the least headroom at OUTX and OUTY over the four points
* The devices are the squarer halves, the diode loads and the mirror outputs. Headroom is
* Vds - Vdsat, taken in magnitude for the pfets, at the end of each point.
let headroom = 10
foreach dev xma1a.msky130_fd_pr__nfet_01v8 xma2a.msky130_fd_pr__nfet_01v8 xmb1b.msky130_fd_pr__nfet_01v8 xmb2b.msky130_fd_pr__nfet_01v8 xmlx.msky130_fd_pr__pfet_01v8 xmly.msky130_fd_pr__pfet_01v8 xmpao.msky130_fd_pr__pfet_01v8 xmpbo.msky130_fd_pr__pfet_01v8
  let margin = abs(@m.xdut.xcore.{$dev}[vds]) - abs(@m.xdut.xcore.{$dev}[vdsat])
  foreach i 1 2 3 4
    let t_point = t4 + 10u * $i - 0.1u
    meas tran hm find margin at=$&t_point
    let headroom = min(headroom, hm)
  end
end

* print the figure
let headroom_mv = 1e3 * headroom
print headroom_mv
.endc
.include $ROOT/benches/fourpoints.spice
.include $ROOT/benches/fsmdone.spice
.end
