v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_rnet: matched gain dividers} -200 -1000 0 0 0.4 0.4 {}
T {VOUT divider: RTHa||RTHb, RT20 and RT0-RT14 above the tap and RB0 and RB1 below give TAP = VOUT/9.25 (G = 18.5/2).
Every unit is res_high_po 0.69/46 as its own instance, 22.2 kohm at tt and 19.2 to 24.9 kohm over the res corners, with its body capacitance to VSS.
G is set on the extracted core with the loads' I0 of 3.5 uA a side: 18.5/2 puts K at 9.9 /V at tt and 9.6 to 10.4 /V over the ten
mismatch samples of the sign-off run. The parallel pair RTHa, RTHb is a half unit. The tap sees 40 kohm, or 44 kohm at res high.} 20 -325 0 0 0.15 0.15 {}
T {VREF divider, twin of the VOUT divider: RQHa||RQHb, RQ20 and RQ0-RQ14 above VREFD, RC0 and RC1 below. With the 18.5 units of dtm_bias
above VREF the string sets VREF = VDD/2 by matching. Each divider is 411 kohm and carries 2.2 uA at mid-supply.} 20 165 0 0 0.15 0.15 {}
T {CLEAD, 100 fF (7 x 7 um) across the top of the VOUT divider: its zero cancels the pole of TAP's 40 kohm with pair 2's
0.8 pF of gate, so pair 2 can match pair 1 in area. The bottom plate is on VOUT, the low-impedance side.
The VREF divider needs none because VREFD is static.} 1020 515 0 0 0.15 0.15 {}
T {Estimated wire loads of TAP and VREFD, the runs to the amplifier's pair 2} 20 855 0 0 0.15 0.15 {}
C {ipin.sym} -200 -800 0 0 {name=P1 lab=VOUT}
C {opin.sym} -200 -780 0 0 {name=P2 lab=TAP}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=VREF}
C {opin.sym} -200 -740 0 0 {name=P4 lab=VREFD}
C {iopin.sym} -200 -720 0 0 {name=P5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT0 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=T0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=T1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 262.5 0 0 0 {name=RT1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 262.5 -30 0 0 {name=l4 lab=T1}
C {lab_pin.sym} 262.5 30 0 0 {name=l5 lab=T2}
C {lab_pin.sym} 242.5 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 525 0 0 0 {name=RT2 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 525 -30 0 0 {name=l7 lab=T2}
C {lab_pin.sym} 525 30 0 0 {name=l8 lab=T3}
C {lab_pin.sym} 505 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 787.5 0 0 0 {name=RT3 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 787.5 -30 0 0 {name=l10 lab=T3}
C {lab_pin.sym} 787.5 30 0 0 {name=l11 lab=T4}
C {lab_pin.sym} 767.5 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1050 0 0 0 {name=RT4 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -30 0 0 {name=l13 lab=T4}
C {lab_pin.sym} 1050 30 0 0 {name=l14 lab=T5}
C {lab_pin.sym} 1030 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1312.5 0 0 0 {name=RT5 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1312.5 -30 0 0 {name=l16 lab=T5}
C {lab_pin.sym} 1312.5 30 0 0 {name=l17 lab=T6}
C {lab_pin.sym} 1292.5 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1575 0 0 0 {name=RT6 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1575 -30 0 0 {name=l19 lab=T6}
C {lab_pin.sym} 1575 30 0 0 {name=l20 lab=T7}
C {lab_pin.sym} 1555 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1837.5 0 0 0 {name=RT7 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1837.5 -30 0 0 {name=l22 lab=T7}
C {lab_pin.sym} 1837.5 30 0 0 {name=l23 lab=T8}
C {lab_pin.sym} 1817.5 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RT8 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l25 lab=T8}
C {lab_pin.sym} 2100 30 0 0 {name=l26 lab=T9}
C {lab_pin.sym} 2080 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2362.5 0 0 0 {name=RT9 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2362.5 -30 0 0 {name=l28 lab=T9}
C {lab_pin.sym} 2362.5 30 0 0 {name=l29 lab=T10}
C {lab_pin.sym} 2342.5 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2625 0 0 0 {name=RT10 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2625 -30 0 0 {name=l31 lab=T10}
C {lab_pin.sym} 2625 30 0 0 {name=l32 lab=T11}
C {lab_pin.sym} 2605 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2887.5 0 0 0 {name=RT11 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2887.5 -30 0 0 {name=l34 lab=T11}
C {lab_pin.sym} 2887.5 30 0 0 {name=l35 lab=T12}
C {lab_pin.sym} 2867.5 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 0 0 0 {name=RT12 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 -30 0 0 {name=l37 lab=T12}
C {lab_pin.sym} 3150 30 0 0 {name=l38 lab=T13}
C {lab_pin.sym} 3130 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3412.5 0 0 0 {name=RT13 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3412.5 -30 0 0 {name=l40 lab=T13}
C {lab_pin.sym} 3412.5 30 0 0 {name=l41 lab=T14}
C {lab_pin.sym} 3392.5 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3675 0 0 0 {name=RT14 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3675 -30 0 0 {name=l43 lab=T14}
C {lab_pin.sym} 3675 30 0 0 {name=l44 lab=TAP}
C {lab_pin.sym} 3655 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5250 0 0 0 {name=RB0 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5250 -30 0 0 {name=l61 lab=TAP}
C {lab_pin.sym} 5250 30 0 0 {name=l62 lab=TB}
C {lab_pin.sym} 5230 0 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5512.5 0 0 0 {name=RB1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5512.5 -30 0 0 {name=l64 lab=TB}
C {lab_pin.sym} 5512.5 30 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 5492.5 0 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RQ0 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 0 {name=l67 lab=Q0}
C {lab_pin.sym} 0 480 0 0 {name=l68 lab=Q1}
C {lab_pin.sym} -20 450 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 262.5 450 0 0 {name=RQ1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 262.5 420 0 0 {name=l70 lab=Q1}
C {lab_pin.sym} 262.5 480 0 0 {name=l71 lab=Q2}
C {lab_pin.sym} 242.5 450 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 525 450 0 0 {name=RQ2 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 525 420 0 0 {name=l73 lab=Q2}
C {lab_pin.sym} 525 480 0 0 {name=l74 lab=Q3}
C {lab_pin.sym} 505 450 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 787.5 450 0 0 {name=RQ3 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 787.5 420 0 0 {name=l76 lab=Q3}
C {lab_pin.sym} 787.5 480 0 0 {name=l77 lab=Q4}
C {lab_pin.sym} 767.5 450 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1050 450 0 0 {name=RQ4 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 420 0 0 {name=l79 lab=Q4}
C {lab_pin.sym} 1050 480 0 0 {name=l80 lab=Q5}
C {lab_pin.sym} 1030 450 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1312.5 450 0 0 {name=RQ5 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1312.5 420 0 0 {name=l82 lab=Q5}
C {lab_pin.sym} 1312.5 480 0 0 {name=l83 lab=Q6}
C {lab_pin.sym} 1292.5 450 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1575 450 0 0 {name=RQ6 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1575 420 0 0 {name=l85 lab=Q6}
C {lab_pin.sym} 1575 480 0 0 {name=l86 lab=Q7}
C {lab_pin.sym} 1555 450 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1837.5 450 0 0 {name=RQ7 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1837.5 420 0 0 {name=l88 lab=Q7}
C {lab_pin.sym} 1837.5 480 0 0 {name=l89 lab=Q8}
C {lab_pin.sym} 1817.5 450 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 450 0 0 {name=RQ8 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 420 0 0 {name=l91 lab=Q8}
C {lab_pin.sym} 2100 480 0 0 {name=l92 lab=Q9}
C {lab_pin.sym} 2080 450 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2362.5 450 0 0 {name=RQ9 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2362.5 420 0 0 {name=l94 lab=Q9}
C {lab_pin.sym} 2362.5 480 0 0 {name=l95 lab=Q10}
C {lab_pin.sym} 2342.5 450 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2625 450 0 0 {name=RQ10 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2625 420 0 0 {name=l97 lab=Q10}
C {lab_pin.sym} 2625 480 0 0 {name=l98 lab=Q11}
C {lab_pin.sym} 2605 450 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2887.5 450 0 0 {name=RQ11 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2887.5 420 0 0 {name=l100 lab=Q11}
C {lab_pin.sym} 2887.5 480 0 0 {name=l101 lab=Q12}
C {lab_pin.sym} 2867.5 450 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 450 0 0 {name=RQ12 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 420 0 0 {name=l103 lab=Q12}
C {lab_pin.sym} 3150 480 0 0 {name=l104 lab=Q13}
C {lab_pin.sym} 3130 450 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3412.5 450 0 0 {name=RQ13 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3412.5 420 0 0 {name=l106 lab=Q13}
C {lab_pin.sym} 3412.5 480 0 0 {name=l107 lab=Q14}
C {lab_pin.sym} 3392.5 450 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3675 450 0 0 {name=RQ14 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3675 420 0 0 {name=l109 lab=Q14}
C {lab_pin.sym} 3675 480 0 0 {name=l110 lab=VREFD}
C {lab_pin.sym} 3655 450 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5250 450 0 0 {name=RC0 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5250 420 0 0 {name=l127 lab=VREFD}
C {lab_pin.sym} 5250 480 0 0 {name=l128 lab=QB}
C {lab_pin.sym} 5230 450 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5512.5 450 0 0 {name=RC1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5512.5 420 0 0 {name=l130 lab=QB}
C {lab_pin.sym} 5512.5 480 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 5492.5 450 0 0 {name=l132 lab=VSS}
C {capa.sym} 0 900 0 0 {name=CwTAP value=10f}
C {lab_pin.sym} 0 870 0 0 {name=l133 lab=TAP}
C {lab_pin.sym} 0 930 0 0 {name=l134 lab=VSS}
C {capa.sym} 525 900 0 0 {name=CwVREFD value=10f}
C {lab_pin.sym} 525 870 0 0 {name=l135 lab=VREFD}
C {lab_pin.sym} 525 930 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RT20 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l901 lab=TH}
C {lab_pin.sym} 0 -170 0 0 {name=l902 lab=T0}
C {lab_pin.sym} -20 -200 0 0 {name=l903 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RQ20 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l904 lab=QH}
C {lab_pin.sym} 0 280 0 0 {name=l905 lab=Q0}
C {lab_pin.sym} -20 250 0 0 {name=l906 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CLEAD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l950 lab=TAP}
C {lab_pin.sym} 1000 630 0 0 {name=l951 lab=VOUT}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RTHa W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=lRTHat lab=VOUT}
C {lab_pin.sym} 0 -370 0 0 {name=lRTHab lab=TH}
C {lab_pin.sym} -20 -400 0 0 {name=lRTHav lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 -400 0 0 {name=RTHb W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -430 0 0 {name=lRTHbt lab=VOUT}
C {lab_pin.sym} 60 -370 0 0 {name=lRTHbb lab=TH}
C {lab_pin.sym} 40 -400 0 0 {name=lRTHbv lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RQHa W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=lRQHat lab=VREF}
C {lab_pin.sym} 0 130 0 0 {name=lRQHab lab=QH}
C {lab_pin.sym} -20 100 0 0 {name=lRQHav lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 100 0 0 {name=RQHb W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 70 0 0 {name=lRQHbt lab=VREF}
C {lab_pin.sym} 60 130 0 0 {name=lRQHbb lab=QH}
C {lab_pin.sym} 40 100 0 0 {name=lRQHbv lab=VSS}
