* am1m: amplitude modulator at 1 MHz on transistors, whole circuit

.param nclk = 1e6

* start the tones after DONE, with the clock running
.param tin = 45u vcm = 0.9 carrier = 0.2 fc = 1meg modulation = 0.2 fm = 50k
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
tran 5n 100u 0 5n

* write the output for the post script, which takes two modulation periods from 60 us
let vo = v(vout) - v(vref)
set wr_vecnames
set wr_singlescale
wrdata am1m.txt vo
.endc
.include $ROOT/benches/fsmdone.spice
.end
