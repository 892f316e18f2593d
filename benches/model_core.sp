* model_core: the core with its bias and DAC on a grid of V1 and V2

* Hold the gates in reset for 5 us at common mode, then step V1 slowly and V2 quickly through
* their levels, 2 us a point. A DC sweep cannot serve, because the gates have no DC path once
* the reset is released. The command bench sets points and adds the level generators vg1 and
* vg2 (nodes g1 and g2, delayed by tr).
.param vcm = 0.9 tr = 5u dwell = 2u
.csparam tr = {tr}
.csparam dwell = {dwell}
.csparam points = {points}
.csparam tstop = {tr + points * dwell}

* supply, reference current and the reset
vsup vdd 0 {vdd}
iref 0 iref 1u
vrstg rstg 0 pwl(0 {vdd} {tr - 10n} {vdd} {tr} 0)

* trim at the reset code 100000 with DONE high, as after calibration
vt5 t5 0 {vdd}
vt0 t0 0 0
vdone done 0 {vdd}

* drive the core's inputs differentially about the common mode, through 1 kohm each
vcm cm 0 {vcm}
es1p s1p cm g1 0 0.5
es1n s1n cm g1 0 -0.5
es2p s2p cm g2 0 0.5
es2n s2n cm g2 0 -0.5
r1p s1p v1p 1k
r1n s1n v1n 1k
r2p s2p v2p 1k
r2n s2n v2n 1k

* the blocks, wired as in dtm_top
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xcore vdd 0 v1p v1n v2p v2n vg nb rstg outx outy vg vg dtm_core
xdac  vdd 0 nbd t5 t0 t0 t0 t0 t0 done outx outy dtm_dac

.control
set num_threads=1
save g1 g2 outx outy
tran 5n $&tstop 0 20n

* average each point over its last 0.5 us
let vd = v(outx) - v(outy)
let vc = (v(outx) + v(outy)) / 2
let v1 = vector(points)
let v2 = vector(points)
let vo = vector(points)
let i = 0
while i lt points
  let t_end = tr + dwell * (i + 1) - 0.05u
  let t_start = t_end - 0.5u
  meas tran pv1 find v(g1) at=$&t_end
  meas tran pv2 find v(g2) at=$&t_end
  meas tran pvd avg vd from=$&t_start to=$&t_end
  let v1[i] = pv1
  let v2[i] = pv2
  let vo[i] = pvd
  let i = i + 1
end

* print the outputs' common mode at the centre point for the amplifier's bench
let t_end = tr + dwell * (points + 1) / 2 - 0.05u
let t_start = t_end - 0.5u
meas tran core_cm avg vc from=$&t_start to=$&t_end
print core_cm

* write coregrid.txt (point v1 v2 vo, volts)
let count = points
setplot new
let point = vector(tran1.count)
let v1 = tran1.v1
let v2 = tran1.v2
let vo = tran1.vo
set wr_vecnames
set wr_singlescale
wrdata coregrid.txt v1 v2 vo
.endc
.end
