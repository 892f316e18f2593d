v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -70 100 70 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VOUT dir=in}
L 4 -120 -40 -100 -40 {}
T {VOUT} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TAP dir=out}
L 4 -120 -20 -100 -20 {}
T {TAP} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREF dir=in}
L 4 -120 0 -100 0 {}
T {VREF} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VREFD dir=out}
L 4 -120 20 -100 20 {}
T {VREFD} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=GT5 dir=in}
L 4 100 -60 120 -60 {}
T {GT5} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=GT4 dir=in}
L 4 100 -40 120 -40 {}
T {GT4} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=GT3 dir=in}
L 4 100 -20 120 -20 {}
T {GT3} 95 -26 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=GT2 dir=in}
L 4 100 0 120 0 {}
T {GT2} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=GT1 dir=in}
L 4 100 20 120 20 {}
T {GT1} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=GT0 dir=in}
L 4 100 40 120 40 {}
T {GT0} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=GTH dir=in}
L 4 100 60 120 60 {}
T {GTH} 95 54 0 1 0.15 0.15 {}
