* dynrange_noise: output noise of the analog path with the gates held in reset

* The reset switches give the gates a DC path, so .noise has an operating point. The command
* bench sets fband, the top of the signal band.
.options sparse
.param vcm = 0.9
.csparam fband = {fband}

* supply, reference current, reset held, trim at the reset code with DONE high
vsup vdd 0 {vdd}
iref 0 iref 1u
vrstg rstg 0 {vdd}
vt5 t5 0 {vdd}
vt0 t0 0 0
vdone done 0 {vdd}

* inputs at common mode through 1 kohm each, V1 carrying the noise analysis's input
vs1p s1p 0 dc {vcm} ac 1
vs1n s1n 0 {vcm}
vs2p s2p 0 {vcm}
vs2n s2n 0 {vcm}
r1p s1p v1p 1k
r1n s1n v1n 1k
r2p s2p v2p 1k
r2n s2n v2n 1k

* the analog path, wired as in dtm_top, and the SoC's 2 pF load
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xcore vdd 0 v1p v1n v2p v2n vg nb rstg outx outy vg vg dtm_core
xdac  vdd 0 nbd t5 t0 t0 t0 t0 t0 done outx outy dtm_dac
xota  vdd 0 outx outy tap vrefd pb vout dtm_ota
xrnet vout tap vref vrefd 0 vdd 0 0 0 0 0 vdd dtm_rnet
cload vout 0 2p

.control
set num_threads=1

* integrate over the signal band
noise v(vout, vref) vs1p dec 20 10 $&fband
setplot noise2
let noise_band_uv = 1e6 * onoise_total
print noise_band_uv

* integrate to 100 MHz, far past the pole, for the whole output noise
noise v(vout, vref) vs1p dec 20 10 100meg
setplot noise4
let noise_total_uv = 1e6 * onoise_total
print noise_total_uv
.endc
.end
