* commonmode: K and offset as the input common mode moves after calibration

.param nclk = 1e6
.param tcm = 45u tstep = 50u a = 0.2 b = 0.2
* step levels: the reference at 0.9 V, the sweep from 0.7 to 1.2 V, then 0.9 V again
.param l1 = 0.9 l2 = 0.7 l3 = 0.75 l4 = 0.8 l5 = 0.825 l6 = 0.85 l7 = 0.875 l8 = 0.9 l9 = 0.925
+ l10 = 0.95 l11 = 0.975 l12 = 1 l13 = 1.1 l14 = 1.2 l15 = 0.9
.csparam tcm = {tcm}
.csparam tstep = {tstep}
.csparam a = {a}
.csparam b = {b}
.csparam t_inputs = {tcm}
.csparam l1 = {l1}
.csparam l2 = {l2}
.csparam l3 = {l3}
.csparam l4 = {l4}
.csparam l5 = {l5}
.csparam l6 = {l6}
.csparam l7 = {l7}
.csparam l8 = {l8}
.csparam l9 = {l9}
.csparam l10 = {l10}
.csparam l11 = {l11}
.csparam l12 = {l12}
.csparam l13 = {l13}
.csparam l14 = {l14}
.csparam l15 = {l15}
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* common mode: 0.9 V through calibration and step 1, then one level a step
vcm cm 0 pwl(0 {l1} {tcm+tstep} {l1} {tcm+tstep+0.5u} {l2} {tcm+2*tstep} {l2}
+ {tcm+2*tstep+0.5u} {l3} {tcm+3*tstep} {l3} {tcm+3*tstep+0.5u} {l4} {tcm+4*tstep} {l4}
+ {tcm+4*tstep+0.5u} {l5} {tcm+5*tstep} {l5} {tcm+5*tstep+0.5u} {l6} {tcm+6*tstep} {l6}
+ {tcm+6*tstep+0.5u} {l7} {tcm+7*tstep} {l7} {tcm+7*tstep+0.5u} {l8} {tcm+8*tstep} {l8}
+ {tcm+8*tstep+0.5u} {l9} {tcm+9*tstep} {l9} {tcm+9*tstep+0.5u} {l10} {tcm+10*tstep} {l10}
+ {tcm+10*tstep+0.5u} {l11} {tcm+11*tstep} {l11} {tcm+11*tstep+0.5u} {l12}
+ {tcm+12*tstep} {l12} {tcm+12*tstep+0.5u} {l13} {tcm+13*tstep} {l13}
+ {tcm+13*tstep+0.5u} {l14} {tcm+14*tstep} {l14} {tcm+14*tstep+0.5u} {l15})

* differential generators: zero for 10 us, then the four points, repeated every step
vg1 g1 0 pwl(0 0 10u 0 10.1u {a} 30u {a} 30.1u {-a} 49.9u {-a} 50u 0) r=0 td={tcm}
vg2 g2 0 pwl(0 0 10u 0 10.1u {b} 20u {b} 20.1u {-b} 30u {-b} 30.1u {b} 40u {b} 40.1u {-b}
+ 49.9u {-b} 50u 0) r=0 td={tcm}

* balanced drive about the common mode
bs1p s1p 0 v = v(cm) + v(g1)/2
bs1n s1n 0 v = v(cm) - v(g1)/2
bs2p s2p 0 v = v(cm) + v(g2)/2
bs2n s2n 0 v = v(cm) - v(g2)/2

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save vdd vout vref done rstg cm
+ @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xma2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xma2a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmb1b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmb1b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmb2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmb2b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmlx.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmlx.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmly.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmly.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmpao.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmpao.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmpbo.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmpbo.msky130_fd_pr__pfet_01v8[vdsat]
tran 5n 795u 0 20n
let vo = v(vout) - v(vref)
let vov = @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vth]

* headroom of the core's devices at OUTX and OUTY: Vds - Vdsat, magnitudes for the pFETs
let hm1 = abs(@m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xma1a.msky130_fd_pr__nfet_01v8[vdsat])
let hm2 = abs(@m.xdut.xcore.xma2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xma2a.msky130_fd_pr__nfet_01v8[vdsat])
let hm3 = abs(@m.xdut.xcore.xmb1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmb1b.msky130_fd_pr__nfet_01v8[vdsat])
let hm4 = abs(@m.xdut.xcore.xmb2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmb2b.msky130_fd_pr__nfet_01v8[vdsat])
let hm5 = abs(@m.xdut.xcore.xmlx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmlx.msky130_fd_pr__pfet_01v8[vdsat])
let hm6 = abs(@m.xdut.xcore.xmly.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmly.msky130_fd_pr__pfet_01v8[vdsat])
let hm7 = abs(@m.xdut.xcore.xmpao.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpao.msky130_fd_pr__pfet_01v8[vdsat])
let hm8 = abs(@m.xdut.xcore.xmpbo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpbo.msky130_fd_pr__pfet_01v8[vdsat])

* step by step: offset, overdrive, the four points and the headroom at each
let lv = vector(15)
let lv[0] = l1
let lv[1] = l2
let lv[2] = l3
let lv[3] = l4
let lv[4] = l5
let lv[5] = l6
let lv[6] = l7
let lv[7] = l8
let lv[8] = l9
let lv[9] = l10
let lv[10] = l11
let lv[11] = l12
let lv[12] = l13
let lv[13] = l14
let lv[14] = l15
let kv = vector(15)
let ov = vector(15)
let hv = vector(15)
let vv = vector(15)
let o = vector(4)
let s = 0
while s lt 15
  let t0 = tcm + tstep * s
  let ta = t0 + 5u
  let tb = t0 + 9.8u
  meas tran so avg vo from=$&ta to=$&tb
  meas tran sv find vov at=$&tb
  let ov[s] = so
  let vv[s] = sv
  let hr = 10
  let j = 0
  while j lt 4
    let p1 = t0 + 10u + 10u * (j + 1) - 0.2u
    let p0 = p1 - 3u
    meas tran op avg vo from=$&p0 to=$&p1
    let o[j] = op
    foreach n 1 2 3 4 5 6 7 8
      meas tran hp find hm$n at=$&p1
      let hr = min(hr, hp)
    end
    let j = j + 1
  end
  let kv[s] = (o[0] - o[1] - o[2] + o[3]) / (4 * a * b)
  let hv[s] = hr
  let s = s + 1
end

* report each step
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let i = $n - 1
  let cmv = lv[i]
  let kpv = kv[i]
  let kdp = 100 * (kv[i] / kv[0] - 1)
  let ofm = 1e3 * ov[i]
  let hdm = 1e3 * hv[i]
  let vom = 1e3 * vv[i]
  echo "cm_v_$n = $&cmv"
  echo "k_per_v_$n = $&kpv"
  echo "kdev_pct_$n = $&kdp"
  echo "offset_mv_$n = $&ofm"
  echo "headroom_mv_$n = $&hdm"
  echo "vov_mv_$n = $&vom"
end

* window: steps 2..14 rise from 0.7 to 1.2 V; walk both ways from the one at 0.9 V
let c = 0
let s = 1
while s lt 14
  if abs(lv[s] - lv[0]) lt 1u
    let c = s
  end
  let s = s + 1
end
if c eq 0
  echo "commonmode: no step of the sweep is at the calibration common mode"
  quit 1
end
let lo = c
while lo gt 1
  if abs(kv[lo - 1] / kv[0] - 1) gt 0.05
    break
  end
  let lo = lo - 1
end
let hi = c
while hi lt 13
  if abs(kv[hi + 1] / kv[0] - 1) gt 0.05
    break
  end
  let hi = hi + 1
end
let window_low_v = lv[lo]
let window_high_v = lv[hi]
print window_low_v window_high_v
.endc
.include $ROOT/benches/fsmdone.spice
.end
