* psrr: supply ripple at 10 kHz to the output, after calibration

.param nclk = 1e6
.model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
.include $ROOT/spice/dtm_top.spice

vs1p s1p 0 0.9
vs1n s1n 0 0.9
vs2p s2p 0 0.9
vs2n s2n 0 0.9

.include $ROOT/benches/harness.spice
.csparam t_inputs = 50u

* Drive the ripple as a current into VDD, because the harness's supply source is fixed: 10 mA
* into its 1 ohm gives 10 mV on VDD from 50 us.
iripple 0 vdd sin(0 10m 10k 50u)

.control
set num_threads=1
save vdd vout vref done rstg
tran 5n 250u 0 20n

* project VDD and VOUT - VREF on the 10 kHz tone over its second period, 150-250 us
let vo = v(vout) - v(vref)
let phase = 2 * pi * 10e3 * time
let vdd_c = v(vdd) * cos(phase)
let vdd_s = v(vdd) * sin(phase)
let vo_c = vo * cos(phase)
let vo_s = vo * sin(phase)
meas tran vdd_ci integ vdd_c from=150u to=250u
meas tran vdd_si integ vdd_s from=150u to=250u
meas tran vo_ci integ vo_c from=150u to=250u
meas tran vo_si integ vo_s from=150u to=250u

* print the ripple, the output's tone and the rejection
let ripple_mv = 1e3 * 2 / 100u * sqrt(vdd_ci^2 + vdd_si^2)
let output_uv = 1e6 * 2 / 100u * sqrt(vo_ci^2 + vo_si^2)
let psrr_db = 20 * log10(1e3 * ripple_mv / output_uv)
print ripple_mv output_uv psrr_db
.endc
.include $ROOT/benches/fsmdone.spice
.end
