v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_comp: StrongARM comparator} -200 -1000 0 0 0.4 0.4 {}
T {Gate resistors RIP and RIN, 200 kohm (0.35/196): with the pair's 0.5 pF they keep each
decision's kick inside the comparator for 100 ns, so the 40:1 source impedances of VOUT
and VREF cannot turn a common kick into a differential error. They carry no DC current.} 40 -85 0 0 0.15 0.15 {}
T {Input pair MI1 and MI2, 6/10 (60 um2), 0.61 mV sigma for the pair. The sources sit on VSS and
the drains are held at 0 V in precharge, so each phase starts and ends with the same gate charge
and no kick is left for the next decision.} 840 -85 0 0 0.15 0.15 {}
T {Evaluation switches MS1 and MS2 (2/0.5) are the StrongARM tail, split and moved above the
pair, and long for low leakage. Their mismatch reaches the input divided by more than 50.} 40 185 0 0 0.15 0.15 {}
T {Latch nFETs ML1 and ML2 (2/2): after a pre-gain of 3.2 their mismatch gives 0.74 mV
sigma at the input, the largest latch term} 840 185 0 0 0.15 0.15 {}
T {Latch pFETs MP1 and MP2 (2/1) turn on last, so their mismatch reaches the input
divided by more than 50} 40 435 0 0 0.15 0.15 {}
T {Precharge MR1 and MR2 hold OUTN and OUTP at VDD while CLKC is low, with no static current.
They are small and reset 40 fF in a few ns.} 840 435 0 0 0.15 0.15 {}
T {Precharge MR3 and MR4 hold XP and XN at VDD with CXP and CXN, so every decision starts
from the same state} 40 685 0 0 0.15 0.15 {}
T {CXP and CXN, 60 fF (5.5 x 5.5 um): when MS1 closes, charge sharing pulls YP near VDD,
so MI1 integrates in saturation (gm/I about 5 /V) before ML1 turns on. Without them the
pre-gain halves and the latch dominates the offset.} 840 665 0 0 0.15 0.15 {}
T {Output inverters, minimum size, load each output alike: OUTN drives S, which rises when
INP > INN, and OUTP drives R} 40 935 0 0 0.15 0.15 {}
T {SR latch of two NORs, Q = !(R | QB) and QB = !(S | Q), with series pFETs at twice minimum.
Q = 1 when INP > INN at the rising edge of CLKC, held until the next rising edge.} 40 1185 0 0 0.15 0.15 {}
T {Estimated wire loads} 20 1805 0 0 0.15 0.15 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=INP}
C {ipin.sym} -200 -740 0 0 {name=P4 lab=INN}
C {ipin.sym} -200 -720 0 0 {name=P5 lab=CLKC}
C {opin.sym} -200 -700 0 0 {name=P6 lab=Q}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RIP W=0.35 L=196 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RIN W=0.35 L=196 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MI1 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=YP}
C {lab_pin.sym} 820 30 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MI2 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=YN}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=GN}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=XP}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=YP}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=CLKC}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l19 lab=XN}
C {lab_pin.sym} 420 280 0 0 {name=l20 lab=YN}
C {lab_pin.sym} 380 250 0 0 {name=l21 lab=CLKC}
C {lab_pin.sym} 420 250 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=ML1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 820 280 0 0 {name=l24 lab=XP}
C {lab_pin.sym} 780 250 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 820 250 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=ML2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 1220 280 0 0 {name=l28 lab=XN}
C {lab_pin.sym} 1180 250 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1220 250 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l32 lab=OUTN}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 20 500 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 530 0 0 {name=l36 lab=OUTP}
C {lab_pin.sym} 380 500 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 420 500 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=l40 lab=OUTN}
C {lab_pin.sym} 780 500 0 0 {name=l41 lab=CLKC}
C {lab_pin.sym} 820 500 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 530 0 0 {name=l44 lab=OUTP}
C {lab_pin.sym} 1180 500 0 0 {name=l45 lab=CLKC}
C {lab_pin.sym} 1220 500 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l48 lab=XP}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=CLKC}
C {lab_pin.sym} 20 750 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 420 780 0 0 {name=l52 lab=XN}
C {lab_pin.sym} 380 750 0 0 {name=l53 lab=CLKC}
C {lab_pin.sym} 420 750 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 750 0 0 {name=CXP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 800 780 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 750 0 0 {name=CXN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l57 lab=XN}
C {lab_pin.sym} 1200 780 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l59 lab=S}
C {lab_pin.sym} 20 1030 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 20 1000 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l64 lab=S}
C {lab_pin.sym} 380 1000 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 420 1000 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l67 lab=R}
C {lab_pin.sym} 820 1030 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 820 1000 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l72 lab=R}
C {lab_pin.sym} 1180 1000 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 1220 1000 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l76 lab=QA}
C {lab_pin.sym} -20 1250 0 0 {name=l77 lab=R}
C {lab_pin.sym} 20 1250 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l79 lab=QA}
C {lab_pin.sym} 420 1280 0 0 {name=l80 lab=Q}
C {lab_pin.sym} 380 1250 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 420 1250 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 820 1280 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 780 1250 0 0 {name=l85 lab=R}
C {lab_pin.sym} 820 1250 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 1220 1280 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1180 1250 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 1220 1250 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MQBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 20 1530 0 0 {name=l92 lab=QBA}
C {lab_pin.sym} -20 1500 0 0 {name=l93 lab=S}
C {lab_pin.sym} 20 1500 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MQBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l95 lab=QBA}
C {lab_pin.sym} 420 1530 0 0 {name=l96 lab=QB}
C {lab_pin.sym} 380 1500 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 420 1500 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MQBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l99 lab=QB}
C {lab_pin.sym} 820 1530 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 780 1500 0 0 {name=l101 lab=S}
C {lab_pin.sym} 820 1500 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MQBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l103 lab=QB}
C {lab_pin.sym} 1220 1530 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1180 1500 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 1220 1500 0 0 {name=l106 lab=VSS}
C {capa.sym} 0 1850 0 0 {name=CwGP value=5f}
C {lab_pin.sym} 0 1820 0 0 {name=l107 lab=GP}
C {lab_pin.sym} 0 1880 0 0 {name=l108 lab=VSS}
C {capa.sym} 200 1850 0 0 {name=CwGN value=5f}
C {lab_pin.sym} 200 1820 0 0 {name=l109 lab=GN}
C {lab_pin.sym} 200 1880 0 0 {name=l110 lab=VSS}
C {capa.sym} 400 1850 0 0 {name=CwYP value=5f}
C {lab_pin.sym} 400 1820 0 0 {name=l111 lab=YP}
C {lab_pin.sym} 400 1880 0 0 {name=l112 lab=VSS}
C {capa.sym} 600 1850 0 0 {name=CwYN value=5f}
C {lab_pin.sym} 600 1820 0 0 {name=l113 lab=YN}
C {lab_pin.sym} 600 1880 0 0 {name=l114 lab=VSS}
C {capa.sym} 800 1850 0 0 {name=CwXP value=5f}
C {lab_pin.sym} 800 1820 0 0 {name=l115 lab=XP}
C {lab_pin.sym} 800 1880 0 0 {name=l116 lab=VSS}
C {capa.sym} 1000 1850 0 0 {name=CwXN value=5f}
C {lab_pin.sym} 1000 1820 0 0 {name=l117 lab=XN}
C {lab_pin.sym} 1000 1880 0 0 {name=l118 lab=VSS}
C {capa.sym} 1200 1850 0 0 {name=CwOUTN value=10f}
C {lab_pin.sym} 1200 1820 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} 1200 1880 0 0 {name=l120 lab=VSS}
C {capa.sym} 1400 1850 0 0 {name=CwOUTP value=10f}
C {lab_pin.sym} 1400 1820 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 1400 1880 0 0 {name=l122 lab=VSS}
C {capa.sym} 1600 1850 0 0 {name=CwS value=2f}
C {lab_pin.sym} 1600 1820 0 0 {name=l123 lab=S}
C {lab_pin.sym} 1600 1880 0 0 {name=l124 lab=VSS}
C {capa.sym} 1800 1850 0 0 {name=CwR value=2f}
C {lab_pin.sym} 1800 1820 0 0 {name=l125 lab=R}
C {lab_pin.sym} 1800 1880 0 0 {name=l126 lab=VSS}
C {capa.sym} 2000 1850 0 0 {name=CwQ value=5f}
C {lab_pin.sym} 2000 1820 0 0 {name=l127 lab=Q}
C {lab_pin.sym} 2000 1880 0 0 {name=l128 lab=VSS}
C {capa.sym} 2200 1850 0 0 {name=CwQB value=3f}
C {lab_pin.sym} 2200 1820 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 2200 1880 0 0 {name=l130 lab=VSS}
