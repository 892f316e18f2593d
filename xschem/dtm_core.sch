v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_core: square-difference core} 0 -200 0 0 0.4 0.4 {}
T {Squarer halves, eight alike: W/L = 2.4/4 gives 2.6 uA each at Vov0 = 0.2 V, so the full-scale difference is 2 uA; L = 4 stays in the loads' model bin and sets the area for about 5 mV sigma at VOUT} 1290 1250 0 0 0.15 0.15 {}
T {Cross-summing mirrors: twins of the loads (24/4), so a copy of half a squarer lands on the other node at Vov_p = 0.17 V} 1290 80 0 0 0.15 0.15 {}
T {Diode loads: 24/4 holds Vov_p near 0.17 V at I0 = 5.6 uA (headroom at ss_1v62_0c); 96 um2 keeps their offset near 6 mV sigma at VOUT} 1290 120 0 0 0.15 0.15 {}
T {I0 sinks: 18/8 copy the bias replica at Vov about 0.09 V; long L for output resistance} 1290 1290 0 0 0.15 0.15 {}
T {Reset switches: nfet_01v8_lvt 0.42/0.5 still conducts at VG + 90 mV over mismatch at ss_1v62_0c, where nfet_01v8 sits at its threshold; L = 0.5 has the lvt device's lowest threshold and spread; W = 0.42 keeps the floating-side junction, so the hold leakage stays} 300 1060 0 0 0.15 0.15 {}
T {Reset levels: the A pair resets to RA1 and RA2 from dtm_gtest (VG in normal use; through a gain calibration the generator's level M, and M + d and M - d in its tests); the B pair resets to VG} 300 1090 0 0 0.15 0.15 {}
T {Attenuators: each input plate is four 11 x 11 um units, drawn so (k = C1/CT about 0.45); CB to VG stays 7.6 x 7.6 um} 300 1120 0 0 0.15 0.15 {}
C {iopin.sym} 40 -100 0 0 {name=P1 lab=VDD}
C {iopin.sym} 40 -60 0 0 {name=P2 lab=VSS}
C {ipin.sym} 100 40 0 0 {name=P3 lab=V1P}
C {ipin.sym} 140 40 0 0 {name=P4 lab=V1N}
C {ipin.sym} 180 40 0 0 {name=P5 lab=V2P}
C {ipin.sym} 220 40 0 0 {name=P6 lab=V2N}
C {ipin.sym} 860 40 0 0 {name=P7 lab=VG}
C {ipin.sym} 40 1220 0 0 {name=P8 lab=NB}
C {ipin.sym} 1070 40 0 0 {name=P9 lab=RSTG}
C {opin.sym} 2900 600 0 0 {name=P10 lab=OUTX}
C {opin.sym} 2900 640 0 0 {name=P11 lab=OUTY}
C {ipin.sym} 940 180 0 0 {name=P12 lab=RA1}
C {ipin.sym} 940 440 0 0 {name=P13 lab=RA2}
C {sky130_fd_pr/nfet_01v8.sym} 1550 950 0 0 {name=MA1a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 950 0 0 {name=MA2a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=MA1b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 950 0 0 {name=MA2b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1850 950 0 0 {name=MB1a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1950 950 0 0 {name=MB2a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 950 0 0 {name=MB1b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 950 0 0 {name=MB2b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MPAd L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MPAo L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1850 300 0 0 {name=MPBd L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1650 300 0 0 {name=MPBo L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1550 300 0 0 {name=MLX L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MLY L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2650 950 0 0 {name=MSX1 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2750 950 0 0 {name=MSX2 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 950 0 0 {name=MSY1 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 950 0 0 {name=MSY2 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 150 0 1 {name=MRA1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 410 0 1 {name=MRA2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 670 0 1 {name=MRB1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 930 0 1 {name=MRB2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=CA1v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 150 0 0 {name=CA1v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=CA1v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 150 0 0 {name=CA1v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 150 0 0 {name=CA1v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=CA1v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 150 0 0 {name=CA1v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=CA1v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=CA1b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 410 0 0 {name=CA2v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 410 0 0 {name=CA2v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 410 0 0 {name=CA2v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 410 0 0 {name=CA2v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 410 0 0 {name=CA2v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 410 0 0 {name=CA2v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 410 0 0 {name=CA2v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 410 0 0 {name=CA2v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 410 0 0 {name=CA2b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 670 0 0 {name=CB1v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 670 0 0 {name=CB1v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 670 0 0 {name=CB1v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 670 0 0 {name=CB1v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 670 0 0 {name=CB1v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 670 0 0 {name=CB1v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 670 0 0 {name=CB1v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 670 0 0 {name=CB1v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 670 0 0 {name=CB1b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 930 0 0 {name=CB2v1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 930 0 0 {name=CB2v1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 930 0 0 {name=CB2v1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 930 0 0 {name=CB2v1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 930 0 0 {name=CB2v2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 930 0 0 {name=CB2v2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 930 0 0 {name=CB2v2c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 930 0 0 {name=CB2v2d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 930 0 0 {name=CB2b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_wire.sym} 300 120 0 0 {name=l1 lab=GA1}
C {lab_pin.sym} 980 150 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 300 380 0 0 {name=l3 lab=GA2}
C {lab_pin.sym} 980 410 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 300 640 0 0 {name=l5 lab=GB1}
C {lab_pin.sym} 980 670 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 300 900 0 0 {name=l7 lab=GB2}
C {lab_pin.sym} 980 930 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1320 1000 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1420 1000 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1570 1000 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1670 1000 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1870 1000 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1970 1000 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 2420 1000 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 2520 1000 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 2670 1000 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2770 1000 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1320 250 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1570 250 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1670 250 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1870 250 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 2120 250 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2220 250 0 0 {name=l26 lab=VDD}
C {lab_wire.sym} 1320 880 0 0 {name=l27 lab=NMA}
C {lab_wire.sym} 1870 880 0 0 {name=l28 lab=NMB}
N 300 120 350 120 {lab=GA1}
N 350 120 400 120 {lab=GA1}
N 400 120 450 120 {lab=GA1}
N 450 120 550 120 {lab=GA1}
N 550 120 600 120 {lab=GA1}
N 600 120 650 120 {lab=GA1}
N 650 120 700 120 {lab=GA1}
N 700 120 800 120 {lab=GA1}
N 800 120 1000 120 {lab=GA1}
N 300 180 350 180 {lab=V1P}
N 350 180 400 180 {lab=V1P}
N 400 180 450 180 {lab=V1P}
N 550 180 600 180 {lab=V2P}
N 600 180 650 180 {lab=V2P}
N 650 180 700 180 {lab=V2P}
N 100 180 300 180 {lab=V1P}
N 550 180 550 220 {lab=V2P}
N 180 220 550 220 {lab=V2P}
N 800 180 860 180 {lab=VG}
N 940 180 1000 180 {lab=RA1}
N 1000 150 980 150 {lab=VSS}
N 1040 150 1070 150 {lab=RSTG}
N 1000 120 1210 120 {lab=GA1}
N 1210 120 1210 1100 {lab=GA1}
N 300 380 350 380 {lab=GA2}
N 350 380 400 380 {lab=GA2}
N 400 380 450 380 {lab=GA2}
N 450 380 550 380 {lab=GA2}
N 550 380 600 380 {lab=GA2}
N 600 380 650 380 {lab=GA2}
N 650 380 700 380 {lab=GA2}
N 700 380 800 380 {lab=GA2}
N 800 380 1000 380 {lab=GA2}
N 300 440 350 440 {lab=V1N}
N 350 440 400 440 {lab=V1N}
N 400 440 450 440 {lab=V1N}
N 550 440 600 440 {lab=V2N}
N 600 440 650 440 {lab=V2N}
N 650 440 700 440 {lab=V2N}
N 140 440 300 440 {lab=V1N}
N 550 440 550 480 {lab=V2N}
N 220 480 550 480 {lab=V2N}
N 800 440 860 440 {lab=VG}
N 940 440 1000 440 {lab=RA2}
N 1000 410 980 410 {lab=VSS}
N 1040 410 1070 410 {lab=RSTG}
N 1000 380 1180 380 {lab=GA2}
N 1180 380 1180 1130 {lab=GA2}
N 300 640 350 640 {lab=GB1}
N 350 640 400 640 {lab=GB1}
N 400 640 450 640 {lab=GB1}
N 450 640 550 640 {lab=GB1}
N 550 640 600 640 {lab=GB1}
N 600 640 650 640 {lab=GB1}
N 650 640 700 640 {lab=GB1}
N 700 640 800 640 {lab=GB1}
N 800 640 1000 640 {lab=GB1}
N 300 700 350 700 {lab=V1P}
N 350 700 400 700 {lab=V1P}
N 400 700 450 700 {lab=V1P}
N 550 700 600 700 {lab=V2N}
N 600 700 650 700 {lab=V2N}
N 650 700 700 700 {lab=V2N}
N 100 700 300 700 {lab=V1P}
N 550 700 550 740 {lab=V2N}
N 220 740 550 740 {lab=V2N}
N 800 700 860 700 {lab=VG}
N 860 700 1000 700 {lab=VG}
N 1000 670 980 670 {lab=VSS}
N 1040 670 1070 670 {lab=RSTG}
N 1000 640 1150 640 {lab=GB1}
N 1150 640 1150 1160 {lab=GB1}
N 300 900 350 900 {lab=GB2}
N 350 900 400 900 {lab=GB2}
N 400 900 450 900 {lab=GB2}
N 450 900 550 900 {lab=GB2}
N 550 900 600 900 {lab=GB2}
N 600 900 650 900 {lab=GB2}
N 650 900 700 900 {lab=GB2}
N 700 900 800 900 {lab=GB2}
N 800 900 1000 900 {lab=GB2}
N 300 960 350 960 {lab=V1N}
N 350 960 400 960 {lab=V1N}
N 400 960 450 960 {lab=V1N}
N 550 960 600 960 {lab=V2P}
N 600 960 650 960 {lab=V2P}
N 650 960 700 960 {lab=V2P}
N 140 960 300 960 {lab=V1N}
N 550 960 550 1000 {lab=V2P}
N 180 1000 550 1000 {lab=V2P}
N 800 960 860 960 {lab=VG}
N 860 960 1000 960 {lab=VG}
N 1000 930 980 930 {lab=VSS}
N 1040 930 1070 930 {lab=RSTG}
N 1000 900 1120 900 {lab=GB2}
N 1120 900 1120 1190 {lab=GB2}
N 100 40 100 180 {lab=V1P}
N 100 180 100 700 {lab=V1P}
N 140 40 140 440 {lab=V1N}
N 140 440 140 960 {lab=V1N}
N 180 40 180 220 {lab=V2P}
N 180 220 180 1000 {lab=V2P}
N 220 40 220 480 {lab=V2N}
N 220 480 220 740 {lab=V2N}
N 860 40 860 180 {lab=VG}
N 860 180 860 440 {lab=VG}
N 860 440 860 700 {lab=VG}
N 860 700 860 960 {lab=VG}
N 1070 40 1070 150 {lab=RSTG}
N 1070 150 1070 410 {lab=RSTG}
N 1070 410 1070 670 {lab=RSTG}
N 1070 670 1070 930 {lab=RSTG}
N 1320 950 1340 950 {lab=VSS}
N 1340 950 1340 980 {lab=VSS}
N 1340 980 1320 980 {lab=VSS}
N 1320 980 1320 1000 {lab=VSS}
N 1420 950 1440 950 {lab=VSS}
N 1440 950 1440 980 {lab=VSS}
N 1440 980 1420 980 {lab=VSS}
N 1420 980 1420 1000 {lab=VSS}
N 1570 950 1590 950 {lab=VSS}
N 1590 950 1590 980 {lab=VSS}
N 1590 980 1570 980 {lab=VSS}
N 1570 980 1570 1000 {lab=VSS}
N 1670 950 1690 950 {lab=VSS}
N 1690 950 1690 980 {lab=VSS}
N 1690 980 1670 980 {lab=VSS}
N 1670 980 1670 1000 {lab=VSS}
N 1870 950 1890 950 {lab=VSS}
N 1890 950 1890 980 {lab=VSS}
N 1890 980 1870 980 {lab=VSS}
N 1870 980 1870 1000 {lab=VSS}
N 1970 950 1990 950 {lab=VSS}
N 1990 950 1990 980 {lab=VSS}
N 1990 980 1970 980 {lab=VSS}
N 1970 980 1970 1000 {lab=VSS}
N 2120 950 2140 950 {lab=VSS}
N 2140 950 2140 980 {lab=VSS}
N 2140 980 2120 980 {lab=VSS}
N 2120 980 2120 1000 {lab=VSS}
N 2220 950 2240 950 {lab=VSS}
N 2240 950 2240 980 {lab=VSS}
N 2240 980 2220 980 {lab=VSS}
N 2220 980 2220 1000 {lab=VSS}
N 2420 950 2440 950 {lab=VSS}
N 2440 950 2440 980 {lab=VSS}
N 2440 980 2420 980 {lab=VSS}
N 2420 980 2420 1000 {lab=VSS}
N 2520 950 2540 950 {lab=VSS}
N 2540 950 2540 980 {lab=VSS}
N 2540 980 2520 980 {lab=VSS}
N 2520 980 2520 1000 {lab=VSS}
N 2670 950 2690 950 {lab=VSS}
N 2690 950 2690 980 {lab=VSS}
N 2690 980 2670 980 {lab=VSS}
N 2670 980 2670 1000 {lab=VSS}
N 2770 950 2790 950 {lab=VSS}
N 2790 950 2790 980 {lab=VSS}
N 2790 980 2770 980 {lab=VSS}
N 2770 980 2770 1000 {lab=VSS}
N 1210 1100 1280 1100 {lab=GA1}
N 1280 1100 1530 1100 {lab=GA1}
N 1280 1100 1280 950 {lab=GA1}
N 1530 1100 1530 950 {lab=GA1}
N 1180 1130 1380 1130 {lab=GA2}
N 1380 1130 1630 1130 {lab=GA2}
N 1380 1130 1380 950 {lab=GA2}
N 1630 1130 1630 950 {lab=GA2}
N 1150 1160 1830 1160 {lab=GB1}
N 1830 1160 2080 1160 {lab=GB1}
N 1830 1160 1830 950 {lab=GB1}
N 2080 1160 2080 950 {lab=GB1}
N 1120 1190 1930 1190 {lab=GB2}
N 1930 1190 2180 1190 {lab=GB2}
N 1930 1190 1930 950 {lab=GB2}
N 2180 1190 2180 950 {lab=GB2}
N 40 1220 2380 1220 {lab=NB}
N 2380 1220 2480 1220 {lab=NB}
N 2480 1220 2630 1220 {lab=NB}
N 2630 1220 2730 1220 {lab=NB}
N 2380 1220 2380 950 {lab=NB}
N 2480 1220 2480 950 {lab=NB}
N 2630 1220 2630 950 {lab=NB}
N 2730 1220 2730 950 {lab=NB}
N 1320 920 1320 880 {lab=NMA}
N 1320 880 1420 880 {lab=NMA}
N 1420 880 1420 920 {lab=NMA}
N 1570 920 1570 880 {lab=OUTX}
N 1570 880 1670 880 {lab=OUTX}
N 1670 880 1670 920 {lab=OUTX}
N 1870 920 1870 880 {lab=NMB}
N 1870 880 1970 880 {lab=NMB}
N 1970 880 1970 920 {lab=NMB}
N 2120 920 2120 880 {lab=OUTY}
N 2120 880 2220 880 {lab=OUTY}
N 2220 880 2220 920 {lab=OUTY}
N 2420 920 2420 880 {lab=OUTY}
N 2420 880 2520 880 {lab=OUTY}
N 2520 880 2520 920 {lab=OUTY}
N 2670 920 2670 880 {lab=OUTX}
N 2670 880 2770 880 {lab=OUTX}
N 2770 880 2770 920 {lab=OUTX}
N 1320 300 1340 300 {lab=VDD}
N 1340 300 1340 270 {lab=VDD}
N 1340 270 1320 270 {lab=VDD}
N 1320 270 1320 250 {lab=VDD}
N 1570 300 1590 300 {lab=VDD}
N 1590 300 1590 270 {lab=VDD}
N 1590 270 1570 270 {lab=VDD}
N 1570 270 1570 250 {lab=VDD}
N 1670 300 1690 300 {lab=VDD}
N 1690 300 1690 270 {lab=VDD}
N 1690 270 1670 270 {lab=VDD}
N 1670 270 1670 250 {lab=VDD}
N 1870 300 1890 300 {lab=VDD}
N 1890 300 1890 270 {lab=VDD}
N 1890 270 1870 270 {lab=VDD}
N 1870 270 1870 250 {lab=VDD}
N 2120 300 2140 300 {lab=VDD}
N 2140 300 2140 270 {lab=VDD}
N 2140 270 2120 270 {lab=VDD}
N 2120 270 2120 250 {lab=VDD}
N 2220 300 2240 300 {lab=VDD}
N 2240 300 2240 270 {lab=VDD}
N 2240 270 2220 270 {lab=VDD}
N 2220 270 2220 250 {lab=VDD}
N 1280 300 1280 360 {lab=NMA}
N 1280 360 1320 360 {lab=NMA}
N 1320 330 1320 360 {lab=NMA}
N 1530 300 1530 360 {lab=OUTX}
N 1530 360 1570 360 {lab=OUTX}
N 1570 330 1570 360 {lab=OUTX}
N 1830 300 1830 360 {lab=NMB}
N 1830 360 1870 360 {lab=NMB}
N 1870 330 1870 360 {lab=NMB}
N 2080 300 2080 360 {lab=OUTY}
N 2080 360 2120 360 {lab=OUTY}
N 2120 330 2120 360 {lab=OUTY}
N 1320 360 1320 880 {lab=NMA}
N 1570 360 1570 600 {lab=OUTX}
N 1570 600 1570 880 {lab=OUTX}
N 1870 360 1870 400 {lab=NMB}
N 1870 400 1870 880 {lab=NMB}
N 2120 360 2120 640 {lab=OUTY}
N 2120 640 2120 880 {lab=OUTY}
N 1670 330 1670 360 {lab=OUTX}
N 1670 360 1570 360 {lab=OUTX}
N 2220 330 2220 360 {lab=OUTY}
N 2220 360 2120 360 {lab=OUTY}
N 1630 300 1630 400 {lab=NMB}
N 1630 400 1870 400 {lab=NMB}
N 1280 300 1280 200 {lab=NMA}
N 1280 200 2180 200 {lab=NMA}
N 2180 200 2180 300 {lab=NMA}
N 1570 600 2670 600 {lab=OUTX}
N 2670 600 2900 600 {lab=OUTX}
N 2670 600 2670 880 {lab=OUTX}
N 2120 640 2420 640 {lab=OUTY}
N 2420 640 2900 640 {lab=OUTY}
N 2420 640 2420 880 {lab=OUTY}
