* model_core: the core with its bias and DAC on a 9 x 9 grid of V1 and V2

* Hold the gates in reset for 5 us at common mode, then step V1 through nine levels of 18 us
* and V2 through the same nine levels of 2 us within each. A DC sweep cannot serve, because
* the gates have no DC path once the reset is released.
.param vcm = 0.9 fs = 0.2 tr = 5u
.csparam tr = {tr}
.csparam tstop = {tr + 162u}

* supply, reference current and the reset
vsup vdd 0 {vdd}
iref 0 iref 1u
vrstg rstg 0 pwl(0 {vdd} {tr - 10n} {vdd} {tr} 0)

* trim at the reset code 100000 with DONE high, as after calibration
vt5 t5 0 {vdd}
vt0 t0 0 0
vdone done 0 {vdd}

* the grid's two level generators
vg1 g1 0 pwl(0 0 0.05u {-fs} 18u {-fs} 18.05u {-0.75*fs} 36u {-0.75*fs} 36.05u {-0.5*fs}
+ 54u {-0.5*fs} 54.05u {-0.25*fs} 72u {-0.25*fs} 72.05u 0 90u 0 90.05u {0.25*fs}
+ 108u {0.25*fs} 108.05u {0.5*fs} 126u {0.5*fs} 126.05u {0.75*fs} 144u {0.75*fs}
+ 144.05u {fs} 170u {fs}) td={tr}
vg2 g2 0 pwl(0 0 0.05u {-fs} 2u {-fs} 2.05u {-0.75*fs} 4u {-0.75*fs} 4.05u {-0.5*fs}
+ 6u {-0.5*fs} 6.05u {-0.25*fs} 8u {-0.25*fs} 8.05u 0 10u 0 10.05u {0.25*fs}
+ 12u {0.25*fs} 12.05u {0.5*fs} 14u {0.5*fs} 14.05u {0.75*fs} 16u {0.75*fs}
+ 16.05u {fs} 17.95u {fs} 18u 0) td={tr} r=0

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
xbias vdd 0 iref vg nb nbd nba pb vref dtm_bias
xcore vdd 0 v1p v1n v2p v2n vg nb rstg outx outy dtm_core
xdac  vdd 0 nbd t5 t0 t0 t0 t0 t0 done outx outy dtm_dac

.control
set num_threads=1
save g1 g2 outx outy
tran 5n $&tstop 0 20n

* average each point over its last 0.5 us
let vd = v(outx) - v(outy)
let vc = (v(outx) + v(outy)) / 2
let v1 = vector(81)
let v2 = vector(81)
let vo = vector(81)
let i = 0
while i lt 81
  let t_end = tr + 2u * (i + 1) - 0.05u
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
let t_end = tr + 2u * 41 - 0.05u
let t_start = t_end - 0.5u
meas tran core_cm avg vc from=$&t_start to=$&t_end
print core_cm

* write coregrid.txt (point v1 v2 vo, volts)
setplot new
let point = vector(81)
let v1 = tran1.v1
let v2 = tran1.v2
let vo = tran1.vo
set wr_vecnames
set wr_singlescale
wrdata coregrid.txt v1 v2 vo
.endc
.end
