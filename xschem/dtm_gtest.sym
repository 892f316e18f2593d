v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -140 100 140 {}
T {@symname} -60 -160 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VDD dir=inout}
L 4 -120 -110 -100 -110 {}
T {VDD} -95 -116 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VSS dir=inout}
L 4 -120 -90 -100 -90 {}
T {VSS} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=IREF dir=in}
L 4 -120 -70 -100 -70 {}
T {IREF} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=PB dir=in}
L 4 -120 -50 -100 -50 {}
T {PB} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VG dir=in}
L 4 -120 -30 -100 -30 {}
T {VG} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=GEN dir=in}
L 4 -120 -10 -100 -10 {}
T {GEN} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=GTEST dir=in}
L 4 -120 10 -100 10 {}
T {GTEST} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=GPOL dir=in}
L 4 -120 30 -100 30 {}
T {GPOL} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=GIR dir=in}
L 4 -120 50 -100 50 {}
T {GIR} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=RA1 dir=inout}
L 4 -120 70 -100 70 {}
T {RA1} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=RA2 dir=inout}
L 4 -120 90 -100 90 {}
T {RA2} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=IR dir=out}
L 4 -120 110 -100 110 {}
T {IR} -95 104 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=GAINCAL dir=in}
L 4 -120 130 -100 130 {}
T {GAINCAL} -95 124 0 0 0.15 0.15 {}
