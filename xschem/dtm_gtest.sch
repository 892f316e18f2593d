v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_gtest: gain-trim test levels and null current} -300 -1000 0 0 0.4 0.4 {}
T {Logic: TON = GEN.GTEST and TOFF = GEN.!GTEST steer I_d, RON = GEN.GIR and ROFF = GEN.!GIR steer
I_R, and GPOLB drives the crossbar with GPOL. Minimum widths at L = 0.5 keep the gates' leakage
near 1 pA at ff_1v98_85c.} 20 780 0 0 0.15 0.15 {}
T {Local nfet bias NL: MBP, one 8/8 finger of the PB diode, feeds 1 uA through MBS into the
MNL diode (4/8) while GEN is high. MNZ holds NL at VSS otherwise, so every sink is off, and
the drain of MBP floats to VDD with nothing to carry.} 20 880 0 0 0.15 0.15 {}
T {Input pair M1 (MID) and M2 (VG), 32/4 in four 8 um fingers (128 um2 each), at 0.5 uA near weak
inversion: 0.88 mV sigma of loop offset with the loads over 20 samples at tt. L = 4 is the squarer's,
so the pair tracks the threshold that sets VG and the tail keeps 0.19 V at ss_1v62_0c.
MT equals MNL, so the tail carries 1 uA.} 20 1010 0 0 0.15 0.15 {}
T {Loads ML1 and ML2, 16/4 in 8 um fingers: short enough that the mirror pole stays above the
crossing, long enough to hold A1 near 0.5 V at ss_1v62_0c. MO, 48/2 in six 8 um fingers, carries
3 uA, so its pole on the 2.1 pF gate load sits above 2 MHz while its gate adds little to A1. MK is
four MNL units, 4 uA, so MO carries 3 uA and the loop sinks the same I_d in both states.} 20 1160 0 0 0.15 0.15 {}
T {GEN low: MS (4/0.5) opens the sources of ML1, ML2 and MO, and MPA ties A1 to VG. CC then keeps
about its working charge, and the gates settle to 10 uV within 5.5 us of GEN at ss_1v62_0c. With A1
pulled to VDD instead, CC started a volt off and the first reset was still 0.3 mV out at its end.} 1500 780 0 0 0.15 0.15 {}
T {CC, 33 x 33 um (2.2 pF, bottom plate on MINUS), and RZ, 0.35/150 (150 kohm): crossing at 0.64 to
0.96 MHz and phase margin 71 deg or more with the 2.1 pF gates on, 1.5 to 2.5 MHz and 65 deg or more
with them off. A test reset lasts 4 us and moves a gate by up to 2d, so the loop must settle
that step to 80 uV: the gates land within 33 uV at ss_1v62_0c. With 3.9 pF and 120 kohm the
zero sat at 0.37 MHz, under the crossing, and its slow closed-loop pole left 0.43 mV after 4 us
at ss_1v62_0c. A 1 mV step on VG now overshoots by 4.1 % at ff_1v98_85c and 1 % at ss_1v62_0c.} 1500 910 0 0 0.15 0.15 {}
T {I_d: MDA over MDB, four columns of two 8/16 fingers in series, is half of the PD diode, so it
carries IREF. MSA and MSB (lvt 1/0.5) steer it into PLUS with the test on, into MINUS with it off.
Both are off with GEN low.} 1500 1060 0 0 0.15 0.15 {}
T {R_d pair: R1A-R1H (PLUS to MID) and R2A-R2H (MID to MINUS), sixteen equal res_high_po
segments 1.41/44.5 um, 10.5 kohm each, 84 kohm a side at tt, so d = 83.7 mV at IREF = 1 uA.
L = 44.5 centres K after trim on 10.0 /V at tt on the extracted core; K goes with
1/L^2, so retune d by changing L on all sixteen together. W = 1.41 gives 0.10 % sigma between
the halves.
Park switches MP1 and MP2 (lvt 0.42/0.5) hold RA1 and RA2 on VG while GEN is low.} 3080 780 0 0 0.15 0.15 {}
T {I_R: MRA over MRB is the same copy as MDA over MDB. MKR (lvt 8/1, gate at VSS through GENB)
cascodes it. Its source sits 0.56 to 0.79 V above VSS, so the copy keeps 0.8 V or more and I_R
moves 0.005 % from TAP at 0.05 V to 0.2 V. MSR (0.42/4) passes I_R to IR while GIR is high, and
MDR dumps it to VSS otherwise, so the copy and MKR stay at their working point. With GEN low MKR
is off, and MSR and MDR hold YR between two off devices, so IR sees well under 1 pA.} 3080 920 0 0 0.15 0.15 {}
N 120 30 120 150 {}
N 120 150 120 270 {}
N 120 150 180 150 {}
N 80 0 80 150 {}
N 80 150 80 300 {}
N 40 150 80 150 {}
N 320 30 320 150 {}
N 320 150 320 270 {}
N 320 150 380 150 {}
N 280 0 280 150 {}
N 280 150 280 300 {}
N 240 150 280 150 {}
N 570 -90 570 -30 {}
N 570 30 570 150 {}
N 570 150 570 270 {}
N 570 150 690 150 {}
N 690 150 690 270 {}
N 690 150 750 150 {}
N 870 -90 870 -30 {}
N 870 30 870 150 {}
N 870 150 870 270 {}
N 870 150 990 150 {}
N 990 150 990 270 {}
N 990 150 1050 150 {}
N 1220 30 1220 120 {}
N 1220 180 1220 240 {}
N 1220 240 1220 300 {}
N 1160 240 1220 240 {}
N 1160 240 1160 330 {}
N 1160 330 1180 330 {}
N 1220 240 1370 240 {}
N 1370 240 1370 300 {}
N 1100 240 1160 240 {}
N 1820 -170 1820 -120 {}
N 1580 -120 1820 -120 {}
N 1820 -120 2080 -120 {}
N 1580 -120 1580 -30 {}
N 1820 -120 1820 -30 {}
N 2080 -120 2080 120 {}
N 1620 0 1700 0 {}
N 1700 0 1780 0 {}
N 1700 0 1700 100 {}
N 1580 30 1580 100 {}
N 1580 100 1700 100 {}
N 1580 100 1580 270 {}
N 1820 30 1820 150 {}
N 1820 150 1820 270 {}
N 1620 300 1660 300 {}
N 1740 300 1780 300 {}
N 1580 330 1580 380 {}
N 1580 380 1700 380 {}
N 1700 380 1820 380 {}
N 1820 330 1820 380 {}
N 1700 380 1700 440 {}
N 1820 150 1880 150 {}
N 1880 150 1900 150 {}
N 1900 150 1960 150 {}
N 1960 150 2040 150 {}
N 1880 100 1880 150 {}
N 2420 -260 2420 -230 {}
N 2420 -170 2420 -140 {}
N 2080 180 2080 300 {}
N 2080 300 2080 390 {}
N 2080 390 2080 440 {}
N 2080 300 2320 300 {}
N 1960 150 1960 200 {}
N 1960 260 1960 300 {}
N 1960 360 1960 390 {}
N 1960 390 2080 390 {}
N 1900 150 1900 200 {}
N 1500 100 1580 100 {}
N 1500 100 1500 150 {}
N 2620 30 2620 150 {}
N 2620 150 2620 270 {}
N 2620 150 2770 150 {}
N 2770 150 2770 270 {}
N 2620 330 2620 400 {}
N 2770 330 2770 400 {}
N 2770 150 2900 150 {}
N 2900 150 2900 200 {}
N 3150 -260 3150 -230 {}
N 3150 -170 3150 -130 {}
N 3150 -70 3150 -30 {}
N 3150 30 3150 70 {}
N 3150 130 3150 170 {}
N 3150 230 3150 270 {}
N 3150 330 3150 370 {}
N 3150 430 3150 470 {}
N 3300 430 3300 470 {}
N 3300 330 3300 370 {}
N 3300 230 3300 270 {}
N 3300 130 3300 170 {}
N 3300 30 3300 70 {}
N 3300 -70 3300 -30 {}
N 3300 -170 3300 -130 {}
N 3300 -260 3300 -230 {}
N 3150 530 3150 580 {}
N 3150 580 3225 580 {}
N 3225 580 3300 580 {}
N 3300 530 3300 580 {}
N 3225 580 3225 620 {}
N 3300 580 3420 580 {}
N 3420 570 3420 580 {}
N 3570 -170 3570 -130 {}
N 3570 -70 3570 -30 {}
N 3570 130 3570 170 {}
N 3570 230 3570 270 {}
N 3920 30 3920 120 {}
N 3920 180 3920 260 {}
N 3920 260 3920 340 {}
N 3920 260 4070 260 {}
N 4070 260 4070 340 {}
N 3920 400 3920 460 {}
N 120 -300 120 -30 {}
N 320 -300 320 -30 {}
N 570 -300 570 -150 {}
N 870 -300 870 -150 {}
N 1220 -300 1220 -30 {}
N 1820 -300 1820 -230 {}
N 2620 -300 2620 -150 {}
N 2620 -90 2620 -30 {}
N 3920 -300 3920 -150 {}
N 3920 -90 3920 -30 {}
N 40 -300 120 -300 {}
N 120 -300 320 -300 {}
N 320 -300 570 -300 {}
N 570 -300 870 -300 {}
N 870 -300 1220 -300 {}
N 1220 -300 1820 -300 {}
N 1820 -300 2620 -300 {}
N 2620 -300 3920 -300 {}
N 3920 -300 4420 -300 {}
N 4420 -300 4620 -300 {}
N 4620 -300 4870 -300 {}
N 4870 -300 5170 -300 {}
N 120 330 120 700 {}
N 320 330 320 700 {}
N 570 330 570 700 {}
N 690 330 690 700 {}
N 870 330 870 700 {}
N 990 330 990 700 {}
N 1220 360 1220 700 {}
N 1370 360 1370 700 {}
N 1700 500 1700 700 {}
N 2080 500 2080 700 {}
N 4070 400 4070 700 {}
N 40 700 120 700 {}
N 120 700 320 700 {}
N 320 700 570 700 {}
N 570 700 690 700 {}
N 690 700 870 700 {}
N 870 700 990 700 {}
N 990 700 1220 700 {}
N 1220 700 1370 700 {}
N 1370 700 1700 700 {}
N 1700 700 2080 700 {}
N 2080 700 4070 700 {}
N 4070 700 4420 700 {}
N 4420 700 4620 700 {}
N 4620 700 4870 700 {}
N 4870 700 4990 700 {}
N 4990 700 5170 700 {}
N 5170 700 5290 700 {}
C {iopin.sym} -300 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -300 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -300 -760 0 0 {name=P12 lab=IREF}
C {ipin.sym} -300 -740 0 0 {name=P3 lab=PB}
C {ipin.sym} -300 -720 0 0 {name=P4 lab=VG}
C {ipin.sym} -300 -700 0 0 {name=P5 lab=GEN}
C {ipin.sym} -300 -680 0 0 {name=P6 lab=GTEST}
C {ipin.sym} -300 -660 0 0 {name=P7 lab=GPOL}
C {ipin.sym} -300 -640 0 0 {name=P8 lab=GIR}
C {iopin.sym} -300 -620 0 0 {name=P9 lab=RA1}
C {iopin.sym} -300 -600 0 0 {name=P10 lab=RA2}
C {opin.sym} -300 -580 0 0 {name=P11 lab=IR}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MI1P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 180 150 0 0 {name=l3 lab=GENB}
C {lab_pin.sym} 40 150 0 1 {name=l4 lab=GEN}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MI2P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l7 lab=GTB}
C {lab_pin.sym} 240 150 0 1 {name=l8 lab=GTEST}
C {sky130_fd_pr/pfet_01v8.sym} 550 -120 0 0 {name=MO1PA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MO1PB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 300 0 0 {name=MO1NA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 670 300 0 0 {name=MO1NB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -120 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 570 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 570 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 690 300 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 750 150 0 0 {name=l13 lab=TON}
C {lab_pin.sym} 530 -120 0 1 {name=l14 lab=GENB}
C {lab_pin.sym} 530 300 0 1 {name=l15 lab=GENB}
C {lab_pin.sym} 530 0 0 1 {name=l16 lab=GTB}
C {lab_pin.sym} 650 300 0 1 {name=l17 lab=GTB}
C {sky130_fd_pr/pfet_01v8.sym} 850 -120 0 0 {name=MO2PA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MO2PB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MO2NA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 970 300 0 0 {name=MO2NB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -120 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 870 0 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 870 300 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 990 300 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1050 150 0 0 {name=l22 lab=TOFF}
C {lab_pin.sym} 830 -120 0 1 {name=l23 lab=GENB}
C {lab_pin.sym} 830 300 0 1 {name=l24 lab=GENB}
C {lab_pin.sym} 830 0 0 1 {name=l25 lab=GTEST}
C {lab_pin.sym} 950 300 0 1 {name=l26 lab=GTEST}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MBP L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MBS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 330 0 0 {name=MNL L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 330 0 0 {name=MNZ L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 0 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 150 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1370 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 0 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 1180 150 0 1 {name=l32 lab=GEN}
C {lab_pin.sym} 1330 330 0 1 {name=l33 lab=GENB}
C {lab_pin.sym} 1100 240 0 1 {name=l34 lab=NL}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MS L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 1 {name=ML1 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=ML2 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 1 {name=M1 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M2 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 470 0 0 {name=MT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 150 0 0 {name=MO L=2 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 470 0 0 {name=MK L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1960 230 0 0 {name=RZ W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 330 0 0 {name=CC model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -200 0 0 {name=MPA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2080 150 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1580 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1700 470 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2080 470 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 2420 -200 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1780 -200 0 1 {name=l44 lab=GENB}
C {lab_pin.sym} 1660 300 0 0 {name=l45 lab=MID}
C {lab_pin.sym} 1740 300 0 1 {name=l46 lab=VG}
C {lab_pin.sym} 1660 470 0 1 {name=l47 lab=NL}
C {lab_pin.sym} 1880 100 0 0 {name=l48 lab=A1}
C {lab_pin.sym} 2420 -260 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 2420 -140 0 0 {name=l50 lab=VG}
C {lab_pin.sym} 2380 -200 0 1 {name=l51 lab=GENB}
C {lab_pin.sym} 2040 470 0 1 {name=l52 lab=NL}
C {lab_pin.sym} 2320 300 0 0 {name=l53 lab=MINUS}
C {lab_pin.sym} 1940 230 0 1 {name=l54 lab=VSS}
C {capa.sym} 1900 230 0 0 {name=CwA1 value=5f}
C {lab_pin.sym} 1900 260 0 0 {name=l55 lab=VSS}
C {capa.sym} 1500 180 0 0 {name=CwPL value=5f}
C {lab_pin.sym} 1500 210 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MDB[3:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -120 0 0 {name=MDA[3:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -120 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 2580 -120 0 1 {name=l302 lab=PD}
C {lab_pin.sym} 2620 -60 0 0 {name=l303 lab=DM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=MSA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2750 300 0 0 {name=MSB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 0 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2620 300 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2770 300 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2580 0 0 1 {name=l60 lab=PD}
C {lab_pin.sym} 2580 300 0 1 {name=l61 lab=TON}
C {lab_pin.sym} 2730 300 0 1 {name=l62 lab=TOFF}
C {lab_pin.sym} 2620 400 0 0 {name=l63 lab=PLUS}
C {lab_pin.sym} 2770 400 0 0 {name=l64 lab=MINUS}
C {capa.sym} 2900 230 0 0 {name=CwXD value=5f}
C {lab_pin.sym} 2900 260 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 -200 0 0 {name=R1A W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 -200 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3150 -260 0 1 {name=l67 lab=PLUS}
C {sky130_fd_pr/res_high_po.sym} 3150 -100 0 0 {name=R1B W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 -100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 0 0 0 {name=R1C W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 0 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 100 0 0 {name=R1D W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 100 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 200 0 0 {name=R1E W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 200 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 300 0 0 {name=R1F W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 300 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 400 0 0 {name=R1G W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 400 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 500 0 0 {name=R1H W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3130 500 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 500 0 0 {name=R2A W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 500 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 400 0 0 {name=R2B W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 300 0 0 {name=R2C W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 300 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 200 0 0 {name=R2D W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 200 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 100 0 0 {name=R2E W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 100 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 0 0 0 {name=R2F W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 0 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 -100 0 0 {name=R2G W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 -100 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 -200 0 0 {name=R2H W=1.41 L=44.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 -200 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 3300 -260 0 0 {name=l83 lab=MINUS}
C {lab_pin.sym} 3225 620 0 0 {name=l84 lab=MID}
C {capa.sym} 3420 600 0 0 {name=CwMID value=10f}
C {lab_pin.sym} 3420 630 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3550 -100 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3550 200 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3570 -100 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 3530 -100 0 1 {name=l87 lab=GENB}
C {lab_pin.sym} 3570 -170 0 0 {name=l88 lab=RA1}
C {lab_pin.sym} 3570 -30 0 0 {name=l89 lab=VG}
C {lab_pin.sym} 3570 200 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 3530 200 0 1 {name=l91 lab=GENB}
C {lab_pin.sym} 3570 130 0 0 {name=l92 lab=RA2}
C {lab_pin.sym} 3570 270 0 0 {name=l93 lab=VG}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MRB[3:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -120 0 0 {name=MRA[3:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -120 0 0 {name=l304 lab=VDD}
C {lab_pin.sym} 3880 -120 0 1 {name=l305 lab=PD}
C {lab_pin.sym} 3920 -60 0 0 {name=l306 lab=RM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 150 0 0 {name=MKR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 370 0 0 {name=MSR L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4050 370 0 0 {name=MDR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 0 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 3920 150 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 3920 370 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 4070 370 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 3880 0 0 1 {name=l98 lab=PD}
C {lab_pin.sym} 3880 150 0 1 {name=l99 lab=GENB}
C {lab_pin.sym} 3880 370 0 1 {name=l100 lab=RON}
C {lab_pin.sym} 4030 370 0 1 {name=l101 lab=ROFF}
C {lab_pin.sym} 3920 460 0 0 {name=l102 lab=IR}
C {lab_pin.sym} 40 -300 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 40 700 0 1 {name=l104 lab=VSS}
N 4420 30 4420 150 {}
N 4420 150 4420 270 {}
N 4420 150 4480 150 {}
N 4380 0 4380 150 {}
N 4380 150 4380 300 {}
N 4340 150 4380 150 {}
N 4420 -300 4420 -30 {}
N 4420 330 4420 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MI3P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MI3N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 0 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 4420 300 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 4480 150 0 0 {name=l203 lab=GPOLB}
C {lab_pin.sym} 4340 150 0 1 {name=l204 lab=GPOL}
N 4620 30 4620 150 {}
N 4620 150 4620 270 {}
N 4620 150 4680 150 {}
N 4580 0 4580 150 {}
N 4580 150 4580 300 {}
N 4540 150 4580 150 {}
N 4620 -300 4620 -30 {}
N 4620 330 4620 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=MI4P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 300 0 0 {name=MI4N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 0 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 4620 300 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 4680 150 0 0 {name=l207 lab=GIRB}
C {lab_pin.sym} 4540 150 0 1 {name=l208 lab=GIR}
N 4870 -90 4870 -30 {}
N 4870 30 4870 150 {}
N 4870 150 4870 270 {}
N 4870 150 4990 150 {}
N 4990 150 4990 270 {}
N 4990 150 5050 150 {}
N 4870 -300 4870 -150 {}
N 4870 330 4870 700 {}
N 4990 330 4990 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 4850 -120 0 0 {name=MO3PA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4850 0 0 0 {name=MO3PB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4850 300 0 0 {name=MO3NA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4970 300 0 0 {name=MO3NB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4870 -120 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 4870 0 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 4870 300 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 4990 300 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 5050 150 0 0 {name=l213 lab=RON}
C {lab_pin.sym} 4830 -120 0 1 {name=l214 lab=GENB}
C {lab_pin.sym} 4830 300 0 1 {name=l215 lab=GENB}
C {lab_pin.sym} 4830 0 0 1 {name=l216 lab=GIRB}
C {lab_pin.sym} 4950 300 0 1 {name=l217 lab=GIRB}
N 5170 -90 5170 -30 {}
N 5170 30 5170 150 {}
N 5170 150 5170 270 {}
N 5170 150 5290 150 {}
N 5290 150 5290 270 {}
N 5290 150 5350 150 {}
N 5170 -300 5170 -150 {}
N 5170 330 5170 700 {}
N 5290 330 5290 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 5150 -120 0 0 {name=MO4PA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5150 0 0 0 {name=MO4PB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5150 300 0 0 {name=MO4NA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5270 300 0 0 {name=MO4NB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5170 -120 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 5170 0 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 5170 300 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 5290 300 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 5350 150 0 0 {name=l222 lab=ROFF}
C {lab_pin.sym} 5130 -120 0 1 {name=l223 lab=GENB}
C {lab_pin.sym} 5130 300 0 1 {name=l224 lab=GENB}
C {lab_pin.sym} 5130 0 0 1 {name=l225 lab=GIR}
C {lab_pin.sym} 5250 300 0 1 {name=l226 lab=GIR}
N 5570 -90 5570 -30 {}
N 5570 30 5570 90 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5550 0 0 0 {name=MX1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5570 0 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 5530 0 0 1 {name=l228 lab=GPOLB}
C {lab_pin.sym} 5570 -90 0 0 {name=l229 lab=PLUS}
C {lab_pin.sym} 5570 90 0 0 {name=l230 lab=RA1}
N 5570 210 5570 270 {}
N 5570 330 5570 390 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5550 300 0 0 {name=MX2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5570 300 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 5530 300 0 1 {name=l232 lab=GPOLB}
C {lab_pin.sym} 5570 210 0 0 {name=l233 lab=MINUS}
C {lab_pin.sym} 5570 390 0 0 {name=l234 lab=RA2}
N 5820 -90 5820 -30 {}
N 5820 30 5820 90 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 0 0 0 {name=MX3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 0 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 5780 0 0 1 {name=l236 lab=GPOL}
C {lab_pin.sym} 5820 -90 0 0 {name=l237 lab=PLUS}
C {lab_pin.sym} 5820 90 0 0 {name=l238 lab=RA2}
N 5820 210 5820 270 {}
N 5820 330 5820 390 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 300 0 0 {name=MX4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 300 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 5780 300 0 1 {name=l240 lab=GPOL}
C {lab_pin.sym} 5820 210 0 0 {name=l241 lab=MINUS}
C {lab_pin.sym} 5820 390 0 0 {name=l242 lab=RA1}
N 6000 130 6000 170 {}
N 6000 230 6000 270 {}
C {capa.sym} 6000 200 0 0 {name=CwPLUS value=10f}
C {lab_pin.sym} 6000 130 0 0 {name=l243 lab=PLUS}
C {lab_pin.sym} 6000 270 0 0 {name=l244 lab=VSS}
N 6100 130 6100 170 {}
N 6100 230 6100 270 {}
C {capa.sym} 6100 200 0 0 {name=CwMINUS value=10f}
C {lab_pin.sym} 6100 130 0 0 {name=l245 lab=MINUS}
C {lab_pin.sym} 6100 270 0 0 {name=l246 lab=VSS}
T {Polarity crossbar: MX1 and MX2 (GPOL low) put PLUS on RA1 and MINUS on RA2, MX3 and MX4
(GPOL high) the reverse. The pair, its one current and the loop's load are then the same in
both polarities, and only the pins swap. lvt 4/0.5: 7 kohm at M + d at ss_1v62_0c, small
next to the core's reset switch (63 kohm) and R_d in the gate's charging path.
GPOL moves only while the gates float, so the charge the switches inject lands on the
generator, which settles again before the next reset. Off, they see 2d across them at
most and leak well under 1 pA.} 5480 780 0 0 0.15 0.15 {}
T {CwPLUS and CwMINUS: wiring from the pair's ends to the crossbar.} 5480 1000 0 0 0.15 0.15 {}
T {GIR enables I_R alone, so I_R can stay on into the second gain search after GTEST has
fallen. MI3, MI4, MO3 and MO4 are drawn as MI1 and MO1.} 4300 780 0 0 0.15 0.15 {}

N 6520 -300 6520 -150 {}
N 6520 -90 6520 -30 {}
N 6520 130 6520 200 {}
N 6520 200 6520 270 {}
N 6520 330 6520 700 {}
N 5290 700 6520 700 {}
N 5170 -300 6520 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -120 0 0 {name=MPDA[7:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6500 0 0 0 {name=MPDB[7:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 -120 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 6480 -120 0 1 {name=l308 lab=PD}
C {lab_pin.sym} 6520 0 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 6480 0 0 1 {name=l310 lab=PD}
C {lab_pin.sym} 6520 -60 0 0 {name=l311 lab=DPM}
C {sky130_fd_pr/nfet_01v8.sym} 6500 100 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 100 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 6480 100 0 1 {name=l314 lab=GEN}
C {lab_pin.sym} 6520 200 0 0 {name=l315 lab=NC}
C {sky130_fd_pr/nfet_01v8.sym} 6500 300 0 0 {name=MNC[1:0] L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 300 0 0 {name=l316 lab=VSS}
C {lab_pin.sym} 6480 300 0 1 {name=l317 lab=IREF}
N 6520 30 6520 70 {}
C {lab_pin.sym} 6520 50 0 0 {name=l401 lab=DX}
C {sky130_fd_pr/nfet_01v8.sym} 6700 0 0 0 {name=MDC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 0 {name=l402 lab=DX}
C {lab_pin.sym} 6720 30 0 0 {name=l403 lab=PD}
C {lab_pin.sym} 6720 0 0 0 {name=l404 lab=VSS}
C {lab_pin.sym} 6680 0 0 1 {name=l405 lab=GEN}
C {sky130_fd_pr/nfet_01v8.sym} 6900 0 0 0 {name=MPK L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 -30 0 0 {name=l406 lab=PKS}
C {sky130_fd_pr/nfet_01v8.sym} 7100 0 0 0 {name=MPK2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7300 0 0 0 {name=MPU L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7120 -30 0 0 {name=l501 lab=PB}
C {lab_pin.sym} 7120 30 0 0 {name=l502 lab=PKS}
C {lab_pin.sym} 7120 0 0 0 {name=l503 lab=VSS}
C {lab_pin.sym} 7080 0 0 1 {name=l504 lab=GAINCAL}
C {lab_pin.sym} 7320 -30 0 0 {name=l505 lab=VDD}
C {lab_pin.sym} 7320 30 0 0 {name=l506 lab=PD}
C {lab_pin.sym} 7320 0 0 0 {name=l507 lab=VDD}
C {lab_pin.sym} 7280 0 0 1 {name=l508 lab=GAINCAL}
C {ipin.sym} -300 -560 0 0 {name=P13 lab=GAINCAL}
T {Power-up: MPK2 (0.42/0.5) lets MPK park PD on PB only in the gain calibration mode (GAINCAL
high), and MPU (0.42/0.5) holds PD at VDD otherwise. PD's 32 fingers of 8/16 hold about 30 pF,
which PB's 1 uA would take some 30 us to pull down at power-up, leaving VG and the amplifier's
tails unsettled when the offset search starts. With GAINCAL high the gain calibration's reset 1
gives PB time to recover after GEN rises and MPK opens.} 7000 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 6920 30 0 0 {name=l407 lab=PD}
C {lab_pin.sym} 6920 0 0 0 {name=l408 lab=VSS}
C {lab_pin.sym} 6880 0 0 1 {name=l409 lab=GENB}
T {Own copy of IREF for I_d and I_R: MNC, two 16/16 fingers with the gate on IREF (the gate and
drain of MN0 in dtm_bias), sinks 2 uA from the PD diode MPDA over MPDB, eight columns of two
8/16 pfet fingers in series. The path of I_d no longer runs through MN1 and MP0, so I_d/IREF
spreads 0.67 % sigma and I_R/I_d 0.23 % over 20 samples at tt (1.36 % and 0.51 % on PB).
MN0 alone gives about 0.45 %, so a larger MNC gains little. Two fingers in series hold the
pfets nearer strong inversion for their area. Every pfet of the chain is a whole 8/16 finger,
so the width and length terms of the threshold cancel between the diode and its copies.} 6300 780 0 0 0.15 0.15 {}
T {GEN low: MEN (1/0.5) opens the branch, MDC (2/0.5) opens the diode, and MPK (0.42/0.5) holds
PD on PB, near its working level, so the chain draws only leakage and the copies start close
to their current. With PD pulled to VDD instead, it took 8 us to come down and reset 1 ended
60 uV (tt) to 108 uV (ss_1v62_0c) off its final level.
MNC goes between triode and saturation with GEN, which kicks IREF by 40 to 49 mV for about
2 us at each edge. PB and VG move no more than they did when MD and MR switched on PB.
MNC sits below the drain voltage of MN0 at ss_1v62_0c (0.36 V against 0.63 V) and MDB below
that of the diode, so I_d is 2.5 % low there and 1.4 % high at ff_1v98_85c.} 6300 930 0 0 0.15 0.15 {}
