# gtestloop.tcl: phase margin of the dtm_gtest loop in every state

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]

cmdbench::main {
    set dir [cmdbench::env SIGNOFF_DIR]

    # cut the gate of the input device on MID and put the two probes there
    set lines {}
    set inside 0
    set cut 0
    foreach line [split [cmdbench::slurp [cmdbench::env SIGNOFF_NETLIST]] \n] {
        set words [split [string trim $line]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string equal -nocase [lindex $words 1] dtm_gtest]
        }
        if {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            lappend lines "vloop MID MIDG dc 0 ac 0" "iloop 0 MIDG dc 0 ac 0"
            set inside 0
        }
        if {$inside && [string equal -nocase [lindex $words 0] XM1]
                && [string equal -nocase [lindex $words 2] MID]} {
            set line [join [lreplace $words 2 2 MIDG]]
            incr cut
        }
        lappend lines $line
    }
    if {$cut != 1} {
        error "gtestloop: found $cut input devices XM1 on MID in dtm_gtest"
    }
    set probed [file join $dir probed_netlist.spice]
    set f [open $probed w]
    puts $f [join $lines \n]
    close $f
    set ::env(SIGNOFF_NETLIST) $probed
    puts "gtestloop: probes put at the gate of XM1"

    # run the six states and keep the smallest margin
    set figures {}
    set worst 1e9
    foreach {state test polarity gates} {
        plus_gates 1 0 1  minus_gates 1 1 1  idle_gates 0 0 1
        plus_free 1 0 0   minus_free 1 1 0   idle_free 0 0 0
    } {
        set result [cmdbench::run benches/gtestloop.sp loop_$state \
            [list ".param test_on = $test" ".param polarity = $polarity" ".param gates_on = $gates"] \
            {pm_deg ugf_khz gain_low_db}]
        foreach name {pm_deg ugf_khz gain_low_db} {
            lappend figures ${state}_$name [dict get $result $name]
        }
        set worst [expr {min($worst, [dict get $result pm_deg])}]
    }
    lappend figures pm_deg $worst
}
