# library.test: the procs of meas/meas.tcl

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::T(meas) meas.tcl]

# Known answers are exact (synthetic data on a uniform grid, where resampling is the
# identity and the DFT has no leakage) or worked out in the comments.

# ---- numbers -------------------------------------------------------------------------

test number-1.1 {plain decimals, ngspice's %e and Fortran d exponents parse} -body {
    lmap s {0 -1 +2.5 1. .5 -3.25e-3 1.0E+02 1.5d3 4D-1} {meas::number $s x}
} -result {0.0 -1.0 2.5 1.0 0.5 -0.00325 100.0 1500.0 0.4}

test number-1.2 {nan and inf are refused, not read} -body {
    lmap s {nan -nan NaN inf -Inf infinity} {errcode {meas::number $s x}}
} -result [lrepeat 6 {MEAS NAN}]

test number-1.3 {a number that overflows a double is refused} -body {
    list [errcode {meas::number 1e400 x}] [errcode {meas::number -2e308 x}]
} -result {{MEAS NAN} {MEAS NAN}}

test number-1.4 {text that is not a decimal number does not parse} -body {
    lmap s {0.9.1 1e 0x10 1_0 {} - +.e1 abc 1,5} {errcode {meas::number $s x}}
} -result [lrepeat 9 {MEAS PARSE}]

test number-1.5 {the message names what was read} -body {
    catch {meas::number 0.9.1 "f.txt:5: column 'v(out)'"} msg
    set msg
} -result {f.txt:5: column 'v(out)' '0.9.1' does not parse as a number}

test number-2.1 {is_finite} -body {
    lmap v {1 -1e300 1e309 nan inf abc {}} {meas::is_finite $v}
} -result {1 1 0 0 0 0 0}

# ---- tables ----------------------------------------------------------------------------

test table-1.1 {a generated case reads: notice skipped, header, every row} -body {
    set t [meas::read_table [case surface_exact.txt]]
    list [dict get $t names] [llength [dict get $t rows]] [lindex [dict get $t rows] 0 1]
} -result {{index v(in1) v(in2) v(outd) v(out) v(ref)} 81 -0.2}

test table-1.2 {a table as ngspice's wrdata writes it (trailing blanks, no notice)} -body {
    set f [makeFile " time            v(out)          v(in)          \n\
        0.00000000e+00  0.00000000e+00  0.00000000e+00 \n\
        1.00000000e-08  6.22097514e-07  6.28318489e-05 " ng.txt]
    set t [meas::read_table $f]
    list [dict get $t names] [lmap r [dict get $t rows] {lmap v $r {format %.9g $v}}]
} -result {{time v(out) v(in)} {{0 0 0} {1e-08 6.22097514e-07 6.28318489e-05}}} \
  -cleanup {removeFile ng.txt}

test table-1.3 {CRLF line ends and blank lines read like LF} -body {
    set f [file join $::T(tmp) crlf.txt]
    set ch [open $f w]
    fconfigure $ch -translation crlf
    puts $ch "time v(out)\n\n0 1\n1e-6 2\n"
    close $ch
    lmap r [dict get [meas::read_table $f] rows] {lmap v $r {format %g $v}}
} -result {{0 1} {1e-06 2}} -cleanup {file delete $f}

test table-2.1 {a missing file is an error} -body {
    errcode {meas::read_table [file join $::T(tmp) no-such-file.txt]}
} -result {MEAS FILE}

test table-2.2 {a folder is not a waveform} -body {
    errcode {meas::read_table $::T(cases)}
} -result {MEAS FILE}

test table-2.3 {a file of zero bytes is empty} -body {
    set f [file join $::T(tmp) zero.txt]
    close [open $f w]
    list [file size $f] [errcode {meas::read_table $f}]
} -result {0 {MEAS EMPTY}} -cleanup {file delete $f}

test table-2.4 {a file of the notice alone is empty} -body {
    errcode {meas::read_table [case bad_empty.txt]}
} -result {MEAS EMPTY}

test table-2.5 {a header with no rows is empty} -body {
    errcode {meas::read_table [case bad_header_only.txt]}
} -result {MEAS EMPTY}

test table-2.6 {a field that does not parse is an error naming file, line and column} -body {
    catch {meas::read_table [case bad_parse.txt]} msg opts
    list [lrange [dict get $opts -errorcode] 0 1] \
        [string match "*bad_parse.txt:6: column 'v(out)' '0.9.1' does not parse*" $msg]
} -result {{MEAS PARSE} 1}

test table-2.7 {a nan in the data is an error} -body {
    errcode {meas::read_table [case bad_nan.txt]}
} -result {MEAS NAN}

test table-2.8 {a short row is an error} -body {
    catch {meas::read_table [case bad_ragged.txt]} msg opts
    list [lrange [dict get $opts -errorcode] 0 1] [string match "*:6: 1 fields where*" $msg]
} -result {{MEAS PARSE} 1}

test table-2.9 {numbers with no header line are refused} -body {
    errcode {meas::read_table [case bad_noheader.txt]}
} -result {MEAS PARSE}

test column-1.1 {a column by exact name, then regardless of case} -body {
    set t [meas::read_table [case surface_exact.txt]]
    list [lindex [meas::column $t v(in2)] 9] [meas::column_index $t V(OUTD)]
} -result {-0.15 3}

test column-1.2 {an unknown column is an error listing the columns} -body {
    set t [meas::read_table [case surface_exact.txt]]
    catch {meas::column $t v(vout)} msg opts
    list [lrange [dict get $opts -errorcode] 0 1] [string match "*its columns are: index*" $msg]
} -result {{MEAS COLUMN} 1}

test column-1.3 {a name on two columns (a complex vector: real, imaginary) is ambiguous} -body {
    set t [meas::read_table [case ac_complex.txt]]
    list [errcode {meas::column $t v(out)}] [llength [meas::column $t frequency]]
} -result {{MEAS COLUMN} 51}

# ---- surface fit ------------------------------------------------------------------------

# A 9 x 9 grid over +-200 mV and an output made from it.
proc grid_surface {expr_body} {
    set v1 {}; set v2 {}; set out {}
    for {set j -4} {$j <= 4} {incr j} {
        for {set i -4} {$i <= 4} {incr i} {
            set a [expr {0.05 * $i}]
            set b [expr {0.05 * $j}]
            lappend v1 $a
            lappend v2 $b
            lappend out [expr $expr_body]
        }
    }
    list $v1 $v2 $out
}

test levels-1.1 {levels closer than the tolerance merge} -body {
    meas::levels {0.1 -0.1 0.1000001 0.0 -0.0999999} 1e-4
} -result {3 {2 0 2 1 0}}

test surface-1.1 {exact K*v1*v2 + c0: K and c0 back, error 0} -body {
    lassign [grid_surface {-7.5 * $a * $b + 0.012}] v1 v2 out
    set r [meas::surface_fit $v1 $v2 $out]
    list [near [dict get $r k] -7.5 1e-12] [near [dict get $r c0] 0.012 1e-14] \
        [expr {[dict get $r error_pct] < 1e-10}] [dict get $r points]
} -result {1 1 1 81}

test surface-1.2 {cubic terms: K = 10 - 8*S4/S2 = 9.764, error 0.860303 %} -body {
    # 10*v1*v2 - 5*v1^3*v2 - 3*v1*v2^3 - 2 mV; S2 = 0.15, S4 = 0.004425 over the levels;
    # the largest residual, 3.36 mV at (+-0.2, +-0.2), over 9.764*0.04 V.
    lassign [grid_surface {10.0*$a*$b - 5.0*$a**3*$b - 3.0*$a*$b**3 - 0.002}] v1 v2 out
    set r [meas::surface_fit $v1 $v2 $out]
    list [near [dict get $r k] 9.764 1e-12] [near [dict get $r c0] -0.002 1e-14] \
        [near [dict get $r max_residual] 0.00336 1e-14] \
        [near [dict get $r error_pct] [expr {100 * 0.00336 / (9.764 * 0.04)}] 1e-10]
} -result {1 1 1 1}

test surface-1.3 {-fullscale scales the error as 1/fullscale^2} -body {
    lassign [grid_surface {10.0*$a*$b - 5.0*$a**3*$b}] v1 v2 out
    set e2 [dict get [meas::surface_fit $v1 $v2 $out 0.2] error_pct]
    set e1 [dict get [meas::surface_fit $v1 $v2 $out 0.1] error_pct]
    near [expr {$e1 / $e2}] 4.0 1e-12
} -result 1

test surface-1.4 {the order of the points does not matter} -body {
    lassign [grid_surface {10.0*$a*$b + 0.01*$a*$a}] v1 v2 out
    set idx [lsort -decreasing -indices $out]
    set r1 [meas::surface_fit $v1 $v2 $out]
    set r2 [meas::surface_fit [lmap i $idx {lindex $v1 $i}] [lmap i $idx {lindex $v2 $i}] \
        [lmap i $idx {lindex $out $i}]]
    list [near [dict get $r1 k] [dict get $r2 k] 1e-12] \
        [near [dict get $r1 error_pct] [dict get $r2 error_pct] 1e-9]
} -result {1 1}

test surface-2.1 {two levels of one input are too few} -body {
    set t [meas::read_table [case surface_thin.txt]]
    errcode {meas::surface_fit [meas::column $t v(in1)] [meas::column $t v(in2)] \
        [meas::column $t v(outd)]}
} -result {MEAS ROWS}

test surface-2.2 {fewer than nine points} -body {
    errcode {meas::surface_fit {-0.2 0 0.2 -0.2 0 0.2 -0.2 0} {-0.2 -0.2 -0.2 0 0 0 0.2 0.2} \
        {1 2 3 4 5 6 7 8}}
} -result {MEAS ROWS}

test surface-2.3 {ten points on a 3 x 3 grid that miss one of its nine are too few} -body {
    errcode {meas::surface_fit {-0.2 0 0.2 -0.2 0 0.2 -0.2 0 0 0} \
        {-0.2 -0.2 -0.2 0 0 0 0.2 0.2 0.2 0.2} {1 2 3 4 5 6 7 8 8 8}}
} -result {MEAS ROWS}

test surface-2.6 {columns of unequal length} -body {
    lassign [grid_surface {10.0*$a*$b}] v1 v2 out
    errcode {meas::surface_fit $v1 $v2 [lrange $out 1 end]}
} -result {MEAS VALUE}

test surface-2.4 {an output with no product (offset and v1 terms only) is absent} -body {
    lassign [grid_surface {0.9 + 0.3 * $a}] v1 v2 out
    errcode {meas::surface_fit $v1 $v2 $out}
} -result {MEAS ABSENT}

test surface-2.5 {a full scale that is not positive} -body {
    lassign [grid_surface {10.0*$a*$b}] v1 v2 out
    list [errcode {meas::surface_fit $v1 $v2 $out 0}] [errcode {meas::surface_fit $v1 $v2 $out -0.2}]
} -result {{MEAS VALUE} {MEAS VALUE}}

# ---- windows, resampling, DFT ------------------------------------------------------------

test window-1.1 {the largest whole number of periods from tstart} -body {
    set t {}
    for {set i 0} {$i <= 1000} {incr i} {lappend t [expr {$i * 1e-7}]}
    # 100 us of data from 25 us: 7.5 periods of 100 kHz, so 7.
    set w [meas::window $t 1e5 2.5e-5 1e6]
    list [dict get $w periods] [near [dict get $w span] 7e-5 1e-18] \
        [near [dict get $w t0] 2.5e-5 1e-18]
} -result {7 1 1}

test window-2.1 {time that goes back is an error} -body {
    set t [meas::column [meas::read_table [case bad_time.txt]] time]
    errcode {meas::window $t 1e5 0 1e5}
} -result {MEAS VALUE}

test window-2.2 {a start outside the data} -body {
    list [errcode {meas::window {0 1e-6 2e-6} 1e5 -1e-6 1e5}] \
        [errcode {meas::window {0 1e-6 2e-6} 1e5 2e-6 1e5}]
} -result {{MEAS WINDOW} {MEAS WINDOW}}

test window-2.3 {less than one period} -body {
    errcode {meas::window {0 1e-6 2e-6 3e-6} 1e5 0 1e5}
} -result {MEAS WINDOW}

test window-2.4 {steps too coarse for the highest frequency} -body {
    set t {}
    for {set i 0} {$i <= 100} {incr i} {lappend t [expr {$i * 1e-6}]}
    # 1 us steps: 250 kHz is the most that 4 samples a period allow.
    list [dict get [meas::window $t 1e4 0 2.4e5] periods] [errcode {meas::window $t 1e4 0 2.6e5}]
} -result {1 {MEAS ROWS}}

test window-2.5 {a single row} -body {
    errcode {meas::window {0} 1e5 0 1e5}
} -result {MEAS ROWS}

test resample-1.1 {linear data resample exactly; equal times take the later value} -body {
    set r1 [meas::resample {0 1 3 4} {0 2 6 8} 0.5 3 4]
    set r2 [meas::resample {0 1 1 2} {0 1 5 6} 0 2 4]
    lmap v [concat $r1 $r2] {format %.12g $v}
} -result {1 2.5 4 5.5 0 0.5 5 5.5}

test dft-1.1 {the DFT gives a tone's peak amplitude at any phase, zero elsewhere} -body {
    set N 64
    set ys {}
    for {set n 0} {$n < $N} {incr n} {
        set x [expr {2 * $meas::pi * $n / $N}]
        lappend ys [expr {0.3 * cos(5 * $x + 0.7) + 0.02 * sin(9 * $x)}]
    }
    set tab [meas::dft_table $N]
    lmap k {5 9 3 31} {format %.12f [meas::dft_amp $ys $k $tab]}
} -result {0.300000000000 0.020000000000 0.000000000000 0.000000000000}

test dft-1.2 {a bin at or past Nyquist is refused} -body {
    set tab [meas::dft_table 8]
    list [catch {meas::dft_amp {0 0 0 0 0 0 0 0} 4 $tab}] [catch {meas::dft_amp {0 0 0 0 0 0 0 0} 0 $tab}]
} -result {1 1}

# ---- THD ---------------------------------------------------------------------------------

# Uniform samples of 0.9 + sum amp*sin(h*w*t + ph) at exactly n points a period over periods
# (plus the end point), so that the grid meets the data and the answer is exact.
proc harmonic_wave {f0 periods n comps} {
    set t {}; set y {}
    set N [expr {$n * $periods}]
    for {set i 0} {$i <= $N} {incr i} {
        set tt [expr {$i / double($n) / $f0}]
        set v 0.9
        foreach {h amp ph} $comps {
            set v [expr {$v + $amp * sin(2 * $meas::pi * $h * $f0 * $tt + $ph)}]
        }
        lappend t $tt
        lappend y $v
    }
    list $t $y
}

test thd-1.1 {known harmonics give the known THD exactly} -body {
    # 100 mV fundamental, 3 mV 2nd, 4 mV 3rd: THD = 5 %.
    lassign [harmonic_wave 1e4 4 200 {1 0.1 0.2 2 0.003 1.0 3 0.004 -0.5}] t y
    set r [meas::thd $t $y 1e4 0]
    list [near [dict get $r fund] 0.1 1e-12] [near [dict get $r thd_pct] 5.0 1e-9] \
        [dict get $r periods]
} -result {1 1 4}

test thd-1.2 {harmonics above NHARM are not counted} -body {
    lassign [harmonic_wave 1e4 2 200 {1 0.1 0 2 0.003 0 11 0.004 0}] t y
    list [near [dict get [meas::thd $t $y 1e4 0 9] thd_pct] 3.0 1e-9] \
        [near [dict get [meas::thd $t $y 1e4 0 11] thd_pct] 5.0 1e-9]
} -result {1 1}

test thd-1.3 {the sine case, non-uniform steps: THD 1.135782 %, within the interpolation's error} -body {
    # Linear interpolation at 0.4 us mean steps (up to 0.68 us) loses ~(w*h)^2/12 of each
    # harmonic: 5e-5 of the fundamental, ~1e-3 of the 5th; 0.2 % of the THD covers it.
    set tab [meas::read_table [case sine.txt]]
    set r [meas::thd [meas::column $tab time] [meas::column $tab v(out)] 1e4 50e-6]
    list [dict get $r periods] [near [dict get $r fund] 0.1 1e-5] \
        [near [dict get $r thd_pct] 1.135782 0.002]
} -result {3 1 1}

test thd-2.1 {no fundamental: absent, an error} -body {
    lassign [harmonic_wave 1e4 2 200 {2 0.05 0 3 0.02 0.5}] t y
    errcode {meas::thd $t $y 1e4 0}
} -result {MEAS ABSENT}

test thd-2.2 {a flat line: absent, an error} -body {
    lassign [harmonic_wave 1e4 2 200 {}] t y
    errcode {meas::thd $t $y 1e4 0}
} -result {MEAS ABSENT}

test thd-2.3 {a fundamental 50 dB under its harmonics is absent} -body {
    lassign [harmonic_wave 1e4 2 200 {1 0.0003 0 2 0.1 0}] t y
    errcode {meas::thd $t $y 1e4 0}
} -result {MEAS ABSENT}

test thd-2.4 {NHARM and F0 must make sense} -body {
    lassign [harmonic_wave 1e4 2 200 {1 0.1 0}] t y
    lmap {f n} {1e4 1 1e4 x 0 9 -1e4 9 nan 9} {errcode {meas::thd $t $y $f 0 $n}}
} -result [lrepeat 5 {MEAS VALUE}]

# ---- tones and bandwidth ----------------------------------------------------------------------

# Tones of amplitude a at the given multiples of base, and the output through gains g (linear),
# uniform at n points a base period.
proc tone_waves {base periods n mults amps gains} {
    set t {}; set x {}; set y {}
    set N [expr {$n * $periods}]
    for {set i 0} {$i <= $N} {incr i} {
        set tt [expr {$i / double($n) / $base}]
        set vx 0.9; set vy 0.9
        foreach m $mults a $amps g $gains {
            set ph [expr {2 * $meas::pi * $m * $base * $tt + 0.37 * $m}]
            set vx [expr {$vx + $a * sin($ph)}]
            set vy [expr {$vy + $g * $a * cos($ph)}]
        }
        lappend t $tt; lappend x $vx; lappend y $vy
    }
    list $t $x $y
}

test tones-1.1 {known gains come back at every tone} -body {
    lassign [tone_waves 1e5 2 256 {1 3 7 20} {0.005 0.005 0.002 0.005} {2.0 1.0 0.5 0.1}] t x y
    set r [meas::tones $t $x $y 0 {1e5 3e5 7e5 2e6}]
    lmap g [dict get $r gains_db] e {6.020600 0 -6.020600 -20} {near $g $e 1e-6}
} -result {1 1 1 1}

test tones-1.2 {a base below the lowest tone} -body {
    lassign [tone_waves 1e5 2 256 {2 3} {0.005 0.005} {2.0 1.0}] t x y
    set r [meas::tones $t $x $y 0 {2e5 3e5} 1e5]
    lmap g [dict get $r gains_db] e {6.020600 0} {near $g $e 1e-6}
} -result {1 1}

test tones-2.1 {an input tone that is absent is an error} -body {
    lassign [tone_waves 1e5 2 256 {1 3 7} {0.005 0 0.005} {2.0 1.0 0.5}] t x y
    errcode {meas::tones $t $x $y 0 {1e5 3e5 7e5}}
} -result {MEAS ABSENT}

test tones-2.2 {an output tone that is absent is an error} -body {
    lassign [tone_waves 1e5 2 256 {1 3 7} {0.005 0.005 0.005} {2.0 0 0.5}] t x y
    errcode {meas::tones $t $x $y 0 {1e5 3e5 7e5}}
} -result {MEAS ABSENT}

test tones-2.3 {tones out of order, repeated, or off the base} -body {
    lassign [tone_waves 1e5 2 256 {1 3} {0.005 0.005} {2.0 1.0}] t x y
    list [errcode {meas::tones $t $x $y 0 {3e5 1e5}}] [errcode {meas::tones $t $x $y 0 {1e5 1e5}}] \
        [errcode {meas::tones $t $x $y 0 {1e5 2.5e5}}] [errcode {meas::tones $t $x $y 0 {}}]
} -result {{MEAS VALUE} {MEAS VALUE} {MEAS VALUE} {MEAS VALUE}}

test bandwidth-1.1 {linear in dB against log f between the tones around the crossing} -body {
    # Target -3 dB between 10 Hz (-1 dB) and 100 Hz (-5 dB): half way, 10^1.5 Hz.
    set r [meas::bandwidth {1 10 100 1000} {0 -1 -5 -20}]
    list [near [dict get $r bw] [expr {10 ** 1.5}] 1e-9] [dict get $r found]
} -result {1 1}

test bandwidth-1.2 {relative to the lowest frequency's gain, whatever it is} -body {
    set r [meas::bandwidth {1e3 1e4 1e5} {20 18.5 16.5}]
    near [dict get $r bw] [expr {10 ** (4 + 0.75)}] 1e-6
} -result 1

test bandwidth-1.3 {a point exactly 3 dB down is the answer} -body {
    dict get [meas::bandwidth {1 2 4} {6 3 0}] bw
} -result 2.0

test bandwidth-1.4 {peaking above the reference does not count; the first fall does} -body {
    set r [meas::bandwidth {1 10 100 1000 10000} {0 2 -1 -4 -9}]
    near [dict get $r bw] [expr {10 ** (2 + 2.0 / 3.0)}] 1e-9
} -result 1

test bandwidth-2.1 {no crossing is an error} -body {
    errcode {meas::bandwidth {1 10 100} {0 -1 -2.9}}
} -result {MEAS ABSENT}

test bandwidth-2.2 {with atleast, no crossing gives the highest tone, marked not found} -body {
    meas::bandwidth {1 10 100} {0 -1 -2.9} 1
} -result {bw 100 found 0}

test bandwidth-2.3 {fewer than two points, or unequal lists} -body {
    list [errcode {meas::bandwidth {1} {0}}] [errcode {meas::bandwidth {1 2} {0}}]
} -result {{MEAS VALUE} {MEAS VALUE}}

test bandwidth-2.4 {frequencies not ascending, or not positive, are an error} -body {
    list [errcode {meas::bandwidth {1e3 1e4 1e4 1e5} {0 -1 -2 -5}}] \
        [errcode {meas::bandwidth {1e4 1e3 1e5} {0 -4 -5}}] \
        [errcode {meas::bandwidth {0 1e3 1e4} {0 -1 -5}}] \
        [errcode {meas::bandwidth {-1e3 1e3 1e4} {0 -1 -5}}]
} -result [lrepeat 4 {MEAS VALUE}]

test bandwidth-2.5 {a gain that is not a finite number is an error} -body {
    errcode {meas::bandwidth {1 10 100} {0 nan -5}}
} -result {MEAS VALUE}

# ---- K over temperature, four-point K -------------------------------------------------------

test kshift-1.1 {the larger shift with its sign} -body {
    list [format %.9f [meas::k_shift_db 10 10.5 9]] [format %.9f [meas::k_shift_db 10 8 10.5]]
} -result [list [format %.9f [expr {20 * log10(0.9)}]] [format %.9f [expr {20 * log10(0.8)}]]]

test kshift-1.2 {a tie of magnitudes takes 85 C} -body {
    list [meas::k_shift_db 1 0.5 2] [meas::k_shift_db 1 2 0.5]
} -result [list [expr {20 * log10(2.0)}] [expr {20 * log10(0.5)}]]

test kshift-1.3 {no shift} -body {
    meas::k_shift_db 9.7 9.7 9.7
} -result 0.0

test kshift-2.1 {K not positive, or not a number} -body {
    lmap k {{0 10 10} {10 -10 10} {10 10 nan} {10 10 abc}} {errcode {meas::k_shift_db {*}$k}}
} -result [lrepeat 4 {MEAS VALUE}]

test k4-1.1 {offset and single-input terms cancel} -body {
    # out = 10*v1*v2 + 5 mV + 0.3*v1 - 0.2*v2 + 0.5*v1^2 at v1 = +-0.2, v2 = +-0.1
    set outs {}
    foreach {a b} {0.2 0.1 0.2 -0.1 -0.2 0.1 -0.2 -0.1} {
        lappend outs [expr {10*$a*$b + 0.005 + 0.3*$a - 0.2*$b + 0.5*$a*$a}]
    }
    near [meas::k4 {*}$outs 0.2 0.1] 10.0 1e-12
} -result 1

test k4-2.1 {a zero amplitude or a value that is not a number} -body {
    list [errcode {meas::k4 1 1 1 1 0 0.2}] [errcode {meas::k4 1 nan 1 1 0.2 0.2}]
} -result {{MEAS VALUE} {MEAS VALUE}}

# ---- arguments -------------------------------------------------------------------------------

test args-1.1 {options anywhere, negative numbers are arguments, -- ends options} -body {
    meas::parse_args {-1.5 -x 3 f -- -y} {-x {value 0} -y {flag 0}}
} -result {{-x 3 -y 0} {-1.5 f -y}}

test args-1.2 {an unknown option, and an option with no value, are usage errors} -body {
    list [errcode {meas::parse_args {-z} {-x {value 0}}}] [errcode {meas::parse_args {-x} {-x {value 0}}}]
} -result {{MEAS USAGE} {MEAS USAGE}}

cleanupTests
cleanup_tmp
