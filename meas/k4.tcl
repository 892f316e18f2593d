# k4.tcl -- multiplier constant K from four points.
#
# usage: tclsh meas/k4.tcl OPP OPM OMP OMM A B
#
# OPP, OPM, OMP, OMM: output minus reference (V) at (v1, v2) = (+A, +B), (+A, -B), (-A, +B),
# (-A, -B). Prints k_per_v = (OPP - OPM - OMP + OMM) / (4*A*B); offset and single-input
# terms cancel. A and B (V) non-zero.
source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main k4 {OPP OPM OMP OMM A B} {} 6 6 $argv {{opts pos} {
    set v [lmap s $pos n {OPP OPM OMP OMM A B} {meas::number $s $n}]
    list k_per_v [meas::k4 {*}$v]
}}
