* feedthrough: carrier and modulation on transistors, whole circuit

.param nclk = 1e6

* start the tones after DONE, with the clock running
.param tin = 45u vcm = 0.9 carrier = 0.2 fc = 200k modulation = 0.2 fm = 10k
.csparam t_inputs = {tin}

.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice
.include $ROOT/benches/harness.spice

* 200 mV-peak carrier on V1 and modulation on V2, differential about the common mode
vs1p s1p 0 sin({vcm} {carrier/2} {fc} {tin})
vs1n s1n 0 sin({vcm} {-carrier/2} {fc} {tin})
vs2p s2p 0 sin({vcm} {modulation/2} {fm} {tin})
vs2n s2n 0 sin({vcm} {-modulation/2} {fm} {tin})

.control
set num_threads=1
save vdd vout vref done rstg
tran 10n 165u 0 10n

* write the output from the tones' start for the post script
let vo = v(vout) - v(vref)
set wr_vecnames
set wr_singlescale
wrdata feedthrough.txt vo
.endc
.include $ROOT/benches/fsmdone.spice
.end
