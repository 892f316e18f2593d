* dacstep: LSB, span and DNL of the trim DAC at the output

* The analog chain runs without the FSM: core in reset (gates at VG, inputs at common mode),
* comparator idle, 2 pF on VOUT.
.param vcm = 0.9 tc = 2u t0 = 40u

* supply and IREF ramped over 10 us, reset held from the supply
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
iref 0 irefs pwl(0 0 10u 1u)
rirefs irefs 0 100meg
rireff irefs iref 1k
vrstg rstgs 0 pwl(0 0 10u {vdd})
rrstg rstgs rstg 1k
vcm1 cms 0 {vcm}
rcm cms cm 1k

* hold HALF low, as during the search
vhalf half 0 0

* count codes 0 to 63 from t0 after 30 us of settling (NBD), 2 us each
* Bit b rises at t0 + 2^b tc with a period of 2^(b+1) tc, through 1 kohm with 1 ns edges.
vb0 b0s 0 pulse(0 {vdd} {t0+tc}  1n 1n {tc-1n}  {2*tc})
vb1 b1s 0 pulse(0 {vdd} {t0+2*tc} 1n 1n {2*tc-1n} {4*tc})
vb2 b2s 0 pulse(0 {vdd} {t0+4*tc} 1n 1n {4*tc-1n} {8*tc})
vb3 b3s 0 pulse(0 {vdd} {t0+8*tc} 1n 1n {8*tc-1n} {16*tc})
vb4 b4s 0 pulse(0 {vdd} {t0+16*tc} 1n 1n {16*tc-1n} {32*tc})
vb5 b5s 0 pulse(0 {vdd} {t0+32*tc} 1n 1n {32*tc-1n} {64*tc})
rb0 b0s t0 1k
rb1 b1s t1 1k
rb2 b2s t2 1k
rb3 b3s t3 1k
rb4 b4s t4 1k
rb5 b5s t5 1k

* the analog blocks of dtm_top
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xcore vdd 0 cm cm cm cm vg nb rstg outx outy vg vg dtm_core
xdac  vdd 0 nbd t5 t4 t3 t2 t1 t0 half outx outy dtm_dac
xota  vdd 0 outx outy tap vrefd pb vout dtm_ota
xrnet vout tap vref vrefd 0 vdd 0 0 0 0 0 vdd dtm_rnet
xcomp vdd 0 vout vref 0 q dtm_comp
cload vout 0 2p

.control
set num_threads=1
save vout vref
tran 5n 170u 0 20n

* average VOUT - VREF over the last 0.5 us of each code
let vo = v(vout) - v(vref)
let level = vector(64)
let c = 0
while c lt 64
  let t_end = 40u + 2u * (c + 1) - 0.05u
  let t_start = t_end - 0.5u
  meas tran m avg vo from=$&t_start to=$&t_end
  let level[c] = m
  let c = c + 1
end

* find the LSB from the end points and the largest step error
let lsb = (level[63] - level[0]) / 63
let dnl = 0
let c = 1
while c lt 64
  let step_error = abs((level[c] - level[c-1]) / lsb - 1)
  let dnl = max(dnl, step_error)
  let c = c + 1
end

* print LSB, the reach either side of the reset code 32, and DNL
let lsb_mv = 1e3 * lsb
let span_lo_mv = 1e3 * (level[0] - level[32])
let span_hi_mv = 1e3 * (level[63] - level[32])
let dnl_max_lsb = dnl
print lsb_mv span_lo_mv span_hi_mv dnl_max_lsb
.endc
.end
