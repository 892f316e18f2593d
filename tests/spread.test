# spread.test -- meas::spread, the statistics of the mismatch record

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::T(meas) meas.tcl]

test spread-1.1 {1 2 3 4: mean 2.5, sample sigma sqrt(5/3) = 1.290994} -body {
    set s [meas::spread {1 2 3 4} x]
    list [dict get $s n] [dict get $s mean] [near [dict get $s sigma] 1.2909944487 1e-9] \
        [dict get $s min] [dict get $s max] [dict get $s worst]
} -result {4 2.5 1 1.0 4.0 4.0}

test spread-1.2 {the worst keeps its sign, in either order} -body {
    list [dict get [meas::spread {-3 2} x] worst] [dict get [meas::spread {2 -3} x] worst] \
        [dict get [meas::spread {3 -2} x] worst] [dict get [meas::spread {-2 3} x] worst]
} -result {-3.0 -3.0 3.0 3.0}

test spread-1.3 {a sigma of 2 mV about a mean of -10 mV, not about zero} -body {
    set s [meas::spread {-12 -8 -12 -8} x]
    list [dict get $s mean] [near [dict get $s sigma] [expr {sqrt(16.0 / 3)}] 1e-9]
} -result {-10.0 1}

test spread-1.4 {ngspice's exponent form reads} -body {
    dict get [meas::spread {1.5e-3 -2.5E-03} x] worst
} -result -0.0025

test spread-2.1 {fewer than two values, or one that is no finite number, is an error} -body {
    list [errcode {meas::spread {} x}] [errcode {meas::spread {1} x}] \
        [errcode {meas::spread {1 2x 3} x}] [errcode {meas::spread {1 nan} x}]
} -result {{MEAS ROWS} {MEAS ROWS} {MEAS PARSE} {MEAS NAN}}

cleanupTests
cleanup_tmp
