v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_dac: 6-bit trim DAC} -200 -1000 0 0 0.4 0.4 {}
T {Units MU5-MU0 (32, 16, 8, 4, 2 and 1 of them, each its own instance for its own mismatch draw) are 2.5/10, 25 um2 for 3-sigma DNL <= 0.5 LSB,
and carry 13 nA each at tt in weak inversion from NBD. Bit i sinks its units from OUTX when Ti is high and from OUTY when low, so code*Iu leaves OUTX,
(63 - code)*Iu leaves OUTY, and a higher code raises VOUT.} 40 -325 0 0 0.15 0.15 {}
T {Steering switches MSX and MSY of every bit: 0.42/0.5, long for low leakage, with Vds near 0 when off} 40 -205 0 0 0.15 0.15 {}
T {Inverters MIP and MIN, one pair a bit and one for HALF: minimum size} 40 -165 0 0 0.15 0.15 {}
T {Half unit MH (1.25/10, 5 nA) is steered by HALF (DONE), to OUTY during the search and to OUTX once done. The output then ends
half an LSB above the searched code, so the set-compare-clear search rounds instead of truncating.} 40 1435 0 0 0.15 0.15 {}
T {Estimated wire loads} 20 1655 0 0 0.15 0.15 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=NBD}
C {ipin.sym} -200 -740 0 0 {name=P4 lab=T5}
C {ipin.sym} -200 -720 0 0 {name=P5 lab=T4}
C {ipin.sym} -200 -700 0 0 {name=P6 lab=T3}
C {ipin.sym} -200 -680 0 0 {name=P7 lab=T2}
C {ipin.sym} -200 -660 0 0 {name=P8 lab=T1}
C {ipin.sym} -200 -640 0 0 {name=P9 lab=T0}
C {ipin.sym} -200 -620 0 0 {name=P10 lab=HALF}
C {opin.sym} -200 -600 0 0 {name=P11 lab=OUTX}
C {opin.sym} -200 -580 0 0 {name=P12 lab=OUTY}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU5[31:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=N5}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=NBD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSX5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=OUTX}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=N5}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=T5}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSY5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=OUTY}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=N5}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=TB5}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=TB5}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=T5}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TB5}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=T5}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MU4[15:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=N4}
C {lab_pin.sym} 20 280 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=NBD}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MSX4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l25 lab=OUTX}
C {lab_pin.sym} 320 280 0 0 {name=l26 lab=N4}
C {lab_pin.sym} 280 250 0 0 {name=l27 lab=T4}
C {lab_pin.sym} 320 250 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MSY4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=OUTY}
C {lab_pin.sym} 620 280 0 0 {name=l30 lab=N4}
C {lab_pin.sym} 580 250 0 0 {name=l31 lab=TB4}
C {lab_pin.sym} 620 250 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 920 280 0 0 {name=l34 lab=TB4}
C {lab_pin.sym} 880 250 0 0 {name=l35 lab=T4}
C {lab_pin.sym} 920 250 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l37 lab=TB4}
C {lab_pin.sym} 1220 280 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 250 0 0 {name=l39 lab=T4}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MU3[7:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=N3}
C {lab_pin.sym} 20 530 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l43 lab=NBD}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MSX3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l45 lab=OUTX}
C {lab_pin.sym} 320 530 0 0 {name=l46 lab=N3}
C {lab_pin.sym} 280 500 0 0 {name=l47 lab=T3}
C {lab_pin.sym} 320 500 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MSY3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=OUTY}
C {lab_pin.sym} 620 530 0 0 {name=l50 lab=N3}
C {lab_pin.sym} 580 500 0 0 {name=l51 lab=TB3}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 920 530 0 0 {name=l54 lab=TB3}
C {lab_pin.sym} 880 500 0 0 {name=l55 lab=T3}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l57 lab=TB3}
C {lab_pin.sym} 1220 530 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l59 lab=T3}
C {lab_pin.sym} 1220 500 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MU2[3:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=N2}
C {lab_pin.sym} 20 780 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -20 750 0 0 {name=l63 lab=NBD}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MSX2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l65 lab=OUTX}
C {lab_pin.sym} 320 780 0 0 {name=l66 lab=N2}
C {lab_pin.sym} 280 750 0 0 {name=l67 lab=T2}
C {lab_pin.sym} 320 750 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MSY2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l69 lab=OUTY}
C {lab_pin.sym} 620 780 0 0 {name=l70 lab=N2}
C {lab_pin.sym} 580 750 0 0 {name=l71 lab=TB2}
C {lab_pin.sym} 620 750 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 920 780 0 0 {name=l74 lab=TB2}
C {lab_pin.sym} 880 750 0 0 {name=l75 lab=T2}
C {lab_pin.sym} 920 750 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l77 lab=TB2}
C {lab_pin.sym} 1220 780 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1180 750 0 0 {name=l79 lab=T2}
C {lab_pin.sym} 1220 750 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MU1[1:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=N1}
C {lab_pin.sym} 20 1030 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l83 lab=NBD}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MSX1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l85 lab=OUTX}
C {lab_pin.sym} 320 1030 0 0 {name=l86 lab=N1}
C {lab_pin.sym} 280 1000 0 0 {name=l87 lab=T1}
C {lab_pin.sym} 320 1000 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSY1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=OUTY}
C {lab_pin.sym} 620 1030 0 0 {name=l90 lab=N1}
C {lab_pin.sym} 580 1000 0 0 {name=l91 lab=TB1}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 920 1030 0 0 {name=l94 lab=TB1}
C {lab_pin.sym} 880 1000 0 0 {name=l95 lab=T1}
C {lab_pin.sym} 920 1000 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l97 lab=TB1}
C {lab_pin.sym} 1220 1030 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l99 lab=T1}
C {lab_pin.sym} 1220 1000 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MU0[0:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l101 lab=N0}
C {lab_pin.sym} 20 1280 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} -20 1250 0 0 {name=l103 lab=NBD}
C {lab_pin.sym} 20 1250 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MSX0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l105 lab=OUTX}
C {lab_pin.sym} 320 1280 0 0 {name=l106 lab=N0}
C {lab_pin.sym} 280 1250 0 0 {name=l107 lab=T0}
C {lab_pin.sym} 320 1250 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MSY0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l109 lab=OUTY}
C {lab_pin.sym} 620 1280 0 0 {name=l110 lab=N0}
C {lab_pin.sym} 580 1250 0 0 {name=l111 lab=TB0}
C {lab_pin.sym} 620 1250 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 920 1280 0 0 {name=l114 lab=TB0}
C {lab_pin.sym} 880 1250 0 0 {name=l115 lab=T0}
C {lab_pin.sym} 920 1250 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l117 lab=TB0}
C {lab_pin.sym} 1220 1280 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1180 1250 0 0 {name=l119 lab=T0}
C {lab_pin.sym} 1220 1250 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MH L=10 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=NH}
C {lab_pin.sym} 20 1530 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l123 lab=NBD}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MHX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l125 lab=OUTX}
C {lab_pin.sym} 320 1530 0 0 {name=l126 lab=NH}
C {lab_pin.sym} 280 1500 0 0 {name=l127 lab=HALF}
C {lab_pin.sym} 320 1500 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MHY L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l129 lab=OUTY}
C {lab_pin.sym} 620 1530 0 0 {name=l130 lab=NH}
C {lab_pin.sym} 580 1500 0 0 {name=l131 lab=HALFB}
C {lab_pin.sym} 620 1500 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MHIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 920 1530 0 0 {name=l134 lab=HALFB}
C {lab_pin.sym} 880 1500 0 0 {name=l135 lab=HALF}
C {lab_pin.sym} 920 1500 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MHIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l137 lab=HALFB}
C {lab_pin.sym} 1220 1530 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1180 1500 0 0 {name=l139 lab=HALF}
C {lab_pin.sym} 1220 1500 0 0 {name=l140 lab=VSS}
C {capa.sym} 0 1700 0 0 {name=CwN5 value=10f}
C {lab_pin.sym} 0 1670 0 0 {name=l141 lab=N5}
C {lab_pin.sym} 0 1730 0 0 {name=l142 lab=VSS}
C {capa.sym} 200 1700 0 0 {name=CwN4 value=5f}
C {lab_pin.sym} 200 1670 0 0 {name=l143 lab=N4}
C {lab_pin.sym} 200 1730 0 0 {name=l144 lab=VSS}
