# bw.test: -3 dB point of a gain table

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ac.txt: 'ac dec 10 1k 100meg', frequency 1 kHz * 10^(i/10). The known answers are the
# straight line in dB against log f between the two sweep points around the first point
# 3 dB below the 1 kHz gain, worked out here from the responses themselves.
proc sweep {} {
    set fs {}
    for {set i 0} {$i <= 50} {incr i} {lappend fs [expr {1e3 * 10 ** ($i / 10.0)}]}
    return $fs
}
proc known_bw_mhz {gain_proc} {
    set fs [sweep]
    set target [expr {[$gain_proc [lindex $fs 0]] - 3.0}]
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set fa [lindex $fs $i-1]
        set fb [lindex $fs $i]
        set ga [$gain_proc $fa]
        set gb [$gain_proc $fb]
        if {$gb <= $target} {
            return [expr {1e-6 * 10 ** (log10($fa) + ($target - $ga) / ($gb - $ga)
                * (log10($fb) - log10($fa)))}]
        }
    }
    error "no crossing in the known answer"
}
proc one_pole {f} {expr {20.0 * log10(10.0 / sqrt(1.0 + ($f / 2e6) ** 2))}}
proc peaking {f} {
    set x [expr {$f / 1e6}]
    expr {-10.0 * log10((1.0 - $x * $x) ** 2 + $x * $x)}
}

test bw-cmd-0.1 {the known answers, and the continuous ones they come near} -body {
    list [format %.6f [known_bw_mhz one_pole]] [format %.6f [known_bw_mhz peaking]] \
        [format %.6f [expr {sqrt((1 + sqrt(5)) / 2)}]]
} -result {1.995257 1.270038 1.272020}

test bw-cmd-1.1 {one pole at 2 MHz, gain in dB: gain_ref_db 20, bw_mhz 1.995257} -body {
    set r [run bw [case ac.txt] frequency gdb]
    set f [figures [dict get $r out]]
    list [dict get $r status] [dict get $r err] [dict keys $f] \
        [near [dict get $f gain_ref_db] 20 1e-5] [near [dict get $f bw_mhz] [known_bw_mhz one_pole] 1e-5]
} -result {0 {} {gain_ref_db bw_mhz} 1 1}

test bw-cmd-1.2 {1.25 dB of peaking before the fall: bw_mhz 1.270038} -body {
    set f [figures [dict get [run bw [case ac.txt] frequency gpeak] out]]
    list [near [dict get $f gain_ref_db] 0 1e-5] [near [dict get $f bw_mhz] [known_bw_mhz peaking] 1e-5]
} -result {1 1}

test bw-cmd-1.3 {amplitudes, output over input: the same as the gain in dB} -body {
    set f [figures [dict get [run bw -amp -in ain [case ac.txt] frequency aout] out]]
    list [near [dict get $f gain_ref_db] 20 1e-5] [near [dict get $f bw_mhz] [known_bw_mhz one_pole] 1e-5]
} -result {1 1}

test bw-cmd-1.4 {output amplitudes alone: the reference is the 1 kHz amplitude} -body {
    set f [figures [dict get [run bw -amp [case ac.txt] frequency aout] out]]
    list [near [dict get $f gain_ref_db] -40 1e-5] [near [dict get $f bw_mhz] [known_bw_mhz one_pole] 1e-5]
} -result {1 1}

test bw-cmd-1.5 {-atleast with no crossing: the highest frequency, a note on stderr} -body {
    set r [run bw -atleast [case ac.txt] frequency gflat]
    list [dict get $r status] [dict get [figures [dict get $r out]] bw_mhz] \
        [string match "bw: note: *lower bound*" [dict get $r err]]
} -result {0 100 1}

test bw-cmd-2.1 {no crossing is an error, no figure} -body {
    bad_run bw {never falls 3 dB} [case ac.txt] frequency gflat
} -result ok

test bw-cmd-2.2 {an absent input tone (0 V at 1 MHz) is an error} -body {
    bad_run bw {input \(ainmiss\) amplitude at 1e\+06 Hz is 0 V.*absent} -amp -in ainmiss [case ac.txt] frequency aout
} -result ok

test bw-cmd-2.3 {a complex vector (two columns of one name) is refused} -body {
    bad_run bw {column 'v\(out\)' appears 2 times} [case ac_complex.txt] frequency v(out)
} -result ok

test bw-cmd-2.4 {frequency that goes back (two sweeps in one file) is an error} -body {
    bad_run bw {strictly ascending} [case bad_freq.txt] frequency gdb
} -result ok

test bw-cmd-2.5 {a gain column read as frequency: not ascending} -body {
    bad_run bw {strictly ascending|positive} [case ac.txt] gdb frequency
} -result ok

test bw-cmd-3.1 {usage errors} -body {
    list [usage_run bw] [usage_run bw [case ac.txt] frequency] \
        [usage_run bw -in ain [case ac.txt] frequency aout] \
        [usage_run bw [case ac.txt] frequency gdb gflat]
} -result {ok ok ok ok}

cleanupTests
cleanup_tmp
