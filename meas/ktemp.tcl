# ktemp.tcl: largest shift of K over temperature

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main ktemp {K_0C K_27C K_85C} {} 3 3 $argv {{opts pos} {
    lassign $pos k0 k27 k85
    set k0 [meas::number $k0 K_0C]
    set k27 [meas::number $k27 K_27C]
    set k85 [meas::number $k85 K_85C]
    list k_shift_db [meas::k_shift_db $k0 $k27 $k85]
}}
