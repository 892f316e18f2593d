# am.test: meas/am.tcl as the modulator bench runs it

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# am.txt, FC 1 MHz, FM 50 kHz, FMAX 3 MHz: sidebands of 200 and 190 mV, spurs of 10 mV at
# 2 MHz and 5 mV at 1.15 MHz (the other way round in vo_swapped), 3 mV at FC, 2 mV at
# FC-3FM, 1 mV at 2FM. Steps of 15 ns mean (4.5 to 25.5 ns): the linear resampling loses
# ~1.5*(w*h)^2/12 of a line (the 1.5 is the steps' spread), 0.11 % at the sidebands and
# 0.44 % at 2 MHz, so a line's dBc moves by 0.03 dB at most. The interpolation error of the
# sidebands also lands on every line, ~5 uV rms and 11 uV at most on the empty ones. A dBc
# figure is held to 0.05 dB plus 15 uV against its own line (0.06 dB at 10 mV, 0.18 dB at
# 1 mV), and sideband_mv to 0.2 %.
set ::ARGS {1e6 5e4 3e6}
set ::NAMES {sideband_mv spur_dbc spur_khz carrier_dbc second_dbc low3_dbc high3_dbc twofm_dbc}

proc dbc {mv} {
    expr {20.0 * log10($mv / 195.0)}
}
proc tol_db {mv} {
    expr {0.05 + 20.0 * log10(1.0 + 15e-3 / $mv)}
}

# Run the command and compare each figure with the line (mV) that makes it.
proc check_am {column tstart spur_khz spur second high3} {
    set r [run am [case am.txt] time $column $tstart {*}$::ARGS]
    set f [figures [dict get $r out]]
    set ok [list [near [dict get $f sideband_mv] 195.0 0.39] \
        [expr {[dict get $f spur_khz] == $spur_khz}]]
    foreach {name mv} [list spur $spur carrier 3.0 second $second low3 2.0 high3 $high3 \
            twofm 1.0] {
        lappend ok [near [dict get $f ${name}_dbc] [dbc $mv] [tol_db $mv]]
    }
    list [dict get $r status] [dict get $r err] [expr {[dict keys $f] eq $::NAMES}] $ok
}

test am-cmd-0.1 {the known answers} -body {
    lmap mv {10 5 3 2 1} {format %.3f [dbc $mv]}
} -result {-25.801 -31.821 -36.258 -39.780 -45.801}

test am-cmd-1.1 {the 2 MHz spur the larger: spur_khz 2000} -body {
    check_am vo 10e-6 2000 10.0 10.0 5.0
} -result {0 {} 1 {1 1 1 1 1 1 1 1}}

test am-cmd-1.2 {the 1.15 MHz spur the larger: spur_khz 1150} -body {
    check_am vo_swapped 10e-6 1150 10.0 5.0 10.0
} -result {0 {} 1 {1 1 1 1 1 1 1 1}}

test am-cmd-2.1 {2.5 periods after TSTART: the 2 whole ones give the same answers} -body {
    list [check_am vo 0 2000 10.0 10.0 5.0] [check_am vo_swapped 0 1150 10.0 5.0 10.0]
} -result {{0 {} 1 {1 1 1 1 1 1 1 1}} {0 {} 1 {1 1 1 1 1 1 1 1}}}

test am-cmd-2.2 {less than one period after TSTART, or a start past the data} -body {
    list [bad_run am {at least one is needed} [case am.txt] time vo 35e-6 {*}$::ARGS] \
        [bad_run am {lies outside the data} [case am.txt] time vo 60e-6 {*}$::ARGS]
} -result {ok ok}

test am-cmd-2.3 {a flat output: the sidebands are absent} -body {
    bad_run am {sideband at 950 kHz absent} [case am.txt] time vo_flat 10e-6 {*}$::ARGS
} -result ok

test am-cmd-2.4 {a missing column is named} -body {
    list [bad_run am {no column 'vout'} [case am.txt] time vout 10e-6 {*}$::ARGS] \
        [bad_run am {no column 'tim'} [case am.txt] tim vo 10e-6 {*}$::ARGS]
} -result {ok ok}

test am-cmd-2.5 {FC off the FM grid, or too low for FC-3FM} -body {
    list [bad_run am {FC 1010000 Hz is not an integer multiple of FM 50000 Hz} \
            [case am.txt] time vo 10e-6 1.01e6 5e4 3e6] \
        [bad_run am {FC 150000 Hz must be at least 4 FM} [case am.txt] time vo 10e-6 1.5e5 5e4 3e6]
} -result {ok ok}

test am-cmd-2.6 {FMAX below FC+FM or below 2 FC} -body {
    list [bad_run am {FC\+FM 1050000 Hz lies above FMAX 1000000 Hz} \
            [case am.txt] time vo 10e-6 1e6 5e4 1e6] \
        [bad_run am {2 FC 2000000 Hz lies above FMAX 1950000 Hz} \
            [case am.txt] time vo 10e-6 1e6 5e4 1.95e6]
} -result {ok ok}

test am-cmd-2.7 {frequencies and TSTART that are not positive numbers} -body {
    list [bad_run am {FM must be a positive number} [case am.txt] time vo 10e-6 1e6 0 3e6] \
        [bad_run am {FC 'one' does not parse} [case am.txt] time vo 10e-6 one 5e4 3e6] \
        [bad_run am {FMAX is 'inf'} [case am.txt] time vo 10e-6 1e6 5e4 inf] \
        [bad_run am {TSTART 'x' does not parse} [case am.txt] time vo x {*}$::ARGS]
} -result {ok ok ok ok}

test am-cmd-2.8 {an FMAX past what the steps resolve} -body {
    # 25.5 ns steps resolve 4 samples a period up to ~9.8 MHz.
    bad_run am {data too coarse} [case am.txt] time vo 10e-6 1e6 5e4 2e7
} -result ok

test am-cmd-3.1 {usage errors} -body {
    list [usage_run am] [usage_run am [case am.txt] time vo 10e-6 1e6 5e4] \
        [usage_run am [case am.txt] time vo 10e-6 1e6 5e4 3e6 4e6] \
        [usage_run am -n [case am.txt] time vo 10e-6 {*}$::ARGS]
} -result {ok ok ok ok}

cleanupTests
cleanup_tmp
