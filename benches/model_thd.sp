* model_thd: the Verilog-A model with a 10 kHz sine on V1 and V2 held

* The command bench sets amplitude (V1's peak) and adds the model's instance n1.
.model dtm_model dtm_mult
.param vcm = 0.9 hold = 0.2 f0 = 10k
vref vref 0 {vdd/2}
rload vout 0 1meg

* V1 a sine of the given amplitude and V2 held, differential about the common mode
vs1p s1p 0 sin({vcm} {amplitude/2} {f0})
vs1n s1n 0 sin({vcm} {-amplitude/2} {f0})
vs2p s2p 0 {vcm + hold/2}
vs2n s2n 0 {vcm - hold/2}

.control
set num_threads=1
save vout vref
tran 50n 250u 0 50n
let vo = v(vout) - v(vref)
set wr_vecnames
set wr_singlescale
wrdata thd.txt vo
.endc
.end
