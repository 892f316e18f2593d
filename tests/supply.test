# supply.test -- supply::probes, the supply bench's reading of a netlist

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::T(meas) supply.tcl]

set netlist {
* leaf with a pMOS from VDD, an nMOS to ground, a resistor from VDD and a capacitor
.subckt leaf VDD VSS OUT
XMP[3] OUT G VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0 as=0
XMN OUT G VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2
XR G VDD VSS sky130_fd_pr__res_high_po W=0.69 L=46 mult=1
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends
.subckt wrap VPWR VGND
X1 VPWR VGND N leaf
.ends
.subckt top VDD VSS
xa VDD VSS A leaf
xb VDD VSS wrap
.ends
}

test supply-1.1 {a pMOS source and a resistor's r1 on VDD: two probes, names made plain, signs by type and end} -body {
    set cells [supply::subckts $netlist]
    set found {}
    foreach probe [supply::probes $cells leaf xdut.xa vdd] {
        lappend found [dict get $probe expression] [dict get $probe other]
    }
    set found
} -result {{@m.xdut.xa.xmp_3_.msky130_fd_pr__pfet_01v8[id] * ((1 * @m.xdut.xa.xmp_3_.msky130_fd_pr__pfet_01v8[vds] gt 0) - (1 * @m.xdut.xa.xmp_3_.msky130_fd_pr__pfet_01v8[vds] lt 0))} out {-1 * @r.xdut.xa.xr.rbody[i]} g}

test supply-1.2 {a subcircuit inside a leaf is followed through its ports} -body {
    set cells [supply::subckts $netlist]
    lmap probe [supply::probes $cells wrap xdut.xb vpwr] {dict get $probe path}
} -result {xdut.xb.x1.xmp_3_ xdut.xb.x1.xr}

test supply-1.3 {the ground side: the nMOS alone} -body {
    set cells [supply::subckts $netlist]
    lmap probe [supply::probes $cells leaf xdut.xa vss] {
        list [dict get $probe kind] [dict get $probe gate] [lindex [dict get $probe vectors] 1]
    }
} -result {{nmos g {@m.xdut.xa.xmn.msky130_fd_pr__nfet_01v8[vds]}}}

test supply-1.4 {the top level's instances with their nets} -body {
    lindex [supply::top_instances $netlist top] 1
} -result {{xa leaf {vdd vss a}} {xb wrap {vdd vss}}}

test supply-1.5 {brackets leave the instance names of the netlist copy, and nothing else} -body {
    supply::plain_netlist "XMP\[3\] OUT G VDD VDD sky130_fd_pr__pfet_01v8 W=\[2\]"
} -result {XMP_3_ OUT G VDD VDD sky130_fd_pr__pfet_01v8 W=[2]}

test supply-2.1 {a netlist with no subcircuit, or with no such top, is an error} -body {
    list [catch {supply::subckts "* nothing\n"} a] $a \
        [catch {supply::top_instances $netlist dtm_top} b] $b
} -result {1 {supply: the netlist holds no subcircuit} 1 {supply: no subcircuit dtm_top}}

cleanupTests
cleanup_tmp
