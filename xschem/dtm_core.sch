v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_core: square-difference core} -200 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=V1P}
C {ipin.sym} -200 -740 0 0 {name=P4 lab=V1N}
C {ipin.sym} -200 -720 0 0 {name=P5 lab=V2P}
C {ipin.sym} -200 -700 0 0 {name=P6 lab=V2N}
C {ipin.sym} -200 -680 0 0 {name=P7 lab=VG}
C {ipin.sym} -200 -660 0 0 {name=P8 lab=NB}
C {ipin.sym} -200 -640 0 0 {name=P9 lab=RSTG}
C {opin.sym} -200 -620 0 0 {name=P10 lab=OUTX}
C {opin.sym} -200 -600 0 0 {name=P11 lab=OUTY}
T {Squarer halves, eight alike: W/L = 2.4/4 gives 2.6 uA each at Vov0 = 0.2 V, so the full-scale difference is 2 uA; L = 4 stays in the loads' model bin and sets the area for about 5 mV sigma at VOUT} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTX}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GA1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MA2a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=OUTX}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=GA2}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MA1b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=NMA}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=GA1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MA2b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=NMA}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=GA2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=NMB}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=GB1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MB2a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=NMB}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=GB2}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB1b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=OUTY}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=GB1}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MB2b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=OUTY}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=GB2}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
T {Cross-summing mirrors: twins of the loads (24/4), so a copy of half a squarer lands on the other node at Vov_p = 0.17 V} 40 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPAd L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=NMA}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=NMA}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPAo L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l38 lab=OUTY}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=NMA}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPBd L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=NMB}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=NMB}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPBo L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l46 lab=OUTX}
C {lab_pin.sym} 880 400 0 0 {name=l47 lab=NMB}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VDD}
T {Diode loads: 24/4 holds Vov_p near 0.17 V at I0 = 5.6 uA (headroom at ss_1v62_0c); 96 um2 keeps their offset near 6 mV sigma at VOUT} 40 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLX L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=OUTX}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=OUTX}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MLY L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=l54 lab=OUTY}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=OUTY}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {I0 sinks: 18/8 copy the bias replica at Vov about 0.09 V; long L for output resistance} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSX1 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=OUTX}
C {lab_pin.sym} 620 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MSX2 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=OUTX}
C {lab_pin.sym} 920 630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSY1 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=OUTY}
C {lab_pin.sym} 1220 630 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MSY2 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=OUTY}
C {lab_pin.sym} 1520 630 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
T {Reset switches: minimum size for least charge injection and leakage; the floating side is the drain} 40 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l73 lab=GA1}
C {lab_pin.sym} 20 830 0 0 {name=l74 lab=VG}
C {lab_pin.sym} -20 800 0 0 {name=l75 lab=RSTG}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MRA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l77 lab=GA2}
C {lab_pin.sym} 320 830 0 0 {name=l78 lab=VG}
C {lab_pin.sym} 280 800 0 0 {name=l79 lab=RSTG}
C {lab_pin.sym} 320 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MRB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l81 lab=GB1}
C {lab_pin.sym} 620 830 0 0 {name=l82 lab=VG}
C {lab_pin.sym} 580 800 0 0 {name=l83 lab=RSTG}
C {lab_pin.sym} 620 800 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MRB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l85 lab=GB2}
C {lab_pin.sym} 920 830 0 0 {name=l86 lab=VG}
C {lab_pin.sym} 880 800 0 0 {name=l87 lab=RSTG}
C {lab_pin.sym} 920 800 0 0 {name=l88 lab=VSS}
T {Attenuators: each input plate is four 11 x 11 um units, drawn so (k = C1/CT about 0.45); CB to VG stays 7.6 x 7.6 um} 20 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CA1v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=lCA1v1at lab=GA1}
C {lab_pin.sym} 0 1030 0 0 {name=lCA1v1ab lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 45 1000 0 0 {name=CA1v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 45 970 0 0 {name=lCA1v1bt lab=GA1}
C {lab_pin.sym} 45 1030 0 0 {name=lCA1v1bb lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 90 1000 0 0 {name=CA1v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 90 970 0 0 {name=lCA1v1ct lab=GA1}
C {lab_pin.sym} 90 1030 0 0 {name=lCA1v1cb lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 135 1000 0 0 {name=CA1v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 135 970 0 0 {name=lCA1v1dt lab=GA1}
C {lab_pin.sym} 135 1030 0 0 {name=lCA1v1db lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CA1v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=lCA1v2at lab=GA1}
C {lab_pin.sym} 200 1030 0 0 {name=lCA1v2ab lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 245 1000 0 0 {name=CA1v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 245 970 0 0 {name=lCA1v2bt lab=GA1}
C {lab_pin.sym} 245 1030 0 0 {name=lCA1v2bb lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 1000 0 0 {name=CA1v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 290 970 0 0 {name=lCA1v2ct lab=GA1}
C {lab_pin.sym} 290 1030 0 0 {name=lCA1v2cb lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 335 1000 0 0 {name=CA1v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 335 970 0 0 {name=lCA1v2dt lab=GA1}
C {lab_pin.sym} 335 1030 0 0 {name=lCA1v2db lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CA1b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l93 lab=GA1}
C {lab_pin.sym} 400 1030 0 0 {name=l94 lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CA2v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=lCA2v1at lab=GA2}
C {lab_pin.sym} 600 1030 0 0 {name=lCA2v1ab lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 645 1000 0 0 {name=CA2v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 645 970 0 0 {name=lCA2v1bt lab=GA2}
C {lab_pin.sym} 645 1030 0 0 {name=lCA2v1bb lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 1000 0 0 {name=CA2v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 690 970 0 0 {name=lCA2v1ct lab=GA2}
C {lab_pin.sym} 690 1030 0 0 {name=lCA2v1cb lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 735 1000 0 0 {name=CA2v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 735 970 0 0 {name=lCA2v1dt lab=GA2}
C {lab_pin.sym} 735 1030 0 0 {name=lCA2v1db lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CA2v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=lCA2v2at lab=GA2}
C {lab_pin.sym} 800 1030 0 0 {name=lCA2v2ab lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 845 1000 0 0 {name=CA2v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 845 970 0 0 {name=lCA2v2bt lab=GA2}
C {lab_pin.sym} 845 1030 0 0 {name=lCA2v2bb lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 890 1000 0 0 {name=CA2v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 890 970 0 0 {name=lCA2v2ct lab=GA2}
C {lab_pin.sym} 890 1030 0 0 {name=lCA2v2cb lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 935 1000 0 0 {name=CA2v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 935 970 0 0 {name=lCA2v2dt lab=GA2}
C {lab_pin.sym} 935 1030 0 0 {name=lCA2v2db lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CA2b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l99 lab=GA2}
C {lab_pin.sym} 1000 1030 0 0 {name=l100 lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CB1v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=lCB1v1at lab=GB1}
C {lab_pin.sym} 0 1230 0 0 {name=lCB1v1ab lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 45 1200 0 0 {name=CB1v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 45 1170 0 0 {name=lCB1v1bt lab=GB1}
C {lab_pin.sym} 45 1230 0 0 {name=lCB1v1bb lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 90 1200 0 0 {name=CB1v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 90 1170 0 0 {name=lCB1v1ct lab=GB1}
C {lab_pin.sym} 90 1230 0 0 {name=lCB1v1cb lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 135 1200 0 0 {name=CB1v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 135 1170 0 0 {name=lCB1v1dt lab=GB1}
C {lab_pin.sym} 135 1230 0 0 {name=lCB1v1db lab=V1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CB1v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=lCB1v2at lab=GB1}
C {lab_pin.sym} 200 1230 0 0 {name=lCB1v2ab lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 245 1200 0 0 {name=CB1v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 245 1170 0 0 {name=lCB1v2bt lab=GB1}
C {lab_pin.sym} 245 1230 0 0 {name=lCB1v2bb lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 1200 0 0 {name=CB1v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 290 1170 0 0 {name=lCB1v2ct lab=GB1}
C {lab_pin.sym} 290 1230 0 0 {name=lCB1v2cb lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 335 1200 0 0 {name=CB1v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 335 1170 0 0 {name=lCB1v2dt lab=GB1}
C {lab_pin.sym} 335 1230 0 0 {name=lCB1v2db lab=V2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CB1b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l105 lab=GB1}
C {lab_pin.sym} 400 1230 0 0 {name=l106 lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CB2v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=lCB2v1at lab=GB2}
C {lab_pin.sym} 600 1230 0 0 {name=lCB2v1ab lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 645 1200 0 0 {name=CB2v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 645 1170 0 0 {name=lCB2v1bt lab=GB2}
C {lab_pin.sym} 645 1230 0 0 {name=lCB2v1bb lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 1200 0 0 {name=CB2v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 690 1170 0 0 {name=lCB2v1ct lab=GB2}
C {lab_pin.sym} 690 1230 0 0 {name=lCB2v1cb lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 735 1200 0 0 {name=CB2v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 735 1170 0 0 {name=lCB2v1dt lab=GB2}
C {lab_pin.sym} 735 1230 0 0 {name=lCB2v1db lab=V1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CB2v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=lCB2v2at lab=GB2}
C {lab_pin.sym} 800 1230 0 0 {name=lCB2v2ab lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 845 1200 0 0 {name=CB2v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 845 1170 0 0 {name=lCB2v2bt lab=GB2}
C {lab_pin.sym} 845 1230 0 0 {name=lCB2v2bb lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 890 1200 0 0 {name=CB2v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 890 1170 0 0 {name=lCB2v2ct lab=GB2}
C {lab_pin.sym} 890 1230 0 0 {name=lCB2v2cb lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 935 1200 0 0 {name=CB2v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 935 1170 0 0 {name=lCB2v2dt lab=GB2}
C {lab_pin.sym} 935 1230 0 0 {name=lCB2v2db lab=V2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CB2b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l111 lab=GB2}
C {lab_pin.sym} 1000 1230 0 0 {name=l112 lab=VG}
