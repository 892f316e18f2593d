# meas.tcl: measurement library

package require Tcl 8.6

namespace eval meas {
    variable version 1.0
    # A fundamental or an input tone counts as present when its peak amplitude is at least
    # rel_floor * sqrt(2) * (rms of the signal with its mean removed over the window), i.e.
    # -40 dB against a pure sine of the same rms, and at least abs_floor volts. An output
    # tone needs abs_floor only (a real roll-off may take it far below its input).
    variable rel_floor 0.01
    variable abs_floor 1e-6
    # The data must hold at least this many samples per period of the highest frequency
    # analysed (harmonic NHARM, or the highest tone) in the window: largest time step
    # <= 1/(min_samples_per_period * fmax). Twice Nyquist, for the linear interpolation.
    variable min_samples_per_period 4
    # Uniform grid: as many points as the data hold in the window, at least grid_per_period
    # points per period of the highest frequency, at most max_grid points.
    variable grid_per_period 16
    variable max_grid 262144
    variable pi 3.14159265358979323846
    # A line on stdout that looks like a figure (what the commands print on success only).
    variable figure_re {^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=\s*\S}
}

# ---------------------------------------------------------------------------------------
# Errors and numbers
# ---------------------------------------------------------------------------------------

# Throw a bad-input error. kind: FILE EMPTY PARSE NAN COLUMN ROWS WINDOW ABSENT VALUE ...
# Every proc that meets bad input throws one, with an errorcode starting MEAS, and meas::main
# turns it into a message on stderr and a non-zero exit with no figure printed.
proc meas::fail {kind msg} {
    throw [list MEAS $kind] $msg
}

# A finite decimal number (ngspice's %e and plain decimals; no hex, no nan, no inf).
proc meas::number {s what} {
    if {[regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eEdD][-+]?[0-9]+)?$} $s]} {
        # 'd' exponents are Fortran-style; scan needs 'e'.
        scan [string map {d e D e} $s] %g v
        if {abs($v) > 1.7976931348623157e308} {
            fail NAN "$what '$s' overflows a double"
        }
        return $v
    }
    if {[regexp -nocase {^[-+]?(?:nan|inf|infinity)$} $s]} {
        fail NAN "$what is '$s', not a finite number"
    }
    fail PARSE "$what '$s' does not parse as a number"
}

proc meas::is_finite {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) <= 1.7976931348623157e308}
}

# ---------------------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------------------

# Read a table that ngspice wrote with wr_singlescale, wr_vecnames and wrdata: one header line
# of vector names, then rows of numbers whose first column is the scale. Blank lines and lines
# starting with '#' are skipped anywhere. Every field must parse as a finite number and every
# row must have as many fields as the header; anything else is an error, never a skipped row.
# Returns a dict: file, names (header), rows (list of lists of doubles).
proc meas::read_table {file} {
    if {![file exists $file]} {
        fail FILE "file '$file' does not exist"
    }
    if {![file isfile $file] || ![file readable $file]} {
        fail FILE "'$file' is not a readable file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set names {}
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $names]} {
            set numeric 1
            foreach v $fields {
                if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $v]} {
                    set numeric 0
                    break
                }
            }
            if {$numeric} {
                fail PARSE "$file:$lineno: first line holds numbers, not a header of vector names\
                    (write with 'set wr_vecnames')"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail PARSE "$file:$lineno: [llength $fields] fields where the header names\
                [llength $names]"
        }
        set row {}
        foreach v $fields name $names {
            lappend row [number $v "$file:$lineno: column '$name'"]
        }
        lappend rows $row
    }
    if {![llength $names]} {
        fail EMPTY "file '$file' is empty (no header, no data)"
    }
    if {![llength $rows]} {
        fail EMPTY "file '$file' has a header but no data rows"
    }
    return [dict create file $file names $names rows $rows]
}

# Index of a column by name: exact match first, then case-insensitive (ngspice lowercases
# vector names). A name on two or more columns is an error: wrdata writes a complex vector
# as two columns of one name (real, imaginary), and taking either as the vector would be a
# silent wrong figure.
proc meas::column_index {table name} {
    set names [dict get $table names]
    set hits [lsearch -all -exact $names $name]
    if {![llength $hits]} {
        set hits [lsearch -all -exact [string tolower $names] [string tolower $name]]
    }
    if {![llength $hits]} {
        fail COLUMN "no column '$name' in '[dict get $table file]'; its columns are: $names"
    }
    if {[llength $hits] > 1} {
        fail COLUMN "column '$name' appears [llength $hits] times in\
            '[dict get $table file]' (a complex vector is written as its real and imaginary\
            parts under one name; write a real vector such as db() or mag() of it)"
    }
    lindex $hits 0
}

proc meas::column {table name} {
    set i [column_index $table $name]
    lmap r [dict get $table rows] {lindex $r $i}
}

# ---------------------------------------------------------------------------------------
# Surface fit: out = K*v1*v2 + c0 by least squares
# ---------------------------------------------------------------------------------------

# Number of distinct levels in a list of values: sorted values closer than tol to the first
# of their level belong to it. Returns a list: level count, and the level id of each value.
proc meas::levels {vals tol} {
    set ids [lrepeat [llength $vals] 0]
    set nlev 0
    set start {}
    foreach i [lsort -real -indices $vals] {
        set v [lindex $vals $i]
        if {$start eq "" || $v - $start > $tol} {
            set start $v
            incr nlev
        }
        lset ids $i [expr {$nlev - 1}]
    }
    list $nlev $ids
}

# Least-squares fit of out = k*v1*v2 + c0 over points (v1, v2, out), in volts.
# Requires at least 3 distinct levels of each input and 9 distinct points, levels being
# told apart at 1e-3 of each input's span. fullscale: input full scale (V); the error is
# the largest |residual| as a percentage of |k|*fullscale^2.
# Returns a dict: k, c0, error_pct, max_residual, points.
proc meas::surface_fit {v1 v2 out {fullscale 0.2}} {
    set n [llength $v1]
    if {[llength $v2] != $n || [llength $out] != $n} {
        fail VALUE "surface: columns of unequal length"
    }
    if {![is_finite $fullscale] || $fullscale <= 0} {
        fail VALUE "full-scale input must be a positive number of volts, not '$fullscale'"
    }
    if {$n < 9} {
        fail ROWS "surface: $n points; a 3 x 3 grid at least is needed"
    }
    set pairs {}
    set lev {}
    foreach vals [list $v1 $v2] {
        set lo [tcl::mathfunc::min {*}$vals]
        set hi [tcl::mathfunc::max {*}$vals]
        lassign [levels $vals [expr {1e-3 * ($hi - $lo)}]] nlev ids
        lappend lev $nlev
        lappend pairs $ids
    }
    set distinct [dict create]
    foreach a [lindex $pairs 0] b [lindex $pairs 1] {
        dict set distinct $a,$b 1
    }
    lassign $lev n1 n2
    if {$n1 < 3 || $n2 < 3 || [dict size $distinct] < 9} {
        fail ROWS "surface: $n1 x $n2 input levels, [dict size $distinct] distinct points;\
            a 3 x 3 grid at least is needed"
    }
    # Closed-form simple regression on x = v1*v2.
    set xs [lmap a $v1 b $v2 {expr {$a * $b}}]
    set xm [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ym [expr {[tcl::mathop::+ {*}$out] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $out {
        set sxx [expr {$sxx + ($x - $xm) * ($x - $xm)}]
        set sxy [expr {$sxy + ($x - $xm) * ($y - $ym)}]
    }
    if {$sxx <= 0} {
        fail VALUE "surface: v1*v2 takes a single value; K cannot be fitted"
    }
    set k [expr {$sxy / $sxx}]
    set c0 [expr {$ym - $k * $xm}]
    set fs [expr {abs($k) * $fullscale * $fullscale}]
    variable abs_floor
    if {$fs < $abs_floor} {
        fail ABSENT "surface: fitted full scale |K|*Vfs^2 = [format %.3g $fs] V is below\
            $abs_floor V: no product in the output"
    }
    set maxr 0.0
    foreach x $xs y $out {
        set r [expr {abs($y - ($k * $x + $c0))}]
        if {$r > $maxr} {set maxr $r}
    }
    dict create k $k c0 $c0 error_pct [expr {100.0 * $maxr / $fs}] max_residual $maxr \
        points $n
}

# ---------------------------------------------------------------------------------------
# Windows of whole periods, linear resampling, DFT
# ---------------------------------------------------------------------------------------

# The window of the largest whole number of periods of f (Hz) from tstart to the end of t.
# Checks t never decreases, tstart lies in the data, at least one period fits, and the data
# resolve fmax (see min_samples_per_period).
# Returns a dict: t0, span (s), periods, points (data points in the window), max_step.
proc meas::window {t f tstart fmax} {
    variable min_samples_per_period
    set n [llength $t]
    if {$n < 2} {
        fail ROWS "$n data row(s); a waveform needs many"
    }
    if {![is_finite $f] || $f <= 0} {
        fail VALUE "frequency must be a positive number of hertz, not '$f'"
    }
    set prev [lindex $t 0]
    set i 0
    foreach v $t {
        if {$v < $prev} {
            fail VALUE "the time column decreases at data row [expr {$i + 1}] ($prev then $v)"
        }
        set prev $v
        incr i
    }
    set tfirst [lindex $t 0]
    set tlast [lindex $t end]
    set tol [expr {1e-9 * ($tlast - $tfirst)}]
    if {$tstart < $tfirst - $tol || $tstart >= $tlast} {
        fail WINDOW "window start $tstart s lies outside the data ($tfirst to $tlast s)"
    }
    set tstart [expr {max($tstart, $tfirst)}]
    set cycles [expr {($tlast - $tstart) * $f}]
    set periods [expr {int(floor($cycles + 1e-6))}]
    if {$periods < 1} {
        fail WINDOW "from $tstart s to the end ($tlast s) the data hold\
            [format %.3g $cycles] period(s) of [format %.6g $f] Hz; at least one is needed"
    }
    set span [expr {$periods / double($f)}]
    set tend [expr {$tstart + $span}]
    # Largest step among the segments that overlap the window, and the points inside it.
    set maxstep 0.0
    set points 0
    for {set j 0} {$j < $n - 1} {incr j} {
        set a [lindex $t $j]
        set b [lindex $t [expr {$j + 1}]]
        if {$b <= $tstart || $a >= $tend} continue
        if {$b - $a > $maxstep} {set maxstep [expr {$b - $a}]}
        incr points
    }
    set limit [expr {1.0 / ($min_samples_per_period * $fmax)}]
    if {$maxstep > $limit} {
        fail ROWS "data too coarse: largest time step in the window is\
            [format %.3g $maxstep] s; [format %.6g $fmax] Hz needs [format %.3g $limit] s\
            or less ($min_samples_per_period samples a period)"
    }
    dict create t0 $tstart span $span periods $periods points $points max_step $maxstep
}

# Number of uniform grid points for a window of the given periods whose highest analysed
# frequency is hmax times the window's base frequency.
proc meas::grid_size {points periods hmax} {
    variable grid_per_period
    variable max_grid
    set need [expr {$grid_per_period * $hmax * $periods}]
    set N [expr {max($points, $need)}]
    if {$N > $max_grid} {set N $max_grid}
    if {$N <= 4 * $hmax * $periods} {
        fail WINDOW "window of $periods periods with harmonic $hmax needs more than\
            $max_grid grid points; shorten the record"
    }
    return $N
}

# y sampled at t0 + i*span/N, i = 0..N-1, by linear interpolation in (t, y).
# t non-decreasing; equal times take the later value.
proc meas::resample {t y t0 span N} {
    set n [llength $t]
    set out {}
    set j 0
    set t1 [lindex $t 0]
    set t2 [lindex $t 1]
    set y1 [lindex $y 0]
    set y2 [lindex $y 1]
    for {set i 0} {$i < $N} {incr i} {
        set tt [expr {$t0 + $span * $i / double($N)}]
        while {$j < $n - 2 && $t2 <= $tt} {
            incr j
            set t1 $t2
            set y1 $y2
            set t2 [lindex $t [expr {$j + 1}]]
            set y2 [lindex $y [expr {$j + 1}]]
        }
        if {$t2 == $t1} {
            lappend out $y2
        } else {
            lappend out [expr {$y1 + ($y2 - $y1) * ($tt - $t1) / ($t2 - $t1)}]
        }
    }
    return $out
}

# Cosine and sine tables of one DFT period of N points.
proc meas::dft_table {N} {
    variable pi
    set c {}
    set s {}
    for {set n 0} {$n < $N} {incr n} {
        set a [expr {2.0 * $pi * $n / $N}]
        lappend c [expr {cos($a)}]
        lappend s [expr {sin($a)}]
    }
    list $c $s
}

# Peak amplitude of bin k (k cycles in the window) of the uniform record ys, by the direct
# DFT sum with exact table phases: 2*|sum y[n]*exp(-j*2*pi*k*n/N)|/N.
proc meas::dft_amp {ys k table} {
    lassign $table c s
    set N [llength $ys]
    if {[llength $c] != $N} {
        error "dft_amp: table of [llength $c] points for a record of $N"
    }
    if {$k < 1 || 2 * $k >= $N} {
        error "dft_amp: bin $k outside 1..[expr {($N - 1) / 2}]"
    }
    set re 0.0
    set im 0.0
    set idx 0
    foreach y $ys {
        set re [expr {$re + $y * [lindex $c $idx]}]
        set im [expr {$im - $y * [lindex $s $idx]}]
        set idx [expr {($idx + $k) % $N}]
    }
    expr {2.0 * hypot($re, $im) / $N}
}

# Mean and rms about the mean of a list.
proc meas::ac_rms {ys} {
    set n [llength $ys]
    set m [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set s 0.0
    foreach y $ys {
        set s [expr {$s + ($y - $m) * ($y - $m)}]
    }
    list $m [expr {sqrt($s / $n)}]
}

# Floor below which a fundamental or an input tone counts as absent (see rel_floor).
proc meas::floor_of {rms} {
    variable rel_floor
    variable abs_floor
    expr {max($abs_floor, $rel_floor * sqrt(2.0) * $rms)}
}

# ---------------------------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------------------------

# Harmonic distortion of y(t) at f0 over the largest whole number of periods from tstart.
# Returns a dict: fund (peak, column units), thd_pct, harmonics (peak amplitudes of 2..nharm),
# periods, grid (points).
proc meas::thd {t y f0 tstart {nharm 9}} {
    if {![string is integer -strict $nharm] || $nharm < 2} {
        fail VALUE "number of harmonics must be an integer of 2 or more, not '$nharm'"
    }
    if {![is_finite $f0] || $f0 <= 0} {
        fail VALUE "F0 must be a positive number of hertz, not '$f0'"
    }
    set w [window $t $f0 $tstart [expr {$nharm * $f0}]]
    set P [dict get $w periods]
    set N [grid_size [dict get $w points] $P $nharm]
    set ys [resample $t $y [dict get $w t0] [dict get $w span] $N]
    lassign [ac_rms $ys] mean rms
    set ys [lmap v $ys {expr {$v - $mean}}]
    set tab [dft_table $N]
    set fund [dft_amp $ys $P $tab]
    set floor [floor_of $rms]
    if {$fund < $floor} {
        fail ABSENT "fundamental at [format %.6g $f0] Hz absent: [format %.3g $fund] V peak,\
            below the floor of [format %.3g $floor] V (1% of the signal's sqrt(2)*rms or 1 uV)"
    }
    set harm {}
    set sum2 0.0
    for {set h 2} {$h <= $nharm} {incr h} {
        set a [dft_amp $ys [expr {$h * $P}] $tab]
        lappend harm $a
        set sum2 [expr {$sum2 + $a * $a}]
    }
    dict create fund $fund thd_pct [expr {100.0 * sqrt($sum2) / $fund}] harmonics $harm \
        periods $P grid $N
}

# ---------------------------------------------------------------------------------------
# Multi-tone gain and bandwidth
# ---------------------------------------------------------------------------------------

# Gain from x (input) to y (output) at each tone of freqs (Hz, strictly ascending), each an
# integer multiple of base (Hz; default the lowest tone), over the largest whole number of
# periods of base from tstart. Returns a dict: gains_db, in_amps, out_amps, periods, grid.
proc meas::tones {t x y tstart freqs {base {}}} {
    variable abs_floor
    if {![llength $freqs]} {
        fail VALUE "no tone given"
    }
    set prev 0.0
    foreach f $freqs {
        if {![is_finite $f] || $f <= 0} {
            fail VALUE "tone frequency must be a positive number of hertz, not '$f'"
        }
        if {$f <= $prev} {
            fail VALUE "tones must be given in strictly ascending order ($prev then $f)"
        }
        set prev $f
    }
    if {$base eq ""} {set base [lindex $freqs 0]}
    if {![is_finite $base] || $base <= 0} {
        fail VALUE "base frequency must be a positive number of hertz, not '$base'"
    }
    set mult {}
    foreach f $freqs {
        set m [expr {round($f / $base)}]
        if {$m < 1 || abs($f / $base - $m) > 1e-6 * $m} {
            fail VALUE "tone [format %.9g $f] Hz is not an integer multiple of the base\
                frequency [format %.9g $base] Hz"
        }
        lappend mult $m
    }
    set hmax [lindex $mult end]
    set w [window $t $base $tstart [lindex $freqs end]]
    set P [dict get $w periods]
    set N [grid_size [dict get $w points] $P $hmax]
    set tab [dft_table $N]
    set amps {}
    foreach sig [list $x $y] {
        set ys [resample $t $sig [dict get $w t0] [dict get $w span] $N]
        lassign [ac_rms $ys] mean rms
        set ys [lmap v $ys {expr {$v - $mean}}]
        lappend amps [lmap m $mult {dft_amp $ys [expr {$m * $P}] $tab}]
        lappend rmss $rms
    }
    lassign $amps ain aout
    set floor [floor_of [lindex $rmss 0]]
    set gains {}
    foreach f $freqs a $ain b $aout {
        if {$a < $floor} {
            fail ABSENT "input tone at [format %.6g $f] Hz absent: [format %.3g $a] V peak,\
                below the floor of [format %.3g $floor] V (1% of the input's sqrt(2)*rms\
                or 1 uV)"
        }
        if {$b < $abs_floor} {
            fail ABSENT "output at [format %.6g $f] Hz absent: [format %.3g $b] V peak,\
                below $abs_floor V"
        }
        lappend gains [expr {20.0 * log10($b / $a)}]
    }
    dict create gains_db $gains in_amps $ain out_amps $aout periods $P grid $N
}

# Frequency where the gain falls 3 dB below the gain at the lowest tone, interpolated
# linearly in dB against log10(frequency) between the tones around the first crossing.
# freqs positive and strictly ascending (Hz), gains finite (dB); anything else is an error.
# If the gain never falls 3 dB: an error, or with atleast true the highest tone.
# Returns a dict: bw (Hz), found (1, or 0 for the atleast answer).
proc meas::bandwidth {freqs gains_db {atleast 0}} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gains_db]} {
        fail VALUE "a bandwidth needs two tones at least, each with its gain"
    }
    set prev 0.0
    foreach f $freqs g $gains_db {
        if {![is_finite $f] || $f <= 0} {
            fail VALUE "frequency must be a positive number of hertz, not '$f'"
        }
        if {$f <= $prev} {
            fail VALUE "frequencies must be strictly ascending ($prev then $f Hz)"
        }
        if {![is_finite $g]} {
            fail VALUE "gain at $f Hz is '$g', not a finite number of dB"
        }
        set prev $f
    }
    set ref [lindex $gains_db 0]
    set target [expr {$ref - 3.0}]
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set g [lindex $gains_db $i]
        if {$g <= $target} {
            set g0 [lindex $gains_db $i-1]
            set l0 [expr {log10([lindex $freqs $i-1])}]
            set l1 [expr {log10([lindex $freqs $i])}]
            set l [expr {$l0 + ($target - $g0) / ($g - $g0) * ($l1 - $l0)}]
            return [dict create bw [expr {pow(10.0, $l)}] found 1]
        }
    }
    if {$atleast} {
        return [dict create bw [lindex $freqs end] found 0]
    }
    fail ABSENT "the gain never falls 3 dB below the lowest tone's\
        ([format %.3f $ref] dB) up to the highest tone,\
        [format %.6g [lindex $freqs end]] Hz ([format %.3f [lindex $gains_db end]] dB)"
}

# ---------------------------------------------------------------------------------------
# K over temperature, four-point K
# ---------------------------------------------------------------------------------------

# Largest shift of K from its 0 C value, 20*log10(K_T/K_0) at 27 C and 85 C, with its sign
# (the one of larger magnitude; 85 C on a tie). K must be positive at every temperature.
proc meas::k_shift_db {k0 k27 k85} {
    foreach k [list $k0 $k27 $k85] name {K_0C K_27C K_85C} {
        if {![is_finite $k]} {
            fail VALUE "$name is '$k', not a finite number"
        }
        if {$k <= 0} {
            fail VALUE "$name is $k: K must be positive (wrong sign, or no product)"
        }
    }
    set s27 [expr {20.0 * log10(double($k27) / $k0)}]
    set s85 [expr {20.0 * log10(double($k85) / $k0)}]
    expr {abs($s27) > abs($s85) ? $s27 : $s85}
}

# K from the outputs (V, output minus reference) at (+a,+b), (+a,-b), (-a,+b), (-a,-b):
# the product terms add and the offset and single-input terms cancel.
proc meas::k4 {opp opm omp omm a b} {
    foreach v [list $opp $opm $omp $omm $a $b] name {OPP OPM OMP OMM A B} {
        if {![is_finite $v]} {
            fail VALUE "$name is '$v', not a finite number"
        }
    }
    if {$a == 0 || $b == 0} {
        fail VALUE "input amplitudes A and B must be non-zero"
    }
    expr {($opp - $opm - $omp + $omm) / (4.0 * $a * $b)}
}

# ---------------------------------------------------------------------------------------
# Spread over mismatch samples
# ---------------------------------------------------------------------------------------

# Count, mean, sample standard deviation (n - 1), least, greatest and worst (the value of
# largest magnitude, with its sign; the first on a tie) of a list of figures. Each must be a
# finite number and there must be at least two.
proc meas::spread {values what} {
    set n [llength $values]
    if {$n < 2} {
        fail ROWS "$what: $n value(s), at least 2 needed"
    }
    set xs [lmap v $values {number $v $what}]
    set sum 0.0
    foreach x $xs { set sum [expr {$sum + $x}] }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    set worst [lindex $xs 0]
    foreach x $xs {
        if {abs($x) > abs($worst)} { set worst $x }
    }
    dict create n $n mean $mean sigma [expr {sqrt($ss / ($n - 1))}] \
        min [tcl::mathfunc::min {*}$xs] max [tcl::mathfunc::max {*}$xs] worst $worst
}

# ---------------------------------------------------------------------------------------
# Gate droop
# ---------------------------------------------------------------------------------------

# Second derivative of y against x by central differences over +-step points, as a list of
# {x d2y/dx2} pairs. The x points must be evenly spaced.
proc meas::curvature {xs ys step} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2 * $step + 1 || $step < 1} {
        fail ROWS "curvature: $n points, at least [expr {2 * $step + 1}] needed"
    }
    set result {}
    for {set i $step} {$i < $n - $step} {incr i} {
        set x0 [lindex $xs [expr {$i - $step}]]
        set x2 [lindex $xs [expr {$i + $step}]]
        set h [expr {($x2 - $x0) / 2.0}]
        set y0 [lindex $ys [expr {$i - $step}]]
        set y1 [lindex $ys $i]
        set y2 [lindex $ys [expr {$i + $step}]]
        lappend result [list [lindex $xs $i] [expr {($y2 - 2.0 * $y1 + $y0) / ($h * $h)}]]
    }
    return $result
}

# Highest x below x0 at which a curve of {x y} pairs, ascending in x, has fallen below
# fraction times its value at x0 (interpolated).
proc meas::fall_below {pairs x0 fraction} {
    set y0 {}
    set previous {}
    foreach pair $pairs {
        lassign $pair x y
        if {$x >= $x0 && $previous ne {}} {
            lassign $previous xp yp
            set y0 [expr {$yp + ($y - $yp) * ($x0 - $xp) / ($x - $xp)}]
            break
        }
        set previous $pair
    }
    if {$y0 eq {}} {
        fail VALUE "fall_below: $x0 is outside the curve"
    }
    set limit [expr {$fraction * $y0}]
    foreach pair [lreverse $pairs] {
        lassign $pair x y
        if {$x < $x0 && $y < $limit} {
            return $x
        }
    }
    fail VALUE "fall_below: the curve stays above $fraction of its value at $x0"
}

# First time from tfrom at which the lowest of the waveforms falls below level, interpolated,
# or -1 where it never does. rows are {t y1 y2 ...}.
proc meas::first_below {rows tfrom level} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $tfrom} continue
        set low [tcl::mathfunc::min {*}[lrange $row 1 end]]
        if {$low < $level} {
            if {$previous eq {}} {
                return $t
            }
            lassign $previous tp lowp
            return [expr {$tp + ($t - $tp) * ($lowp - $level) / ($lowp - $low)}]
        }
        set previous [list $t $low]
    }
    return -1
}

# ---------------------------------------------------------------------------------------
# Command-line front end
# ---------------------------------------------------------------------------------------

# Note to stderr from a command (never a figure).
proc meas::note {prog msg} {
    puts stderr "$prog: note: $msg"
}

# Parse argv against options: a dict of -name {value DEFAULT} or -name {flag 0}. Any word
# that is an option name is one; '--' ends options; a word starting with '-' that is neither
# an option nor a number is an error. Returns {optdict positionals}.
proc meas::parse_args {argv options} {
    set opts [dict create]
    dict for {name spec} $options {
        dict set opts $name [lindex $spec 1]
    }
    set pos {}
    set only_pos 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {!$only_pos && $a eq "--"} {
            set only_pos 1
        } elseif {!$only_pos && [dict exists $options $a]} {
            if {[lindex [dict get $options $a] 0] eq "flag"} {
                dict set opts $a 1
            } else {
                incr i
                if {$i >= [llength $argv]} {
                    fail USAGE "option $a needs a value"
                }
                dict set opts $a [lindex $argv $i]
            }
        } elseif {!$only_pos && [string match -* $a] && ![string is double -strict $a]} {
            fail USAGE "unknown option '$a'"
        } else {
            lappend pos $a
        }
    }
    list $opts $pos
}

# Run one command: parse argv, call body (a lambda {opts args} returning a flat list of
# figure names and values), then print every figure as 'name = number', or on any error a
# message on stderr and no figure. Exit codes: 0 figures printed, 1 bad input, 2 usage,
# 3 internal error.
proc meas::main {prog usage options nmin nmax argv body} {
    variable figure_re
    set code [catch {
        lassign [parse_args $argv $options] opts pos
        if {[llength $pos] < $nmin || ($nmax >= 0 && [llength $pos] > $nmax)} {
            fail USAGE "[llength $pos] argument(s) given"
        }
        set figs [apply $body $opts $pos]
        set lines {}
        foreach {name value} $figs {
            if {![is_finite $value]} {
                fail NAN "figure $name came out as '$value', not a finite number"
            }
            lappend lines [format "%s = %.6g" $name $value]
        }
        set lines
    } result opts]
    if {$code == 0} {
        foreach line $result {
            puts $line
        }
        exit 0
    }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "MEAS" && [lindex $ec 1] eq "USAGE"} {
        puts stderr "$prog: $result"
        puts stderr "usage: tclsh meas/$prog.tcl $usage"
        exit 2
    } elseif {[lindex $ec 0] eq "MEAS"} {
        puts stderr "$prog: error: $result"
        exit 1
    }
    puts stderr "$prog: internal error: $result"
    puts stderr [dict get $opts -errorinfo]
    exit 3
}
