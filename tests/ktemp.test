# ktemp.test: K over temperature and four-point K

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test ktemp-cmd-1.1 {K falls 10 % by 85 C: -0.915150 dB} -body {
    set r [run ktemp 10 9.8 9]
    list [dict get $r status] [dict get $r err] [dict get $r out]
} -result {0 {} {k_shift_db = -0.91515}}

test ktemp-cmd-1.2 {the larger shift is at 27 C, and rises} -body {
    set f [figures [dict get [run ktemp 9.5 10.5 9.6] out]]
    near [dict get $f k_shift_db] [expr {20 * log10(10.5 / 9.5)}] 1e-5
} -result 1

test ktemp-cmd-1.3 {exactly +-1 dB at 85 C, the limit} -body {
    set k85 [expr {10 * 10 ** (1 / 20.0)}]
    set f [figures [dict get [run ktemp 10 10 $k85] out]]
    near [dict get $f k_shift_db] 1.0 1e-5
} -result 1

test ktemp-cmd-2.1 {a K that is zero, negative, or not a number is an error} -body {
    list [bad_run ktemp {K_0C is 0} 0 10 10] [bad_run ktemp {K_85C is -10} 10 10 -10] \
        [bad_run ktemp {K_27C 'x' does not parse} 10 x 10] [bad_run ktemp {K_85C is 'nan'} 10 10 nan]
} -result {ok ok ok ok}

test ktemp-cmd-3.1 {usage errors} -body {
    list [usage_run ktemp 10 10] [usage_run ktemp 10 10 10 10] [usage_run ktemp -t 10 10 10]
} -result {ok ok ok}

test k4-cmd-1.1 {+-400 mV at +-200 mV: K 10 /V; negative numbers are arguments} -body {
    set r [run k4 0.4 -0.4 -0.4 0.4 0.2 0.2]
    list [dict get $r status] [dict get $r out]
} -result {0 {k_per_v = 10}}

test k4-cmd-1.2 {an offset of 20 mV cancels} -body {
    dict get [run k4 0.42 -0.38 -0.38 0.42 0.2 0.2] out
} -result {k_per_v = 10}

test k4-cmd-2.1 {zero amplitude, or a value that is not a number} -body {
    list [bad_run k4 {non-zero} 0.4 -0.4 -0.4 0.4 0 0.2] \
        [bad_run k4 {OPM '0.4x' does not parse} 0.4 0.4x -0.4 0.4 0.2 0.2] \
        [bad_run k4 {OMM is 'nan'} 0.4 -0.4 -0.4 nan 0.2 0.2]
} -result {ok ok ok}

test k4-cmd-3.1 {usage errors; a word starting '-' that is no number is an unknown option} -body {
    list [usage_run k4 1 2 3 4 5] [usage_run k4 1 2 3 4 5 6 7] [usage_run k4 0.4 -0.4x -0.4 0.4 0.2 0.2]
} -result {ok ok ok}

cleanupTests
cleanup_tmp
