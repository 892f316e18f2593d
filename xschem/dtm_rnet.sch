v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_rnet: matched gain dividers} -200 -1000 0 0 0.4 0.4 {}
T {VOUT divider: RTHa||RTHb, RT20 and RT0-RT14 (16.5 units) above the tap, RB0 and the foot below.
At the locked code (GT5-GT0 = 100000, GTH high) the lower arm is 2 units, so TAP = VOUT/9.25 (G = 18.5/2) as before.
Every unit is res_high_po 0.69/46 as its own instance, 22.2 kohm at tt and 19.2 to 24.9 kohm over the res corners, with its body capacitance to VSS.
G is set on the extracted core with the loads' I0 of 3.5 uA a side: 18.5/2 puts K at 9.9 /V at tt and 9.6 to 10.4 /V over the ten
mismatch samples of the sign-off run. The parallel pair RTHa, RTHb is a half unit. The tap sees 40 kohm, or 44 kohm at res high.} 20 -325 0 0 0.15 0.15 {}
T {VREF divider, twin of the VOUT divider: RQHa||RQHb, RQ20 and RQ0-RQ14 above VREFD, RC0 and the foot below, switched by the same bits.
With the 18.5 units of dtm_bias above VREF the string sets VREF = VDD/2 by matching. Each divider is 411 kohm and carries 2.2 uA at mid-supply.} 20 165 0 0 0.15 0.15 {}
T {CLEAD, 100 fF (7 x 7 um) across the top of the VOUT divider: its zero cancels the pole of TAP's 40 kohm with pair 2's
0.8 pF of gate, so pair 2 can match pair 1 in area. The bottom plate is on VOUT, the low-impedance side.
The VREF divider needs none because VREFD is static.} 1020 515 0 0 0.15 0.15 {}
T {Estimated wire loads of TAP and VREFD, the runs to the amplifier's pair 2} 20 855 0 0 0.15 0.15 {}
C {ipin.sym} -200 -800 0 0 {name=P1 lab=VOUT}
C {opin.sym} -200 -780 0 0 {name=P2 lab=TAP}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=VREF}
C {opin.sym} -200 -740 0 0 {name=P4 lab=VREFD}
C {iopin.sym} -200 -720 0 0 {name=P5 lab=VSS}
C {ipin.sym} -200 -700 0 0 {name=P6 lab=GT5}
C {ipin.sym} -200 -680 0 0 {name=P7 lab=GT4}
C {ipin.sym} -200 -660 0 0 {name=P8 lab=GT3}
C {ipin.sym} -200 -640 0 0 {name=P9 lab=GT2}
C {ipin.sym} -200 -620 0 0 {name=P10 lab=GT1}
C {ipin.sym} -200 -600 0 0 {name=P11 lab=GT0}
C {ipin.sym} -200 -580 0 0 {name=P12 lab=GTH}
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
N 6300 0 6460 0 {lab=TB}
N 6300 300 6460 300 {lab=TF5}
C {lab_pin.sym} 6300 0 0 0 {name=lTF1 lab=TB}
C {sky130_fd_pr/res_high_po.sym} 6300 30 0 0 {name=RB1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 30 0 0 {name=lTF2 lab=VSS}
N 6300 60 6300 300 {}
C {sky130_fd_pr/res_high_po.sym} 6380 30 0 0 {name=RB2 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6360 30 0 0 {name=lTF3 lab=VSS}
N 6380 60 6380 300 {}
C {sky130_fd_pr/res_high_po.sym} 6460 30 0 0 {name=RB3 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6440 30 0 0 {name=lTF4 lab=VSS}
N 6460 60 6460 80 {}
C {sky130_fd_pr/res_high_po.sym} 6460 110 0 0 {name=RB4 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6440 110 0 0 {name=lTF5 lab=VSS}
N 6460 140 6460 160 {}
C {sky130_fd_pr/res_high_po.sym} 6460 190 0 0 {name=RB5 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6440 190 0 0 {name=lTF6 lab=VSS}
N 6460 220 6460 240 {}
C {sky130_fd_pr/res_high_po.sym} 6460 270 0 0 {name=RB6 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6440 270 0 0 {name=lTF7 lab=VSS}
N 6300 300 6300 360 {}
N 6160 360 6300 360 {lab=TF5}
N 6160 420 6300 420 {lab=TF4}
C {lab_pin.sym} 6300 360 0 0 {name=lTF8 lab=TF5}
C {sky130_fd_pr/res_high_po.sym} 6300 390 0 0 {name=RTF5 W=1.41 L=53.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 390 0 0 {name=lTF9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 390 0 0 {name=MTF5 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 390 0 0 {name=lTF10 lab=GT5}
C {lab_pin.sym} 6160 390 0 0 {name=lTF11 lab=VSS}
N 6300 420 6300 480 {}
N 6160 480 6540 480 {lab=TF4}
N 6160 620 6540 620 {lab=TF3}
C {lab_pin.sym} 6300 480 0 0 {name=lTF12 lab=TF4}
C {sky130_fd_pr/res_high_po.sym} 6300 510 0 0 {name=RTF4a W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 510 0 0 {name=lTF13 lab=VSS}
N 6300 540 6300 620 {}
C {sky130_fd_pr/res_high_po.sym} 6380 510 0 0 {name=RTF4b W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6360 510 0 0 {name=lTF14 lab=VSS}
N 6380 540 6380 620 {}
C {sky130_fd_pr/res_high_po.sym} 6460 510 0 0 {name=RTF4c W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6440 510 0 0 {name=lTF15 lab=VSS}
N 6460 540 6460 620 {}
C {sky130_fd_pr/res_high_po.sym} 6540 510 0 0 {name=RTF4d W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6520 510 0 0 {name=lTF16 lab=VSS}
N 6540 540 6540 560 {}
C {sky130_fd_pr/res_high_po.sym} 6540 590 0 0 {name=RTF4e W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6520 590 0 0 {name=lTF17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 510 0 0 {name=MTF4 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 510 0 0 {name=lTF18 lab=GT4}
C {lab_pin.sym} 6160 510 0 0 {name=lTF19 lab=VSS}
N 6160 540 6160 620 {}
N 6300 620 6300 680 {}
N 6160 680 6780 680 {lab=TF3}
N 6160 740 6780 740 {lab=TF2}
C {lab_pin.sym} 6300 680 0 0 {name=lTF20 lab=TF3}
C {sky130_fd_pr/res_high_po.sym} 6300 710 0 0 {name=RTF3a W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 710 0 0 {name=lTF21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6380 710 0 0 {name=RTF3b W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6360 710 0 0 {name=lTF22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6460 710 0 0 {name=RTF3c W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6440 710 0 0 {name=lTF23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6540 710 0 0 {name=RTF3d W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6520 710 0 0 {name=lTF24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6620 710 0 0 {name=RTF3e W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 710 0 0 {name=lTF25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6700 710 0 0 {name=RTF3f W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6680 710 0 0 {name=lTF26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6780 710 0 0 {name=RTF3g W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 710 0 0 {name=lTF27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 710 0 0 {name=MTF3 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 710 0 0 {name=lTF28 lab=GT3}
C {lab_pin.sym} 6160 710 0 0 {name=lTF29 lab=VSS}
N 6300 740 6300 800 {}
N 6160 800 7340 800 {lab=TF2}
N 6160 860 7340 860 {lab=TF1}
C {lab_pin.sym} 6300 800 0 0 {name=lTF30 lab=TF2}
C {sky130_fd_pr/res_high_po.sym} 6300 830 0 0 {name=RTF2a W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 830 0 0 {name=lTF31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6380 830 0 0 {name=RTF2b W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6360 830 0 0 {name=lTF32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6460 830 0 0 {name=RTF2c W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6440 830 0 0 {name=lTF33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6540 830 0 0 {name=RTF2d W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6520 830 0 0 {name=lTF34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6620 830 0 0 {name=RTF2e W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 830 0 0 {name=lTF35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6700 830 0 0 {name=RTF2f W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6680 830 0 0 {name=lTF36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6780 830 0 0 {name=RTF2g W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 830 0 0 {name=lTF37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6860 830 0 0 {name=RTF2h W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6840 830 0 0 {name=lTF38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6940 830 0 0 {name=RTF2i W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6920 830 0 0 {name=lTF39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7020 830 0 0 {name=RTF2j W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7000 830 0 0 {name=lTF40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7100 830 0 0 {name=RTF2k W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7080 830 0 0 {name=lTF41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7180 830 0 0 {name=RTF2l W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7160 830 0 0 {name=lTF42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7260 830 0 0 {name=RTF2m W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7240 830 0 0 {name=lTF43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7340 830 0 0 {name=RTF2n W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7320 830 0 0 {name=lTF44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 830 0 0 {name=MTF2 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 830 0 0 {name=lTF45 lab=GT2}
C {lab_pin.sym} 6160 830 0 0 {name=lTF46 lab=VSS}
N 6300 860 6300 920 {}
N 6160 920 6300 920 {lab=TF1}
N 6160 980 6300 980 {lab=TF0}
C {lab_pin.sym} 6300 920 0 0 {name=lTF47 lab=TF1}
C {sky130_fd_pr/res_high_po.sym} 6300 950 0 0 {name=RTF1 W=5.73 L=12.91 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 950 0 0 {name=lTF48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 950 0 0 {name=MTF1 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 950 0 0 {name=lTF49 lab=GT1}
C {lab_pin.sym} 6160 950 0 0 {name=lTF50 lab=VSS}
N 6300 980 6300 1040 {}
N 6160 1040 6300 1040 {lab=TF0}
N 6160 1100 6300 1100 {lab=TFH}
C {lab_pin.sym} 6300 1040 0 0 {name=lTF51 lab=TF0}
C {sky130_fd_pr/res_high_po.sym} 6300 1070 0 0 {name=RTF0 W=5.73 L=5.81 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 1070 0 0 {name=lTF52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 1070 0 0 {name=MTF0 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 1070 0 0 {name=lTF53 lab=GT0}
C {lab_pin.sym} 6160 1070 0 0 {name=lTF54 lab=VSS}
N 6300 1100 6300 1160 {}
N 6160 1160 6300 1160 {lab=TFH}
N 6160 1220 6300 1220 {lab=VSS}
C {lab_pin.sym} 6300 1160 0 0 {name=lTF55 lab=TFH}
C {sky130_fd_pr/res_high_po.sym} 6300 1190 0 0 {name=RTFH W=5.73 L=2.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6280 1190 0 0 {name=lTF56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 1190 0 0 {name=MTFH L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 1190 0 0 {name=lTF57 lab=GTH}
C {lab_pin.sym} 6160 1190 0 0 {name=lTF58 lab=VSS}
C {lab_pin.sym} 6300 1220 0 0 {name=lTF59 lab=VSS}
N 8000 0 8160 0 {lab=QB}
N 8000 300 8160 300 {lab=QF5}
C {lab_pin.sym} 8000 0 0 0 {name=lQF1 lab=QB}
C {sky130_fd_pr/res_high_po.sym} 8000 30 0 0 {name=RC1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 30 0 0 {name=lQF2 lab=VSS}
N 8000 60 8000 300 {}
C {sky130_fd_pr/res_high_po.sym} 8080 30 0 0 {name=RC2 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8060 30 0 0 {name=lQF3 lab=VSS}
N 8080 60 8080 300 {}
C {sky130_fd_pr/res_high_po.sym} 8160 30 0 0 {name=RC3 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8140 30 0 0 {name=lQF4 lab=VSS}
N 8160 60 8160 80 {}
C {sky130_fd_pr/res_high_po.sym} 8160 110 0 0 {name=RC4 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8140 110 0 0 {name=lQF5 lab=VSS}
N 8160 140 8160 160 {}
C {sky130_fd_pr/res_high_po.sym} 8160 190 0 0 {name=RC5 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8140 190 0 0 {name=lQF6 lab=VSS}
N 8160 220 8160 240 {}
C {sky130_fd_pr/res_high_po.sym} 8160 270 0 0 {name=RC6 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8140 270 0 0 {name=lQF7 lab=VSS}
N 8000 300 8000 360 {}
N 7860 360 8000 360 {lab=QF5}
N 7860 420 8000 420 {lab=QF4}
C {lab_pin.sym} 8000 360 0 0 {name=lQF8 lab=QF5}
C {sky130_fd_pr/res_high_po.sym} 8000 390 0 0 {name=RQF5 W=1.41 L=53.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 390 0 0 {name=lQF9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7840 390 0 0 {name=MQF5 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 390 0 0 {name=lQF10 lab=GT5}
C {lab_pin.sym} 7860 390 0 0 {name=lQF11 lab=VSS}
N 8000 420 8000 480 {}
N 7860 480 8240 480 {lab=QF4}
N 7860 620 8240 620 {lab=QF3}
C {lab_pin.sym} 8000 480 0 0 {name=lQF12 lab=QF4}
C {sky130_fd_pr/res_high_po.sym} 8000 510 0 0 {name=RQF4a W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 510 0 0 {name=lQF13 lab=VSS}
N 8000 540 8000 620 {}
C {sky130_fd_pr/res_high_po.sym} 8080 510 0 0 {name=RQF4b W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8060 510 0 0 {name=lQF14 lab=VSS}
N 8080 540 8080 620 {}
C {sky130_fd_pr/res_high_po.sym} 8160 510 0 0 {name=RQF4c W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8140 510 0 0 {name=lQF15 lab=VSS}
N 8160 540 8160 620 {}
C {sky130_fd_pr/res_high_po.sym} 8240 510 0 0 {name=RQF4d W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8220 510 0 0 {name=lQF16 lab=VSS}
N 8240 540 8240 560 {}
C {sky130_fd_pr/res_high_po.sym} 8240 590 0 0 {name=RQF4e W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8220 590 0 0 {name=lQF17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7840 510 0 0 {name=MQF4 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 510 0 0 {name=lQF18 lab=GT4}
C {lab_pin.sym} 7860 510 0 0 {name=lQF19 lab=VSS}
N 7860 540 7860 620 {}
N 8000 620 8000 680 {}
N 7860 680 8480 680 {lab=QF3}
N 7860 740 8480 740 {lab=QF2}
C {lab_pin.sym} 8000 680 0 0 {name=lQF20 lab=QF3}
C {sky130_fd_pr/res_high_po.sym} 8000 710 0 0 {name=RQF3a W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 710 0 0 {name=lQF21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8080 710 0 0 {name=RQF3b W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8060 710 0 0 {name=lQF22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8160 710 0 0 {name=RQF3c W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8140 710 0 0 {name=lQF23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8240 710 0 0 {name=RQF3d W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8220 710 0 0 {name=lQF24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8320 710 0 0 {name=RQF3e W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8300 710 0 0 {name=lQF25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8400 710 0 0 {name=RQF3f W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8380 710 0 0 {name=lQF26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8480 710 0 0 {name=RQF3g W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8460 710 0 0 {name=lQF27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7840 710 0 0 {name=MQF3 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 710 0 0 {name=lQF28 lab=GT3}
C {lab_pin.sym} 7860 710 0 0 {name=lQF29 lab=VSS}
N 8000 740 8000 800 {}
N 7860 800 9040 800 {lab=QF2}
N 7860 860 9040 860 {lab=QF1}
C {lab_pin.sym} 8000 800 0 0 {name=lQF30 lab=QF2}
C {sky130_fd_pr/res_high_po.sym} 8000 830 0 0 {name=RQF2a W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 830 0 0 {name=lQF31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8080 830 0 0 {name=RQF2b W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8060 830 0 0 {name=lQF32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8160 830 0 0 {name=RQF2c W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8140 830 0 0 {name=lQF33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8240 830 0 0 {name=RQF2d W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8220 830 0 0 {name=lQF34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8320 830 0 0 {name=RQF2e W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8300 830 0 0 {name=lQF35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8400 830 0 0 {name=RQF2f W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8380 830 0 0 {name=lQF36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8480 830 0 0 {name=RQF2g W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8460 830 0 0 {name=lQF37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8560 830 0 0 {name=RQF2h W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8540 830 0 0 {name=lQF38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8640 830 0 0 {name=RQF2i W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8620 830 0 0 {name=lQF39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8720 830 0 0 {name=RQF2j W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8700 830 0 0 {name=lQF40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8800 830 0 0 {name=RQF2k W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8780 830 0 0 {name=lQF41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8880 830 0 0 {name=RQF2l W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8860 830 0 0 {name=lQF42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8960 830 0 0 {name=RQF2m W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8940 830 0 0 {name=lQF43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9040 830 0 0 {name=RQF2n W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 9020 830 0 0 {name=lQF44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7840 830 0 0 {name=MQF2 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 830 0 0 {name=lQF45 lab=GT2}
C {lab_pin.sym} 7860 830 0 0 {name=lQF46 lab=VSS}
N 8000 860 8000 920 {}
N 7860 920 8000 920 {lab=QF1}
N 7860 980 8000 980 {lab=QF0}
C {lab_pin.sym} 8000 920 0 0 {name=lQF47 lab=QF1}
C {sky130_fd_pr/res_high_po.sym} 8000 950 0 0 {name=RQF1 W=5.73 L=12.91 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 950 0 0 {name=lQF48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7840 950 0 0 {name=MQF1 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 950 0 0 {name=lQF49 lab=GT1}
C {lab_pin.sym} 7860 950 0 0 {name=lQF50 lab=VSS}
N 8000 980 8000 1040 {}
N 7860 1040 8000 1040 {lab=QF0}
N 7860 1100 8000 1100 {lab=QFH}
C {lab_pin.sym} 8000 1040 0 0 {name=lQF51 lab=QF0}
C {sky130_fd_pr/res_high_po.sym} 8000 1070 0 0 {name=RQF0 W=5.73 L=5.81 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 1070 0 0 {name=lQF52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7840 1070 0 0 {name=MQF0 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 1070 0 0 {name=lQF53 lab=GT0}
C {lab_pin.sym} 7860 1070 0 0 {name=lQF54 lab=VSS}
N 8000 1100 8000 1160 {}
N 7860 1160 8000 1160 {lab=QFH}
N 7860 1220 8000 1220 {lab=VSS}
C {lab_pin.sym} 8000 1160 0 0 {name=lQF55 lab=QFH}
C {sky130_fd_pr/res_high_po.sym} 8000 1190 0 0 {name=RQFH W=5.73 L=2.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 1190 0 0 {name=lQF56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7840 1190 0 0 {name=MQFH L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 1190 0 0 {name=lQF57 lab=GTH}
C {lab_pin.sym} 7860 1190 0 0 {name=lQF58 lab=VSS}
C {lab_pin.sym} 8000 1220 0 0 {name=lQF59 lab=VSS}
T {Gain knob. GT5-GT0 and GTH short binary segments of r = 1/56 unit (396 ohm) and a half segment at the foot of both lower arms.
A high bit shorts its segment through its nFET, so the arm falls and G rises. Both arms switch together, so VREFD follows TAP at every code.
At code 100000 with GTH high the arm is 2 units within 0.04 % at the three corners and over 0-85 C, on-switches included.} 5900 -300 0 0 0.15 0.15 {}
T {VOUT divider's foot} 6100 -100 0 0 0.2 0.2 {}
T {VREF divider's foot} 7800 -100 0 0 0.2 0.2 {}
T {MTF5-MTFH and MQF5-MQFH: nfet_01v8 64/0.15, 14 ohm at tt and 11 to 19 ohm over the corners and 0-85 C.
MTF5 and MTFH stay on at the locked code, where the two are 0.056 to 0.074 % of the arm.
The unit-made segments lose one Ron each, 0.04 LSB. The foot sits below 60 mV, so every switch gets the full gate drive.} 5200 1300 0 0 0.15 0.15 {}
T {RB1-RB6: 1||1||(1+1+1+1) = 4/9 unit. With RB0, RTF4-RTF2 and RTF1, RTF0 it makes the locked arm.} 9300 120 0 0 0.15 0.15 {}
T {RTF5 1.41/53.68: 32 r plus MTF5's Ron. It is shorted at the locked code, so it need not track the units.
Its width moves it against them by 0.8 % at ss and ff, about 0.25 LSB at the step to code 32.} 9300 370 0 0 0.15 0.15 {}
T {RTF4a-RTF4e: 1||1||1||(1+1) = 2/7 unit = 16 r} 9300 530 0 0 0.15 0.15 {}
T {RTF3a-RTF3g: seven units in parallel, 8 r} 9300 690 0 0 0.15 0.15 {}
T {RTF2a-RTF2n: fourteen units in parallel, 4 r. The segments in series at the locked code are units because the kit
moves narrow and wide poly differently over the corners (poly width bias, head against body) and gives only the body
a temperature coefficient. Segments 5.73 um wide moved the locked arm by 0.54 % at ss and ff.} 9300 780 0 0 0.15 0.15 {}
T {RTF1 5.73/12.91 and RTF0 5.73/5.81: 2 r and r plus their switch's Ron, their lengths set so that the locked arm is 2 units at tt.
Units in parallel would take 84 more here. At 2.7 % of the arm they move it by 0.04 % at ss and ff.} 9300 940 0 0 0.15 0.15 {}
T {RTFH 5.73/2.42: r/2 plus MTFH's Ron} 9300 1170 0 0 0.15 0.15 {}
