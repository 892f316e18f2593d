* nullsign: sign and size of the gain null with the test levels and I_R on

* The analog chain runs without the FSM: the core held in reset, the level generator on, the
* offset DAC at its reset code with HALF high, 2 pF on VOUT. The test and I_R go on at t1, and
* the gain code steps from 6 below to 6 above its mid code at t2.
.param vcm = 0.9 t1 = 30u t2 = 45u
.csparam t1 = {t1}
.csparam t2 = {t2}

* supply and IREF ramped over 10 us, reset and generator held on from the supply
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
iref 0 irefs pwl(0 0 10u 1u)
rirefs irefs 0 100meg
rireff irefs iref 1k
vrstg rstgs 0 pwl(0 0 10u {vdd})
rrstg rstgs rstg 1k
vgen gens 0 pwl(0 0 10u {vdd})
rgen gens gen 1k
vgtest gtests 0 pwl(0 0 {t1} 0 {t1+1n} {vdd})
rgtest gtests gtest 1k
rgir gtests gir 1k
vcm1 cms 0 {vcm}
rcm cms cm 1k

* offset DAC at 100000 with its half unit in
vhalf half 0 {vdd}
vt5 t5 0 {vdd}

* gain code 100000, then 011010 (26) from t1 and 100110 (38) from t2, GHALF high
vg5 g5 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1n} 0 {t2} 0 {t2+1n} {vdd})
vg4 g4 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t2} {vdd} {t2+1n} 0)
vg3 g3 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t2} {vdd} {t2+1n} 0)
vg2 g2 0 pwl(0 0 {t2} 0 {t2+1n} {vdd})
vg1 g1 0 pwl(0 0 {t1} 0 {t1+1n} {vdd})
vghalf ghalf 0 pwl(0 0 10u {vdd})

* the analog blocks of dtm_top
xbias  vdd 0 iref vg nb nbd pb vref dtm_bias
xcore  vdd 0 cm cm cm cm vg nb rstg outx outy ra1 ra2 dtm_core
xdac   vdd 0 nbd t5 0 0 0 0 0 half outx outy dtm_dac
xota   vdd 0 outx outy tap vrefd pb vout dtm_ota
xrnet  vout tap vref vrefd 0 g5 g4 g3 g2 g1 0 ghalf dtm_rnet
xgtest vdd 0 iref pb vg gen gtest 0 gir ra1 ra2 tap vdd dtm_gtest
xcomp  vdd 0 vout vref 0 q dtm_comp
cload  vout 0 2p

.control
set num_threads=1
save vout vref
tran 5n 60u 0 20n

* average VOUT - VREF over the last 3 us of each phase
let vo = v(vout) - v(vref)
let t_a = t1 - 3u
let t_b = t2 - 3u
let t_c = 60u - 3u
meas tran vo_off avg vo from=$&t_a to=$&t1
meas tran vo_lo avg vo from=$&t_b to=$&t2
meas tran vo_hi avg vo from=$&t_c to=60u

* print the output at each code against the output with the test off
let null_below_mv = 1e3 * (vo_lo - vo_off)
let null_above_mv = 1e3 * (vo_hi - vo_off)
let offset_mv = 1e3 * vo_off
print offset_mv null_below_mv null_above_mv
.endc
.end
