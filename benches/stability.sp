* stability: loop gain of dtm_ota in its loop, driving 2 pF

* supply and IREF ramped over 10 us, inputs at common mode, core held in reset
* The DC values of the sources set the AC operating point; the PWL ramps serve the transient.
* IREF has 100 Mohm in parallel as in the whole-circuit benches, because a 1 Mohm shunt would
* take half of the reference.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref 0 irefs dc 1u pwl(0 0 10u 1u)
rirefs irefs 0 100meg
rireff irefs iref 1k
vcm cms 0 dc 0.9
r1p cms v1p 1k
r1n cms v1n 1k
r2p cms v2p 1k
r2n cms v2n 1k
rrst vdd rstg 1k

* the blocks as in dtm_top, the trim DAC at the reset code 100000 with HALF low
* The reset holds the core's gates at VG, so the circuit has one operating point.
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xcore vdd 0 v1p v1n v2p v2n vg nb rstg outx outy vg vg dtm_core
xdac  vdd 0 nbd vdd 0 0 0 0 0 0 outx outy dtm_dac
xota  vdd 0 outx outy tap vrefd pb voa dtm_ota
xrnet vout tap vref vrefd 0 vdd 0 0 0 0 0 vdd dtm_rnet

* the comparator on VOUT and VREF, idle, its clock held low as after DONE
xcomp vdd 0 vout vref clkc q dtm_comp
rclkc clkc 0 1k

* break the loop at the amplifier's output pin (voa): series voltage probe, shunt current probe
* The probes follow R. D. Middlebrook, "Measurement of loop gain in feedback systems". The
* series probe is a short at DC, so the loop is closed for the operating point.
vprb voa vout dc 0 ac 0
iprb 0 vout dc 0 ac 0

* load: the SoC's 2 pF
cload vout 0 2p

.control
set num_threads=1
save vdd voa vout outx outy pb vref vprb#branch

* ramp the supply and record the state reached at 40 us
tran 20n 40u
foreach n vout outx outy pb vref
  let r_$n = 1e3
  meas tran r_$n find v($n) at=40u
end
set ramped = $curplot

* fail unless the AC operating point is the ramped state within 2 mV
* This catches a second DC solution. ngspice's optran with a 10 us ramp left the bias in a
* wrong state, so the ramp runs as a plain transient.
op
foreach n vout outx outy pb vref
  let d = 1
  let d = abs(v($n) - {$ramped}.r_$n)
  if d gt 2m
    echo "stability: operating point differs from the ramped state at $n by $&d V"
    quit 1
  end
end
echo "op: vout = $&v(vout), vref = $&v(vref), outx = $&v(outx), outy = $&v(outy)"

* inject a voltage
alter vprb acmag=1
alter iprb acmag=0
ac dec 40 10 1g
let vx1 = v(voa)
let vy1 = v(vout)
set voltage_run = $curplot

* inject a current
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10 1g
let ip2 = vprb#branch

* combine the two runs: T = (Tv Ti - 1)/(Tv + Ti + 2), exact for a bilateral loop
let tv = -{$voltage_run}.vx1/{$voltage_run}.vy1
let ti = -ip2/(ip2 + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)

* fail unless the loop is closed (20 dB at 10 Hz) and negative (phase within 30 deg)
let t0_db = -1000
let t0_db = tdb[0]
let ph0 = 1000
let ph0 = tph[0]
if abs(ph0) gt 30
  echo "stability: loop phase at 10 Hz is $&ph0 deg: not a negative-feedback loop"
  quit 1
end
if t0_db lt 20
  echo "stability: loop gain at 10 Hz is $&t0_db dB: the loop is not closed"
  quit 1
end

* find the unity-gain frequency and the phase there
let ugf = -1
meas ac ugf when tdb=0 fall=1
if ugf lt 0
  echo "stability: the loop gain never falls through 0 dB below 1 GHz"
  quit 1
end
let phu = 1e9
meas ac phu find tph at=ugf
if phu gt 1e8
  echo "stability: no phase at the unity-gain frequency"
  quit 1
end

* print phase margin, unity-gain frequency and loop gain at 10 Hz
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
print t0_db
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
