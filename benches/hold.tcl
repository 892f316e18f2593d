# hold.tcl: offset drift over 1 ms, nominal and stress case

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]

cmdbench::main {
    # run the deck as drawn
    set nominal [cmdbench::run benches/hold.sp hold_nominal {} {drift_mv k_per_v}]

    # run it again with one gate leaking twice as much as the others
    # The extra kit diode (n+ to p-well) has the size of a reset switch's floating-side junction,
    # W 0.42 um: area 0.42 x 0.29 um2, perimeter 2 x (0.42 + 0.29) um. Its 100 % leakage
    # mismatch on GA1 is what the nominal case cannot show, because the kit gives all four gates
    # equal leakage and the cross-summing cancels it.
    set stress [cmdbench::run benches/hold.sp hold_stress {
        "* stress case: one switch junction's worth of extra leakage on GA1"
        "xdstress 0 xdut.xcore.ga1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42"
    } {drift_mv k_per_v}]

    # report the drift of larger magnitude, and K after the millisecond in each case
    set drift_nominal [dict get $nominal drift_mv]
    set drift_stress [dict get $stress drift_mv]
    set worse [expr {abs($drift_stress) >= abs($drift_nominal) ? $drift_stress : $drift_nominal}]
    list drift_nominal_mv $drift_nominal drift_stress_mv $drift_stress drift_mv $worse \
        k_end_nominal_per_v [dict get $nominal k_per_v] k_end_stress_per_v [dict get $stress k_per_v]
}
