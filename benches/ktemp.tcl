# ktemp.tcl: K at 0, 27 and 85 C at one process corner

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]
source [file join $cmdbench::root meas meas.tcl]

# The deck is the multiply bench unless the command names another that prints k_per_v (gaincal).
set deck [expr {$argc > 0 ? [lindex $argv 0] : "benches/multiply.sp"}]

cmdbench::main {
    # run the deck at each temperature, set after the corner's header
    set figures {}
    set k {}
    set base [file rootname [file tail $deck]]
    foreach temp {0 27 85} {
        set result [cmdbench::run $deck ${base}_${temp}c [list ".temp $temp"] k_per_v]
        dict set k $temp [dict get $result k_per_v]
        lappend figures k_${temp}c_per_v [dict get $result k_per_v]
    }

    # report the shift of larger magnitude from K at 0 C
    lappend figures k_shift_db [meas::k_shift_db [dict get $k 0] [dict get $k 27] [dict get $k 85]]
}
