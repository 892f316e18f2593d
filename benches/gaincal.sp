* gaincal: power-up gain calibration of the whole circuit, then K from the four points

.param nclk = 1e6

* start the four points after DONE and the trimmed offset's window (DONE near 95.5 us)
.param t4 = 115u

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice
.include $ROOT/benches/harness.spice

* calibrate K at power-up (after the harness, because the last .param wins)
.param gain_mode = 1

* make IREF as an SoC does: 1.2 V forced across a kit res_high_po of 1.2 Mohm at tt, copied into
* the IP. soc_reference = 0 feeds the harness's ideal iref_current instead.
.param soc_reference = 1
.param iref_current = {1u * (1 - soc_reference)}
vbandgap bandgap 0 pwl(0 0 10u 1.2)
xrsoc bandgap socsense 0 sky130_fd_pr__res_high_po W=0.35 L=1197
vsocsense socsense 0 0
fsoc 0 irefs vsocsense {soc_reference}

.csparam t_inputs = {t4}

.control
set num_threads=1
save vdd vout vref done rstg cmpen irefs iref trim5 trim4 trim3 trim2 trim1 trim0
save xdut.gtest xdut.gir xdut.gtrim5 xdut.gtrim4 xdut.gtrim3 xdut.gtrim2 xdut.gtrim1 xdut.gtrim0 xdut.ghalf
save xdut.vg xdut.ra1 xdut.ra2 xdut.xcore.ga1 xdut.xcore.ga2 xdut.xcore.gb1 xdut.xcore.gb2
tran 5n 155u 0 20n

* find DONE, the test with I_R on, and the ends of the (+) and (-) test resets and of reset 3
let vh = vdd[length(vdd)-1] / 2
let vo = v(vout) - v(vref)
meas tran t_done when v(done)=vh rise=1
meas tran t_test when v(xdut.gir)=vh rise=1
meas tran t_test_end when v(xdut.gir)=vh fall=1
meas tran t_rstg_test when v(rstg)=vh fall=2
meas tran t_rstg_minus when v(rstg)=vh fall=3
meas tran t_rstg_last when v(rstg)=vh fall=4

* take the gates' largest gap from their test levels 10 ns before RSTG falls in the (+) test
let t_gap = t_rstg_test - 10n
meas tran ra1_at find v(xdut.ra1) at=$&t_gap
meas tran ra2_at find v(xdut.ra2) at=$&t_gap
meas tran vg_at find v(xdut.vg) at=$&t_gap
meas tran ga1_at find v(xdut.xcore.ga1) at=$&t_gap
meas tran ga2_at find v(xdut.xcore.ga2) at=$&t_gap
meas tran gb1_at find v(xdut.xcore.gb1) at=$&t_gap
meas tran gb2_at find v(xdut.xcore.gb2) at=$&t_gap
let test_gap = max(max(abs(ga1_at - ra1_at), abs(ga2_at - ra2_at)), max(abs(gb1_at - vg_at), abs(gb2_at - vg_at)))
let test_step_mv = 1e3 * (ga1_at - ga2_at) / 2

* take the same gap in the (-) test, whose step has GA2 above GA1
let t_gap_minus = t_rstg_minus - 10n
meas tran ra1_minus find v(xdut.ra1) at=$&t_gap_minus
meas tran ra2_minus find v(xdut.ra2) at=$&t_gap_minus
meas tran vg_minus find v(xdut.vg) at=$&t_gap_minus
meas tran ga1_minus find v(xdut.xcore.ga1) at=$&t_gap_minus
meas tran ga2_minus find v(xdut.xcore.ga2) at=$&t_gap_minus
meas tran gb1_minus find v(xdut.xcore.gb1) at=$&t_gap_minus
meas tran gb2_minus find v(xdut.xcore.gb2) at=$&t_gap_minus
let test_gap_minus = max(max(abs(ga1_minus - ra1_minus), abs(ga2_minus - ra2_minus)), max(abs(gb1_minus - vg_minus), abs(gb2_minus - vg_minus)))
let test_step_minus_mv = 1e3 * (ga2_minus - ga1_minus) / 2

* take the same gap 10 ns before RSTG falls after the test (reset 3)
let t_gap2 = t_rstg_last - 10n
meas tran ra1_at2 find v(xdut.ra1) at=$&t_gap2
meas tran ra2_at2 find v(xdut.ra2) at=$&t_gap2
meas tran vg_at2 find v(xdut.vg) at=$&t_gap2
meas tran ga1_at2 find v(xdut.xcore.ga1) at=$&t_gap2
meas tran ga2_at2 find v(xdut.xcore.ga2) at=$&t_gap2
meas tran gb1_at2 find v(xdut.xcore.gb1) at=$&t_gap2
meas tran gb2_at2 find v(xdut.xcore.gb2) at=$&t_gap2
let last_gap = max(max(abs(ga1_at2 - ra1_at2), abs(ga2_at2 - ra2_at2)), max(abs(gb1_at2 - vg_at2), abs(gb2_at2 - vg_at2)))

* average the trimmed offset over 10 us from 5 us after DONE
let t_trimmed_from = t_done + 5u
let t_trimmed_to = t_done + 15u
meas tran vo_tr avg vo from=$&t_trimmed_from to=$&t_trimmed_to

* read the codes the searches ended on
let code = 0
let gcode = 0
foreach b 5 4 3 2 1 0
  meas tran tb$b find v(trim$b) at=$&t_trimmed_to
  let code = code + (tb$b gt vh) * 2^$b
  meas tran gb$b find v(xdut.gtrim$b) at=$&t_trimmed_to
  let gcode = gcode + (gb$b gt vh) * 2^$b
end
meas tran ghalf_at find v(xdut.ghalf) at=$&t_trimmed_to
let ghalf = ghalf_at gt vh

* read the reference current into IREF
let iref_in = (v(irefs) - v(iref)) / 1k
meas tran iref_avg avg iref_in from=$&t_trimmed_from to=$&t_trimmed_to

* count rising clock edges from the start of the ramp to DONE
let cycles = floor((t_done - 0.5u) / 1u) + 1

* print the figures
let offset_trimmed_mv = 1e3 * vo_tr
let test_gap_mv = 1e3 * test_gap
let test_gap_minus_mv = 1e3 * test_gap_minus
let gate_gap_mv = 1e3 * last_gap
let iref_ua = 1e6 * iref_avg
print offset_trimmed_mv test_step_mv test_step_minus_mv test_gap_mv test_gap_minus_mv gate_gap_mv iref_ua
echo "done_cycles = $&cycles"
echo "trim_code = $&code"
echo "gtrim_code = $&gcode"
echo "ghalf_code = $&ghalf"
.endc
.include $ROOT/benches/fourpoints.spice
.include $ROOT/benches/fsmdone.spice
.end
