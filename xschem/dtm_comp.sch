v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_comp: StrongARM comparator} 0 -200 0 0 0.4 0.4 {}
T {Gate resistors RIP and RIN, 200 kohm (0.35/196): with the pair's 0.5 pF they keep each
decision's kick inside the comparator for 100 ns, so the 40:1 source impedances of VOUT
and VREF cannot turn a common kick into a differential error. They carry no DC current.} 0 900 0 0 0.15 0.15 {}
T {Input pair MI1 and MI2, 6/10 (60 um2), 0.61 mV sigma for the pair. The sources sit on VSS and
the drains are held at 0 V in precharge, so each phase starts and ends with the same gate charge
and no kick is left for the next decision.} 1000 900 0 0 0.15 0.15 {}
T {Evaluation switches MS1 and MS2 (2/0.5) are the StrongARM tail, split and moved above the
pair, and long for low leakage. Their mismatch reaches the input divided by more than 50.} 0 1010 0 0 0.15 0.15 {}
T {Latch nFETs ML1 and ML2 (2/2): after a pre-gain of 3.2 their mismatch gives 0.74 mV
sigma at the input, the largest latch term} 1000 1010 0 0 0.15 0.15 {}
T {Latch pFETs MP1 and MP2 (2/1) turn on last, so their mismatch reaches the input
divided by more than 50} 0 1120 0 0 0.15 0.15 {}
T {Precharge MR1 and MR2 hold OUTN and OUTP at VDD while CLKC is low, with no static current.
They are small and reset 40 fF in a few ns.} 1000 1120 0 0 0.15 0.15 {}
T {Precharge MR3 and MR4 hold XP and XN at VDD with CXP and CXN, so every decision starts
from the same state} 0 1230 0 0 0.15 0.15 {}
T {CXP and CXN, 60 fF (5.5 x 5.5 um): when MS1 closes, charge sharing pulls YP near VDD,
so MI1 integrates in saturation (gm/I about 5 /V) before ML1 turns on. Without them the
pre-gain halves and the latch dominates the offset.} 1000 1230 0 0 0.15 0.15 {}
T {Output inverters, minimum size, load each output alike: OUTN drives S, which rises when
INP > INN, and OUTP drives R} 0 1340 0 0 0.15 0.15 {}
T {SR latch of two NORs, Q = !(R | QB) and QB = !(S | Q), with series pFETs at twice minimum.
Q = 1 when INP > INN at the rising edge of CLKC, held until the next rising edge.} 1000 1340 0 0 0.15 0.15 {}
T {Estimated wire loads} 0 1470 0 0 0.15 0.15 {}
C {iopin.sym} 40 -100 0 0 {name=P1 lab=VDD}
C {iopin.sym} 40 -60 0 0 {name=P2 lab=VSS}
C {ipin.sym} 40 500 0 0 {name=P3 lab=INP}
C {ipin.sym} 40 700 0 0 {name=P4 lab=INN}
C {ipin.sym} 40 440 0 0 {name=P5 lab=CLKC}
C {opin.sym} 1960 260 0 0 {name=P6 lab=Q}
C {sky130_fd_pr/res_high_po.sym} 300 560 0 0 {name=RIP W=0.35 L=196 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 760 0 0 {name=RIN W=0.35 L=196 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=MI1 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 600 0 1 {name=MI2 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 440 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 440 0 1 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 250 0 1 {name=ML1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 250 0 0 {name=ML2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 1 {name=MP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 1 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 330 0 1 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 330 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 440 0 0 {name=CXP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 440 0 0 {name=CXN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 480 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 360 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 220 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 1 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 320 0 1 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MQBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 580 0 1 {name=MQBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=MQBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 0 1 {name=MQBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 700 280 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 900 280 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 980 440 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 560 660 0 0 {name=l8 lab=VSS}
C {lab_wire.sym} 300 600 0 0 {name=l9 lab=GP}
C {lab_wire.sym} 1080 800 0 0 {name=l10 lab=GN}
C {lab_pin.sym} 260 560 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 160 760 0 0 {name=l12 lab=VSS}
C {lab_wire.sym} 800 330 0 0 {name=l13 lab=CLKC}
C {lab_pin.sym} 1060 440 0 1 {name=l14 lab=CLKC}
C {lab_pin.sym} 1160 100 0 1 {name=l15 lab=CLKC}
C {lab_wire.sym} 600 520 0 0 {name=l16 lab=YP}
C {lab_wire.sym} 1000 520 0 0 {name=l17 lab=YN}
C {lab_wire.sym} 600 360 0 0 {name=l18 lab=XP}
C {lab_wire.sym} 1000 360 0 0 {name=l19 lab=XN}
C {lab_wire.sym} 600 190 0 0 {name=l20 lab=OUTN}
C {lab_wire.sym} 1000 160 0 0 {name=l21 lab=OUTP}
C {lab_wire.sym} 1400 160 0 0 {name=l22 lab=R}
C {lab_pin.sym} 1400 270 0 0 {name=l23 lab=VSS}
C {lab_wire.sym} 1400 420 0 0 {name=l24 lab=S}
C {lab_pin.sym} 1400 310 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1400 530 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l27 lab=VDD}
C {lab_wire.sym} 1700 150 0 0 {name=l28 lab=QA}
C {lab_pin.sym} 1750 380 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1700 430 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1680 580 0 0 {name=l31 lab=VDD}
C {lab_wire.sym} 1700 530 0 0 {name=l32 lab=QBA}
C {lab_pin.sym} 1750 760 0 0 {name=l33 lab=VSS}
C {lab_wire.sym} 1880 640 0 0 {name=l34 lab=QB}
C {capa.sym} 0 1550 0 0 {name=CwGP value=5f}
C {lab_pin.sym} 0 1520 0 0 {name=l35 lab=GP}
C {lab_pin.sym} 0 1580 0 0 {name=l36 lab=VSS}
C {capa.sym} 160 1550 0 0 {name=CwGN value=5f}
C {lab_pin.sym} 160 1520 0 0 {name=l37 lab=GN}
C {lab_pin.sym} 160 1580 0 0 {name=l38 lab=VSS}
C {capa.sym} 320 1550 0 0 {name=CwYP value=5f}
C {lab_pin.sym} 320 1520 0 0 {name=l39 lab=YP}
C {lab_pin.sym} 320 1580 0 0 {name=l40 lab=VSS}
C {capa.sym} 480 1550 0 0 {name=CwYN value=5f}
C {lab_pin.sym} 480 1520 0 0 {name=l41 lab=YN}
C {lab_pin.sym} 480 1580 0 0 {name=l42 lab=VSS}
C {capa.sym} 640 1550 0 0 {name=CwXP value=5f}
C {lab_pin.sym} 640 1520 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 640 1580 0 0 {name=l44 lab=VSS}
C {capa.sym} 800 1550 0 0 {name=CwXN value=5f}
C {lab_pin.sym} 800 1520 0 0 {name=l45 lab=XN}
C {lab_pin.sym} 800 1580 0 0 {name=l46 lab=VSS}
C {capa.sym} 960 1550 0 0 {name=CwOUTN value=10f}
C {lab_pin.sym} 960 1520 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 960 1580 0 0 {name=l48 lab=VSS}
C {capa.sym} 1120 1550 0 0 {name=CwOUTP value=10f}
C {lab_pin.sym} 1120 1520 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 1120 1580 0 0 {name=l50 lab=VSS}
C {capa.sym} 1280 1550 0 0 {name=CwS value=2f}
C {lab_pin.sym} 1280 1520 0 0 {name=l51 lab=S}
C {lab_pin.sym} 1280 1580 0 0 {name=l52 lab=VSS}
C {capa.sym} 1440 1550 0 0 {name=CwR value=2f}
C {lab_pin.sym} 1440 1520 0 0 {name=l53 lab=R}
C {lab_pin.sym} 1440 1580 0 0 {name=l54 lab=VSS}
C {capa.sym} 1600 1550 0 0 {name=CwQ value=5f}
C {lab_pin.sym} 1600 1520 0 0 {name=l55 lab=Q}
C {lab_pin.sym} 1600 1580 0 0 {name=l56 lab=VSS}
C {capa.sym} 1760 1550 0 0 {name=CwQB value=3f}
C {lab_pin.sym} 1760 1520 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 1760 1580 0 0 {name=l58 lab=VSS}
N 440 30 500 30 {lab=VDD}
N 500 30 550 30 {lab=VDD}
N 550 30 600 30 {lab=VDD}
N 600 30 1000 30 {lab=VDD}
N 1000 30 1050 30 {lab=VDD}
N 1050 30 1100 30 {lab=VDD}
N 1100 30 1400 30 {lab=VDD}
N 1400 30 1700 30 {lab=VDD}
N 500 30 500 70 {lab=VDD}
N 600 30 600 70 {lab=VDD}
N 1000 30 1000 70 {lab=VDD}
N 1100 30 1100 70 {lab=VDD}
N 1400 30 1400 70 {lab=VDD}
N 1700 30 1700 70 {lab=VDD}
N 500 100 550 100 {lab=VDD}
N 550 100 600 100 {lab=VDD}
N 550 100 550 30 {lab=VDD}
N 1000 100 1050 100 {lab=VDD}
N 1050 100 1100 100 {lab=VDD}
N 1050 100 1050 30 {lab=VDD}
N 700 330 680 330 {lab=VDD}
N 680 330 680 300 {lab=VDD}
N 680 300 700 300 {lab=VDD}
N 700 300 700 280 {lab=VDD}
N 900 330 920 330 {lab=VDD}
N 920 330 920 300 {lab=VDD}
N 920 300 900 300 {lab=VDD}
N 900 300 900 280 {lab=VDD}
N 600 250 580 250 {lab=VSS}
N 1000 250 1020 250 {lab=VSS}
N 600 440 620 440 {lab=VSS}
N 1000 440 980 440 {lab=VSS}
N 600 600 620 600 {lab=VSS}
N 620 600 620 630 {lab=VSS}
N 620 630 600 630 {lab=VSS}
N 1000 600 980 600 {lab=VSS}
N 980 600 980 630 {lab=VSS}
N 980 630 1000 630 {lab=VSS}
N 560 660 600 660 {lab=VSS}
N 600 660 700 660 {lab=VSS}
N 700 660 900 660 {lab=VSS}
N 900 660 1000 660 {lab=VSS}
N 600 630 600 660 {lab=VSS}
N 1000 630 1000 660 {lab=VSS}
N 700 470 700 660 {lab=VSS}
N 900 470 900 660 {lab=VSS}
N 40 500 300 500 {lab=INP}
N 300 500 300 530 {lab=INP}
N 300 590 300 600 {lab=GP}
N 300 600 560 600 {lab=GP}
N 40 700 200 700 {lab=INN}
N 200 700 200 730 {lab=INN}
N 200 790 200 800 {lab=GN}
N 200 800 1080 800 {lab=GN}
N 1080 800 1080 600 {lab=GN}
N 1080 600 1040 600 {lab=GN}
N 280 560 260 560 {lab=VSS}
N 180 760 160 760 {lab=VSS}
N 40 440 460 440 {lab=CLKC}
N 460 440 560 440 {lab=CLKC}
N 460 100 460 440 {lab=CLKC}
N 740 330 800 330 {lab=CLKC}
N 800 330 860 330 {lab=CLKC}
N 1040 440 1060 440 {lab=CLKC}
N 1140 100 1160 100 {lab=CLKC}
N 600 470 600 520 {lab=YP}
N 600 520 600 570 {lab=YP}
N 1000 470 1000 520 {lab=YN}
N 1000 520 1000 570 {lab=YN}
N 600 280 600 360 {lab=XP}
N 600 360 600 410 {lab=XP}
N 600 360 700 360 {lab=XP}
N 700 360 700 410 {lab=XP}
N 1000 280 1000 360 {lab=XN}
N 1000 360 1000 410 {lab=XN}
N 900 360 1000 360 {lab=XN}
N 900 360 900 410 {lab=XN}
N 600 130 600 190 {lab=OUTN}
N 600 190 600 220 {lab=OUTN}
N 500 130 500 190 {lab=OUTN}
N 500 190 600 190 {lab=OUTN}
N 600 190 960 190 {lab=OUTN}
N 960 100 960 190 {lab=OUTN}
N 960 190 960 250 {lab=OUTN}
N 1000 130 1000 160 {lab=OUTP}
N 1000 160 1000 220 {lab=OUTP}
N 1100 130 1100 160 {lab=OUTP}
N 1100 160 1000 160 {lab=OUTP}
N 640 160 1000 160 {lab=OUTP}
N 640 100 640 160 {lab=OUTP}
N 640 160 640 250 {lab=OUTP}
N 1100 160 1300 160 {lab=OUTP}
N 1300 160 1360 160 {lab=OUTP}
N 1360 100 1360 160 {lab=OUTP}
N 1360 160 1360 220 {lab=OUTP}
N 1400 130 1400 160 {lab=R}
N 1400 160 1400 190 {lab=R}
N 1400 160 1600 160 {lab=R}
N 1400 100 1420 100 {lab=VDD}
N 1420 100 1420 70 {lab=VDD}
N 1420 70 1400 70 {lab=VDD}
N 1400 220 1420 220 {lab=VSS}
N 1420 220 1420 250 {lab=VSS}
N 1420 250 1400 250 {lab=VSS}
N 1400 250 1400 270 {lab=VSS}
N 960 250 960 300 {lab=OUTN}
N 960 300 1300 300 {lab=OUTN}
N 1300 300 1300 420 {lab=OUTN}
N 1300 420 1360 420 {lab=OUTN}
N 1360 360 1360 420 {lab=OUTN}
N 1360 420 1360 480 {lab=OUTN}
N 1400 390 1400 420 {lab=S}
N 1400 420 1400 450 {lab=S}
N 1400 420 1600 420 {lab=S}
N 1400 360 1420 360 {lab=VDD}
N 1420 360 1420 330 {lab=VDD}
N 1420 330 1400 330 {lab=VDD}
N 1400 330 1400 310 {lab=VDD}
N 1400 480 1420 480 {lab=VSS}
N 1420 480 1420 510 {lab=VSS}
N 1420 510 1400 510 {lab=VSS}
N 1400 510 1400 530 {lab=VSS}
N 1600 100 1600 160 {lab=R}
N 1600 160 1600 320 {lab=R}
N 1600 100 1660 100 {lab=R}
N 1600 320 1660 320 {lab=R}
N 1700 100 1720 100 {lab=VDD}
N 1720 100 1720 70 {lab=VDD}
N 1720 70 1700 70 {lab=VDD}
N 1700 200 1680 200 {lab=VDD}
N 1700 130 1700 150 {lab=QA}
N 1700 150 1700 170 {lab=QA}
N 1700 230 1700 260 {lab=Q}
N 1700 260 1700 290 {lab=Q}
N 1700 260 1800 260 {lab=Q}
N 1800 260 1800 290 {lab=Q}
N 1700 320 1720 320 {lab=VSS}
N 1720 320 1720 350 {lab=VSS}
N 1720 350 1700 350 {lab=VSS}
N 1800 320 1780 320 {lab=VSS}
N 1780 320 1780 350 {lab=VSS}
N 1780 350 1800 350 {lab=VSS}
N 1700 350 1700 380 {lab=VSS}
N 1700 380 1750 380 {lab=VSS}
N 1750 380 1800 380 {lab=VSS}
N 1800 380 1800 350 {lab=VSS}
N 1600 420 1600 480 {lab=S}
N 1600 480 1600 700 {lab=S}
N 1600 480 1660 480 {lab=S}
N 1600 700 1660 700 {lab=S}
N 1700 480 1720 480 {lab=VDD}
N 1720 480 1720 450 {lab=VDD}
N 1720 450 1700 450 {lab=VDD}
N 1700 450 1700 430 {lab=VDD}
N 1700 580 1680 580 {lab=VDD}
N 1700 510 1700 530 {lab=QBA}
N 1700 530 1700 550 {lab=QBA}
N 1700 610 1700 640 {lab=QB}
N 1700 640 1700 670 {lab=QB}
N 1700 640 1800 640 {lab=QB}
N 1800 640 1800 670 {lab=QB}
N 1700 700 1720 700 {lab=VSS}
N 1720 700 1720 730 {lab=VSS}
N 1720 730 1700 730 {lab=VSS}
N 1800 700 1780 700 {lab=VSS}
N 1780 700 1780 730 {lab=VSS}
N 1780 730 1800 730 {lab=VSS}
N 1700 730 1700 760 {lab=VSS}
N 1700 760 1750 760 {lab=VSS}
N 1750 760 1800 760 {lab=VSS}
N 1800 760 1800 730 {lab=VSS}
N 1800 640 1880 640 {lab=QB}
N 1880 640 1880 320 {lab=QB}
N 1880 320 1880 200 {lab=QB}
N 1880 320 1840 320 {lab=QB}
N 1880 200 1740 200 {lab=QB}
N 1800 260 1920 260 {lab=Q}
N 1920 260 1960 260 {lab=Q}
N 1920 260 1920 580 {lab=Q}
N 1920 580 1740 580 {lab=Q}
N 1920 580 1920 700 {lab=Q}
N 1920 700 1840 700 {lab=Q}
