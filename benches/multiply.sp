* multiply: K of dewtrim_multiplier from its four full-scale points, whole circuit on transistors
*
* Supply ramp, calibration with the inputs at common mode (0.9 V); the inputs move only after
* DONE (review R11). From 45 us, (V1, V2) = (+A,+B), (+A,-B), (-A,+B), (-A,-B), A = B = 200 mV,
* 10 us each, VOUT - VREF averaged over the last 3 us of each. Prints
*   out_pp_mv out_pm_mv out_mp_mv out_mm_mv   the four outputs (review R1: the sign chain)
*   k_per_v      (OUT_pp - OUT_pm - OUT_mp + OUT_mm) / (4 A B)
*   headroom_mv  smallest Vds - Vdsat over the four points of the core's devices at OUTX and
*                OUTY: squarer halves, diode loads, mirror outputs (review R2), from the transient

.param nclk = 1e6
.param a = 0.2 b = 0.2 vcm = 0.9
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* V1 = s1p - s1n: +A, +A, -A, -A; V2 = s2p - s2n: +B, -B, +B, -B (100 ns edges)
vs1p s1p 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm+a/2} 65u {vcm+a/2} 65.1u {vcm-a/2})
vs1n s1n 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm-a/2} 65u {vcm-a/2} 65.1u {vcm+a/2})
vs2p s2p 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm+b/2} 55u {vcm+b/2} 55.1u {vcm-b/2}
+ 65u {vcm-b/2} 65.1u {vcm+b/2} 75u {vcm+b/2} 75.1u {vcm-b/2})
vs2n s2n 0 pwl(0 {vcm} 45u {vcm} 45.1u {vcm-b/2} 55u {vcm-b/2} 55.1u {vcm+b/2}
+ 65u {vcm+b/2} 65.1u {vcm-b/2} 75u {vcm-b/2} 75.1u {vcm+b/2})

.include $ROOT/benches/harness.spice
.csparam t_inputs = 45u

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
let vo = v(vout) - v(vref)
meas tran o_pp avg vo from=52u to=55u
meas tran o_pm avg vo from=62u to=65u
meas tran o_mp avg vo from=72u to=75u
meas tran o_mm avg vo from=82u to=85u
let k_per_v = (o_pp - o_pm - o_mp + o_mm) / (4 * 0.2 * 0.2)
let out_pp_mv = 1e3 * o_pp
let out_pm_mv = 1e3 * o_pm
let out_mp_mv = 1e3 * o_mp
let out_mm_mv = 1e3 * o_mm
print out_pp_mv out_pm_mv out_mp_mv out_mm_mv k_per_v
* headroom: Vds - Vdsat (n) and |Vds| - |Vdsat| (p) at the end of each point
let hr = 10
foreach dev xma1a.msky130_fd_pr__nfet_01v8 xma2a.msky130_fd_pr__nfet_01v8 xmb1b.msky130_fd_pr__nfet_01v8 xmb2b.msky130_fd_pr__nfet_01v8 xmlx.msky130_fd_pr__pfet_01v8 xmly.msky130_fd_pr__pfet_01v8 xmpao.msky130_fd_pr__pfet_01v8 xmpbo.msky130_fd_pr__pfet_01v8
  let m = abs(@m.xdut.xcore.{$dev}[vds]) - abs(@m.xdut.xcore.{$dev}[vdsat])
  foreach tp 54.9u 64.9u 74.9u 84.9u
    meas tran hm find m at=$tp
    let hr = min(hr, hm)
  end
end
let headroom_mv = 1e3 * hr
print headroom_mv
.endc
.include $ROOT/benches/fsmdone.spice
.end
