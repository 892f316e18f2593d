# k4.tcl: K from four points

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main k4 {OPP OPM OMP OMM A B} {} 6 6 $argv {{opts pos} {
    set v [lmap s $pos n {OPP OPM OMP OMM A B} {meas::number $s $n}]
    list k_per_v [meas::k4 {*}$v]
}}
