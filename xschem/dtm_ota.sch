v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_ota: two-stage Miller difference amplifier} -200 -1000 0 0 0.4 0.4 {}
T {Tails MT1 and MT2, 3 uA each, are three 8/8 fingers of the PB diode because the pfet threshold moves with finger width.
Their ratio sets gm1/gm2 and so K, and at 192 um2 a tail it stays within about 1 % (sigma). One tail a pair keeps both pairs at one
current density, with Vsd of 0.51 V (Vdsat 0.15 V) at ss_1v62_0c. Three fingers rather than four save 2 uA, because the lower G needs less gm1.} 40 -65 0 0 0.15 0.15 {}
T {Input pairs, four alike (lvt 100/4, 400 um2, about 6 mV each at VOUT), run at 1.5 uA near weak inversion, so gm1 and gm2 agree within 4 %.
Pair 1 senses OUTX (-) and OUTY (+) with no resistive load on the core, and pair 2 senses TAP (-) and VREFD (+).
Their drains sum into the load mirror, so the loop sets VOUT - VREF = G (gm1/gm2) (OUTY - OUTX) with G = 9.25 from dtm_rnet.
lvt keeps pair 1 working down to OUTX = 0.37 V at ss, and CLEAD in dtm_rnet cancels pair 2's gate capacitance on TAP.
With the bulks at VDD the body effect holds S2 near 0.75 V while TAP sits at 80 mV.
RS1A-RS2B (5 kohm, 2/30) degenerate the four sources. Near 1 MHz the loop leaves tens of mV across both pairs,
and their tanh compression made a line at 3 fc - fm in an AM product. Larger resistors cost input noise.} 40 325 0 0 0.15 0.15 {}
T {Load mirror MNA and MNB (lvt 32/4, 3 uA) holds DA low enough that pair 2 keeps 100 mV over Vdsat at ff_1v98_85c.
With 128 um2 its Vt mismatch reached VOUT at 24 mV per mV undegenerated; gm R = 1.6 should bring that to about 9 (not simulated).
Its gate, 1.3 pF with MNC, puts a pole-zero doublet above the crossing.} 40 815 0 0 0.15 0.15 {}
T {Stage 2 is class AB. MN2 (lvt 12/1) pulls and MP2B (twenty 1/1 pfet fingers) pushes, because 2 pF at 1 MHz and 0.4 V takes 5 uA peak:
as class A on the same current, MN2 fell to 0.1 uA at the peaks and put the 2 MHz line of an AM product at -22 dBc.
MP2B's gate PG is quasi-floating. CB (24 x 24 um) couples DB to it above about 120 kHz, and RB0 + RB1 (1 Mohm) hold its DC at PD.
MPD (one 1/1 finger) carries MNC's current, a one-finger copy of the load mirror with the same 60 mV over RDC0-RDC7,
so MP2B idles at 20 x 0.375 uA = 7.5 uA at every corner. 5.3 uA feed MN2 and 2.2 uA the VOUT divider.
Its Vdsat of 0.13 V lets VOUT reach VDD - 0.2 V. DB sits 25 mV above DA, an offset that the trim removes.} 1440 815 0 0 0.15 0.15 {}
T {Compensation: CC of about 0.15 pF (8.35 x 8.35 um, bottom plate on VOUT) puts the crossing near 2.5 MHz at ff_1v98_85c with G = 9.25,
and the closed-loop bandwidth near 1.96 MHz at ss, 85 C. RZ of 350 kohm puts its zero below the output pole and holds
66 deg at ff_1v98_85c. The class-AB stage raises the output pole, so CC could shrink to make up for the pairs' degeneration.} 40 1265 0 0 0.15 0.15 {}
T {Estimated wire loads} 1420 1305 0 0 0.15 0.15 {}
T {Estimated wire loads} 1420 1755 0 0 0.15 0.15 {}
T {Mirror degeneration RDA and RDB, 20 kohm (1/60): gm R = 1.6 divides the mirror's offset and noise current by 2.6,
and the 60 mV drop leaves pair 2 100 mV over Vdsat at ff_1v98_85c but only 34 mV at the crossing ff_1v62_85c, where K rises 5 %. The two mirror devices were the amplifier's largest
noise at 10 kohm. The kit models no resistor mismatch, so the resistors' own share of the offset is not simulated.} 20 1715 0 0 0.15 0.15 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=OUTX}
C {ipin.sym} -200 -740 0 0 {name=P4 lab=OUTY}
C {ipin.sym} -200 -720 0 0 {name=P5 lab=TAP}
C {ipin.sym} -200 -700 0 0 {name=P6 lab=VREFD}
C {ipin.sym} -200 -680 0 0 {name=P7 lab=PB}
C {opin.sym} -200 -640 0 0 {name=P9 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT1 L=8 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MT2 L=8 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=S2}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=M1A L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l9 lab=E1A}
C {lab_pin.sym} 20 480 0 0 {name=l10 lab=DA}
C {lab_pin.sym} -20 450 0 0 {name=l11 lab=OUTX}
C {lab_pin.sym} 20 450 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 450 0 0 {name=M1B L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l13 lab=E1B}
C {lab_pin.sym} 720 480 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 680 450 0 0 {name=l15 lab=OUTY}
C {lab_pin.sym} 720 450 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 450 0 0 {name=M2A L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l17 lab=E2A}
C {lab_pin.sym} 1420 480 0 0 {name=l18 lab=DA}
C {lab_pin.sym} 1380 450 0 0 {name=l19 lab=TAP}
C {lab_pin.sym} 1420 450 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 450 0 0 {name=M2B L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l21 lab=E2B}
C {lab_pin.sym} 2120 480 0 0 {name=l22 lab=DB}
C {lab_pin.sym} 2080 450 0 0 {name=l23 lab=VREFD}
C {lab_pin.sym} 2120 450 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNA L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=DA}
C {lab_pin.sym} 20 930 0 0 {name=l26 lab=SNA}
C {lab_pin.sym} -20 900 0 0 {name=l27 lab=DA}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=MNB L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 720 930 0 0 {name=l30 lab=SNB}
C {lab_pin.sym} 680 900 0 0 {name=l31 lab=DA}
C {lab_pin.sym} 720 900 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=MN2 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l33 lab=VOUT}
C {lab_pin.sym} 1420 930 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l35 lab=DB}
C {lab_pin.sym} 1420 900 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MP2B L=1 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2120 930 0 0 {name=l38 lab=VOUT}
C {lab_pin.sym} 2080 900 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 2120 900 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RDA W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l58 lab=SNA}
C {lab_pin.sym} 0 1830 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1800 0 0 {name=RDB W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1770 0 0 {name=l61 lab=SNB}
C {lab_pin.sym} 700 1830 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 680 1800 0 0 {name=l63 lab=VSS}
C {capa.sym} 1400 1800 0 0 {name=CwSNA value=5f}
C {lab_pin.sym} 1400 1770 0 0 {name=l64 lab=SNA}
C {lab_pin.sym} 1400 1830 0 0 {name=l65 lab=VSS}
C {capa.sym} 1750 1800 0 0 {name=CwSNB value=5f}
C {lab_pin.sym} 1750 1770 0 0 {name=l66 lab=SNB}
C {lab_pin.sym} 1750 1830 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1350 0 0 {name=RZ W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1320 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 0 1380 0 0 {name=l42 lab=CZ}
C {lab_pin.sym} -20 1350 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1350 0 0 {name=CC model=cap_mim_m3_1 W=8.35 L=8.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1320 0 0 {name=l44 lab=CZ}
C {lab_pin.sym} 700 1380 0 0 {name=l45 lab=VOUT}
C {capa.sym} 1400 1350 0 0 {name=CwS1 value=10f}
C {lab_pin.sym} 1400 1320 0 0 {name=l46 lab=S1}
C {lab_pin.sym} 1400 1380 0 0 {name=l47 lab=VSS}
C {capa.sym} 1750 1350 0 0 {name=CwS2 value=10f}
C {lab_pin.sym} 1750 1320 0 0 {name=l48 lab=S2}
C {lab_pin.sym} 1750 1380 0 0 {name=l49 lab=VSS}
C {capa.sym} 2100 1350 0 0 {name=CwDA value=10f}
C {lab_pin.sym} 2100 1320 0 0 {name=l50 lab=DA}
C {lab_pin.sym} 2100 1380 0 0 {name=l51 lab=VSS}
C {capa.sym} 2450 1350 0 0 {name=CwDB value=10f}
C {lab_pin.sym} 2450 1320 0 0 {name=l52 lab=DB}
C {lab_pin.sym} 2450 1380 0 0 {name=l53 lab=VSS}
C {capa.sym} 2800 1350 0 0 {name=CwCZ value=5f}
C {lab_pin.sym} 2800 1320 0 0 {name=l54 lab=CZ}
C {lab_pin.sym} 2800 1380 0 0 {name=l55 lab=VSS}
C {capa.sym} 3150 1350 0 0 {name=CwVOUT value=20f}
C {lab_pin.sym} 3150 1320 0 0 {name=l56 lab=VOUT}
C {lab_pin.sym} 3150 1380 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 450 0 0 {name=RS1A W=2 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 420 0 0 {name=l101 lab=S1}
C {lab_pin.sym} 2800 480 0 0 {name=l102 lab=E1A}
C {lab_pin.sym} 2780 450 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 450 0 0 {name=RS1B W=2 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 420 0 0 {name=l104 lab=S1}
C {lab_pin.sym} 3150 480 0 0 {name=l105 lab=E1B}
C {lab_pin.sym} 3130 450 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3500 450 0 0 {name=RS2A W=2 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 420 0 0 {name=l107 lab=S2}
C {lab_pin.sym} 3500 480 0 0 {name=l108 lab=E2A}
C {lab_pin.sym} 3480 450 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3850 450 0 0 {name=RS2B W=2 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3850 420 0 0 {name=l110 lab=S2}
C {lab_pin.sym} 3850 480 0 0 {name=l111 lab=E2B}
C {lab_pin.sym} 3830 450 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 900 0 0 {name=MNC L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l113 lab=PD}
C {lab_pin.sym} 2820 930 0 0 {name=l114 lab=SNC}
C {lab_pin.sym} 2780 900 0 0 {name=l115 lab=DA}
C {lab_pin.sym} 2820 900 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=MPD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 3520 930 0 0 {name=l118 lab=PD}
C {lab_pin.sym} 3480 900 0 0 {name=l119 lab=PD}
C {lab_pin.sym} 3520 900 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2100 1800 0 0 {name=RDC0 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1770 0 0 {name=l121 lab=SNC}
C {lab_pin.sym} 2100 1830 0 0 {name=l122 lab=SC1}
C {lab_pin.sym} 2080 1800 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2450 1800 0 0 {name=RDC1 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2450 1770 0 0 {name=l124 lab=SC1}
C {lab_pin.sym} 2450 1830 0 0 {name=l125 lab=SC2}
C {lab_pin.sym} 2430 1800 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 1800 0 0 {name=RDC2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1770 0 0 {name=l127 lab=SC2}
C {lab_pin.sym} 2800 1830 0 0 {name=l128 lab=SC3}
C {lab_pin.sym} 2780 1800 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 1800 0 0 {name=RDC3 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 1770 0 0 {name=l130 lab=SC3}
C {lab_pin.sym} 3150 1830 0 0 {name=l131 lab=SC4}
C {lab_pin.sym} 3130 1800 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3500 1350 0 0 {name=RB0 W=0.35 L=520 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1320 0 0 {name=l133 lab=PD}
C {lab_pin.sym} 3500 1380 0 0 {name=l134 lab=PBM}
C {lab_pin.sym} 3480 1350 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3850 1350 0 0 {name=RB1 W=0.35 L=520 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3850 1320 0 0 {name=l136 lab=PBM}
C {lab_pin.sym} 3850 1380 0 0 {name=l137 lab=PG}
C {lab_pin.sym} 3830 1350 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1350 0 0 {name=CB model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 1320 0 0 {name=l139 lab=PG}
C {lab_pin.sym} 4200 1380 0 0 {name=l140 lab=DB}
C {capa.sym} 3500 1800 0 0 {name=CwPG value=5f}
C {lab_pin.sym} 3500 1770 0 0 {name=l141 lab=PG}
C {lab_pin.sym} 3500 1830 0 0 {name=l142 lab=VSS}
C {capa.sym} 3850 1800 0 0 {name=CwPD value=5f}
C {lab_pin.sym} 3850 1770 0 0 {name=l143 lab=PD}
C {lab_pin.sym} 3850 1830 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2250 0 0 {name=RDC4 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2220 0 0 {name=l201 lab=SC4}
C {lab_pin.sym} 2100 2280 0 0 {name=l202 lab=SC5}
C {lab_pin.sym} 2080 2250 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2450 2250 0 0 {name=RDC5 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2450 2220 0 0 {name=l204 lab=SC5}
C {lab_pin.sym} 2450 2280 0 0 {name=l205 lab=SC6}
C {lab_pin.sym} 2430 2250 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 2250 0 0 {name=RDC6 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2220 0 0 {name=l207 lab=SC6}
C {lab_pin.sym} 2800 2280 0 0 {name=l208 lab=SC7}
C {lab_pin.sym} 2780 2250 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 2250 0 0 {name=RDC7 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 2220 0 0 {name=l210 lab=SC7}
C {lab_pin.sym} 3150 2280 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 3130 2250 0 0 {name=l212 lab=VSS}
