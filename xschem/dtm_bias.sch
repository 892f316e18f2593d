v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_bias: bias of dewtrim_multiplier, from IREF (1 uA from the SoC, sunk here).
NBA, PB: 1 uA reference diodes for the amplifier. VG = Vgs(MT) + 2 uA * RVG: MT at low current density sits
near its threshold, and falls with temperature, so Vov0 = VG - Vth gets a negative temperature slope that
offsets the fall of sqrt(mu_n/mu_p) in K. MR is a replica squarer half at Vov0; its current sets NB (the I0 sinks)
and NBD (the DAC unit), so I0 and the DAC LSB track beta_n Vov0^2. VREF: VDD side of the VDD/2 string, 23 units of dtm_rnet's
resistor; the VSS side is dtm_rnet's matched VREF -> VREFD -> VSS divider of the same 23 units. No start-up circuit: every branch is fed from IREF.} -200 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=IREF}
C {opin.sym} -200 -740 0 0 {name=P4 lab=VG}
C {opin.sym} -200 -720 0 0 {name=P5 lab=NB}
C {opin.sym} -200 -700 0 0 {name=P6 lab=NBD}
C {opin.sym} -200 -680 0 0 {name=P7 lab=NBA}
C {opin.sym} -200 -660 0 0 {name=P8 lab=PB}
C {opin.sym} -200 -640 0 0 {name=P9 lab=VREF}
T {MN0: IREF diode, W/L=2/2 at 1 uA (Vov ~0.1 V); mirrored 1:1} 40 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MN1: copy of IREF into the PB diode} 340 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {MP0: PB diode, W/L=2/2 at 1 uA, the amplifier's pfet reference} 640 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {MP1: copy of PB into the NBA diode} 940 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=NBA}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {MN2: NBA diode, W/L=2/2 at 1 uA, the amplifier's nfet reference} 1240 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=NBA}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=NBA}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {MP2a: 1 uA of the 2 uA into RVG and MT} 40 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2a L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=VG}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VDD}
T {MP2b: 1 uA of the 2 uA into RVG and MT} 340 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP2b L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 280 200 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=VDD}
T {RVG: Vov0 resistor: ~100 kOhm carries 2 uA, about 0.2 V over MT's Vgs} 620 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RVG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l29 lab=VG}
C {lab_pin.sym} 600 230 0 0 {name=l30 lab=T}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=VSS}
T {MT: threshold diode: W/L=40/4 at 2 uA, near weak inversion so Vgs ~ Vth and falls with T} 940 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MT L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l32 lab=T}
C {lab_pin.sym} 920 230 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=T}
C {lab_pin.sym} 920 200 0 0 {name=l35 lab=VSS}
T {MR: replica squarer half (same W, L as the core's), 2.5 uA at Vov0} 40 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l36 lab=NRP}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 20 400 0 0 {name=l39 lab=VSS}
T {MRP: replica current diode, same pfet as the core's mirrors} 340 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MRP L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l41 lab=NRP}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=NRP}
C {lab_pin.sym} 320 400 0 0 {name=l43 lab=VDD}
T {MRP2: 1:1 copy of the replica current into the NB diode} 640 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MRP2 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=NRP}
C {lab_pin.sym} 620 400 0 0 {name=l47 lab=VDD}
T {MNB: NB diode: one I0 sink unit of the core (W/L=18/8, same device as the sinks)} 940 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNB L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 920 430 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 920 400 0 0 {name=l51 lab=VSS}
T {MRP3: W/L=0.42/2.1 copies ~1/8 of the replica current (~0.3 uA; narrow-width shift measured), into the NBD diode; the diode is 32 units so NBD slews in ~7 us after the ramp} 1240 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MRP3 L=2.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l53 lab=NBD}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=NRP}
C {lab_pin.sym} 1220 400 0 0 {name=l55 lab=VDD}
T {MND[31:0]: NBD diode: 32 units equal to a DAC unit (25 um2), so a unit carries ~10 nA; 32 rather than 8 so the 0.3 uA into NBD charges the DAC's gates fast} 40 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MND[31:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l501 lab=NBD}
C {lab_pin.sym} 20 630 0 0 {name=l502 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l503 lab=NBD}
C {lab_pin.sym} 20 600 0 0 {name=l504 lab=VSS}
T {RREF0: VREF string, VDD side, unit 1 of 23: the unit of dtm_rnet (res_high_po W 0.69 L 46, ~22 kohm),
23 units as dtm_rnet's VREF -> VREFD -> VSS string (21 + 2), so VREF = VDD/2 by matching; 1.8 uA at tt} 20 1135 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RREF0 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} 0 1230 0 0 {name=l1002 lab=RS1}
C {lab_pin.sym} -20 1200 0 0 {name=l1003 lab=VSS}
T {RREF1: unit 2 of 23} 220 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RREF1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l1004 lab=RS1}
C {lab_pin.sym} 200 1230 0 0 {name=l1005 lab=RS2}
C {lab_pin.sym} 180 1200 0 0 {name=l1006 lab=VSS}
T {RREF2: unit 3 of 23} 420 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RREF2 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l1007 lab=RS2}
C {lab_pin.sym} 400 1230 0 0 {name=l1008 lab=RS3}
C {lab_pin.sym} 380 1200 0 0 {name=l1009 lab=VSS}
T {RREF3: unit 4 of 23} 620 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RREF3 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l1010 lab=RS3}
C {lab_pin.sym} 600 1230 0 0 {name=l1011 lab=RS4}
C {lab_pin.sym} 580 1200 0 0 {name=l1012 lab=VSS}
T {RREF4: unit 5 of 23} 820 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RREF4 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l1013 lab=RS4}
C {lab_pin.sym} 800 1230 0 0 {name=l1014 lab=RS5}
C {lab_pin.sym} 780 1200 0 0 {name=l1015 lab=VSS}
T {RREF5: unit 6 of 23} 1020 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RREF5 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l1016 lab=RS5}
C {lab_pin.sym} 1000 1230 0 0 {name=l1017 lab=RS6}
C {lab_pin.sym} 980 1200 0 0 {name=l1018 lab=VSS}
T {RREF6: unit 7 of 23} 1220 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RREF6 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l1019 lab=RS6}
C {lab_pin.sym} 1200 1230 0 0 {name=l1020 lab=RS7}
C {lab_pin.sym} 1180 1200 0 0 {name=l1021 lab=VSS}
T {RREF7: unit 8 of 23} 1420 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=RREF7 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l1022 lab=RS7}
C {lab_pin.sym} 1400 1230 0 0 {name=l1023 lab=RS8}
C {lab_pin.sym} 1380 1200 0 0 {name=l1024 lab=VSS}
T {RREF8: unit 9 of 23} 1620 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RREF8 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l1025 lab=RS8}
C {lab_pin.sym} 1600 1230 0 0 {name=l1026 lab=RS9}
C {lab_pin.sym} 1580 1200 0 0 {name=l1027 lab=VSS}
T {RREF9: unit 10 of 23} 1820 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RREF9 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l1028 lab=RS9}
C {lab_pin.sym} 1800 1230 0 0 {name=l1029 lab=RS10}
C {lab_pin.sym} 1780 1200 0 0 {name=l1030 lab=VSS}
T {RREF10: unit 11 of 23} 2020 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RREF10 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l1031 lab=RS10}
C {lab_pin.sym} 2000 1230 0 0 {name=l1032 lab=RS11}
C {lab_pin.sym} 1980 1200 0 0 {name=l1033 lab=VSS}
T {RREF11: unit 12 of 23} 20 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RREF11 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l1034 lab=RS11}
C {lab_pin.sym} 0 1430 0 0 {name=l1035 lab=RS12}
C {lab_pin.sym} -20 1400 0 0 {name=l1036 lab=VSS}
T {RREF12: unit 13 of 23} 220 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RREF12 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l1037 lab=RS12}
C {lab_pin.sym} 200 1430 0 0 {name=l1038 lab=RS13}
C {lab_pin.sym} 180 1400 0 0 {name=l1039 lab=VSS}
T {RREF13: unit 14 of 23} 420 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=RREF13 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1370 0 0 {name=l1040 lab=RS13}
C {lab_pin.sym} 400 1430 0 0 {name=l1041 lab=RS14}
C {lab_pin.sym} 380 1400 0 0 {name=l1042 lab=VSS}
T {RREF14: unit 15 of 23} 620 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RREF14 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l1043 lab=RS14}
C {lab_pin.sym} 600 1430 0 0 {name=l1044 lab=RS15}
C {lab_pin.sym} 580 1400 0 0 {name=l1045 lab=VSS}
T {RREF15: unit 16 of 23} 820 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=RREF15 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1370 0 0 {name=l1046 lab=RS15}
C {lab_pin.sym} 800 1430 0 0 {name=l1047 lab=RS16}
C {lab_pin.sym} 780 1400 0 0 {name=l1048 lab=VSS}
T {RREF16: unit 17 of 23} 1020 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1400 0 0 {name=RREF16 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l1049 lab=RS16}
C {lab_pin.sym} 1000 1430 0 0 {name=l1050 lab=RS17}
C {lab_pin.sym} 980 1400 0 0 {name=l1051 lab=VSS}
T {RREF17: unit 18 of 23} 1220 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RREF17 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l1052 lab=RS17}
C {lab_pin.sym} 1200 1430 0 0 {name=l1053 lab=RS18}
C {lab_pin.sym} 1180 1400 0 0 {name=l1054 lab=VSS}
T {RREF18: unit 19 of 23} 1420 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1400 0 0 {name=RREF18 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l1055 lab=RS18}
C {lab_pin.sym} 1400 1430 0 0 {name=l1056 lab=RS19}
C {lab_pin.sym} 1380 1400 0 0 {name=l1057 lab=VSS}
T {RREF19: unit 20 of 23} 1620 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1400 0 0 {name=RREF19 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l1058 lab=RS19}
C {lab_pin.sym} 1600 1430 0 0 {name=l1059 lab=RS20}
C {lab_pin.sym} 1580 1400 0 0 {name=l1060 lab=VSS}
T {RREF20: unit 21 of 23} 1820 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1400 0 0 {name=RREF20 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l1061 lab=RS20}
C {lab_pin.sym} 1800 1430 0 0 {name=l1062 lab=RS21}
C {lab_pin.sym} 1780 1400 0 0 {name=l1063 lab=VSS}
T {RREF21: unit 22 of 23} 2020 1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1400 0 0 {name=RREF21 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1370 0 0 {name=l1064 lab=RS21}
C {lab_pin.sym} 2000 1430 0 0 {name=l1065 lab=RS22}
T {RREF22: unit 23 of 23} 20 1555 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RREF22 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l1201 lab=RS22}
C {lab_pin.sym} 0 1630 0 0 {name=l1202 lab=VREF}
C {lab_pin.sym} -20 1600 0 0 {name=l1203 lab=VSS}
C {lab_pin.sym} 1980 1400 0 0 {name=l1066 lab=VSS}
T {CREF: 2 pF cap_mim_m3_1 (31.6 x 31.6 um at ~2 fF/um2) on VREF, equal to the 2 pF on VOUT so the comparator sees equal capacitance on both inputs (review R5)} 1020 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CREF model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l100 lab=VREF}
C {lab_pin.sym} 1000 830 0 0 {name=l101 lab=VSS}
T {CwVG: estimated wire load} 20 955 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=CwVG value=20f}
C {lab_pin.sym} 0 970 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 0 1030 0 0 {name=l103 lab=VSS}
T {CwNB: estimated wire load} 220 955 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=CwNB value=20f}
C {lab_pin.sym} 200 970 0 0 {name=l104 lab=NB}
C {lab_pin.sym} 200 1030 0 0 {name=l105 lab=VSS}
T {CwNBD: estimated wire load} 420 955 0 0 0.15 0.15 {}
C {capa.sym} 400 1000 0 0 {name=CwNBD value=10f}
C {lab_pin.sym} 400 970 0 0 {name=l106 lab=NBD}
C {lab_pin.sym} 400 1030 0 0 {name=l107 lab=VSS}
T {CwVREF: estimated wire load} 620 955 0 0 0.15 0.15 {}
C {capa.sym} 600 1000 0 0 {name=CwVREF value=10f}
C {lab_pin.sym} 600 970 0 0 {name=l108 lab=VREF}
C {lab_pin.sym} 600 1030 0 0 {name=l109 lab=VSS}
