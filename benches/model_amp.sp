* model_amp: the difference amplifier with its divider, driven at OUTX and OUTY

* The command bench sets vcx, the core's output common mode at the grid's centre.
vsup vdd 0 {vdd}
iref 0 iref 1u

* drive OUTX and OUTY differentially about the core's common mode
vd d 0 dc 0 ac 1
boutx outx 0 v = {vcx} + v(d)/2
bouty outy 0 v = {vcx} - v(d)/2

* the blocks, wired as in dtm_top, and the SoC's 2 pF load
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xota  vdd 0 outx outy tap vrefd pb vout dtm_ota
xrnet vout tap vref vrefd 0 vdd 0 0 0 0 0 vdd dtm_rnet
cload vout 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* sweep the differential input past the output's swing
dc vd -0.3 0.3 1m
let vo = v(vout) - v(vref)
wrdata amp_dc.txt vo

* closed-loop response for the pole
ac dec 40 1k 100meg
let gain = mag(v(vout) - v(vref))
wrdata amp_ac.txt gain
.endc
.end
