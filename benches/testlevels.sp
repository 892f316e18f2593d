* testlevels: the gain trim's test levels in both polarities and the null current, dtm_gtest alone

.include $ROOT/build/xschem/dtm_bias.spice
.include $ROOT/build/xschem/dtm_gtest.spice

* Edge n of the FSM's clock, counted after RST_N is released at 11 us, falls at edge + n us.
.param edge = 10.5u

* supply, 10 us ramp, and 1 uA into IREF of dtm_bias and the block
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref 0 iref dc 1u pwl(0 0 10u 1u)
xbias vdd 0 iref vgb nb nbd pb vref dtm_bias

* the block, its supply current through vmeas
* vgac carries the AC stimulus of the closed-loop run and is a short in the transient.
vmeas vdd vddg 0
vgac vgb vg dc 0 ac 0
xdut vddg 0 iref pb vg gen gtest gpol gir ra1 ra2 tap vddg dtm_gtest

* FSM timing in GAINCAL mode, 1 ns logic edges
* The DC values set the AC operating point: GEN, GTEST, GIR and RSTG high, GPOL low.
vgen gen 0 dc {vdd} pwl(0 0 {edge+2u} 0 {edge+2u+1n} {vdd} {edge+85u} {vdd} {edge+85u+1n} 0)
vgt gtest 0 dc {vdd} pwl(0 0 {edge+12u} 0 {edge+12u+1n} {vdd} {edge+51u} {vdd} {edge+51u+1n} 0)
vgpol gpol 0 dc 0 pwl(0 0 {edge+32u} 0 {edge+32u+1n} {vdd} {edge+51u} {vdd} {edge+51u+1n} 0)
vgir gir 0 dc {vdd} pwl(0 0 {edge+28u} 0 {edge+28u+1n} {vdd} {edge+66u} {vdd} {edge+66u+1n} 0)
vrstg rstg 0 dc {vdd} pwl(0 0 10u {vdd} {edge+12u} {vdd} {edge+12u+1n} 0
+ {edge+28u} 0 {edge+28u+1n} {vdd} {edge+32u} {vdd} {edge+32u+1n} 0
+ {edge+47u} 0 {edge+47u+1n} {vdd} {edge+51u} {vdd} {edge+51u+1n} 0
+ {edge+66u} 0 {edge+66u+1n} {vdd} {edge+70u} {vdd} {edge+70u+1n} 0)

* TAP held by the amplifier at 0.1 V, stepped to 0.05 V and 0.2 V during the first gain search
vtap tap 0 dc 0.1 pwl(0 0.1 {edge+36u} 0.1 {edge+36.1u} 0.05 {edge+40u} 0.05 {edge+40.1u} 0.2
+ {edge+44u} 0.2 {edge+44.1u} 0.1)

* the A pair's reset switches and floating gates, with wiring
xs1 ra1 rstg ga1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 ra2 rstg ga2 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cg1 ga1 0 2.1p
cg2 ga2 0 2.1p
cw1 ra1 0 10f
cw2 ra2 0 10f

* a second bench for the loop's 1 mV steps, gates held in reset: test on in each polarity, then off
vsup2 vdd2 0 dc {vdd} pwl(0 0 10u {vdd})
iref2 0 iref2 dc 1u pwl(0 0 10u 1u)
xbias2 vdd2 0 iref2 vgb2 nb2 nbd2 pb2 vref2 dtm_bias
vstep vgb2 vg2 dc 0 pwl(0 0 {edge+14u} 0 {edge+14u+1n} -1m {edge+38u} -1m {edge+38u+1n} 0
+ {edge+62u} 0 {edge+62u+1n} -1m)
xdut2 vdd2 0 iref2 pb2 vg2 gen gtest2 gpol2 0 rb1 rb2 tap2 vdd2 dtm_gtest
vgt2 gtest2 0 dc 0 pwl(0 0 {edge+2u} 0 {edge+2u+1n} {vdd} {edge+50u} {vdd} {edge+50u+1n} 0)
vgpol2 gpol2 0 dc 0 pwl(0 0 {edge+26u} 0 {edge+26u+1n} {vdd} {edge+50u} {vdd} {edge+50u+1n} 0)
vtap2 tap2 0 dc 0.1
xs3 rb1 vdd2 gb1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 rb2 vdd2 gb2 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cg3 gb1 0 2.1p
cg4 gb2 0 2.1p
cw3 rb1 0 10f
cw4 rb2 0 10f

.control
set num_threads=1
save vdd vg ra1 ra2 ga1 ga2 xdut.mid vmeas#branch vtap#branch xdut2.mid
save iref @m.xdut.xmsa.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5n 150u 0 20n

* name the edges, and read each level 10 ns before the edge that ends its phase
let edge = 10.5u
foreach m 12 14 26 28 32 34 36 38 40 42 44 46 47 51 53 65 66 70 72 84 115 135
  let e_$m = edge + $m * 1u
  let b_$m = e_$m - 10n
end
let e_13 = edge + 13u

* read the gates, the pins and VG at the ends of the phases
* r1, tp, tm and r3 end the four resets. ps, pm and pz end the pre-settles, where the generator
* has settled beside the floating gates and gives each reset its final level.
foreach n ga1 ga2 ra1 ra2 vg
  meas tran r1_$n find v($n) at=$&b_12
  meas tran ps_$n find v($n) at=$&b_28
  meas tran tp_$n find v($n) at=$&b_32
  meas tran pm_$n find v($n) at=$&b_47
  meas tran tm_$n find v($n) at=$&b_51
  meas tran pz_$n find v($n) at=$&b_66
  meas tran r3_$n find v($n) at=$&b_70
end
meas tran r1_mid find v(xdut.mid) at=$&b_12
meas tran ps_mid find v(xdut.mid) at=$&b_28
meas tran ho_ga1 find v(ga1) at=$&e_13
meas tran ho_ga2 find v(ga2) at=$&e_13

* compute the settled pair's two halves, the two polarities' steps and their difference
let d1_mv = 1e3 * (ps_ra1 - ps_mid)
let d2_mv = 1e3 * (ps_mid - ps_ra2)
let d_plus_mv = 1e3 * (tp_ga1 - tp_ga2)
let d_minus_mv = 1e3 * (tm_ga2 - tm_ga1)
let d_diff_uv = 1e6 * ((tp_ga1 - tp_ga2) - (tm_ga2 - tm_ga1))

* compute the midpoint's moves from the reset-1 level
let mid_r1 = (r1_ga1 + r1_ga2)/2
let mid_plus_uv = 1e6 * ((tp_ga1 + tp_ga2)/2 - mid_r1)
let mid_minus_uv = 1e6 * ((tm_ga1 + tm_ga2)/2 - mid_r1)
let mid_shift_uv = max(abs(mid_plus_uv), abs(mid_minus_uv))
let pair_mid_uv = 1e6 * ((ps_ra1 + ps_ra2)/2 - mid_r1)
let vg_shift_uv = 1e6 * max(abs(tp_vg - r1_vg), abs(tm_vg - r1_vg))

* compare each gate at the end of its reset with the level a settled generator gives it
let settle_reset1_uv = 1e6 * max(abs(r1_ga1 - pz_ra1), abs(r1_ga2 - pz_ra2))
let settle_plus_uv = 1e6 * max(abs(tp_ga1 - ps_ra1), abs(tp_ga2 - ps_ra2))
let settle_minus_uv = 1e6 * max(abs(tm_ga1 - pm_ra1), abs(tm_ga2 - pm_ra2))
let settle_test_uv = max(settle_plus_uv, settle_minus_uv)
let settle_return_uv = 1e6 * max(abs(r3_ga1 - r1_ga1), abs(r3_ga2 - r1_ga2))
let settle_error_uv = max(settle_test_uv, settle_return_uv)
let offset_mv = 1e3 * (r1_mid - r1_vg)

* measure how far a floating gate moves while the generator pre-settles beside it
let hold_move_uv = 1e6 * max(abs(ps_ga1 - ho_ga1), abs(ps_ga2 - ho_ga2))

* average I_R at TAP = 0.1, 0.05 and 0.2 V, and what IR puts into TAP with GIR low
meas tran ir_100 avg vtap#branch from=$&e_34 to=$&e_36
meas tran ir_050 avg vtap#branch from=$&e_38 to=$&e_40
meas tran ir_200 avg vtap#branch from=$&e_42 to=$&e_44
meas tran ir_idle avg vtap#branch from=$&e_14 to=$&e_26
let ir_ua = 1e6 * ir_100
let ir_change_pct = 100 * (ir_200 - ir_050) / ir_100
let ir_idle_pa = 1e12 * ir_idle

* average I_d through MSA with the test on (+)
meas tran id_test avg @m.xdut.xmsa.msky130_fd_pr__nfet_01v8_lvt[id] from=$&e_14 to=$&e_26
let id_ua = 1e6 * abs(id_test)

* find the largest kick on IREF within 10 us of each GEN edge
let e_2 = edge + 2u
let e_85 = edge + 85u
let e_95 = edge + 95u
let e_2b = e_2 - 10n
let e_85b = e_85 - 10n
meas tran iref_rise_base find v(iref) at=$&e_2b
meas tran iref_rise_max max v(iref) from=$&e_2 to=$&e_12
meas tran iref_rise_min min v(iref) from=$&e_2 to=$&e_12
meas tran iref_fall_base find v(iref) at=$&e_85b
meas tran iref_fall_max max v(iref) from=$&e_85 to=$&e_95
meas tran iref_fall_min min v(iref) from=$&e_85 to=$&e_95
let iref_kick_rise = max(iref_rise_max - iref_rise_base, iref_rise_base - iref_rise_min)
let iref_kick_fall = max(iref_fall_max - iref_fall_base, iref_fall_base - iref_fall_min)
let iref_kick_mv = 1e3 * max(iref_kick_rise, iref_kick_fall)

* average the supply current with GEN high in each state of GTEST and GIR
meas tran i_test avg vmeas#branch from=$&e_14 to=$&e_26
meas tran i_null avg vmeas#branch from=$&e_34 to=$&e_46
meas tran i_park avg vmeas#branch from=$&e_53 to=$&e_65
meas tran i_idle avg vmeas#branch from=$&e_72 to=$&e_84
let on_current_ua = 1e6 * max(max(i_test, i_null), max(i_park, i_idle))

* average the supply current and the parking on VG from 30 us after GEN falls
meas tran i_late avg vmeas#branch from=$&e_115 to=$&e_135
meas tran late_vg avg v(vg) from=$&e_115 to=$&e_135
meas tran late_ra1 avg v(ra1) from=$&e_115 to=$&e_135
meas tran late_ra2 avg v(ra2) from=$&e_115 to=$&e_135
let off_late_na = 1e9 * i_late
let park_late_uv = 1e6 * max(abs(late_ra1 - late_vg), abs(late_ra2 - late_vg))

* measure the overshoot of the loop's 1 mV steps: test on (+), test on (-), test off
let e_14b = e_14 - 10n
let e_38b = e_38 - 10n
let e_62b = edge + 62u - 10n
let e_25 = edge + 25u
let e_49 = edge + 49u
let e_62 = edge + 62u
let e_73 = edge + 73u
meas tran s1_start find v(xdut2.mid) at=$&e_14b
meas tran s1_end find v(xdut2.mid) at=$&e_25
meas tran s1_max max v(xdut2.mid) from=$&e_14 to=$&e_25
meas tran s2_start find v(xdut2.mid) at=$&e_38b
meas tran s2_end find v(xdut2.mid) at=$&e_49
meas tran s2_min min v(xdut2.mid) from=$&e_38 to=$&e_49
meas tran s3_start find v(xdut2.mid) at=$&e_62b
meas tran s3_end find v(xdut2.mid) at=$&e_73
meas tran s3_max max v(xdut2.mid) from=$&e_62 to=$&e_73
let ring_plus_pct = 100 * (s1_max - s1_end) / (s1_end - s1_start)
let ring_minus_pct = 100 * (s2_end - s2_min) / (s2_start - s2_end)
let ring_idle_pct = 100 * (s3_max - s3_end) / (s3_end - s3_start)
let ring_pct = max(max(ring_plus_pct, ring_minus_pct), ring_idle_pct)

* print the figures
echo "d1_mv = $&d1_mv"
echo "d2_mv = $&d2_mv"
echo "d_plus_mv = $&d_plus_mv"
echo "d_minus_mv = $&d_minus_mv"
echo "d_diff_uv = $&d_diff_uv"
echo "mid_plus_uv = $&mid_plus_uv"
echo "mid_minus_uv = $&mid_minus_uv"
echo "mid_shift_uv = $&mid_shift_uv"
echo "pair_mid_uv = $&pair_mid_uv"
echo "vg_shift_uv = $&vg_shift_uv"
echo "settle_reset1_uv = $&settle_reset1_uv"
echo "settle_plus_uv = $&settle_plus_uv"
echo "settle_minus_uv = $&settle_minus_uv"
echo "settle_test_uv = $&settle_test_uv"
echo "settle_return_uv = $&settle_return_uv"
echo "settle_error_uv = $&settle_error_uv"
echo "hold_move_uv = $&hold_move_uv"
echo "offset_mv = $&offset_mv"
echo "id_ua = $&id_ua"
echo "ir_ua = $&ir_ua"
echo "iref_kick_mv = $&iref_kick_mv"
echo "ir_change_pct = $&ir_change_pct"
echo "ir_idle_pa = $&ir_idle_pa"
echo "on_current_ua = $&on_current_ua"
echo "off_late_na = $&off_late_na"
echo "park_late_uv = $&park_late_uv"
echo "ring_plus_pct = $&ring_plus_pct"
echo "ring_minus_pct = $&ring_minus_pct"
echo "ring_idle_pct = $&ring_idle_pct"
echo "ring_pct = $&ring_pct"

* GEN low at its operating point: the static supply current, IR's leakage and the parking
* The transient's floating nodes are still charging 30 us after GEN falls, so the limit is
* judged here.
alter vgen dc=0
alter vgt dc=0
alter vgir dc=0
alter vgpol dc=0
op
let vsupply = v(vdd)
let off_current_na = 1e9 * vmeas#branch
let ir_off_pa = 1e12 * vtap#branch
let park_error_uv = 1e6 * max(abs(v(ra1) - v(vg)), abs(v(ra2) - v(vg)))
echo "off_current_na = $&off_current_na"
echo "ir_off_pa = $&ir_off_pa"
echo "park_error_uv = $&park_error_uv"

* closed-loop response from VG to MID with GEN, GTEST, GIR and RSTG high, 2.1 pF gates on
alter vgen dc=$&vsupply
alter vgt dc=$&vsupply
alter vgir dc=$&vsupply
op
alter vgac acmag=1
ac dec 20 1k 100meg
let closed_db = db(v(xdut.mid)/v(vg))
meas ac peak_db max closed_db
let peak_db_out = peak_db
echo "cl_peak_db = $&peak_db_out"
.endc
.end
