v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_bias: bias and VREF} -200 -1000 0 0 0.4 0.4 {}
T {Reference diodes: MN0 sinks IREF and MN1 copies it into the PB diode MP0, all at 1 uA. MN0 and MN1 are 16/16 and MP0 is 8/8,
the finger of every PB copy in dtm_ota, so the amplifier's currents are exact copies of IREF. Their threshold mismatch is an
eighth (MN0, MN1) and a quarter (MP0) of a 2/2 device's. Every branch is fed from IREF, so the block needs no start-up circuit.} 40 -65 0 0 0.15 0.15 {}
T {VG = Vgs(MT1||MT2) + I(RVG) RVG. MP2a and MP2b (1 uA each) feed VG, MP2c adds 1 uA at T, and MNS takes back Ic from VG.
MT1 and MT2 are squarer halves (2.4/4, MR's width, so the narrow-width shift of Vth cancels), about 1.0 uA each at a Vov of 0.12 V.
RVG (0.35/61.5, 61 kohm) carries 2 uA - Ic, 70 mV at tt. A low res_high_po corner lowers the drop and raises 3 uA - Ic in MT1||MT2
together, so Vov0 no longer follows the resistor corner. The VG sources are 16/16, four times the area of a PB finger, because their
mismatch moves VG, and 1 mV of VG moves K by 0.5 %. Being longer, they carry about 4 % less than 1 uA. Their 2 uA less Ic also charges
the squarer gates to VG through the reset switches after the supply ramp, and with half of it VG was still 7 mV low when RSTG fell.} 40 115 0 0 0.15 0.15 {}
T {Correction Ic = 1.6 (1 uA - Vgs(MY)/RY): MPYa (1 uA, 16/16) feeds Y, RYa and RYb (0.35/520 each, 1.04 Mohm) take Vgs(MY)/RY,
about 0.5 uA, and the MY diodes (5 of 8/8) the rest. MNS (4 of 16/8) copies 8/5 of the MY current out of VG, about 0.8 uA. The drop on
RVG is then 0.4 uA RVG plus 1.6 Vgs(MY) RVG/RY: the second part is a resistor ratio, and Vgs(MY) falls with temperature, so Vov0
falls too and makes up for the fall of sqrt(mu_n/mu_p) in K. The branch runs at half the current of one with a 4/5 copy.} 40 -380 0 0 0.15 0.15 {}
T {Replica: MR is a squarer half (2.4/4) at Vov0, 2.4 uA. MRP and MRP2 (48/8, 384 um2, so their mismatch adds little to I0) copy its current
1:1 into MNB (24.8/8), and each I0 sink unit (18/8) copies 18/24.8 of it: I0 = 3.5 uA a side at tt, so the loads carry four times the
1 uA peak signal current with the DAC's share. Below the first 5.2 uA the loads' gm falls and K rises, so G in dtm_rnet is 9.25.
MRP3 (0.42/2.1) copies about 1/6 of MRP's current, 0.39 uA at tt with the narrow-width shift measured, into the NBD diode.
I0 and the DAC's LSB thus follow beta_n Vov0^2.} 40 315 0 0 0.15 0.15 {}
T {NBD diode MND: 27 units equal to a DAC unit (2.5/10), so a DAC unit carries 14 nA at tt. 27 rather than 32 sets the LSB at
4.3 mV or more, so the trim spans 120 mV at ss_1v62_85c. Many units rather than 8 let NBD and the DAC's gates charge within 7 us of the ramp.} 40 535 0 0 0.15 0.15 {}
T {CREF: 2 pF (31.6 x 31.6 um) on VREF, equal to the 2 pF on VOUT, so a comparator kick moves both inputs alike} 1020 755 0 0 0.15 0.15 {}
T {Estimated wire loads} 20 955 0 0 0.15 0.15 {}
T {VREF string, VDD side: RREFHa||RREFHb and RREF0-RREF17 are 18.5 units of dtm_rnet's resistor (0.69/46, 22.2 kohm), the same
as dtm_rnet's VREF divider on the VSS side, so VREF = VDD/2 by matching, with 2.2 uA at tt.} 20 1135 0 0 0.15 0.15 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=IREF}
C {opin.sym} -200 -740 0 0 {name=P4 lab=VG}
C {opin.sym} -200 -720 0 0 {name=P5 lab=NB}
C {opin.sym} -200 -700 0 0 {name=P6 lab=NBD}
C {opin.sym} -200 -660 0 0 {name=P8 lab=PB}
C {opin.sym} -200 -640 0 0 {name=P9 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP0 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2a L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=VG}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l36 lab=NRP}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 20 400 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MRP L=8 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l41 lab=NRP}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=NRP}
C {lab_pin.sym} 320 400 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MRP2 L=8 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=NRP}
C {lab_pin.sym} 620 400 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNB L=8 W=24.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 920 430 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 920 400 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MRP3 L=2.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l53 lab=NBD}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=NRP}
C {lab_pin.sym} 1220 400 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MND[26:0] L=10 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l501 lab=NBD}
C {lab_pin.sym} 20 630 0 0 {name=l502 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l503 lab=NBD}
C {lab_pin.sym} 20 600 0 0 {name=l504 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RREF0 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l1001 lab=RSH}
C {lab_pin.sym} 0 1230 0 0 {name=l1002 lab=RS1}
C {lab_pin.sym} -20 1200 0 0 {name=l1003 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RREF1 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l1004 lab=RS1}
C {lab_pin.sym} 200 1230 0 0 {name=l1005 lab=RS2}
C {lab_pin.sym} 180 1200 0 0 {name=l1006 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RREF2 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l1007 lab=RS2}
C {lab_pin.sym} 400 1230 0 0 {name=l1008 lab=RS3}
C {lab_pin.sym} 380 1200 0 0 {name=l1009 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RREF3 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l1010 lab=RS3}
C {lab_pin.sym} 600 1230 0 0 {name=l1011 lab=RS4}
C {lab_pin.sym} 580 1200 0 0 {name=l1012 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RREF4 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l1013 lab=RS4}
C {lab_pin.sym} 800 1230 0 0 {name=l1014 lab=RS5}
C {lab_pin.sym} 780 1200 0 0 {name=l1015 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RREF5 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l1016 lab=RS5}
C {lab_pin.sym} 1000 1230 0 0 {name=l1017 lab=RS6}
C {lab_pin.sym} 980 1200 0 0 {name=l1018 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RREF6 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l1019 lab=RS6}
C {lab_pin.sym} 1200 1230 0 0 {name=l1020 lab=RS7}
C {lab_pin.sym} 1180 1200 0 0 {name=l1021 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=RREF7 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l1022 lab=RS7}
C {lab_pin.sym} 1400 1230 0 0 {name=l1023 lab=RS8}
C {lab_pin.sym} 1380 1200 0 0 {name=l1024 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RREF8 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l1025 lab=RS8}
C {lab_pin.sym} 1600 1230 0 0 {name=l1026 lab=RS9}
C {lab_pin.sym} 1580 1200 0 0 {name=l1027 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RREF9 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l1028 lab=RS9}
C {lab_pin.sym} 1800 1230 0 0 {name=l1029 lab=RS10}
C {lab_pin.sym} 1780 1200 0 0 {name=l1030 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RREF10 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l1031 lab=RS10}
C {lab_pin.sym} 2000 1230 0 0 {name=l1032 lab=RS11}
C {lab_pin.sym} 1980 1200 0 0 {name=l1033 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RREF11 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l1034 lab=RS11}
C {lab_pin.sym} 0 1430 0 0 {name=l1035 lab=RS12}
C {lab_pin.sym} -20 1400 0 0 {name=l1036 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RREF12 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l1037 lab=RS12}
C {lab_pin.sym} 200 1430 0 0 {name=l1038 lab=RS13}
C {lab_pin.sym} 180 1400 0 0 {name=l1039 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=RREF13 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1370 0 0 {name=l1040 lab=RS13}
C {lab_pin.sym} 400 1430 0 0 {name=l1041 lab=RS14}
C {lab_pin.sym} 380 1400 0 0 {name=l1042 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RREF14 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l1043 lab=RS14}
C {lab_pin.sym} 600 1430 0 0 {name=l1044 lab=RS15}
C {lab_pin.sym} 580 1400 0 0 {name=l1045 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=RREF15 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1370 0 0 {name=l1046 lab=RS15}
C {lab_pin.sym} 800 1430 0 0 {name=l1047 lab=RS16}
C {lab_pin.sym} 780 1400 0 0 {name=l1048 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1400 0 0 {name=RREF16 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l1049 lab=RS16}
C {lab_pin.sym} 1000 1430 0 0 {name=l1050 lab=RS17}
C {lab_pin.sym} 980 1400 0 0 {name=l1051 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RREF17 W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l1052 lab=RS17}
C {lab_pin.sym} 1200 1430 0 0 {name=l1053 lab=VREF}
C {lab_pin.sym} 1180 1400 0 0 {name=l1054 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CREF model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l100 lab=VREF}
C {lab_pin.sym} 1000 830 0 0 {name=l101 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=CwVG value=20f}
C {lab_pin.sym} 0 970 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 0 1030 0 0 {name=l103 lab=VSS}
C {capa.sym} 200 1000 0 0 {name=CwNB value=20f}
C {lab_pin.sym} 200 970 0 0 {name=l104 lab=NB}
C {lab_pin.sym} 200 1030 0 0 {name=l105 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=CwNBD value=10f}
C {lab_pin.sym} 400 970 0 0 {name=l106 lab=NBD}
C {lab_pin.sym} 400 1030 0 0 {name=l107 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=CwVREF value=10f}
C {lab_pin.sym} 600 970 0 0 {name=l108 lab=VREF}
C {lab_pin.sym} 600 1030 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 1200 0 0 {name=RREFHa W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 1170 0 0 {name=lRREFHat lab=VDD}
C {lab_pin.sym} -300 1230 0 0 {name=lRREFHab lab=RSH}
C {lab_pin.sym} -320 1200 0 0 {name=lRREFHav lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 1200 0 0 {name=RREFHb W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 1170 0 0 {name=lRREFHbt lab=VDD}
C {lab_pin.sym} -240 1230 0 0 {name=lRREFHbb lab=RSH}
C {lab_pin.sym} -260 1200 0 0 {name=lRREFHbv lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RVG W=0.35 L=61.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=lRVGt lab=VG}
C {lab_pin.sym} 600 230 0 0 {name=lRVGb lab=T}
C {lab_pin.sym} 580 200 0 0 {name=lRVGv lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MT1 L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=lMT1t lab=T}
C {lab_pin.sym} 920 230 0 0 {name=lMT1b lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=lMT1g lab=T}
C {lab_pin.sym} 920 200 0 0 {name=lMT1v lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP2c L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMP2ct lab=VDD}
C {lab_pin.sym} 1520 230 0 0 {name=lMP2cb lab=T}
C {lab_pin.sym} 1480 200 0 0 {name=lMP2cg lab=PB}
C {lab_pin.sym} 1520 200 0 0 {name=lMP2cv lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPYa L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lMPYat lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=lMPYab lab=Y}
C {lab_pin.sym} -20 -300 0 0 {name=lMPYag lab=PB}
C {lab_pin.sym} 20 -300 0 0 {name=lMPYav lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RYa W=0.35 L=520 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=lRYt lab=Y}
C {lab_pin.sym} 600 -270 0 0 {name=lRYb lab=YM}
C {lab_pin.sym} 580 -300 0 0 {name=lRYv lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MY[4:0] L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=lMYt lab=Y}
C {lab_pin.sym} 920 -270 0 0 {name=lMYb lab=VSS}
C {lab_pin.sym} 880 -300 0 0 {name=lMYg lab=Y}
C {lab_pin.sym} 920 -300 0 0 {name=lMYv lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MNS[3:0] L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=lMNSt lab=VG}
C {lab_pin.sym} 1220 -270 0 0 {name=lMNSb lab=VSS}
C {lab_pin.sym} 1180 -300 0 0 {name=lMNSg lab=Y}
C {lab_pin.sym} 1220 -300 0 0 {name=lMNSv lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP2b L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMP2bt lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=lMP2bb lab=VG}
C {lab_pin.sym} 280 200 0 0 {name=lMP2bg lab=PB}
C {lab_pin.sym} 320 200 0 0 {name=lMP2bv lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MT2 L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMT2t lab=T}
C {lab_pin.sym} 1220 230 0 0 {name=lMT2b lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=lMT2g lab=T}
C {lab_pin.sym} 1220 200 0 0 {name=lMT2v lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RYb W=0.35 L=520 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=lRYbt lab=YM}
C {lab_pin.sym} 300 -270 0 0 {name=lRYbb lab=VSS}
C {lab_pin.sym} 280 -300 0 0 {name=lRYbv lab=VSS}
