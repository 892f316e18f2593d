* recalibrated: K and offset after calibration at another input common mode

.param nclk = 1e6
.param t4 = 45u a = 0.2 b = 0.2
.csparam t4 = {t4}
.csparam a = {a}
.csparam b = {b}
.csparam t_inputs = {t4}
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* set vcal with the run (signoff sim --at vcal=...), since the deck holds no default
* V1 = s1p - s1n: +A, +A, -A, -A; V2 = s2p - s2n: +B, -B, +B, -B
vs1p s1p 0 pwl(0 {vcal} {t4} {vcal} {t4+0.1u} {vcal+a/2} {t4+20u} {vcal+a/2} {t4+20.1u} {vcal-a/2})
vs1n s1n 0 pwl(0 {vcal} {t4} {vcal} {t4+0.1u} {vcal-a/2} {t4+20u} {vcal-a/2} {t4+20.1u} {vcal+a/2})
vs2p s2p 0 pwl(0 {vcal} {t4} {vcal} {t4+0.1u} {vcal+b/2} {t4+10u} {vcal+b/2} {t4+10.1u} {vcal-b/2}
+ {t4+20u} {vcal-b/2} {t4+20.1u} {vcal+b/2} {t4+30u} {vcal+b/2} {t4+30.1u} {vcal-b/2})
vs2n s2n 0 pwl(0 {vcal} {t4} {vcal} {t4+0.1u} {vcal-b/2} {t4+10u} {vcal-b/2} {t4+10.1u} {vcal+b/2}
+ {t4+20u} {vcal+b/2} {t4+20.1u} {vcal-b/2} {t4+30u} {vcal-b/2} {t4+30.1u} {vcal+b/2})

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save vdd vout vref done rstg
+ @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vth]
tran 5n 85u 0 20n
let vo = v(vout) - v(vref)

* offset and overdrive before the points
meas tran vo0 avg vo from=40u to=44.8u
meas tran vgs0 find @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vgs] at=44.8u
meas tran vth0 find @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vth] at=44.8u

* the four points
let o = vector(4)
let i = 0
while i lt 4
  let p1 = t4 + 10u * (i + 1)
  let p0 = p1 - 3u
  meas tran op avg vo from=$&p0 to=$&p1
  let o[i] = op
  let i = i + 1
end
let k_per_v = (o[0] - o[1] - o[2] + o[3]) / (4 * a * b)
let offset_mv = 1e3 * vo0
let vov_mv = 1e3 * (vgs0 - vth0)
print offset_mv k_per_v vov_mv
.endc
.include $ROOT/benches/fsmdone.spice
.end
