* fsmdone.spice: checks on the calibration FSM

* Include this after the deck's own .control block, because ngspice runs the blocks in order
* and these checks read the transient the deck ran. The deck sets t_inputs (.csparam) to the
* time its inputs first move or its clock stops, or to 1 where neither happens.
.control
setplot tran1

* find DONE
let vh_f = vdd[length(vdd)-1] / 2
let t_done_f = 0
meas tran t_done_f when v(done)=vh_f rise=1

* fail unless DONE rose after the release of RST_N and 1 us before the inputs moved
if t_done_f lt 11u
  echo "fsmdone: DONE did not rise after the release of RST_N"
  quit 1
end
if t_done_f gt t_inputs - 1u
  echo "fsmdone: DONE rose after the inputs moved or the clock stopped"
  quit 1
end

* fail if DONE falls or RSTG rises from 1 us after DONE to the end
let t_check = t_done_f + 1u
let t_end = time[length(time)-1]
meas tran done_min min v(done) from=$&t_check to=$&t_end
meas tran rstg_max max v(rstg) from=$&t_check to=$&t_end
if done_min lt vh_f
  echo "fsmdone: DONE fell after it rose"
  quit 1
end
if rstg_max gt vh_f
  echo "fsmdone: RSTG rose after DONE"
  quit 1
end
.endc
