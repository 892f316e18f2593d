* model_points: the Verilog-A model on the four full-scale points

* The command bench adds the model's instance n1 with the parameters fitted at the corner.
.model dtm_model dtm_mult
.param t4 = 2u
vref vref 0 {vdd/2}
rload vout 0 1meg

.control
set num_threads=1
save vout vref
tran 10n 42u 0 20n
.endc
.include $ROOT/benches/fourpoints.spice
.end
