# hold.tcl -- the hold bench: offset drift over 1 ms with the clock stopped, nominal and stress.
#
# Runs benches/hold.sp twice at the corner (and mismatch sample) that the sign-off tool gives:
#   nominal  as drawn;
#   stress   one extra kit diode (sky130_fd_pr__diode_pw2nd_05v5, n+ to p-well) of the size of
#            a reset switch's floating-side junction (W 0.42 um: area 0.42 x 0.29 um2,
#            perimeter 2 x (0.42 + 0.29) um) from VSS to the squarer gate GA1, so one gate
#            leaks twice as much as the others: 100 % leakage mismatch (architecture, Budgets:
#            Hold; review R7).
# Prints drift_nominal_mv, drift_stress_mv and drift_mv, the one of larger magnitude, and
# k_end_nominal_per_v, k_end_stress_per_v: K measured after the millisecond in each run.
source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]

cmdbench::main {
    set nom [cmdbench::run benches/hold.sp hold_nominal {} {drift_mv k_per_v}]
    set str [cmdbench::run benches/hold.sp hold_stress {
        "* stress case: one switch junction's worth of extra leakage on GA1"
        "xdstress 0 xdut.xcore.ga1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42"
    } {drift_mv k_per_v}]
    set dn [dict get $nom drift_mv]
    set ds [dict get $str drift_mv]
    set worse [expr {abs($ds) >= abs($dn) ? $ds : $dn}]
    list drift_nominal_mv $dn drift_stress_mv $ds drift_mv $worse \
        k_end_nominal_per_v [dict get $nom k_per_v] k_end_stress_per_v [dict get $str k_per_v]
}
