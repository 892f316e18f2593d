* startup: power-up calibration of the whole circuit

.param nclk = 1e6
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

* hold the inputs at common mode through the whole run
vs1p s1p 0 0.9
vs1n s1n 0 0.9
vs2p s2p 0 0.9
vs2n s2n 0 0.9

.include $ROOT/benches/harness.spice

* nothing moves after DONE, so the FSM check takes no deadline
.csparam t_inputs = 1

.control
set num_threads=1
save vdd vout vref done rstg cmpen clkc q trim5 trim4 trim3 trim2 trim1 trim0
save xdut.vg xdut.xcore.ga1 xdut.xcore.ga2 xdut.xcore.gb1 xdut.xcore.gb2
tran 5n 60u 0 20n

* find DONE, the release of the gates and the first trial
let vh = vdd[length(vdd)-1] / 2
let vo = v(vout) - v(vref)
meas tran t_done when v(done)=vh rise=1
meas tran t_rstg when v(rstg)=vh fall=1
meas tran t_trial1 when v(cmpen)=vh rise=1

* take the largest gap between a gate and its reset level 10 ns before RSTG falls
let t_gap = t_rstg - 10n
meas tran vg_at find v(xdut.vg) at=$&t_gap
let gap = 0
foreach g ga1 ga2 gb1 gb2
  meas tran v_$g find v(xdut.xcore.$g) at=$&t_gap
  let gap_$g = abs(v_$g - vg_at)
  if gap_$g gt gap
    let gap = gap_$g
  end
end

* average the offset at the reset code over the microsecond before the first trial
let t_untrimmed_from = t_trial1 - 1.05u
let t_untrimmed_to = t_trial1 - 0.05u
meas tran vo_un avg vo from=$&t_untrimmed_from to=$&t_untrimmed_to

* average the trimmed offset over 10 us from 5 us after DONE
let t_trimmed_from = t_done + 5u
let t_trimmed_to = t_done + 15u
meas tran vo_tr avg vo from=$&t_trimmed_from to=$&t_trimmed_to

* measure the kick on VOUT and VREF within 300 ns of the first decision
* The first decision is the clock edge one cycle after the first trial was set.
let t_decision = t_trial1 + 1u - 1n
let t_before = t_decision - 50n
let t_after = t_decision + 300n
meas tran vout_b find v(vout) at=$&t_before
meas tran vref_b find v(vref) at=$&t_before
meas tran vout_max max v(vout) from=$&t_decision to=$&t_after
meas tran vout_min min v(vout) from=$&t_decision to=$&t_after
meas tran vref_max max v(vref) from=$&t_decision to=$&t_after
meas tran vref_min min v(vref) from=$&t_decision to=$&t_after
let kick_vout = max(abs(vout_max - vout_b), abs(vout_min - vout_b))
let kick_vref = max(abs(vref_max - vref_b), abs(vref_min - vref_b))

* read the code the search ended on
let code = 0
foreach b 5 4 3 2 1 0
  meas tran tb$b find v(trim$b) at=$&t_trimmed_to
  let code = code + (tb$b gt vh) * 2^$b
end

* count rising clock edges from the start of the ramp to DONE
let cycles = floor((t_done - 0.5u) / 1u) + 1

* print the figures
let offset_untrimmed_mv = 1e3 * vo_un
let offset_trimmed_mv = 1e3 * vo_tr
let kick_vout_mv = 1e3 * kick_vout
let kick_vref_mv = 1e3 * kick_vref
let gate_gap_mv = 1e3 * gap
print offset_untrimmed_mv offset_trimmed_mv kick_vout_mv kick_vref_mv gate_gap_mv
echo "done_cycles = $&cycles"
echo "trim_code = $&code"

* write the start-up waveforms for the plot
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(rstg) v(trim5) v(done) v(vout) v(vref)
.endc
.include $ROOT/benches/fsmdone.spice
.end
