v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -130 100 150 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} -60 155 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
L 4 -120 -100 -100 -100 {}
T {VDD} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
L 4 -120 -80 -100 -80 {}
T {VSS} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=V1P dir=in}
L 4 -120 -60 -100 -60 {}
T {V1P} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=V1N dir=in}
L 4 -120 -40 -100 -40 {}
T {V1N} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=V2P dir=in}
L 4 -120 -20 -100 -20 {}
T {V2P} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=V2N dir=in}
L 4 -120 0 -100 0 {}
T {V2N} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VG dir=in}
L 4 -120 20 -100 20 {}
T {VG} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=NB dir=in}
L 4 -120 40 -100 40 {}
T {NB} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=RSTG dir=in}
L 4 -120 60 -100 60 {}
T {RSTG} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=OUTX dir=out}
L 4 -120 80 -100 80 {}
T {OUTX} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=OUTY dir=out}
L 4 -120 100 -100 100 {}
T {OUTY} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=RA1 dir=in}
L 4 -120 120 -100 120 {}
T {RA1} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=RA2 dir=in}
L 4 -120 140 -100 140 {}
T {RA2} -95 134 0 0 0.15 0.15 {}
