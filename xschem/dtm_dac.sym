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
B 5 -122.5 -72.5 -117.5 -67.5 {name=NBD dir=in}
L 4 -120 -70 -100 -70 {}
T {NBD} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=T5 dir=in}
L 4 -120 -50 -100 -50 {}
T {T5} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=T4 dir=in}
L 4 -120 -30 -100 -30 {}
T {T4} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=T3 dir=in}
L 4 -120 -10 -100 -10 {}
T {T3} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=T2 dir=in}
L 4 -120 10 -100 10 {}
T {T2} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=T1 dir=in}
L 4 -120 30 -100 30 {}
T {T1} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=T0 dir=in}
L 4 -120 50 -100 50 {}
T {T0} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=HALF dir=in}
L 4 -120 70 -100 70 {}
T {HALF} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=OUTX dir=out}
L 4 -120 90 -100 90 {}
T {OUTX} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=OUTY dir=out}
L 4 -120 110 -100 110 {}
T {OUTY} -95 104 0 0 0.15 0.15 {}
