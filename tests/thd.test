# thd.test: meas/thd.tcl as the THD bench runs it

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# sine.txt, v(out): 100 mV fundamental at 10 kHz; 1 mV 2nd, 0.5 mV 3rd, 0.2 mV 5th,
# 0.3 mV 11th. THD to the 9th: 1.135782 %; to the 11th: 1.174734 %. Steps of 0.4 us mean
# (0.12 to 0.68 us): the linear resampling loses ~(w*h)^2/12 of each component, 5e-5 of the
# fundamental and up to ~1e-3 of the 5th, so the THD is held to 0.2 % of itself and the
# fundamental to 0.01 %.

test thd-cmd-1.1 {known harmonics: THD 1.135782 % to the 9th (default)} -body {
    set r [run thd [case sine.txt] time v(out) 1e4 50e-6]
    set f [figures [dict get $r out]]
    list [dict get $r status] [dict get $r err] [dict keys $f] \
        [near [dict get $f fund_mv] 100 0.01] [near [dict get $f thd_pct] 1.135782 0.0023]
} -result {0 {} {fund_mv thd_pct} 1 1}

test thd-cmd-1.2 {NHARM 11 counts the 11th: THD 1.174734 %} -body {
    set f [figures [dict get [run thd [case sine.txt] time v(out) 10000 5e-5 11] out]]
    near [dict get $f thd_pct] 1.174734 0.0023
} -result 1

test thd-cmd-1.3 {a pure sine: THD under 0.01 %, fundamental 200 mV} -body {
    set f [figures [dict get [run thd [case sine.txt] time v(pure) 1e4 50e-6] out]]
    list [near [dict get $f fund_mv] 200 0.02] [expr {[dict get $f thd_pct] < 0.01}]
} -result {1 1}

test thd-cmd-1.4 {NHARM 2 counts the 2nd alone: 1 %} -body {
    set f [figures [dict get [run thd [case sine.txt] time v(out) 1e4 50e-6 2] out]]
    near [dict get $f thd_pct] 1.0 0.002
} -result 1

test thd-cmd-2.1 {a sine with no fundamental: absent, an error} -body {
    bad_run thd {fundamental at 10000 Hz absent} [case sine.txt] time v(nofund) 1e4 50e-6
} -result ok

test thd-cmd-2.2 {a flat output: absent, an error} -body {
    bad_run thd {fundamental at 10000 Hz absent} [case sine.txt] time v(flat) 1e4 50e-6
} -result ok

test thd-cmd-2.3 {a wrong F0 on a pure sine gives a THD far past any limit, never a small one} -body {
    # 7 kHz asked of a 10 kHz sine: the 7 kHz bin holds leakage (~27 mV), above the
    # -40 dB floor, so a figure comes out; its THD must be large.
    set r [run thd [case sine.txt] time v(pure) 7e3 50e-6]
    list [dict get $r status] [expr {[dict get [figures [dict get $r out]] thd_pct] > 50}]
} -result {0 1}

test thd-cmd-2.4 {a window start past the data, or less than a period left} -body {
    list [bad_run thd {lies outside the data} [case sine.txt] time v(out) 1e4 1e-3] \
        [bad_run thd {at least one is needed} [case sine.txt] time v(out) 1e4 3.3e-4]
} -result {ok ok}

test thd-cmd-2.5 {steps too coarse for the harmonics asked} -body {
    # 0.68 us steps resolve 4 samples a period up to ~370 kHz: the 40th harmonic is past it.
    bad_run thd {data too coarse} [case sine.txt] time v(out) 1e4 50e-6 40
} -result ok

test thd-cmd-2.6 {F0, TSTART and NHARM that are not numbers} -body {
    list [bad_run thd {F0 'ten' does not parse} [case sine.txt] time v(out) ten 50e-6] \
        [bad_run thd {TSTART 'nan' is 'nan'|TSTART is 'nan'} [case sine.txt] time v(out) 1e4 nan] \
        [bad_run thd {NHARM must be an integer} [case sine.txt] time v(out) 1e4 50e-6 9.5] \
        [bad_run thd {harmonics must be an integer of 2 or more} [case sine.txt] time v(out) 1e4 50e-6 1] \
        [bad_run thd {F0 must be a positive} [case sine.txt] time v(out) 0 50e-6]
} -result {ok ok ok ok ok}

test thd-cmd-2.7 {time that goes back (two runs in one file) is an error} -body {
    bad_run thd {time column decreases} [case bad_time.txt] time v(out) 1e5 0
} -result ok

test thd-cmd-3.1 {usage errors} -body {
    list [usage_run thd] [usage_run thd [case sine.txt] time v(out) 1e4] \
        [usage_run thd [case sine.txt] time v(out) 1e4 50e-6 9 extra] \
        [usage_run thd -n 9 [case sine.txt] time v(out) 1e4 50e-6]
} -result {ok ok ok ok}

cleanupTests
cleanup_tmp
