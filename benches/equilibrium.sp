* equilibrium: the core at leakage equilibrium, reset switches off

* The including command sets code, the trim code of a calibration at this corner.

* Lower gmin to 1e-15 S because ngspice's default 1e-12 S, larger than the kit's junction
* leakage, would hold the floating gates.
.option gmin=1e-15

* analog leaves, DAC at the calibrated code with DONE high, switches off
vsup vdd 0 {vdd}
iref 0 iref 1u
xbias vdd 0 iref vg nb nbd pb vref dtm_bias
xcore vdd 0 v1p v1n v2p v2n vg nb rstg outx outy vg vg dtm_core
xdac  vdd 0 nbd trim5 trim4 trim3 trim2 trim1 trim0 done outx outy dtm_dac
xota  vdd 0 outx outy tap vrefd pb vout dtm_ota
xrnet vout tap vref vrefd 0 vdd 0 0 0 0 0 vdd dtm_rnet
cload vout 0 2p
vrstg rstg 0 0
vdone done 0 {vdd}
vt5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vt4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* inputs through 1 kohm each
r1p s1p v1p 1k
r1n s1n v1n 1k
r2p s2p v2p 1k
r2n s2n v2n 1k

* test current into GA1: DC in the two time-constant points, AC for its capacitance
itest 0 xcore.ga1 dc 0 ac 1

* Copy each gate and its squarer's drain onto a replica squarer (2.4/4, as drawn), so the
* currents and thresholds read the same on the extracted core, whose devices are renumbered.
.subckt squarer_replica g d
eg gr 0 g 0 1
ed dr 0 d 0 1
vid dr dd 0
xm dd gr 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1
.ends
xra1 xcore.ga1 outx squarer_replica
xra2 xcore.ga2 outx squarer_replica
xrb1 xcore.gb1 outy squarer_replica
xrb2 xcore.gb2 outy squarer_replica

.param t4 = 1u

.control
set num_threads=1

* K at equilibrium: the four points from 1 us, switches off, from the operating point
tran 10n 45u 0 50n

* equilibrium with the switches off
op
let vs = v(vdd)
set vsupply = $&vs
let vo_eq_mv = 1e3 * (v(vout) - v(vref))
let vg_v = v(vg)
let vga1_v = v(xcore.ga1)
let vga2_v = v(xcore.ga2)
let vgb1_v = v(xcore.gb1)
let vgb2_v = v(xcore.gb2)
let ia1_na = 1e9 * i(v.xra1.vid)
let ia2_na = 1e9 * i(v.xra2.vid)
let ib1_na = 1e9 * i(v.xrb1.vid)
let ib2_na = 1e9 * i(v.xrb2.vid)
let vth_v = @m.xra1.xm.msky130_fd_pr__nfet_01v8[vth]
let vov_a1_mv = 1e3 * (vga1_v - vth_v)
print vo_eq_mv vg_v vga1_v vga2_v vgb1_v vgb2_v ia1_na ia2_na ib1_na ib2_na vth_v vov_a1_mv

* two points with +-10 fA into GA1
alter @itest[dc] = 10e-15
op
let vp = v(xcore.ga1)
set vga1_plus = $&vp
alter @itest[dc] = -10e-15
op
let vm = v(xcore.ga1)
set vga1_minus = $&vm
alter @itest[dc] = 0
let rgate_gohm = 1e-9 * ($vga1_plus - $vga1_minus) / 20e-15
set rgate = $&rgate_gohm
echo "vga1_plus_v = $vga1_plus"
echo "vga1_minus_v = $vga1_minus"
print rgate_gohm

* capacitance at GA1 from its admittance at 1 kHz
ac lin 1 1e3 1e3
let ygate = 1 / v(xcore.ga1)
let ct_pf = 1e12 * imag(ygate) / (2 * pi * 1e3)
let tau_s = 1e-12 * ct_pf * 1e9 * $rgate
print ct_pf tau_s

* the same code with the switches on, gates at VG
alter @vrstg[dc] = $vsupply
op
let vo_reset_mv = 1e3 * (v(vout) - v(vref))
let ia1_reset_na = 1e9 * i(v.xra1.vid)
let vga1_reset_v = v(xcore.ga1)
alter @vrstg[dc] = 0
print vo_reset_mv ia1_reset_na vga1_reset_v
.endc
.include $ROOT/benches/fourpoints.spice
.end
