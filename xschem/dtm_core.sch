v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtm_core: square-difference core of dewtrim_multiplier.
Four nfet_01v8 squarers on quasi-floating gates (MIM attenuators, k = C1/CT ~ 0.45):
GA1 = +k(v1+v2)/2, GA2 = -k(v1+v2)/2, GB1 = +k(v1-v2)/2, GB2 = -k(v1-v2)/2, so I_A - I_B = beta k^2 v1 v2.
Each squarer is two halves on one gate. Cross-summing: OUTX takes half of A directly and a pfet-mirror copy of
half of B; OUTY takes the other half of B and a copy of the other half of A. Diode pfet loads carry I0 +- dI/2,
I0 from sinks on NB (a replica squarer's current, so I0 tracks beta Vov0^2).
Sign: v1 v2 > 0 -> I_X up -> OUTX falls, OUTY rises. Reset switches tie each gate to VG while RSTG is high;
off, their gates sit at VSS (RSTG low), so they are the gates' only DC path and hold with negligible channel current.} -200 -1000 0 0 0.25 0.25 {}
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
T {MA1a: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to OUTX} 40 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTX}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GA1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MA2a: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to OUTX} 340 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MA2a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=OUTX}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=GA2}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {MA1b: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to mirror A} 640 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MA1b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=NMA}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=GA1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {MA2b: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to mirror A} 940 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MA2b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=NMA}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=GA2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {MB1a: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to mirror B} 40 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=NMB}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=GB1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {MB2a: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to mirror B} 340 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MB2a L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=NMB}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=GB2}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {MB1b: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to OUTY} 640 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB1b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=OUTY}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=GB1}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
T {MB2b: squarer half: L=4 (longest of the loads' bin) for matching; W=2.4 gives beta_half ~123 uA/V2, 2.6 uA at Vov0 0.2 V, so dI_FS = 2 uA; with L <= 4 its area follows from beta (~5 mV sigma at VOUT); to OUTY} 940 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MB2b L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=OUTY}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=GB2}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
T {MPAd: pfet mirror: W/L=24/4: W/L 6 keeps Vov ~0.17 V at 5 uA (headroom rule, Vov_p <= 0.18 V); L=4 (the squarers' bin) and 96 um2 halve its Vt mismatch, which reaches VOUT times G (~6 mV sigma); diode of half A} 40 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPAd L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=NMA}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=NMA}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {MPAo: pfet mirror: W/L=24/4: W/L 6 keeps Vov ~0.17 V at 5 uA (headroom rule, Vov_p <= 0.18 V); L=4 (the squarers' bin) and 96 um2 halve its Vt mismatch, which reaches VOUT times G (~6 mV sigma); copy of half A into OUTY} 340 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPAo L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l38 lab=OUTY}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=NMA}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
T {MPBd: pfet mirror: W/L=24/4: W/L 6 keeps Vov ~0.17 V at 5 uA (headroom rule, Vov_p <= 0.18 V); L=4 (the squarers' bin) and 96 um2 halve its Vt mismatch, which reaches VOUT times G (~6 mV sigma); diode of half B} 640 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPBd L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=NMB}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=NMB}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VDD}
T {MPBo: pfet mirror: W/L=24/4: W/L 6 keeps Vov ~0.17 V at 5 uA (headroom rule, Vov_p <= 0.18 V); L=4 (the squarers' bin) and 96 um2 halve its Vt mismatch, which reaches VOUT times G (~6 mV sigma); copy of half B into OUTX} 940 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPBo L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l46 lab=OUTX}
C {lab_pin.sym} 880 400 0 0 {name=l47 lab=NMB}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VDD}
T {MLX: diode load: same device as the mirrors (W/L=24/4), I0 = 5.6 uA +- 1 uA, Vov ~0.17 V, gm ~ 60 uS; its Vt mismatch reaches VOUT times G, hence 96 um2 (~6 mV sigma)} 40 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLX L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=OUTX}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=OUTX}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {MLY: diode load: same device as the mirrors (W/L=24/4), I0 = 5.6 uA +- 1 uA, Vov ~0.17 V, gm ~ 60 uS; its Vt mismatch reaches VOUT times G, hence 96 um2 (~6 mV sigma)} 340 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MLY L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=l54 lab=OUTY}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=OUTY}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {MSX1: I0 sink unit: copy of the replica squarer half (2.6 uA) through MNB (same W, L); W/L=18/8 keeps Vov ~0.09 V (<= 0.1 V, headroom); 144 um2 brings its mismatch to ~2 mV sigma at VOUT; long L for output resistance} 640 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSX1 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=OUTX}
C {lab_pin.sym} 620 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
T {MSX2: I0 sink unit: copy of the replica squarer half (2.6 uA) through MNB (same W, L); W/L=18/8 keeps Vov ~0.09 V (<= 0.1 V, headroom); 144 um2 brings its mismatch to ~2 mV sigma at VOUT; long L for output resistance} 940 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MSX2 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=OUTX}
C {lab_pin.sym} 920 630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
T {MSY1: I0 sink unit: copy of the replica squarer half (2.6 uA) through MNB (same W, L); W/L=18/8 keeps Vov ~0.09 V (<= 0.1 V, headroom); 144 um2 brings its mismatch to ~2 mV sigma at VOUT; long L for output resistance} 1240 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSY1 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=OUTY}
C {lab_pin.sym} 1220 630 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
T {MSY2: I0 sink unit: copy of the replica squarer half (2.6 uA) through MNB (same W, L); W/L=18/8 keeps Vov ~0.09 V (<= 0.1 V, headroom); 144 um2 brings its mismatch to ~2 mV sigma at VOUT; long L for output resistance} 1540 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MSY2 L=8 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=OUTY}
C {lab_pin.sym} 1520 630 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
T {MRA1: reset switch: minimum size for least charge injection and junction leakage; floating side is D} 40 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l73 lab=GA1}
C {lab_pin.sym} 20 830 0 0 {name=l74 lab=VG}
C {lab_pin.sym} -20 800 0 0 {name=l75 lab=RSTG}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=VSS}
T {MRA2: reset switch: minimum size for least charge injection and junction leakage; floating side is D} 340 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MRA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l77 lab=GA2}
C {lab_pin.sym} 320 830 0 0 {name=l78 lab=VG}
C {lab_pin.sym} 280 800 0 0 {name=l79 lab=RSTG}
C {lab_pin.sym} 320 800 0 0 {name=l80 lab=VSS}
T {MRB1: reset switch: minimum size for least charge injection and junction leakage; floating side is D} 640 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MRB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l81 lab=GB1}
C {lab_pin.sym} 620 830 0 0 {name=l82 lab=VG}
C {lab_pin.sym} 580 800 0 0 {name=l83 lab=RSTG}
C {lab_pin.sym} 620 800 0 0 {name=l84 lab=VSS}
T {MRB2: reset switch: minimum size for least charge injection and junction leakage; floating side is D} 940 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MRB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l85 lab=GB2}
C {lab_pin.sym} 920 830 0 0 {name=l86 lab=VG}
C {lab_pin.sym} 880 800 0 0 {name=l87 lab=RSTG}
C {lab_pin.sym} 920 800 0 0 {name=l88 lab=VSS}
T {CA1v1: input plate from V1P, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 20 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CA1v1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l89 lab=GA1}
C {lab_pin.sym} 0 1030 0 0 {name=l90 lab=V1P}
T {CA1v2: input plate from V2P, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 220 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CA1v2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l91 lab=GA1}
C {lab_pin.sym} 200 1030 0 0 {name=l92 lab=V2P}
T {CA1b: CB to VG, 7.6 x 7.6 um (0.115 pF, ~5 % of CT): with the MOS gate (~0.11 pF) it sets k = 0.447, so K_tt ~ 10 /V at G = 11.5} 420 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CA1b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l93 lab=GA1}
C {lab_pin.sym} 400 1030 0 0 {name=l94 lab=VG}
T {CA2v1: input plate from V1N, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 620 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CA2v1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l95 lab=GA2}
C {lab_pin.sym} 600 1030 0 0 {name=l96 lab=V1N}
T {CA2v2: input plate from V2N, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 820 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CA2v2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l97 lab=GA2}
C {lab_pin.sym} 800 1030 0 0 {name=l98 lab=V2N}
T {CA2b: CB to VG, 7.6 x 7.6 um (0.115 pF, ~5 % of CT): with the MOS gate (~0.11 pF) it sets k = 0.447, so K_tt ~ 10 /V at G = 11.5} 1020 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CA2b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l99 lab=GA2}
C {lab_pin.sym} 1000 1030 0 0 {name=l100 lab=VG}
T {CB1v1: input plate from V1P, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 20 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CB1v1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l101 lab=GB1}
C {lab_pin.sym} 0 1230 0 0 {name=l102 lab=V1P}
T {CB1v2: input plate from V2N, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 220 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CB1v2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l103 lab=GB1}
C {lab_pin.sym} 200 1230 0 0 {name=l104 lab=V2N}
T {CB1b: CB to VG, 7.6 x 7.6 um (0.115 pF, ~5 % of CT): with the MOS gate (~0.11 pF) it sets k = 0.447, so K_tt ~ 10 /V at G = 11.5} 420 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CB1b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l105 lab=GB1}
C {lab_pin.sym} 400 1230 0 0 {name=l106 lab=VG}
T {CB2v1: input plate from V1N, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 620 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CB2v1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l107 lab=GB2}
C {lab_pin.sym} 600 1230 0 0 {name=l108 lab=V1N}
T {CB2v2: input plate from V2P, 22 x 22 um (0.97 pF): k = C1/CT ~0.45 with CT ~2.17 pF; CT 1.5 times the first cut's so the hold drift (leakage / CT) keeps margin} 820 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CB2v2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l109 lab=GB2}
C {lab_pin.sym} 800 1230 0 0 {name=l110 lab=V2P}
T {CB2b: CB to VG, 7.6 x 7.6 um (0.115 pF, ~5 % of CT): with the MOS gate (~0.11 pF) it sets k = 0.447, so K_tt ~ 10 /V at G = 11.5} 1020 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CB2b model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l111 lab=GB2}
C {lab_pin.sym} 1000 1230 0 0 {name=l112 lab=VG}
T {CwGA1: estimated wire load} 20 1355 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=CwGA1 value=5f}
C {lab_pin.sym} 0 1370 0 0 {name=l113 lab=GA1}
C {lab_pin.sym} 0 1430 0 0 {name=l114 lab=VSS}
T {CwGA2: estimated wire load} 220 1355 0 0 0.15 0.15 {}
C {capa.sym} 200 1400 0 0 {name=CwGA2 value=5f}
C {lab_pin.sym} 200 1370 0 0 {name=l115 lab=GA2}
C {lab_pin.sym} 200 1430 0 0 {name=l116 lab=VSS}
T {CwGB1: estimated wire load} 420 1355 0 0 0.15 0.15 {}
C {capa.sym} 400 1400 0 0 {name=CwGB1 value=5f}
C {lab_pin.sym} 400 1370 0 0 {name=l117 lab=GB1}
C {lab_pin.sym} 400 1430 0 0 {name=l118 lab=VSS}
T {CwGB2: estimated wire load} 620 1355 0 0 0.15 0.15 {}
C {capa.sym} 600 1400 0 0 {name=CwGB2 value=5f}
C {lab_pin.sym} 600 1370 0 0 {name=l119 lab=GB2}
C {lab_pin.sym} 600 1430 0 0 {name=l120 lab=VSS}
T {CwX: estimated wire load} 820 1355 0 0 0.15 0.15 {}
C {capa.sym} 800 1400 0 0 {name=CwX value=20f}
C {lab_pin.sym} 800 1370 0 0 {name=l121 lab=OUTX}
C {lab_pin.sym} 800 1430 0 0 {name=l122 lab=VSS}
T {CwY: estimated wire load} 1020 1355 0 0 0.15 0.15 {}
C {capa.sym} 1000 1400 0 0 {name=CwY value=20f}
C {lab_pin.sym} 1000 1370 0 0 {name=l123 lab=OUTY}
C {lab_pin.sym} 1000 1430 0 0 {name=l124 lab=VSS}
T {CwNMA: estimated wire load} 1220 1355 0 0 0.15 0.15 {}
C {capa.sym} 1200 1400 0 0 {name=CwNMA value=10f}
C {lab_pin.sym} 1200 1370 0 0 {name=l125 lab=NMA}
C {lab_pin.sym} 1200 1430 0 0 {name=l126 lab=VSS}
T {CwNMB: estimated wire load} 1420 1355 0 0 0.15 0.15 {}
C {capa.sym} 1400 1400 0 0 {name=CwNMB value=10f}
C {lab_pin.sym} 1400 1370 0 0 {name=l127 lab=NMB}
C {lab_pin.sym} 1400 1430 0 0 {name=l128 lab=VSS}
