* core_thd: distortion of the drawn core alone

.param vcm = 0.9
.include $ROOT/build/xschem/dtm_bias.spice
.include $ROOT/build/xschem/dtm_dac.spice
.include $ROOT/build/xschem/dtm_ota.spice
.include $ROOT/build/xschem/dtm_rnet.spice

* supply, 10 us ramp, 1 ohm source
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1

* reference current from the SoC, as the whole-circuit harness feeds it
iref 0 irefs pwl(0 0 10u 1u)
rirefs irefs 0 100meg
rireff irefs iref 1k

* core reset: high with the supply, released after the ramp with a 1 ns edge
vrstg rstgs 0 pwl(0 0 10u {vdd} 24u {vdd} 24.001u 0)
rrstg rstgs rstg 1k

* inputs through 1 kohm each: V1 balanced sine, V2 a balanced step
vs1p s1p 0 sin({vcm} 0.05 10k 35u)
vs1n s1n 0 sin({vcm} -0.05 10k 35u)
vs2p s2p 0 pwl(0 {vcm} 30u {vcm} 30.1u {vcm+0.1})
vs2n s2n 0 pwl(0 {vcm} 30u {vcm} 30.1u {vcm-0.1})
r1p s1p v1p 1k
r1n s1n v1n 1k
r2p s2p v2p 1k
r2n s2n v2n 1k

* the core and its neighbours, wired as in dtm_top
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xcore vdd 0 v1p v1n v2p v2n vg nb rstg outx outy vg vg dtm_core
xdac  vdd 0 nbd vdd 0 0 0 0 0 0 outx outy dtm_dac
xota  vdd 0 outx outy tap vrefd pb vout dtm_ota
xrnet vout tap vref vrefd 0 vdd 0 0 0 0 0 vdd dtm_rnet
cload vout 0 2p

.control
set num_threads=1
save vdd rstg outx outy vout vref
tran 5n 145u 0 20n

* check the reset was released and the core sits in its working range before the sine
let vdd_end = vdd[length(vdd)-1]
meas tran rstg_max max v(rstg) from=25u to=145u
meas tran outx_dc avg v(outx) from=32u to=35u
meas tran outy_dc avg v(outy) from=32u to=35u
if rstg_max gt 0.1
  echo "core_thd: RSTG did not stay released"
  quit 1
end
let vlow = 0.2
let vhigh = vdd_end - 0.2
if outx_dc lt vlow
  echo "core_thd: OUTX below the core's working range before the sine"
  quit 1
end
if outx_dc gt vhigh
  echo "core_thd: OUTX above the core's working range before the sine"
  quit 1
end
if outy_dc lt vlow
  echo "core_thd: OUTY below the core's working range before the sine"
  quit 1
end
if outy_dc gt vhigh
  echo "core_thd: OUTY above the core's working range before the sine"
  quit 1
end
print outx_dc outy_dc

* write OUTX - OUTY from 35 us; meas/thd.tcl takes whole periods from 45 us
linearize outx outy
let vo = v(outx) - v(outy)
set wr_vecnames
set wr_singlescale
wrdata thd.txt vo
.endc
.end
