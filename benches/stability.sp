* stability: loop gain of the difference amplifier dtm_ota in its loop (dtm_rnet), driving 2 pF
*
* Row amp_phase_margin (figure stability.pm_deg, cell dtm_ota, min 55 deg). The amplifier works as
* in the IP: pair 1 senses the core's OUTX/OUTY (dtm_core, reset held, inputs at common mode), pair 2
* compares TAP = VOUT/G from dtm_rnet with VREFD, biased from dtm_bias (PB, NBA, VREF), and VOUT
* carries the 2 pF load, the divider and the comparator's input (architecture, dtm_ota block; Budgets: Bandwidth and stability).
*
* Operating point: the supply and IREF ramp from 0 over 10 us (PWL) in a 40 us transient; the
* AC analyses then take the operating point that Newton's method finds from the sources' DC
* values, and the deck checks that it is the state the ramp reached (VOUT, OUTX, OUTY, PB, VREF
* within 2 mV), so a second solution cannot pass unseen. (ngspice's optran with a supply ramp
* was tried and left the bias in a wrong state at some ramp times: see the report.)
* The core's reset is held (RSTG from the supply through 1 kohm), so its gates sit at VG and the
* circuit has one operating point; the trim DAC holds the reset code 100000 (TRIM5 high, HALF low).
* IREF: 1 uA from a current source with 100 Mohm in parallel and 1 kohm in series (the SoC's
* source, as in the whole-circuit benches); a 1 Mohm shunt would take half of the reference.
*
* Loop break: at the amplifier's output pin (node voa), before the load. Middlebrook's double
* injection (R. D. Middlebrook, "Measurement of loop gain in feedback systems"): a series voltage
* probe vprb (voa -> vout) and a shunt current probe iprb (into vout), one AC run each;
*   Tv = -v(voa)/v(vout) with the voltage injected,  Ti = -i(vprb)/(i(vprb)+1) with the current,
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2),
* exact for a bilateral loop (the probe is transparent at DC, so the loop is closed for the
* operating point). PM = 180 deg + phase of T where |T| falls through 1.
*
* Prints  pm_deg   phase margin, deg
*         ugf_mhz  loop unity-gain frequency, MHz
*         t0_db    loop gain at 10 Hz, dB (the loop must be closed: > 0)
* Quits 1 if a measure does not find its crossing, if the loop is not closed (under 20 dB at
* 10 Hz) or not negative feedback (phase at 10 Hz beyond +-30 deg).

* ---- supply, reference current, inputs at common mode, reset held ----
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

* ---- the blocks ----
xbias vdd 0 iref vg nb nbd nba pb vref dtm_bias
xcore vdd 0 v1p v1n v2p v2n vg nb rstg outx outy dtm_core
xdac  vdd 0 nbd vdd 0 0 0 0 0 0 outx outy dtm_dac
xota  vdd 0 outx outy tap vrefd pb nba voa dtm_ota
xrnet vout tap vref vrefd 0 dtm_rnet
* the comparator on VOUT and VREF, idle (its clock held low through 1 kohm, as after DONE)
xcomp vdd 0 vout vref clkc q dtm_comp
rclkc clkc 0 1k

* ---- loop probe at the amplifier's output, then the load: the SoC's 2 pF ----
vprb voa vout dc 0 ac 0
iprb 0 vout dc 0 ac 0
cload vout 0 2p

.control
set num_threads=1
save vdd voa vout outx outy pb vref vprb#branch
* the supply ramp: the state it reaches at 40 us
tran 20n 40u
foreach n vout outx outy pb vref
  let r_$n = 1e3
  meas tran r_$n find v($n) at=40u
end
set pt = $curplot
* the operating point of the AC runs (DC values of the sources) must be that state
op
foreach n vout outx outy pb vref
  let d = 1
  let d = abs(v($n) - {$pt}.r_$n)
  if d > 2m
    echo "stability: operating point differs from the ramped state at $n by $&d V"
    quit 1
  end
end
echo "op: vout = $&v(vout), vref = $&v(vref), outx = $&v(outx), outy = $&v(outy)"
* run 1: voltage injection
alter vprb acmag=1
alter iprb acmag=0
ac dec 40 10 1g
let vx1 = v(voa)
let vy1 = v(vout)
set pv = $curplot
* run 2: current injection
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10 1g
let ip2 = vprb#branch
let tv = -{$pv}.vx1/{$pv}.vy1
let ti = -ip2/(ip2 + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0_db = -1000
let t0_db = tdb[0]
let ph0 = 1000
let ph0 = tph[0]
if abs(ph0) > 30
  echo "stability: loop phase at 10 Hz is $&ph0 deg: not a negative-feedback loop"
  quit 1
end
if t0_db < 20
  echo "stability: loop gain at 10 Hz is $&t0_db dB: the loop is not closed"
  quit 1
end
let ugf = -1
meas ac ugf when tdb=0 fall=1
if ugf < 0
  echo "stability: the loop gain never falls through 0 dB below 1 GHz"
  quit 1
end
let phu = 1e9
meas ac phu find tph at=ugf
if phu > 1e8
  echo "stability: no phase at the unity-gain frequency"
  quit 1
end
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
print t0_db
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
