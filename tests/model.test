# model.test: the fits and tones behind the model bench

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::T(meas) model.tcl]

# Return the points of a grid over +-range1 in a and +-200 mV in b, 50 mV apart, with out from
# the given expression of a, b.
proc grid_of {expression {range1 0.2}} {
    set v1 {}
    set v2 {}
    set out {}
    set n [expr {int(round($range1 / 0.05))}]
    for {set i -$n} {$i <= $n} {incr i} {
        foreach b {-0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2} {
            set a [expr {0.05 * $i}]
            lappend v1 $a
            lappend v2 $b
            lappend out [expr $expression]
        }
    }
    list $v1 $v2 $out
}

test model-fit-1.1 {product_fit finds the eight terms of an exact surface, V1 to 600 mV} -body {
    lassign [grid_of {0.001 + 0.01*$a - 0.02*$b - 0.9*$a*$b + 0.1*$a**3*$b + 0.1*$a*$b**3
        + 0.17*$a**5*$b - 3.4*$a**3*$b**3} 0.6] v1 v2 out
    set fit [meas::product_fit $v1 $v2 $out]
    list [near [dict get $fit a00] 0.001 1e-12] [near [dict get $fit a10] 0.01 1e-12] \
        [near [dict get $fit a01] -0.02 1e-12] [near [dict get $fit a11] -0.9 1e-10] \
        [near [dict get $fit a31] 0.1 1e-9] [near [dict get $fit a13] 0.1 1e-9] \
        [near [dict get $fit a51] 0.17 1e-8] [near [dict get $fit a33] -3.4 1e-8] \
        [expr {[dict get $fit max_residual] < 1e-12}]
} -result {1 1 1 1 1 1 1 1 1}

test model-fit-1.4 {the fifth-power term is not taken for a doubled cubic} -body {
    lassign [grid_of {-0.9*$a*$b + 0.3*$a**5*$b} 0.6] v1 v2 out
    set fit [meas::product_fit $v1 $v2 $out]
    list [near [dict get $fit a51] 0.3 1e-8] [near [dict get $fit a31] 0 1e-9] \
        [near [dict get $fit a11] -0.9 1e-10]
} -result {1 1 1}

test model-fit-1.2 {even terms leave the odd terms alone and show in the residual} -body {
    lassign [grid_of {-0.9*$a*$b + 0.05*$a*$a + 0.02*$a*$a*$b*$b}] v1 v2 out
    set fit [meas::product_fit $v1 $v2 $out]
    list [near [dict get $fit a11] -0.9 1e-10] [near [dict get $fit a10] 0 1e-12] \
        [expr {[dict get $fit max_residual] > 1e-4}]
} -result {1 1 1}

test model-fit-1.3 {too few points for the basis is an error} -body {
    errcode {meas::product_fit {0.1 0.2} {0.1 0.2} {0.01 0.04}}
} -result {MEAS ROWS}

test model-fit-1.5 {a NaN among the outputs is an error} -body {
    lassign [grid_of {-0.9*$a*$b}] v1 v2 out
    lset out 10 NaN
    errcode {meas::product_fit $v1 $v2 $out}
} -result {MEAS VALUE}

test model-fit-1.6 {an output missing from the grid is an error} -body {
    lassign [grid_of {-0.9*$a*$b}] v1 v2 out
    errcode {meas::product_fit $v1 $v2 [lrange $out 1 end]}
} -result {MEAS ROWS}

test model-crossing-1.1 {crossing of a THD that grows as the square of the amplitude} -body {
    # 0.25 % at 100 mV and 4 % at 400 mV: the 1 % point is at exactly 200 mV
    near [meas::crossing 0.1 0.25 0.4 4.0 1.0] 0.2 1e-12
} -result 1

test model-crossing-1.2 {crossing at the upper point itself, and a steep clip inside a bracket} -body {
    list [near [meas::crossing 0.43 0.8 0.45 1.0 1.0] 0.45 1e-12] \
        [expr {[meas::crossing 0.4406 0.816 0.4453 1.06 1.0] > 0.4406}] \
        [expr {[meas::crossing 0.4406 0.816 0.4453 1.06 1.0] < 0.4453}]
} -result {1 1 1}

test model-crossing-1.3 {points that do not bracket the target are an error} -body {
    errcode {meas::crossing 0.1 0.2 0.2 0.5 1.0}
} -result {MEAS VALUE}

test model-crossing-1.4 {a missing figure is an error} -body {
    errcode {meas::crossing 0.1 {} 0.2 2.0 1.0}
} -result {MEAS VALUE}

test model-line-1.1 {line_fit takes only the points within the span} -body {
    set x {-0.3 -0.02 -0.01 0 0.01 0.02 0.3}
    set y {0.8 0.22 0.11 0.0 -0.11 -0.22 -0.8}
    set line [meas::line_fit $x $y 0.025]
    list [near [dict get $line slope] -11 1e-9] [near [dict get $line intercept] 0 1e-12]
} -result {1 1}

test model-corner-1.1 {corner_3db of a single pole at 1 MHz} -body {
    set f {}
    set m {}
    for {set e 30} {$e <= 70} {incr e} {
        set x [expr {10.0 ** ($e / 10.0)}]
        lappend f $x
        lappend m [expr {11.0 / hypot(1.0, $x / 1e6)}]
    }
    expr {abs([meas::corner_3db $f $m] / 1e6 - 1.0) < 0.01}
} -result 1

test model-corner-1.2 {a flat response has no corner} -body {
    errcode {meas::corner_3db {1e3 1e4 1e5} {1.0 1.0 0.9}}
} -result {MEAS ABSENT}

test model-spectrum-1.1 {line_spectrum finds the sidebands and a carrier leak} -body {
    set t {}
    set y {}
    for {set i 0} {$i <= 4000} {incr i} {
        set x [expr {$i * 50e-9}]
        lappend t $x
        lappend y [expr {0.2 * cos(2 * 3.14159265358979 * 190e3 * $x)
            + 0.2 * cos(2 * 3.14159265358979 * 210e3 * $x)
            + 0.002 * sin(2 * 3.14159265358979 * 200e3 * $x) + 0.05}]
    }
    set s [meas::line_spectrum $t $y 10e3 0 1e6]
    list [near [dict get $s 190000.0] 0.2 1e-4] [near [dict get $s 210000.0] 0.2 1e-4] \
        [near [dict get $s 200000.0] 0.002 1e-5] [expr {[dict get $s 10000.0] < 1e-6}]
} -result {1 1 1 1}

cleanupTests
cleanup_tmp
