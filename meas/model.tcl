# model.tcl: fits and tones for the multiplier's behavioural model

source [file join [file dirname [file normalize [info script]]] meas.tcl]

# Solve the least-squares problem rows * c = y by the normal equations, with partial
# pivoting. rows: one list of basis values a point. Returns the coefficients.
proc meas::lstsq {rows y} {
    set m [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $y] || [llength $rows] < $m} {
        fail ROWS "lstsq: [llength $rows] points for [llength $y] values and $m unknowns"
    }

    # form the normal equations as an augmented matrix
    set a {}
    for {set i 0} {$i < $m} {incr i} {
        set row {}
        for {set j 0} {$j < $m} {incr j} {
            set s 0.0
            foreach r $rows {
                set s [expr {$s + [lindex $r $i] * [lindex $r $j]}]
            }
            lappend row $s
        }
        set s 0.0
        foreach r $rows v $y {
            set s [expr {$s + [lindex $r $i] * $v}]
        }
        lappend row $s
        lappend a $row
    }

    # eliminate
    for {set k 0} {$k < $m} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $m} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $best $k])} {set best $i}
        }
        if {abs([lindex $a $best $k]) < 1e-300} {
            fail VALUE "lstsq: the basis is singular on these points"
        }
        set pivot [lindex $a $best]
        lset a $best [lindex $a $k]
        lset a $k $pivot
        for {set i [expr {$k + 1}]} {$i < $m} {incr i} {
            set f [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j <= $m} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $f * [lindex $a $k $j]}]
            }
        }
    }

    # substitute back
    set c [lrepeat $m 0.0]
    for {set i [expr {$m - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $a $i $m]
        for {set j [expr {$i + 1}]} {$j < $m} {incr j} {
            set s [expr {$s - [lindex $a $i $j] * [lindex $c $j]}]
        }
        lset c $i [expr {$s / [lindex $a $i $i]}]
    }
    return $c
}

# Fit out = a00 + a10*v1 + a01*v2 + a11*v1*v2 + a31*v1^3*v2 + a13*v1*v2^3 + a51*v1^5*v2
# + a33*v1^3*v2^3 over the points. Returns a dict of the eight terms and the largest residual
# (the even terms the model omits show there).
proc meas::product_fit {v1 v2 out} {
    if {[llength $v1] != [llength $v2] || [llength $v1] != [llength $out]} {
        fail ROWS "product_fit: [llength $v1], [llength $v2] and [llength $out] values"
    }
    foreach value [concat $v1 $v2 $out] {
        if {![is_finite $value]} {
            fail VALUE "product_fit: '$value' is not a finite number"
        }
    }
    set names {a00 a10 a01 a11 a31 a13 a51 a33}
    set rows [lmap x $v1 y $v2 {
        list 1.0 $x $y [expr {$x * $y}] [expr {$x ** 3 * $y}] [expr {$x * $y ** 3}] \
            [expr {$x ** 5 * $y}] [expr {$x ** 3 * $y ** 3}]
    }]

    # Scale each column to a largest magnitude of 1 before solving, because the fifth-power
    # column is four decades below the first and the normal equations square that spread.
    set scales {}
    for {set j 0} {$j < [llength $names]} {incr j} {
        set top 0.0
        foreach r $rows {
            set top [expr {max($top, abs([lindex $r $j]))}]
        }
        lappend scales [expr {$top > 0 ? $top : 1.0}]
    }
    set scaled [lmap r $rows {lmap b $r scale $scales {expr {$b / $scale}}}]
    set c [lmap k [lstsq $scaled $out] scale $scales {expr {$k / $scale}}]

    set fit {}
    foreach name $names value $c {
        dict set fit $name $value
    }
    set worst 0.0
    foreach r $rows value $out {
        set model 0.0
        foreach b $r k $c {
            set model [expr {$model + $b * $k}]
        }
        set worst [expr {max($worst, abs($value - $model))}]
    }
    dict set fit max_residual $worst
    return $fit
}

# Amplitude where a rising figure crosses target between the points (a0, y0) below it and
# (a1, y1) at or above it, interpolated in the logarithms of both, as suits a distortion
# that grows as a power of the amplitude.
proc meas::crossing {a0 y0 a1 y1 target} {
    foreach value [list $a0 $y0 $a1 $y1 $target] {
        if {![is_finite $value]} {
            fail VALUE "crossing: '$value' is not a finite number"
        }
    }
    if {!($a0 > 0 && $y0 > 0 && $y0 < $target && $y1 >= $target && $a1 > $a0)} {
        fail VALUE "crossing: ($a0, $y0) and ($a1, $y1) do not bracket $target"
    }
    set fraction [expr {log($target / $y0) / log($y1 / $y0)}]
    expr {$a0 * ($a1 / $a0) ** $fraction}
}

# Slope and intercept of a straight line through the points with |x| <= span.
proc meas::line_fit {x y span} {
    set rows {}
    set values {}
    foreach a $x b $y {
        if {abs($a) <= $span} {
            lappend rows [list 1.0 $a]
            lappend values $b
        }
    }
    if {[llength $rows] < 3} {
        fail ROWS "line_fit: [llength $rows] points within +-$span; three at least are needed"
    }
    lassign [lstsq $rows $values] intercept slope
    dict create slope $slope intercept $intercept
}

# First frequency where the magnitude falls 3 dB below its value at the lowest frequency,
# interpolated in dB against log frequency.
proc meas::corner_3db {freqs mags} {
    set reference [lindex $mags 0]
    if {![is_finite $reference] || $reference <= 0} {
        fail VALUE "corner_3db: the magnitude at the lowest frequency is '$reference'"
    }
    set target [expr {20.0 * log10($reference) - 3.0103}]
    set f1 [lindex $freqs 0]
    set g1 [expr {20.0 * log10($reference)}]
    foreach f [lrange $freqs 1 end] m [lrange $mags 1 end] {
        set g [expr {20.0 * log10($m)}]
        if {$g <= $target} {
            set x [expr {log10($f1) + (log10($f) - log10($f1)) * ($target - $g1) / ($g - $g1)}]
            return [expr {10.0 ** $x}]
        }
        set f1 $f
        set g1 $g
    }
    fail ABSENT "corner_3db: the magnitude does not fall 3 dB by [lindex $freqs end] Hz"
}

# Peak amplitude of every multiple of base from base to fmax in y(t), over whole periods of
# base from tstart, mean removed. Returns a dict of frequency (Hz) to amplitude.
proc meas::line_spectrum {t y base tstart fmax} {
    set w [window $t $base $tstart $fmax]
    set periods [dict get $w periods]
    set top [expr {int(round($fmax / $base))}]
    set n [grid_size [dict get $w points] $periods $top]
    set ys [resample $t $y [dict get $w t0] [dict get $w span] $n]
    lassign [ac_rms $ys] mean rms
    set ys [lmap v $ys {expr {$v - $mean}}]
    set table [dft_table $n]
    set spectrum {}
    for {set h 1} {$h <= $top} {incr h} {
        dict set spectrum [expr {$h * $base}] [dft_amp $ys [expr {$h * $periods}] $table]
    }
    return $spectrum
}
