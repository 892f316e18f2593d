v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VDD dir=inout}
L 4 -120 -50 -100 -50 {}
T {VDD} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout}
L 4 -120 -30 -100 -30 {}
T {VSS} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=INP dir=in}
L 4 -120 -10 -100 -10 {}
T {INP} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=INN dir=in}
L 4 -120 10 -100 10 {}
T {INN} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=CLKC dir=in}
L 4 -120 30 -100 30 {}
T {CLKC} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=Q dir=out}
L 4 -120 50 -100 50 {}
T {Q} -95 44 0 0 0.15 0.15 {}
