# Mismatch table for the documents

set here [file dirname [file normalize [info script]]]
source [file join $here record.tcl]
source [file join [file dirname $here] meas meas.tcl]

# the figures of a gaincal run at a corner the k_gaincal_mismatch row does not sample
set gaincal_items {
        {k_per_v k_gaincal 1/V}
        {offset_trimmed_mv offset_trimmed_gaincal mV}
        {test_step_mv {} mV}
        {test_gap_mv {} mV}
        {gate_gap_mv {} mV}
        {gtrim_code {} {}}
}

# run, bench, corner, log of one sample (under RUNDIR/RUN/spec/BENCH/CORNER_sample_N), then
# figure, row over the samples (empty: none), unit
set plan {
    startup startup tt_1v80_27c run.log {
        {offset_trimmed_mv offset_trimmed_mismatch mV}
        {offset_untrimmed_mv offset_untrimmed mV}
        {gate_gap_mv gate_gap_mismatch mV}
        {done_cycles {} cycles}
        {trim_code {} {}}
    }
    startup_ss startup ss_1v62_0c run.log {
        {offset_trimmed_mv offset_trimmed_ss mV}
        {offset_untrimmed_mv offset_untrimmed mV}
        {gate_gap_mv gate_gap_mismatch mV}
        {trim_code {} {}}
    }
    startup_ff startup ff_1v98_85c run.log {
        {offset_trimmed_mv offset_trimmed_mismatch mV}
        {offset_untrimmed_mv offset_untrimmed mV}
        {gate_gap_mv gate_gap_mismatch mV}
        {trim_code {} {}}
    }
    multiply multiply tt_1v80_27c run.log {
        {k_per_v k_mismatch 1/V}
    }
    gaincal gaincal tt_1v80_27c run.log {
        {k_per_v k_gaincal_mismatch 1/V}
        {offset_trimmed_mv offset_trimmed_gaincal mV}
        {test_step_mv {} mV}
        {test_gap_mv {} mV}
        {gate_gap_mv {} mV}
        {gtrim_code {} {}}
        {done_cycles {} cycles}
    }
    gaincal_ss gaincal ss_1v62_0c run.log GAINCAL_ITEMS
    gaincal_ff gaincal ff_1v98_85c run.log GAINCAL_ITEMS
    hold hold ff_1v98_85c command.log {
        {drift_mv offset_drift_mismatch mV}
        {drift_nominal_mv {} mV}
        {drift_stress_mv {} mV}
        {k_end_stress_per_v {} 1/V}
    }
}

set plan [string map [list GAINCAL_ITEMS [list $gaincal_items]] $plan]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/mismatch.tcl RUNDIR DOC"
    exit 2
}
lassign $argv rundir doc

proc fmt {v} { format %.4g $v }

set lines {}
set notes {}
set files {}
set failed 0
foreach {run bench corner logname items} $plan {
    set printout [file join $rundir $run.txt]
    lappend files $printout
    if {[catch {record::text $printout} text]} {
        lappend notes "The $bench run at $corner left no printout ($printout): not run."
        incr failed
        continue
    }
    set rows [record::rows $text]

    # samples: the count the tool printed with the row, else every sample folder
    set folders [glob -nocomplain -directory [file join $rundir $run spec $bench] ${corner}_sample_*]
    set count [llength $folders]
    if {[regexp -line "^row \\w+, .* at $corner sample \\d+; (\\d+) values from" $text -> n]} {
        set count [expr {max($count, $n)}]
    }
    if {$count == 0} {
        lappend notes "The $bench run at $corner has no sample: not run."
        incr failed
        continue
    }

    # each sample's figures; a sample without one is failed, never dropped
    set values [dict create]
    set missing [dict create]
    for {set s 1} {$s <= $count} {incr s} {
        set log [file join $rundir $run spec $bench ${corner}_sample_$s $logname]
        set figures [expr {[file exists $log] ? [record::figures $log] : {}}]
        foreach item $items {
            set figure [lindex $item 0]
            if {[dict exists $figures $figure]} {
                dict lappend values $figure [list $s [dict get $figures $figure]]
            } else {
                dict lappend missing $figure $s
            }
        }
    }

    foreach item $items {
        lassign $item figure row unit
        set u [expr {$unit eq "" ? "" : " $unit"}]
        set pairs [expr {[dict exists $values $figure] ? [dict get $values $figure] : {}}]
        set verdict [expr {$row eq "" ? "no row over the samples" : "row $row: not printed"}]
        foreach key [dict keys $rows "$row $corner sample *"] {
            lassign [dict get $rows $key] status netlist value unit_printed limit
            set verdict [expr {$limit eq "no limit" ? "$row: reported" : "$row ($limit): $status"}]
        }
        if {[dict exists $missing $figure]} {
            set gone [dict get $missing $figure]
            lappend notes "$bench at $corner, $figure: samples [join $gone {, }] left no figure (failed runs)."
            incr failed
        }
        if {[llength $pairs] < 2} {
            lappend lines "| $figure | $bench, $corner | [llength $pairs] | — | — | — | — | — | $verdict |"
            continue
        }
        set spread [meas::spread [lmap p $pairs {lindex $p 1}] $figure]
        set worst [dict get $spread worst]
        set at [lindex [lsearch -inline -exact -real -index 1 $pairs $worst] 0]
        lappend lines [format "| %s | %s, %s | %d | %s | %s | %s | %s | %s (sample %s) | %s |" \
            $figure $bench $corner [dict get $spread n] [fmt [dict get $spread mean]]$u \
            [fmt [dict get $spread sigma]]$u [fmt [dict get $spread min]]$u \
            [fmt [dict get $spread max]]$u [fmt $worst]$u $at $verdict]
    }
}

# the table, its source and any failed sample
if {[catch {record::date $files} date]} {
    set date "no run"
}
set table [list \
    "Generated by char/mismatch.tcl from the runs of `make mismatch` of $date (`signoff sim signoff/multiplier.toml BENCH --corner CORNER --samples 100`, gaincal with `--samples 50`; dtm_core extracted, the other blocks schematic). Sigma is the sample standard deviation; worst is the value of largest magnitude." \
    "" \
    "| Figure | Bench, corner | Samples | Mean | Sigma | Least | Greatest | Worst | Row over the samples |" \
    "|---|---|---|---|---|---|---|---|---|" {*}$lines]
if {[llength $notes]} {
    lappend table "" {*}$notes
} else {
    lappend table "" "Every sample of every run left every figure."
}
if {[catch {record::splice $doc MISMATCH $table} msg]} {
    puts stderr "mismatch: $msg"
    exit 1
}
puts "mismatch: [llength $lines] figures written to $doc, $failed failed"
exit [expr {$failed ? 1 : 0}]
