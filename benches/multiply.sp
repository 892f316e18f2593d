* multiply: K of dewtrim_multiplier from its four full-scale points, whole circuit on transistors
*
* Supply ramp, calibration with the inputs at common mode (0.9 V); the inputs move only after
* DONE (review R11). From 45 us, the four full-scale points of benches/fourpoints.spice,
* which prints the four outputs (review R1: the sign chain) and k_per_v. This deck prints
*   headroom_mv  smallest Vds - Vdsat over the four points of the core's devices at OUTX and
*                OUTY: squarer halves, diode loads, mirror outputs (review R2), from the transient

.param nclk = 1e6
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
* headroom: Vds - Vdsat (n) and |Vds| - |Vdsat| (p) at the end of each point
let hr = 10
foreach dev xma1a.msky130_fd_pr__nfet_01v8 xma2a.msky130_fd_pr__nfet_01v8 xmb1b.msky130_fd_pr__nfet_01v8 xmb2b.msky130_fd_pr__nfet_01v8 xmlx.msky130_fd_pr__pfet_01v8 xmly.msky130_fd_pr__pfet_01v8 xmpao.msky130_fd_pr__pfet_01v8 xmpbo.msky130_fd_pr__pfet_01v8
  let m = abs(@m.xdut.xcore.{$dev}[vds]) - abs(@m.xdut.xcore.{$dev}[vdsat])
  foreach i 1 2 3 4
    let tp = t4 + 10u * $i - 0.1u
    meas tran hm find m at=$&tp
    let hr = min(hr, hm)
  end
end
let headroom_mv = 1e3 * hr
print headroom_mv
.endc
.include $ROOT/benches/fourpoints.spice
.include $ROOT/benches/fsmdone.spice
.end
