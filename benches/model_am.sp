* model_am: the Verilog-A model with a carrier on V1 and a modulation on V2

* The command bench adds the model's instance n1 with the parameters fitted at the corner.
.model dtm_model dtm_mult
.param vcm = 0.9 carrier = 0.2 fc = 200k modulation = 0.2 fm = 10k
vref vref 0 {vdd/2}
rload vout 0 1meg

* 200 mV-peak carrier on V1 and modulation on V2, differential about the common mode
vs1p s1p 0 sin({vcm} {carrier/2} {fc})
vs1n s1n 0 sin({vcm} {-carrier/2} {fc})
vs2p s2p 0 sin({vcm} {modulation/2} {fm})
vs2n s2n 0 sin({vcm} {-modulation/2} {fm})

.control
set num_threads=1
save vout vref
tran 10n 120u 0 10n
let vo = v(vout) - v(vref)
set wr_vecnames
set wr_singlescale
wrdata am.txt vo
.endc
.end
