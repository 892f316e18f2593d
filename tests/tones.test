# tones.test: meas/tones.tcl as the bandwidth bench runs it

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# tones.txt: ten tones of 5 mV on v(in), base 100 kHz; v(out) through gain 2 and one pole at
# 2 MHz. Steps of 12 ns mean (3.6 to 20 ns): the same time points carry v(in) and v(out),
# so the resampling's loss cancels in the gain; what stays is the interpolation error of the
# other tones, ~0.003 dB at a tone. Gains are held to 0.02 dB, and bw_mhz to 0.2 %
# (~11 dB a decade at the crossing: 0.02 dB is 0.1 % of frequency).
set ::TONES {1e5 3e5 5e5 1e6 1.5e6 2e6 2.5e6 3e6 4e6 5e6}
proc pole_db {f} {
    expr {20.0 * log10(2.0 / sqrt(1.0 + ($f / 2e6) ** 2))}
}
# The known answer written out: the line in dB against log f between 2 and 2.5 MHz, where
# the exact gains cross 3 dB below the gain at 100 kHz (2.000226 MHz; the pole's own -3 dB
# point relative to 100 kHz is 2.004994 MHz).
set g0 [pole_db 1e5]
set ga [pole_db 2e6]
set gb [pole_db 2.5e6]
set ::BW_MHZ [expr {1e-6 * 10 ** (log10(2e6) + ($g0 - 3.0 - $ga) / ($gb - $ga) \
    * (log10(2.5e6) - log10(2e6)))}]

test tones-cmd-0.1 {the known answer} -body {
    list [format %.6f $::BW_MHZ] [format %.6f [expr {1e-6 * 2e6 * sqrt(1 + 2 * 0.05 ** 2)}]]
} -result {2.000226 2.004994}

test tones-cmd-1.1 {ten tones through one pole: each gain, and bw_mhz} -body {
    set r [run tones [case tones.txt] time v(in) v(out) 2e-6 {*}$::TONES]
    set f [figures [dict get $r out]]
    set ok {}
    set i 0
    foreach fr $::TONES {
        lappend ok [near [dict get $f gain_[incr i]_db] [pole_db $fr] 0.02]
    }
    list [dict get $r status] [dict get $r err] [llength [dict keys $f]] $ok \
        [near [dict get $f bw_mhz] $::BW_MHZ [expr {0.002 * $::BW_MHZ}]]
} -result {0 {} 11 {1 1 1 1 1 1 1 1 1 1} 1}

test tones-cmd-1.2 {-base below the lowest tone} -body {
    set f [figures [dict get [run tones -base 1e5 [case tones.txt] time v(in) v(out) 2e-6 5e5 1e6 2e6 4e6 5e6] out]]
    list [near [dict get $f gain_1_db] [pole_db 5e5] 0.02] [near [dict get $f gain_5_db] [pole_db 5e6] 0.02]
} -result {1 1}

test tones-cmd-1.3 {-atleast with no crossing: the highest tone, a note on stderr} -body {
    set r [run tones -atleast [case tones.txt] time v(in) v(out) 2e-6 1e5 3e5 5e5 1e6 1.5e6]
    list [dict get $r status] [dict get [figures [dict get $r out]] bw_mhz] \
        [string match "tones: note: *lower bound*" [dict get $r err]]
} -result {0 1.5 1}

test tones-cmd-2.1 {no crossing without -atleast is an error, no figure} -body {
    bad_run tones {never falls 3 dB} [case tones.txt] time v(in) v(out) 2e-6 1e5 3e5 5e5 1e6 1.5e6
} -result ok

test tones-cmd-2.2 {an input tone that is absent (1 MHz) is an error} -body {
    bad_run tones {input tone at 1e\+06 Hz absent} [case tones.txt] time v(inmiss) v(out) 2e-6 {*}$::TONES
} -result ok

test tones-cmd-2.3 {a flat output: the output tones are absent} -body {
    bad_run tones {output at 100000 Hz absent} [case tones.txt] time v(in) v(flat) 2e-6 {*}$::TONES
} -result ok

test tones-cmd-2.4 {a tone asked that the input does not carry is absent} -body {
    bad_run tones {input tone at 700000 Hz absent} [case tones.txt] time v(in) v(out) 2e-6 1e5 7e5 2e6
} -result ok

test tones-cmd-2.5 {tones out of order, or off the base} -body {
    list [bad_run tones {strictly ascending} [case tones.txt] time v(in) v(out) 2e-6 3e5 1e5] \
        [bad_run tones {not an integer multiple} [case tones.txt] time v(in) v(out) 2e-6 1e5 2.5e5] \
        [bad_run tones {not an integer multiple} -base 3e5 [case tones.txt] time v(in) v(out) 2e-6 1e5 3e5]
} -result {ok ok ok}

test tones-cmd-2.6 {one tone gives no bandwidth: a usage error} -body {
    usage_run tones [case tones.txt] time v(in) v(out) 2e-6 1e5
} -result ok

test tones-cmd-2.7 {a window with less than one base period} -body {
    bad_run tones {at least one is needed} [case tones.txt] time v(in) v(out) 5e-6 1e5 2e6
} -result ok

test tones-cmd-2.8 {a tone past what the steps resolve} -body {
    # 20 ns steps resolve 4 samples a period up to ~12 MHz.
    bad_run tones {data too coarse} [case tones.txt] time v(in) v(out) 2e-6 1e5 2e7
} -result ok

test tones-cmd-3.1 {usage errors} -body {
    list [usage_run tones] [usage_run tones [case tones.txt] time v(in) v(out)] \
        [usage_run tones -base [case tones.txt]] [usage_run tones -at [case tones.txt] time v(in) v(out) 2e-6 1e5 2e6]
} -result {ok ok ok ok}

cleanupTests
cleanup_tmp
