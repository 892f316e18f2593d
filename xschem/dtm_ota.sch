v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_ota: two-stage Miller differential-difference amplifier of dewtrim_multiplier (architecture, dtm_ota block).
Pair 1 (M1A, M1B) senses the core's OUTX (-) and OUTY (+) with no resistive load on the core; pair 2 (M2A, M2B), at the same
W/L and current on an equal tail, senses TAP (-) and VREFD (+). Their drains sum into one nfet mirror (MNA, MNB), degenerated
by RDA/RDB, so VOUT rises when
OUTY - OUTX + VREFD - TAP > 0, and with TAP = VOUT/G from dtm_rnet the loop sets VOUT - VREF = G (OUTY - OUTX), G = 11.
Equal tails and equal W/L (near weak inversion) give the two pairs the same gm (G depends on gm1/gm2 only through their ratio).
Untrimmed offset (tt, kit Vt mismatch, per-device sensitivity): pair 1 400 um2 ~6 mV each at VOUT, pair 2 100 um2 ~12 mV each,
mirror ~6 mV each; pair 2 stays at 100 um2 because its gate capacitance on TAP (dtm_rnet, ~41 kohm) is a pole inside the loop.
Stage 2: class-A nfet MN2 with the pfet source MP2 from PB; Miller CC with the nulling resistor RZ.
Bias: PB is the gate of the bias block's pfet_01v8 W2/L2 diode at 1 uA; every pfet source here is a whole number of its
2 um fingers, because the kit's pfet_01v8 threshold moves with finger width. Supply current 16 uA: two tails of 4 uA and
8 uA in stage 2, of which ~2 uA flows on into dtm_rnet's VOUT divider. NBA (the bias block's nfet W2/L2 diode at 1 uA)
is not used by this cut: stage 2 takes its current from PB; the port stays so the block's interface is the architecture's.} -200 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=OUTX}
C {ipin.sym} -200 -740 0 0 {name=P4 lab=OUTY}
C {ipin.sym} -200 -720 0 0 {name=P5 lab=TAP}
C {ipin.sym} -200 -700 0 0 {name=P6 lab=VREFD}
C {ipin.sym} -200 -680 0 0 {name=P7 lab=PB}
C {ipin.sym} -200 -660 0 0 {name=P8 lab=NBA}
C {opin.sym} -200 -640 0 0 {name=P9 lab=VOUT}
T {MT1: tail of pair 1, 4 uA: four 2/2 fingers of the PB
diode (same finger width, so the kit's width-dependent
Vt mirrors exactly); Vsd >= 0.5 V at ss_1v62_0c} 40 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT1 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MT2: tail of pair 2, 4 uA: same device as MT1, so both
pairs run at one current density} 740 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MT2 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=S2}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {M1A: pair 1 (-): W*L = 400 um2 (offset ~6 mV at VOUT);
2 uA at W/L = 25 as pair 2, near weak inversion, gm ~35 uS;
its gates sit outside the loop, so the area costs no phase;
lvt so it works down to OUTX = 0.37 V (ss)} 40 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=M1A L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 20 480 0 0 {name=l10 lab=DA}
C {lab_pin.sym} -20 450 0 0 {name=l11 lab=OUTX}
C {lab_pin.sym} 20 450 0 0 {name=l12 lab=VDD}
T {M1B: pair 1 (+): matched to M1A (separate instance)} 740 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 450 0 0 {name=M1B L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 720 480 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 680 450 0 0 {name=l15 lab=OUTY}
C {lab_pin.sym} 720 450 0 0 {name=l16 lab=VDD}
T {M2A: pair 2 (-): the same device as pair 1 (W 100 L 4, 400 um2,
W/L = 25 at 2 uA), so gm2 = gm1 and the pairs' nonlinearities match;
its gate capacitance on TAP is cancelled by dtm_rnet's lead capacitor
CLEAD (without it 400 um2 cost 18 deg of margin); bulk at VDD:
body effect lifts S2 to ~0.75 V over TAP ~ 80 mV} 1440 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 450 0 0 {name=M2A L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l17 lab=S2}
C {lab_pin.sym} 1420 480 0 0 {name=l18 lab=DA}
C {lab_pin.sym} 1380 450 0 0 {name=l19 lab=TAP}
C {lab_pin.sym} 1420 450 0 0 {name=l20 lab=VDD}
T {M2B: pair 2 (+): matched to M2A} 2140 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 450 0 0 {name=M2B L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 2120 480 0 0 {name=l22 lab=DB}
C {lab_pin.sym} 2080 450 0 0 {name=l23 lab=VREFD}
C {lab_pin.sym} 2120 450 0 0 {name=l24 lab=VDD}
T {MNA: load mirror diode, 4 uA: lvt at W/L = 8 keeps DA
~0.46-0.56 V (pair 2 Vsd - Vdsat >= 90 mV at ff_1v98_85c);
128 um2 for matching; its gates (~1.2 pF) through
1/gm + RDA put the mirror's pole-zero doublet at ~5.5 MHz,
2.5x the loop crossing (costs ~8 deg, bench stability)} 40 815 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNA L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=DA}
C {lab_pin.sym} 20 930 0 0 {name=l26 lab=SNA}
C {lab_pin.sym} -20 900 0 0 {name=l27 lab=DA}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=VSS}
T {MNB: load mirror output: matched to MNA (separate
instance); with RDA/RDB its Vt mismatch reaches VOUT at
~13 mV/mV (24 undegenerated)} 740 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=MNB L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 720 930 0 0 {name=l30 lab=SNB}
C {lab_pin.sym} 680 900 0 0 {name=l31 lab=DA}
C {lab_pin.sym} 720 900 0 0 {name=l32 lab=VSS}
T {MN2: stage 2, 6 uA: its Vgs (~0.51 V) equals the
mirror's Vgs + I*RDA, so DB sits at DA and the systematic
offset is ~1 mV; gm ~115 uS puts its pole at ~3x the loop
crossing into 2 pF} 1440 815 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=MN2 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l33 lab=VOUT}
C {lab_pin.sym} 1420 930 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l35 lab=DB}
C {lab_pin.sym} 1420 900 0 0 {name=l36 lab=VSS}
T {MP2: stage 2 source, 8 uA: eight 2/2 PB fingers, 6 uA
for MN2 and ~2 uA into dtm_rnet's VOUT divider; Vdsat
~0.15 V leaves VOUT up to VDD - 0.2 V} 2140 815 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MP2 L=2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2120 930 0 0 {name=l38 lab=VOUT}
C {lab_pin.sym} 2080 900 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 2120 900 0 0 {name=l40 lab=VDD}
T {RDA: mirror degeneration, ~10 kohm: gm*R ~0.8 halves the
mirror's Vt mismatch at VOUT; its 40 mV drop is what pair 2's
headroom at ff_1v98_85c allows; W = 1 um (30 um2): its own
mismatch, which the kit does not model, is ~1 mV at VOUT
if poly matches to ~1 %um (an estimate, not a kit figure)} 20 1685 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RDA W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l58 lab=SNA}
C {lab_pin.sym} 0 1830 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l60 lab=VSS}
T {RDB: matched to RDA (separate instance)} 720 1755 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 1800 0 0 {name=RDB W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1770 0 0 {name=l61 lab=SNB}
C {lab_pin.sym} 700 1830 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 680 1800 0 0 {name=l63 lab=VSS}
T {CwSNA: estimated wire load} 1420 1755 0 0 0.15 0.15 {}
C {capa.sym} 1400 1800 0 0 {name=CwSNA value=5f}
C {lab_pin.sym} 1400 1770 0 0 {name=l64 lab=SNA}
C {lab_pin.sym} 1400 1830 0 0 {name=l65 lab=VSS}
T {CwSNB: estimated wire load} 1770 1755 0 0 0.15 0.15 {}
C {capa.sym} 1750 1800 0 0 {name=CwSNB value=5f}
C {lab_pin.sym} 1750 1770 0 0 {name=l66 lab=SNB}
C {lab_pin.sym} 1750 1830 0 0 {name=l67 lab=VSS}
T {RZ: nulling resistor, 130 kohm: its LHP zero (~8 MHz)
sits near the output pole and adds ~8 deg of phase
margin; body to VSS} 20 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1350 0 0 {name=RZ W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1320 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 0 1380 0 0 {name=l42 lab=CZ}
C {lab_pin.sym} -20 1350 0 0 {name=l43 lab=VSS}
T {CC: Miller capacitor, 0.16 pF: loop crossing gm1/(2 pi
CC G) ~2.4 MHz at tt, >= 2 MHz at ss 85 C; bottom plate
on the driven VOUT} 720 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1350 0 0 {name=CC model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1320 0 0 {name=l44 lab=CZ}
C {lab_pin.sym} 700 1380 0 0 {name=l45 lab=VOUT}
T {CwS1: estimated wire load} 1420 1305 0 0 0.15 0.15 {}
C {capa.sym} 1400 1350 0 0 {name=CwS1 value=10f}
C {lab_pin.sym} 1400 1320 0 0 {name=l46 lab=S1}
C {lab_pin.sym} 1400 1380 0 0 {name=l47 lab=VSS}
T {CwS2: estimated wire load} 1770 1305 0 0 0.15 0.15 {}
C {capa.sym} 1750 1350 0 0 {name=CwS2 value=10f}
C {lab_pin.sym} 1750 1320 0 0 {name=l48 lab=S2}
C {lab_pin.sym} 1750 1380 0 0 {name=l49 lab=VSS}
T {CwDA: estimated wire load} 2120 1305 0 0 0.15 0.15 {}
C {capa.sym} 2100 1350 0 0 {name=CwDA value=10f}
C {lab_pin.sym} 2100 1320 0 0 {name=l50 lab=DA}
C {lab_pin.sym} 2100 1380 0 0 {name=l51 lab=VSS}
T {CwDB: estimated wire load} 2470 1305 0 0 0.15 0.15 {}
C {capa.sym} 2450 1350 0 0 {name=CwDB value=10f}
C {lab_pin.sym} 2450 1320 0 0 {name=l52 lab=DB}
C {lab_pin.sym} 2450 1380 0 0 {name=l53 lab=VSS}
T {CwCZ: estimated wire load} 2820 1305 0 0 0.15 0.15 {}
C {capa.sym} 2800 1350 0 0 {name=CwCZ value=5f}
C {lab_pin.sym} 2800 1320 0 0 {name=l54 lab=CZ}
C {lab_pin.sym} 2800 1380 0 0 {name=l55 lab=VSS}
T {CwVOUT: estimated wire load} 3170 1305 0 0 0.15 0.15 {}
C {capa.sym} 3150 1350 0 0 {name=CwVOUT value=20f}
C {lab_pin.sym} 3150 1320 0 0 {name=l56 lab=VOUT}
C {lab_pin.sym} 3150 1380 0 0 {name=l57 lab=VSS}
