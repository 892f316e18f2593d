* singleended: the K*V1*V2 surface with single-ended drive

.param nclk = 1e6
.param tg = 45u tmax = 20n vcm = 0.9
.csparam tg = {tg}
.csparam tstop = {tg + 243u}
.csparam tmax = {tmax}
.csparam t_inputs = {tg}
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* generators: g1 (V1) nine levels of 27 us; g2 (V2) nine levels of 3 us repeated every 27 us
vg1 g1 0 pwl(0 0 0.1u -0.2 27u -0.2 27.1u -0.15 54u -0.15 54.1u -0.1 81u -0.1
+ 81.1u -0.05 108u -0.05 108.1u 0 135u 0 135.1u 0.05 162u 0.05 162.1u 0.1 189u 0.1
+ 189.1u 0.15 216u 0.15 216.1u 0.2 260u 0.2) td={tg}
vg2 g2 0 pwl(0 0 0.1u -0.2 3u -0.2 3.1u -0.15 6u -0.15 6.1u -0.1 9u -0.1 9.1u -0.05
+ 12u -0.05 12.1u 0 15u 0 15.1u 0.05 18u 0.05 18.1u 0.1 21u 0.1 21.1u 0.15 24u 0.15
+ 24.1u 0.2 26.9u 0.2 27u 0) td={tg} r=0

* single-ended drive: the signal on the P inputs, the N inputs at common mode
bs1p s1p 0 v = {vcm} + v(g1)
vs1n s1n 0 {vcm}
bs2p s2p 0 v = {vcm} + v(g2)
vs2n s2n 0 {vcm}

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save vdd vout vref done g1 g2 rstg
tran 5n $&tstop 0 $&tmax
let vo = v(vout) - v(vref)
let v1 = vector(81)
let v2 = vector(81)
let vg = vector(81)

* each point: the generators' levels and VOUT - VREF over its last microsecond
let i = 0
while i lt 81
  let t1 = tg + 3u * (i + 1) - 0.1u
  let t0 = t1 - 1u
  meas tran pv1 find v(g1) at=$&t1
  meas tran pv2 find v(g2) at=$&t1
  meas tran pvo avg vo from=$&t0 to=$&t1
  let v1[i] = pv1
  let v2[i] = pv2
  let vg[i] = pvo
  let i = i + 1
end

* write the grid; the first vector of a new plot is its scale
setplot new
let point = vector(81)
let v1 = tran1.v1
let v2 = tran1.v2
let vo = tran1.vg
set wr_vecnames
set wr_singlescale
wrdata grid.txt v1 v2 vo
.endc
.include $ROOT/benches/fsmdone.spice
.end
