# droop.test -- meas::curvature, meas::fall_below and meas::first_below, the long-hold figures

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::T(meas) meas.tcl]

test droop-1.1 {the curvature of 3 x^2 is 6 everywhere} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 20} {incr i} {
        set x [expr {0.1 * $i}]
        lappend xs $x
        lappend ys [expr {3.0 * $x * $x}]
    }
    set pairs [meas::curvature $xs $ys 2]
    list [llength $pairs] [near [lindex $pairs 0 0] 0.2 1e-12] \
        [lsort -unique [lmap p $pairs {near [lindex $p 1] 6.0 1e-9}]]
} -result {17 1 1}

test droop-1.2 {too few points for the step is an error} -body {
    errcode {meas::curvature {0 1 2} {0 1 4} 2}
} -result {MEAS ROWS}

test droop-2.1 {a curvature flat down to 0.5, then falling: the 10 % point below 0.7} -body {
    set pairs {}
    for {set i 0} {$i <= 100} {incr i} {
        set x [expr {0.01 * $i}]
        lappend pairs [list $x [expr {$x >= 0.5 ? 1.0 : 1.0 - 2.0 * (0.5 - $x)}]]
    }
    near [meas::fall_below $pairs 0.7 0.9] 0.44 1e-9
} -result 1

test droop-2.2 {a curvature that never falls is an error} -body {
    errcode {meas::fall_below {{0 1} {0.5 1} {1 1}} 0.7 0.9}
} -result {MEAS VALUE}

test droop-3.1 {the lowest of two waveforms crosses the level, interpolated} -body {
    set rows {{0 1.0 1.0} {1 0.9 0.8} {2 0.8 0.6} {3 0.7 0.4}}
    near [meas::first_below $rows 0.5 0.7] 1.5 1e-12
} -result 1

test droop-3.2 {points before tfrom are skipped; no crossing gives -1} -body {
    list [meas::first_below {{0 0.1} {1 0.9} {2 0.8}} 0.5 0.5] \
        [near [meas::first_below {{0 0.1} {1 0.9} {2 0.8}} 1 0.85] 1.5 1e-12]
} -result {-1 1}

cleanupTests
cleanup_tmp
