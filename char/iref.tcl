# Reference-current tables for the documents

source [file join [file dirname [file normalize [info script]]] record.tcl]

set corners {tt_1v80_27c ss_1v62_0c ff_1v98_85c}

# bench, figure, column, format, unit, corners it runs at
set plan {
    multiply  k_per_v           "K"                        %.3f {/V} all
    startup   offset_trimmed_mv "Offset after trim"        %.2f {mV} all
    bandwidth bw_mhz            "Bandwidth at 85 °C"       %.3f {MHz} ss_1v62_0c
    power     total_uw          "Supply power"             %.1f {µW} all
    gaincal   k_per_v           "K, GAINCAL high"          %.3f {/V} all
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh char/iref.tcl RUNDIR CURRENTS DOC DATASHEET"
    exit 2
}
lassign $argv rundir currents doc datasheet
set currents [split $currents ,]
if {[llength $currents] != 3} {
    puts stderr "iref: give three currents, low, nominal and high"
    exit 2
}
lassign $currents low nominal high

# Figures of BENCH as a dict "CORNER CURRENT" -> figures, CURRENT as a number in A. The gaincal
# bench prints more figures than its printout line holds, so they come from each run's log.
proc figures {bench} {
    set file [file join $::rundir $bench.txt]
    set text [record::text $file]
    set found [dict create]
    set runs [record::runs $text $bench]
    if {$bench eq "gaincal"} {
        set runs [dict create]
        foreach dir [glob -nocomplain -type d -directory [file join $::rundir $bench spec $bench] *] {
            if {![regexp {^([a-z]+_[0-9]v[0-9]+_[0-9]+c)_.*?iref_current_([-+0-9.]+e-[0-9]+|[-+0-9.]+)(_|$)} [file tail $dir] -> corner current]} continue
            dict set runs "$corner iref_current=$current" [record::figures [file join $dir run.log]]
        }
    }
    dict for {where values} $runs {
        if {![regexp {^(\S+) .*iref_current=([-+0-9.eE]+)} $where -> corner current]} continue
        foreach wanted $::currents {
            if {abs($current - $wanted) <= 1e-3 * abs($wanted)} {
                dict set found "$corner $wanted" $values
            }
        }
    }
    return $found
}

# Replace the row of DOC's table that begins with PREFIX; a missing row is an error.
proc replace_row {doc prefix row} {
    set lines [split [record::text $doc] \n]
    set at -1
    foreach line $lines {
        incr at
        if {[string first $prefix $line] == 0} break
    }
    if {[string first $prefix [lindex $lines $at]] != 0} {
        error "record: $doc has no row beginning \"$prefix\""
    }
    set f [open $doc w]
    puts -nonewline $f [join [lreplace $lines $at $at $row] \n]
    close $f
}

# read every bench's printout
set missing 0
set runs [dict create]
set files {}
foreach {bench figure column fmt unit where} $plan {
    set file [file join $rundir $bench.txt]
    lappend files $file
    if {[catch {figures $bench} found]} {
        puts stderr "iref: $found"
        set found [dict create]
    }
    dict set runs $bench $found
}

# Return the value of one figure, or "" where the run left none.
proc value {bench figure corner current} {
    set runs [dict get $::runs $bench]
    if {![dict exists $runs "$corner $current" $figure]} {
        return ""
    }
    dict get $runs "$corner $current" $figure
}

# one line a corner and current
set head "| Corner | IREF |"
set rule "|---|---|"
foreach {bench figure column fmt unit where} $plan {
    append head " $column ($unit) |"
    append rule "---|"
}
set lines [list $head $rule]
foreach corner $corners {
    foreach current $currents {
        set line [format "| %s | %.2f µA |" $corner [expr {1e6 * $current}]]
        foreach {bench figure column fmt unit where} $plan {
            if {$where ne "all" && $where ne $corner} {
                append line " |"
                continue
            }
            set v [value $bench $figure $corner $current]
            if {$v eq ""} {
                append line " not run |"
                incr missing
            } else {
                append line " [format $fmt $v] |"
            }
        }
        lappend lines $line
    }
}

# K's sensitivity to IREF, a central difference over the low and high currents
set sensitivity_lines [list "| Corner | K at [format %.2f [expr {1e6 * $low}]] µA | K at [format %.2f [expr {1e6 * $nominal}]] µA | K at [format %.2f [expr {1e6 * $high}]] µA | Sensitivity (% of K per % of IREF) | Exponent of IREF |" "|---|---|---|---|---|---|"]
set sensitivity_lines [lreplace $sensitivity_lines 0 1 \
    "| Mode | [string range [lindex $sensitivity_lines 0] 2 end]" "|---[lindex $sensitivity_lines 1]"]
set sensitivities [dict create]
set ks {}
set sensitivities_gaincal [dict create]
set ks_gaincal {}
foreach {bench mode} {multiply "GAINCAL low" gaincal "GAINCAL high"} {
    foreach corner $corners {
        set k [lmap current $currents {value $bench k_per_v $corner $current}]
        if {"" in $k} {
            lappend sensitivity_lines "| $mode | $corner | not run | | | | |"
            incr missing
            continue
        }
        lassign $k k_low k_nominal k_high
        set s [expr {(($k_high - $k_low) / $k_nominal) / (($high - $low) / $nominal)}]
        set exponent [expr {log($k_high / $k_low) / log($high / $low)}]
        if {$bench eq "multiply"} {
            lappend ks {*}$k
            dict set sensitivities $corner $s
        } else {
            lappend ks_gaincal {*}$k
            dict set sensitivities_gaincal $corner $s
        }
        lappend sensitivity_lines [format "| %s | %s | %.3f /V | %.3f /V | %.3f /V | %+.2f | %+.2f |" \
            $mode $corner $k_low $k_nominal $k_high $s $exponent]
    }
}

# write the record and the datasheet's rows
if {[catch {record::date $files} date]} {
    set date "no run"
}
set run "`make iref` of $date"
set source "Generated by char/iref.tcl from the runs of $run (`signoff sim signoff/multiplier.toml BENCH --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_85c --samples 0 --at iref_current=$low,$nominal,$high`, bandwidth at ss_1v62_0c with `--at temp=85`, gaincal with `--at soc_reference=0` so that IREF is the ideal source; dtm_core extracted, the other blocks schematic)."
set failed 0
if {[catch {
    record::splice $doc IREF [list $source "" {*}$lines]
    record::splice $doc SENSITIVITY [list "Generated by char/iref.tcl from the same runs." "" {*}$sensitivity_lines]
} message]} {
    puts stderr "iref: $message"
    set failed 1
}
if {[dict size $sensitivities] == [llength $corners]} {
    set values [dict values $sensitivities]
    set typical [dict get $sensitivities tt_1v80_27c]
    set k_tt [value multiply k_per_v tt_1v80_27c $nominal]
    set rows [list \
        "| Gain K with IREF from" \
        [format "| Gain K with IREF from %.1f to %.1f µA | %.2f | %.2f | %.2f | 1/V | three corners; Typ at tt_1v80_27c and %.1f µA | %s, extracted core |" \
            [expr {1e6 * $low}] [expr {1e6 * $high}] [tcl::mathfunc::min {*}$ks] $k_tt [tcl::mathfunc::max {*}$ks] \
            [expr {1e6 * $nominal}] $run] \
        "| Sensitivity of K to IREF" \
        [format "| Sensitivity of K to IREF | %+.2f | %+.2f | %+.2f | %% per %% | central difference over %.1f to %.1f µA, three corners; Typ at tt_1v80_27c | %s, extracted core |" \
            [tcl::mathfunc::min {*}$values] $typical [tcl::mathfunc::max {*}$values] \
            [expr {1e6 * $low}] [expr {1e6 * $high}] $run]]
    if {[dict size $sensitivities_gaincal] == [llength $corners]} {
        set values_gaincal [dict values $sensitivities_gaincal]
        lappend rows "| Sensitivity of K to an ideal IREF, GAINCAL high" \
            [format "| Sensitivity of K to an ideal IREF, GAINCAL high | %+.2f | %+.2f | %+.2f | %% per %% | central difference over %.1f to %.1f µA, three corners; Typ at tt_1v80_27c | %s, extracted core |" \
                [tcl::mathfunc::min {*}$values_gaincal] [dict get $sensitivities_gaincal tt_1v80_27c] \
                [tcl::mathfunc::max {*}$values_gaincal] [expr {1e6 * $low}] [expr {1e6 * $high}] $run]
    } else {
        puts stderr "iref: the GAINCAL row needs K at every corner and current"
        set failed 1
    }
    foreach {prefix row} $rows {
        if {[catch {replace_row $datasheet $prefix $row} message]} {
            puts stderr "iref: $message"
            set failed 1
        }
    }
} else {
    puts stderr "iref: the datasheet's rows need K at every corner and current"
    set failed 1
}
puts "iref: tables written to $doc, $missing figures not run"
exit [expr {$failed || $missing ? 1 : 0}]
