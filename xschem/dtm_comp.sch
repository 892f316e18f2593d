v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_comp: clocked comparator of dewtrim_multiplier: StrongARM latch with an SR latch on its outputs. Q = 1 when INP > INN at the rising edge of CLKC.
CLKC low: precharge (OUTN, OUTP, XP, XN at VDD; YP, YN held at 0 V by the input pair), no static current.
CLKC high: MS1/MS2 join the input pair to the latch; the side with the larger input pulls its output down first; the inverters and the NOR latch hold Q
through the next precharge, until the next rising edge (the FSM reads Q one clock later).
The tail switch of the textbook StrongARM is split and moved above the input pair, so the input devices start and end every phase in the same state
(gate charge the same): the common kick is transient only and settles by the next decision. RIP/RIN keep that transient inside the comparator.
Symmetric by construction: every device of one side has a twin instance on the other, and both outputs carry the same load.} -200 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -200 -800 0 0 {name=P1 lab=VDD}
C {iopin.sym} -200 -780 0 0 {name=P2 lab=VSS}
C {ipin.sym} -200 -760 0 0 {name=P3 lab=INP}
C {ipin.sym} -200 -740 0 0 {name=P4 lab=INN}
C {ipin.sym} -200 -720 0 0 {name=P5 lab=CLKC}
C {opin.sym} -200 -700 0 0 {name=P6 lab=Q}
T {RIP: 200 kohm res_high_po (W 0.35, 560 squares) between INP and the gate of MI1: with MI1's ~0.5 pF it holds the gate's charge kick inside the comparator for ~100 ns, so the unequal source impedances of VOUT and VREF cannot turn a common kick into a differential error during the decision; no DC current, so no DC error} 40 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RIP W=0.35 L=196 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {RIN: twin of RIP on INN (VREF side), same value, so both gates see the same isolation} 440 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RIN W=0.35 L=196 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
T {MI1: input on INP, W*L = 60 um2 (>= 30): pair sigma(dVt) = 0.61 mV; source on VSS and drain YP held at 0 V while precharging, so its gate charge is the same at the start and the end of each phase: no residual kick left for the next decision} 840 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MI1 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=YP}
C {lab_pin.sym} 820 30 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VSS}
T {MI2: input on INN, matched twin of MI1 (own instance, own mismatch draw)} 1240 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MI2 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=YN}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=GN}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VSS}
T {MS1: evaluation switch between MI1 and the latch (the StrongARM tail split and moved above the pair); L = 0.5 for low leakage while off; its Vt mismatch reaches the input divided by > 50} 40 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=XP}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=YP}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=CLKC}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=VSS}
T {MS2: evaluation switch above MI2, twin of MS1} 440 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l19 lab=XN}
C {lab_pin.sym} 420 280 0 0 {name=l20 lab=YN}
C {lab_pin.sym} 380 250 0 0 {name=l21 lab=CLKC}
C {lab_pin.sym} 420 250 0 0 {name=l22 lab=VSS}
T {ML1: latch nFET, W*L = 4 um2: its Vt mismatch reaches the input divided by ~3.2 (pre-gain), ~0.74 mV sigma for the pair; the dominant latch term} 840 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=ML1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 820 280 0 0 {name=l24 lab=XP}
C {lab_pin.sym} 780 250 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 820 250 0 0 {name=l26 lab=VSS}
T {ML2: latch nFET, twin of ML1} 1240 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=ML2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 1220 280 0 0 {name=l28 lab=XN}
C {lab_pin.sym} 1180 250 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1220 250 0 0 {name=l30 lab=VSS}
T {MP1: latch pFET, W*L = 2 um2: turns on last, its mismatch reaches the input divided by > 50 (sensitivity bench)} 40 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l32 lab=OUTN}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 20 500 0 0 {name=l34 lab=VDD}
T {MP2: latch pFET, twin of MP1} 440 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 530 0 0 {name=l36 lab=OUTP}
C {lab_pin.sym} 380 500 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 420 500 0 0 {name=l38 lab=VDD}
T {MR1: precharges OUTN to VDD while CLKC is low; small: resets ~40 fF in a few ns} 840 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=l40 lab=OUTN}
C {lab_pin.sym} 780 500 0 0 {name=l41 lab=CLKC}
C {lab_pin.sym} 820 500 0 0 {name=l42 lab=VDD}
T {MR2: precharges OUTP, twin of MR1} 1240 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 530 0 0 {name=l44 lab=OUTP}
C {lab_pin.sym} 1180 500 0 0 {name=l45 lab=CLKC}
C {lab_pin.sym} 1220 500 0 0 {name=l46 lab=VDD}
T {MR3: precharges XP (and CXP) to VDD, so each decision starts from the same state (no memory)} 40 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l48 lab=XP}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=CLKC}
C {lab_pin.sym} 20 750 0 0 {name=l50 lab=VDD}
T {MR4: precharges XN, twin of MR3} 440 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 420 780 0 0 {name=l52 lab=XN}
C {lab_pin.sym} 380 750 0 0 {name=l53 lab=CLKC}
C {lab_pin.sym} 420 750 0 0 {name=l54 lab=VDD}
T {CXP: ~60 fF cap_mim_m3_1 on XP: when MS1 closes, YP is pulled up near VDD by charge sharing, so MI1 integrates in saturation (gm/I ~ 5 /V) before ML1 turns on; without it the pre-gain halves and ML dominates the offset} 840 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 750 0 0 {name=CXP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 800 780 0 0 {name=l56 lab=VSS}
T {CXN: twin of CXP on XN} 1240 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 750 0 0 {name=CXN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l57 lab=XN}
C {lab_pin.sym} 1200 780 0 0 {name=l58 lab=VSS}
T {MBN1: inverter OUTN -> S, minimum: loads OUTN exactly as MBN2 loads OUTP} 40 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l59 lab=S}
C {lab_pin.sym} 20 1030 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 20 1000 0 0 {name=l62 lab=VSS}
T {MBP1: inverter OUTN -> S, minimum width; S rises when INP > INN} 440 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l64 lab=S}
C {lab_pin.sym} 380 1000 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 420 1000 0 0 {name=l66 lab=VDD}
T {MBN2: inverter OUTP -> R, twin of MBN1} 840 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l67 lab=R}
C {lab_pin.sym} 820 1030 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 820 1000 0 0 {name=l70 lab=VSS}
T {MBP2: inverter OUTP -> R, twin of MBP1} 1240 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l72 lab=R}
C {lab_pin.sym} 1180 1000 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 1220 1000 0 0 {name=l74 lab=VDD}
T {MQP1: NOR Q = !(R | QB), series pFET on R; 2 x minimum for the series pair} 40 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l76 lab=QA}
C {lab_pin.sym} -20 1250 0 0 {name=l77 lab=R}
C {lab_pin.sym} 20 1250 0 0 {name=l78 lab=VDD}
T {MQP2: NOR Q, series pFET on QB} 440 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l79 lab=QA}
C {lab_pin.sym} 420 1280 0 0 {name=l80 lab=Q}
C {lab_pin.sym} 380 1250 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 420 1250 0 0 {name=l82 lab=VDD}
T {MQN1: NOR Q, R clears Q, minimum} 840 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 820 1280 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 780 1250 0 0 {name=l85 lab=R}
C {lab_pin.sym} 820 1250 0 0 {name=l86 lab=VSS}
T {MQN2: NOR Q, feedback from QB, minimum} 1240 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 1220 1280 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1180 1250 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 1220 1250 0 0 {name=l90 lab=VSS}
T {MQBP1: NOR QB = !(S | Q), series pFET on S} 40 1455 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MQBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 20 1530 0 0 {name=l92 lab=QBA}
C {lab_pin.sym} -20 1500 0 0 {name=l93 lab=S}
C {lab_pin.sym} 20 1500 0 0 {name=l94 lab=VDD}
T {MQBP2: NOR QB, series pFET on Q} 440 1455 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MQBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l95 lab=QBA}
C {lab_pin.sym} 420 1530 0 0 {name=l96 lab=QB}
C {lab_pin.sym} 380 1500 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 420 1500 0 0 {name=l98 lab=VDD}
T {MQBN1: NOR QB, S sets Q (clears QB), minimum} 840 1455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MQBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l99 lab=QB}
C {lab_pin.sym} 820 1530 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 780 1500 0 0 {name=l101 lab=S}
C {lab_pin.sym} 820 1500 0 0 {name=l102 lab=VSS}
T {MQBN2: NOR QB, feedback from Q, minimum} 1240 1455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MQBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l103 lab=QB}
C {lab_pin.sym} 1220 1530 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1180 1500 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 1220 1500 0 0 {name=l106 lab=VSS}
T {CwGP: estimated wire load} 20 1805 0 0 0.15 0.15 {}
C {capa.sym} 0 1850 0 0 {name=CwGP value=5f}
C {lab_pin.sym} 0 1820 0 0 {name=l107 lab=GP}
C {lab_pin.sym} 0 1880 0 0 {name=l108 lab=VSS}
T {CwGN: estimated wire load} 220 1805 0 0 0.15 0.15 {}
C {capa.sym} 200 1850 0 0 {name=CwGN value=5f}
C {lab_pin.sym} 200 1820 0 0 {name=l109 lab=GN}
C {lab_pin.sym} 200 1880 0 0 {name=l110 lab=VSS}
T {CwYP: estimated wire load} 420 1805 0 0 0.15 0.15 {}
C {capa.sym} 400 1850 0 0 {name=CwYP value=5f}
C {lab_pin.sym} 400 1820 0 0 {name=l111 lab=YP}
C {lab_pin.sym} 400 1880 0 0 {name=l112 lab=VSS}
T {CwYN: estimated wire load} 620 1805 0 0 0.15 0.15 {}
C {capa.sym} 600 1850 0 0 {name=CwYN value=5f}
C {lab_pin.sym} 600 1820 0 0 {name=l113 lab=YN}
C {lab_pin.sym} 600 1880 0 0 {name=l114 lab=VSS}
T {CwXP: estimated wire load} 820 1805 0 0 0.15 0.15 {}
C {capa.sym} 800 1850 0 0 {name=CwXP value=5f}
C {lab_pin.sym} 800 1820 0 0 {name=l115 lab=XP}
C {lab_pin.sym} 800 1880 0 0 {name=l116 lab=VSS}
T {CwXN: estimated wire load} 1020 1805 0 0 0.15 0.15 {}
C {capa.sym} 1000 1850 0 0 {name=CwXN value=5f}
C {lab_pin.sym} 1000 1820 0 0 {name=l117 lab=XN}
C {lab_pin.sym} 1000 1880 0 0 {name=l118 lab=VSS}
T {CwOUTN: estimated wire load} 1220 1805 0 0 0.15 0.15 {}
C {capa.sym} 1200 1850 0 0 {name=CwOUTN value=10f}
C {lab_pin.sym} 1200 1820 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} 1200 1880 0 0 {name=l120 lab=VSS}
T {CwOUTP: estimated wire load} 1420 1805 0 0 0.15 0.15 {}
C {capa.sym} 1400 1850 0 0 {name=CwOUTP value=10f}
C {lab_pin.sym} 1400 1820 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 1400 1880 0 0 {name=l122 lab=VSS}
T {CwS: estimated wire load} 1620 1805 0 0 0.15 0.15 {}
C {capa.sym} 1600 1850 0 0 {name=CwS value=2f}
C {lab_pin.sym} 1600 1820 0 0 {name=l123 lab=S}
C {lab_pin.sym} 1600 1880 0 0 {name=l124 lab=VSS}
T {CwR: estimated wire load} 1820 1805 0 0 0.15 0.15 {}
C {capa.sym} 1800 1850 0 0 {name=CwR value=2f}
C {lab_pin.sym} 1800 1820 0 0 {name=l125 lab=R}
C {lab_pin.sym} 1800 1880 0 0 {name=l126 lab=VSS}
T {CwQ: estimated wire load} 2020 1805 0 0 0.15 0.15 {}
C {capa.sym} 2000 1850 0 0 {name=CwQ value=5f}
C {lab_pin.sym} 2000 1820 0 0 {name=l127 lab=Q}
C {lab_pin.sym} 2000 1880 0 0 {name=l128 lab=VSS}
T {CwQB: estimated wire load} 2220 1805 0 0 0.15 0.15 {}
C {capa.sym} 2200 1850 0 0 {name=CwQB value=3f}
C {lab_pin.sym} 2200 1820 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 2200 1880 0 0 {name=l130 lab=VSS}
