v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -110 100 110 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 115 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
L 4 -120 -80 -100 -80 {}
T {VDD} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUTX dir=in}
L 4 -120 -40 -100 -40 {}
T {OUTX} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=OUTY dir=in}
L 4 -120 -20 -100 -20 {}
T {OUTY} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TAP dir=in}
L 4 -120 0 -100 0 {}
T {TAP} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VREFD dir=in}
L 4 -120 20 -100 20 {}
T {VREFD} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PB dir=in}
L 4 -120 40 -100 40 {}
T {PB} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VOUT dir=out}
L 4 -120 80 -100 80 {}
T {VOUT} -95 74 0 0 0.15 0.15 {}
