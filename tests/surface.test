# surface.test: meas/surface.tcl as the linearity bench runs it

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test surface-cmd-1.1 {exact surface: K 10 /V, offset 3 mV, error 0} -body {
    set r [run surface [case surface_exact.txt] v(in1) v(in2) v(outd)]
    set f [figures [dict get $r out]]
    list [dict get $r status] [dict get $r err] [dict keys $f] \
        [near [dict get $f k_fit_per_v] 10 1e-5] [near [dict get $f offset_fit_mv] 3 1e-5] \
        [expr {[dict get $f error_pct] < 1e-9}]
} -result {0 {} {k_fit_per_v offset_fit_mv error_pct} 1 1 1}

test surface-cmd-1.2 {-ref takes the reference column off the output} -body {
    # v(out) - v(ref) carries 10*v1*v2 + 3 mV; each is written to 9 digits, so the
    # difference holds ~1e-8 V of rounding: 1e-5 % of 0.4 V covers it.
    set r [run surface -ref v(ref) [case surface_exact.txt] v(in1) v(in2) v(out)]
    set f [figures [dict get $r out]]
    list [dict get $r status] [near [dict get $f k_fit_per_v] 10 1e-5] \
        [near [dict get $f offset_fit_mv] 3 1e-4] [expr {[dict get $f error_pct] < 1e-5}]
} -result {0 1 1 1}

test surface-cmd-1.3 {cubic surface: K 9.764 /V, offset -2 mV, error 0.860303 %} -body {
    set r [run surface [case surface_cubic.txt] v(in1) v(in2) v(outd)]
    set f [figures [dict get $r out]]
    list [dict get $r status] [near [dict get $f k_fit_per_v] 9.764 1e-5] \
        [near [dict get $f offset_fit_mv] -2 1e-5] [near [dict get $f error_pct] 0.860303 1e-5]
} -result {0 1 1 1}

test surface-cmd-1.4 {-fullscale 0.1 V gives four times the error} -body {
    set f [figures [dict get [run surface -fullscale 0.1 [case surface_cubic.txt] v(in1) v(in2) v(outd)] out]]
    near [dict get $f error_pct] [expr {4 * 0.860303}] 1e-4
} -result 1

test surface-cmd-1.5 {column names match regardless of case, options after the file} -body {
    set f [figures [dict get [run surface [case surface_exact.txt] V(IN1) V(IN2) v(out) -ref V(REF)] out]]
    near [dict get $f k_fit_per_v] 10 1e-5
} -result 1

test surface-cmd-2.1 {a grid of two levels is an error, no figure} -body {
    bad_run surface {5 x 2 input levels} [case surface_thin.txt] v(in1) v(in2) v(outd)
} -result ok

test surface-cmd-2.2 {an unknown column is an error, no figure} -body {
    bad_run surface {no column 'vo'} [case surface_exact.txt] v(in1) v(in2) vo
} -result ok

test surface-cmd-2.3 {an output with no product (v1 alone) is an error, no figure} -body {
    bad_run surface {no product} [case surface_exact.txt] v(in1) v(in2) v(in1)
} -result ok

test surface-cmd-2.4 {an output of 1 mV noise fits a tiny K with an error far past any limit} -body {
    # v(ref) is 0.9 V plus up to 1 mV: a fitted |K| of ~1e-3 /V is above the 1 uV floor, so
    # a figure comes out; it must fail the 3 % row by far, never pass it.
    set r [run surface [case surface_exact.txt] v(in1) v(in2) v(ref)]
    set f [figures [dict get $r out]]
    list [dict get $r status] [expr {abs([dict get $f k_fit_per_v]) < 0.01}] \
        [expr {[dict get $f error_pct] > 100}]
} -result {0 1 1}

test surface-cmd-2.5 {a full scale that is not a number or not positive} -body {
    list [bad_run surface {-fullscale 'x' does not parse} -fullscale x [case surface_exact.txt] v(in1) v(in2) v(outd)] \
        [bad_run surface {positive} -fullscale -0.2 [case surface_exact.txt] v(in1) v(in2) v(outd)]
} -result {ok ok}

test surface-cmd-3.1 {wrong argument counts and unknown options are usage errors} -body {
    list [usage_run surface] [usage_run surface [case surface_exact.txt] v(in1) v(in2)] \
        [usage_run surface [case surface_exact.txt] v(in1) v(in2) v(outd) extra] \
        [usage_run surface -fs 0.2 [case surface_exact.txt] v(in1) v(in2) v(outd)] \
        [usage_run surface [case surface_exact.txt] v(in1) v(in2) v(outd) -ref]
} -result {ok ok ok ok ok}

cleanupTests
cleanup_tmp
