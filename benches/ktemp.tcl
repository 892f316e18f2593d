# ktemp.tcl -- the ktemp bench: K of the whole circuit at 0, 27 and 85 C at one process corner.
#
# Runs benches/multiply.sp (supply ramp, calibration, the four full-scale points) three times
# at the corner's process and supply that the sign-off tool gives, with the temperature set
# after its header to 0, 27 and 85 C, and prints k_0c_per_v, k_27c_per_v, k_85c_per_v and
# k_shift_db, the larger in magnitude of 20 log10(K(27)/K(0)) and 20 log10(K(85)/K(0))
# (meas::k_shift_db).
source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]
source [file join $cmdbench::root meas meas.tcl]

cmdbench::main {
    set out {}
    set k {}
    foreach t {0 27 85} {
        set r [cmdbench::run benches/multiply.sp multiply_${t}c [list ".temp $t"] k_per_v]
        dict set k $t [dict get $r k_per_v]
        lappend out k_${t}c_per_v [dict get $r k_per_v]
    }
    lappend out k_shift_db [meas::k_shift_db [dict get $k 0] [dict get $k 27] [dict get $k 85]]
}
