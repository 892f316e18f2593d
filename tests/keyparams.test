# keyparams.test: the key-parameter table

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $::T(root) signoff keyparams.tcl]
set rows {k_corners k_mismatch linearity_error thd bandwidth k_temperature offset_trimmed
    offset_trimmed_mismatch offset_untrimmed done_cycles offset_drift offset_drift_mismatch
    trim_span_low trim_span_high trim_dnl amp_phase_margin power dynamic_range
    k_gaincal k_gaincal_mismatch k_temperature_gaincal offset_trimmed_gaincal done_cycles_gaincal}

# write a values.csv with every row at tt and ss, and a document with the markers
proc keyparams_run {extra {skip ""}} {
    set csv [file join $::T(tmp) values-[incr ::T(runs)].csv]
    set doc [file join $::T(tmp) doc-$::T(runs).md]
    set f [open $csv w]
    puts $f "row,where,value,unit,netlist"
    foreach row $::rows {
        if {$row eq $skip} continue
        puts $f "$row,tt_1v80_27c,2,mV,schematic"
        puts $f "$row,ss_1v62_0c,-3,mV,schematic"
    }
    puts -nonewline $f $extra
    close $f
    set f [open $doc w]
    puts $f "# doc\n\n<!-- KEYPARAMS: here -->\nold\n<!-- /KEYPARAMS -->\ntail"
    close $f
    set status [catch {exec $::T(tclsh) $::script $csv RUN VIEW $doc 2>@1} out]
    set f [open $doc]
    set text [read $f]
    close $f
    file delete $csv $doc
    list $status $out $text
}

test keyparams-1.1 {min, typical at tt and max, the view in every row} -body {
    lassign [keyparams_run ""] status out text
    list $status [regexp {\n\| Gain K \| -3 \| 2 \| 2 \| 1/V \| [^|]+ \| VIEW \|\n} $text] \
        [string match "*\ntail*" $text] [string match "*old*" $text]
} -result {0 1 1 0}

test keyparams-1.2 {a parameter with a view of its own shows it in place of the run's} -body {
    lassign [keyparams_run ""] status out text
    list $status [regexp {\n\| Input dynamic range \|[^\n]*\| model, noise on the extracted core \|\n} $text] \
        [regexp {\n\| Supply power \|[^\n]*\| VIEW \|\n} $text]
} -result {0 1 1}

test keyparams-2.1 {a row missing from the run fails} -body {
    lassign [keyparams_run "" thd] status out text
    list $status [string match "*no row thd*" $out]
} -result {1 1}

test keyparams-2.2 {a value that is not a number fails} -body {
    lassign [keyparams_run "thd,ff_1v98_85c,nan,%,schematic\n"] status out text
    list $status [string match "*not a number*" $out]
} -result {1 1}

cleanupTests
cleanup_tmp
