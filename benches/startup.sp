* startup: power-up calibration of dewtrim_multiplier, whole circuit on transistors, FSM acting
*
* From the 10 us supply ramp, RST_N released at 11 us, the inputs at common mode (0.9 V) all
* through the run (architecture, Ports: held at common mode until DONE). Prints
*   offset_untrimmed_mv  VOUT - VREF with the reset code, the gates just released, averaged
*                        over the last microsecond before the first trial (t_trial1)
*   offset_trimmed_mv    VOUT - VREF averaged over 10 us, 5 us after DONE rises
*   done_cycles          rising clock edges from the start of the ramp to the rise of DONE
*   trim_code            the code the search ended on
*   kick_vout_mv, kick_vref_mv  largest excursion of VOUT and of VREF within 300 ns after the
*                        first decision's clock edge, against their values just before (R5)
* and writes startup.txt (supply, RSTG, TRIM MSB, DONE, VOUT, VREF) for the datasheet's plot.

.param nclk = 1e6
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

vs1p s1p 0 0.9
vs1n s1n 0 0.9
vs2p s2p 0 0.9
vs2n s2n 0 0.9

.include $ROOT/benches/harness.spice
.csparam t_inputs = 1

.control
set num_threads=1
save vdd vout vref done rstg cmpen clkc q trim5 trim4 trim3 trim2 trim1 trim0
tran 5n 60u 0 20n
let vh = vdd[length(vdd)-1] / 2
let vo = v(vout) - v(vref)
meas tran t_done when v(done)=vh rise=1
meas tran t_rstg when v(rstg)=vh fall=1
meas tran t_trial1 when v(cmpen)=vh rise=1
let t_un0 = t_trial1 - 1.05u
let t_un1 = t_trial1 - 0.05u
meas tran vo_un avg vo from=$&t_un0 to=$&t_un1
let t_tr0 = t_done + 5u
let t_tr1 = t_done + 15u
meas tran vo_tr avg vo from=$&t_tr0 to=$&t_tr1
* first decision: the clock edge one cycle after the first trial was set
let t_dec = t_trial1 + 1u - 1n
let t_dec0 = t_dec - 50n
let t_dec1 = t_dec + 300n
meas tran vout_b find v(vout) at=$&t_dec0
meas tran vref_b find v(vref) at=$&t_dec0
meas tran vout_max max v(vout) from=$&t_dec to=$&t_dec1
meas tran vout_min min v(vout) from=$&t_dec to=$&t_dec1
meas tran vref_max max v(vref) from=$&t_dec to=$&t_dec1
meas tran vref_min min v(vref) from=$&t_dec to=$&t_dec1
let kvo = max(abs(vout_max - vout_b), abs(vout_min - vout_b))
let kvr = max(abs(vref_max - vref_b), abs(vref_min - vref_b))
let code = 0
foreach b 5 4 3 2 1 0
  meas tran tb$b find v(trim$b) at=$&t_tr1
  let code = code + (tb$b gt vh) * 2^$b
end
let cyc = floor((t_done - 0.5u) / 1u) + 1
let offset_untrimmed_mv = 1e3 * vo_un
let offset_trimmed_mv = 1e3 * vo_tr
let kick_vout_mv = 1e3 * kvo
let kick_vref_mv = 1e3 * kvr
print offset_untrimmed_mv offset_trimmed_mv kick_vout_mv kick_vref_mv
echo "done_cycles = $&cyc"
echo "trim_code = $&code"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(rstg) v(trim5) v(done) v(vout) v(vref)
.endc
.include $ROOT/benches/fsmdone.spice
.end
