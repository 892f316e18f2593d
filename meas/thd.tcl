# thd.tcl: harmonic distortion of a sine

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main thd {FILE TIMECOL COL F0 TSTART ?NHARM?} {} 5 6 $argv {{opts pos} {
    lassign $pos file ct cy f0 tstart nharm
    if {$nharm eq ""} {set nharm 9}
    set f0 [meas::number $f0 F0]
    set tstart [meas::number $tstart TSTART]
    if {![string is integer -strict $nharm]} {
        meas::fail VALUE "NHARM must be an integer of 2 or more, not '$nharm'"
    }
    set tab [meas::read_table $file]
    set t [meas::column $tab $ct]
    set y [meas::column $tab $cy]
    set r [meas::thd $t $y $f0 $tstart $nharm]
    list fund_mv [expr {1e3 * [dict get $r fund]}] thd_pct [dict get $r thd_pct]
}}
