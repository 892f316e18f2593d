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
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=in}
L 4 -120 -40 -100 -40 {}
T {IREF} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VG dir=out}
L 4 -120 -20 -100 -20 {}
T {VG} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=NB dir=out}
L 4 -120 0 -100 0 {}
T {NB} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=NBD dir=out}
L 4 -120 20 -100 20 {}
T {NBD} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PB dir=out}
L 4 -120 60 -100 60 {}
T {PB} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREF dir=out}
L 4 -120 80 -100 80 {}
T {VREF} -95 74 0 0 0.15 0.15 {}
