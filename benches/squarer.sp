* squarer: one squarer half's drain current against its gate voltage

* The including command sets vdrain, the squarer's drain voltage after calibration.
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1
vd d 0 {vdrain}
vg g 0 0
.csparam vsweep = {vdd}

.control
set num_threads=1
dc vg 0 $&vsweep 2m
let id = -i(vd)
set wr_singlescale
set wr_vecnames
wrdata squarer.txt id
let squarer_points = length(id)
print squarer_points
.endc
.end
