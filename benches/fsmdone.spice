* fsmdone.spice: the checks every whole-circuit deck makes on the calibration FSM.
*
* Included after the deck's own .control block: ngspice runs the blocks in order, on the
* transient the deck ran. The deck defines, with its parameters,
*   .csparam t_inputs = T   when its inputs first move or its clock stops (1 where neither):
*                           the search must be over 1 us before (review R11)
* Checks, each a "quit 1" that voids the run:
*   DONE rises after the release of RST_N (11 us) and before t_inputs - 1 us;
*   from 1 us after DONE to the end, DONE stays high and RSTG low (the FSM stays done).
.control
setplot tran1
let vh_f = vdd[length(vdd)-1] / 2
let t_done_f = 0
meas tran t_done_f when v(done)=vh_f rise=1
if t_done_f lt 11u
  echo "fsmdone: DONE did not rise after the release of RST_N"
  quit 1
end
if t_done_f gt t_inputs - 1u
  echo "fsmdone: DONE rose after the inputs moved or the clock stopped"
  quit 1
end
let t_chk = t_done_f + 1u
let t_end = time[length(time)-1]
meas tran done_min min v(done) from=$&t_chk to=$&t_end
meas tran rstg_max max v(rstg) from=$&t_chk to=$&t_end
if done_min lt vh_f
  echo "fsmdone: DONE fell after it rose"
  quit 1
end
if rstg_max gt vh_f
  echo "fsmdone: RSTG rose after DONE"
  quit 1
end
.endc
