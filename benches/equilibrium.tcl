# equilibrium.tcl: the core at leakage equilibrium and the gates' time constant

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]

# Fail on any operating point that ngspice did not solve directly or by stepping. A failed
# operating point falls back to a transient one without an error, and its figures would look
# like any other.
proc check_converged {log} {
    set f [open $log]
    set text [read $f]
    close $f
    foreach pattern {{Transient op} {no convergence} {singular matrix} {timestep too small}} {
        if {[string match -nocase "*$pattern*" $text]} {
            error "equilibrium: an operating point did not converge (\"$pattern\" in $log)"
        }
    }
    set steps [regexp -all -nocase {stepping completed} $text]
    puts "equilibrium: every operating point converged ($steps by gmin or source stepping)"
}

cmdbench::main {
    # work in the run's folder, where the calibration writes its waveforms
    cd [cmdbench::env SIGNOFF_DIR]

    # calibrate at this corner for the trim code
    set calibration [cmdbench::run benches/startup.sp calibration {} {trim_code offset_trimmed_mv}]
    set code [expr {int([dict get $calibration trim_code])}]
    puts "equilibrium: trim code $code from the calibration"

    # solve the equilibrium, the two test-current points and K there
    set figures [cmdbench::run benches/equilibrium.sp equilibrium [list ".param code = $code"] {
        vo_eq_mv vga1_v vga2_v vgb1_v vgb2_v vg_v ia1_na ia2_na ib1_na ib2_na vth_v vov_a1_mv
        vga1_plus_v vga1_minus_v rgate_gohm ct_pf tau_s vo_reset_mv ia1_reset_na k_per_v
    }]
    check_converged [file join [cmdbench::env SIGNOFF_DIR] equilibrium.log]

    set result [list trim_code $code offset_calibrated_mv [dict get $calibration offset_trimmed_mv]]
    foreach name {vo_eq_mv vo_reset_mv vg_v vga1_v vga2_v vgb1_v vgb2_v vth_v vov_a1_mv
                  ia1_na ia2_na ib1_na ib2_na ia1_reset_na vga1_plus_v vga1_minus_v rgate_gohm ct_pf tau_s k_per_v} {
        lappend result $name [dict get $figures $name]
    }
    set result
}
