# results_table.test: the README's table of results

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $::T(root) signoff results_table.tcl]

# write a table.md of the sign-off tool's form and run the generator on it
proc table_run {body} {
    set file [file join $::T(tmp) table-[incr ::T(runs)].md]
    set f [open $file w]
    puts $f "| about | limit | worst | unit | where | least | greatest | status |"
    puts $f "|---|---|---|---|---|---|---|---|"
    puts -nonewline $f $body
    close $f
    set status [catch {exec $::T(tclsh) $::script $file LABEL 2>@1} out]
    file delete $file
    list $status $out
}

test results-1.1 {each bound of the limit gets the row's unit} -body {
    lassign [table_run "| offset | at least -10, at most 10 | -2.03 | mV | ff | -2.03 | 1 | met |\n"] status out
    list $status [lindex [split $out \n] end]
} -result {0 {| offset | at least -10 mV, at most 10 mV | -2.03 mV | ff | met |}}

test results-1.2 {a row without a limit or unit is kept as it is} -body {
    lassign [table_run "| spur | no limit |  |  |  |  |  | not measured |\n"] status out
    list $status [lindex [split $out \n] end]
} -result {0 {| spur | no limit | — | — | not measured |}}

test results-1.3 {exponents keep their unit after the whole number} -body {
    lassign [table_run "| k | at most 1.5e-3 | 1e-3 | V | tt | 1 | 1 | met |\n"] status out
    lindex [split $out \n] end
} -result {| k | at most 1.5e-3 V | 1e-3 V | tt | met |}

test results-2.1 {a line that is not a row of eight cells fails} -body {
    lassign [table_run "| offset | at most 10 | 1 | mV |\n"] status out
    list $status [string match "*unparsed line*" $out]
} -result {1 1}

test results-2.2 {a table with no rows fails} -body {
    lassign [table_run ""] status out
    list $status [string match "*no rows*" $out]
} -result {1 1}

cleanupTests
cleanup_tmp
