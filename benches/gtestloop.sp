* gtestloop: loop gain of dtm_gtest in both polarities, gates on and off

* run by benches/gtestloop.tcl, which cuts the gate of the input device on MID (net MIDG) and
* puts the probes vloop (series) and iloop (shunt) into the block's netlist
.param test_on = 1
.param polarity = 0
.param gates_on = 1

* supply, reference and the block with GEN high, I_R on with the test
vsup vdd 0 dc {vdd}
iref 0 iref dc 1u
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xdut vdd 0 iref pb vg gen gtest gpol gir ra1 ra2 tap vdd dtm_gtest
vgen gen 0 dc {vdd}
vgt gtest 0 dc {test_on * vdd}
vgpol gpol 0 dc {polarity * vdd}
vgir gir 0 dc {test_on * vdd}
vtap tap 0 dc 0.1

* the A pair's reset switches and 2.1 pF gates, on while RSTG is high
vrstg rstg 0 dc {gates_on * vdd}
xs1 ra1 rstg ga1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 ra2 rstg ga2 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cg1 ga1 0 2.1p
cg2 ga2 0 2.1p
cw1 ra1 0 10f
cw2 ra2 0 10f

.control
set num_threads=1
op

* inject a voltage in series with the gate
alter @v.xdut.vloop[acmag]=1
ac dec 40 0.1 100meg
let tv = -v(xdut.mid)/v(xdut.midg)
set voltage_run = $curplot

* inject a current into the gate side
alter @v.xdut.vloop[acmag]=0
alter @i.xdut.iloop[acmag]=1
ac dec 40 0.1 100meg
let ip = v.xdut.vloop#branch
let ti = -ip/(ip + 1)

* combine the two runs as R. D. Middlebrook, "Measurement of loop gain in feedback systems"
let tl = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)

* fail unless the loop is closed and negative at 0.1 Hz
let t0_db = tdb[0]
let ph0 = tph[0]
if abs(ph0) gt 30
  echo "gtestloop: loop phase at 0.1 Hz is $&ph0 deg: not a negative-feedback loop"
  quit 1
end
if t0_db lt 40
  echo "gtestloop: loop gain at 0.1 Hz is $&t0_db dB"
  quit 1
end

* find the crossing and the phase there
let ugf = -1
meas ac ugf when tdb=0 fall=1
if ugf lt 0
  echo "gtestloop: the loop gain never falls through 0 dB below 100 MHz"
  quit 1
end
meas ac phu find tph at=ugf
let pm_deg = 180 + phu
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gain_low_db = $&t0_db"
.endc
.end
