# longhold.tcl: recalibration interval and the squarers' way out of strong inversion

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

# Columns of a wrdata file with a header line, as a list of lists of numbers.
proc read_columns {file} {
    set f [open $file]
    gets $f
    set rows {}
    while {[gets $f line] >= 0} {
        if {[llength $line]} {lappend rows $line}
    }
    close $f
    return $rows
}

# Mean of the four gates at the first point after t.
proc gates_at {rows t} {
    foreach row $rows {
        lassign $row tr a1 a2 b1 b2
        if {$tr >= $t} {return [expr {($a1 + $a2 + $b1 + $b2) / 4.0}]}
    }
    error "longhold: no point after $t"
}

cmdbench::main {
    cd [cmdbench::env SIGNOFF_DIR]

    # Scale the run with temperature, because the leakage that drains the gates halves about
    # every 7 C. Cap the largest step at 0.25 s, because ngspice's smallest step grows with it
    # and the clock's edges at start-up then end the run with "timestep too small".
    set temp [cmdbench::env SIGNOFF_TEMP]
    set tlong [expr {5.0 * 2 ** ((85.0 - $temp) / 7.0)}]
    set tmax [expr {min($tlong / 2000.0, 0.25)}]
    puts [format "longhold: %g s at %s C, largest step %g s" $tlong $temp $tmax]
    set params [list ".param tlong = $tlong tmax = $tmax"]
    set want {drift_max_mv t_drift_s t_done_s vga1_end_v vdrain_v}

    # hold with the kit's equal leakage on every gate
    set nominal [cmdbench::run benches/longhold.sp longhold_nominal $params $want 7200]
    file rename -force longhold.txt longhold_nominal.txt

    # hold with one switch junction's worth of extra leakage on GA1, as the hold bench does
    set stress [cmdbench::run benches/longhold.sp longhold_stress [concat $params {
        "xdstress 0 xdut.xcore.ga1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42"
    }] $want 7200]
    file rename -force longhold.txt longhold_stress.txt

    # sweep one squarer half at the drain voltage after calibration
    set vdrain [dict get $nominal vdrain_v]
    cmdbench::run benches/squarer.sp squarer [list ".param vdrain = $vdrain"] {squarer_points}
    set sweep [read_columns squarer.txt]
    set squarer [meas::curvature [lmap r $sweep {lindex $r 0}] [lmap r $sweep {lindex $r 1}] 5]

    # Take the squarers as out of strong inversion once the curvature that sets K has fallen
    # 10 % below its value at the calibrated gate voltage, on the way down.
    set result {}
    foreach {case figures} [list nominal $nominal stress $stress] {
        set rows [read_columns longhold_$case.txt]
        set vcal [gates_at $rows 60e-6]
        set vstar [meas::fall_below $squarer $vcal 0.9]
        set tdone [dict get $figures t_done_s]
        set tstrong [meas::first_below [lmap r $rows {lrange $r 0 4}] 60e-6 $vstar]
        if {$tstrong >= 0} {set tstrong [expr {$tstrong - $tdone}]}
        puts "longhold: $case, gates at $vcal V after DONE, curvature 10 % down at $vstar V"
        set reached [expr {[dict get $figures drift_max_mv] > 5.0}]
        lappend result \
            t_drift_${case}_s [expr {$reached ? [dict get $figures t_drift_s] - $tdone : -1}] \
            drift_max_${case}_mv [dict get $figures drift_max_mv] \
            t_strong_${case}_s $tstrong \
            vga1_end_${case}_v [dict get $figures vga1_end_v] \
            vgate_cal_${case}_v $vcal vgate_limit_${case}_v $vstar
    }
    lappend result t_long_s $tlong
    set result
}
