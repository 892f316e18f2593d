# Supply-current tables for the documents

source [file join [file dirname [file normalize [info script]]] record.tcl]

set corner tt_1v80_27c
set command "signoff sim char/supply.toml supply --corner $corner --samples 0"

# Parts of the table, in order: cell, group (vdd, or split for a current inside the cell's
# VDD share), kind, far net, gate net (each a list of patterns; "=" for the gate means a diode),
# then block, part and reason. The first rule that matches a device takes it.
set rules {
    {dtm_bias vdd res * *} dtm_bias "VREF string (upper half)"
        "sets VREF at VDD/2, the lower half is in dtm_rnet"
    {dtm_bias vdd pmos pb *} dtm_bias "PB diode"
        "carries a copy of IREF and sets PB for the pFET branches"
    {dtm_bias vdd pmos {vg t y} *} dtm_bias "VG generator (VG, T, Y)"
        "sets VG, the squarers' gate bias at Vov0, with its temperature slope"
    {dtm_bias vdd pmos {nrp nb} *} dtm_bias "NB replica (NRP, NB)"
        "a replica squarer half whose current the core's sinks copy through NB"
    {dtm_bias vdd pmos nbd *} dtm_bias "NBD branch"
        "biases the DAC's units from the replica, so that the LSB tracks the squarers"
    {dtm_core vdd pmos {outx outy} =} dtm_core "diode loads"
        "set the core's gain and carry the sinks' current with the direct halves"
    {dtm_core vdd pmos {nma nmb} =} dtm_core "mirror diodes"
        "carry the squarer halves that are copied"
    {dtm_core vdd pmos {outx outy} {nma nmb}} dtm_core "mirror copies"
        "copy those halves to the other node for the cross-sum"
    {dtm_core split nmos * {ga* gb*}} dtm_core "of which: squarers to VSS"
        "the multiplying devices, eight halves at Vov0"
    {dtm_core split nmos * nb} dtm_core "of which: sinks to VSS"
        "add a fixed current to each load, which sets the load's gm and so K"
    {dtm_dac split nmos * *} dtm_core "of which: DAC units from OUTX and OUTY"
        "the trim current, drawn through the core's loads"
    {dtm_dac vdd * * *} dtm_dac "bit inverters"
        "leakage only, static after DONE"
    {dtm_ota vdd pmos {s1 s2} *} dtm_ota "tails of the two pairs"
        "set the pairs' gm and so the loop's bandwidth"
    {dtm_ota vdd pmos vout *} dtm_ota "second stage"
        "class-AB idle current that drives 2 pF and the feedback divider"
    {dtm_ota vdd pmos pd *} dtm_ota "second stage's bias"
        "a one-finger copy of the load mirror that sets the second stage's idle current"
    {dtm_comp vdd * * *} dtm_comp "StrongARM and latch"
        "leakage only, the clock gate holds CLKC low after DONE"
    {dtm_gtest vdd * * *} dtm_gtest "level generator and I_R"
        "leakage only, off with GEN low after DONE in both modes"
    {sky130_fd_sc_hd__buf_1 vdd * * *} "kit cells" "21 buffers"
        "leakage only, static after DONE"
    {sky130_fd_sc_hd__dlclkp_1 vdd * * *} "kit cells" "clock gate"
        "its clock input and latch follow the running clock"
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/supply.tcl RUNDIR RECORD DATASHEET"
    exit 2
}
lassign $argv rundir record_doc datasheet

# Does VALUE match one of PATTERNS?
proc matches {patterns value} {
    foreach pattern $patterns {
        if {[string match $pattern $value]} {return 1}
    }
    return 0
}

# A current in µA as the table shows it.
proc microamps {value} {
    if {abs($value) < 0.0005} {
        return "< 0.001"
    }
    format %.3f $value
}

# read the printout and the device table of the run
set printout [file join $rundir supply.txt]
set table [file join $rundir run spec supply $corner supply.txt]
if {[catch {
    set text [record::text $printout]
    if {![regexp -line {^signoff sim exit status 0$} $text]} {
        error "$printout does not end with exit status 0"
    }
    set run [dict get [record::runs $text supply] $corner]

    # take the figures from the run's log too: the printout line holds only the first thirty
    set run [dict merge $run [record::figures [file join $rundir run spec supply $corner command.log]]]
    set devices [lrange [split [string trim [record::text $table]] \n] 1 end]
} message]} {
    puts stderr "supply: $message"
    exit 1
}
foreach name {total_uw idd_ua counted_ua remainder_ua} {
    if {![dict exists $run $name]} {
        puts stderr "supply: the run printed no $name"
        exit 1
    }
}

# sum each device into its part; a device no rule takes gets a part of its own cell
set parts {}
set sums [dict create]
set reasons [dict create]
set orders [dict create]
set rows {}
foreach line $devices {
    lassign $line instance cell group port kind device other gate current
    # give the ground side as the current to VSS
    if {$port eq "vss"} {
        set current [expr {-$current}]
    }
    set key ""
    set order 0
    foreach {match block part reason} $rules {
        incr order
        lassign $match m_cell m_group m_kind m_other m_gate
        if {[matches $m_cell $cell] && [matches $m_group $group] && [matches $m_kind $kind]
                && [matches $m_other $other] && ($m_gate eq "=" ? $gate eq $other : [matches $m_gate $gate])} {
            set key [list $block $part]
            dict set reasons $key $reason
            dict set orders $key $order
            break
        }
    }
    if {$key eq ""} {
        set key [list $cell "other devices on [string toupper $port]"]
        dict set reasons $key "not yet named in char/supply.tcl"
        dict set orders $key 1000
    }
    if {$key ni $parts} {lappend parts $key}
    dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0) + $current}]
    lappend rows [format "| %s | %s | %s | %s | %s | %s | %s | %.4g |" $instance $cell $device $kind \
        [string toupper $port] $other [expr {$gate eq "-" ? "" : $gate}] $current]
}

# order the parts as the rules do, with each block's total first
set parts [lsort -command {apply {{a b} {expr {[dict get $::orders $a] - [dict get $::orders $b]}}}} $parts]
set blocks {}
foreach key $parts {
    set block [lindex $key 0]
    if {$block ni $blocks} {lappend blocks $block}
}
set lines {}
foreach block $blocks {
    set total 0.0
    foreach key $parts {
        if {[lindex $key 0] eq $block && ![string match "of which*" [lindex $key 1]]} {
            set total [expr {$total + [dict get $sums $key]}]
        }
    }
    lappend lines "| **$block** | | **[microamps $total]** | |"
    foreach key $parts {
        if {[lindex $key 0] ne $block} continue
        lappend lines "| | [lindex $key 1] | [microamps [dict get $sums $key]] | [dict get $reasons $key] |"
    }
}
lappend lines "| Sum of the devices | | [microamps [dict get $run counted_ua]] | |"
lappend lines "| Remainder | | [microamps [dict get $run remainder_ua]] | capacitors and junctions, the total less the sum |"
lappend lines [format "| **Total from VDD** | | **%s** | %.1f µW, the power bench's figure |" [microamps [dict get $run idd_ua]] [dict get $run total_uw]]

# write the tables with the run they came from
set date [record::date [list $printout]]
set source "Generated by char/supply.tcl from the run of `make supply` of $date (`$command`, dtm_core extracted, the other blocks schematic), averaged over 45-55 µs after DONE with the inputs at common mode and the clock running."
set head [list "| Block | Part | Current (µA) | Why it is needed |" "|---|---|---|---|"]
set failed 0
foreach {doc name body} [list \
        $datasheet SUPPLY [list $source "" {*}$head {*}$lines] \
        $record_doc SUPPLY [list $source "" {*}$head {*}$lines] \
        $record_doc DEVICES [list "Generated by char/supply.tcl from the same run." "" \
            "| Instance | Cell | Device | Kind | Net | Far net | Gate | Current (µA) |" \
            "|---|---|---|---|---|---|---|---|" {*}$rows]] {
    if {[catch {record::splice $doc $name $body} message]} {
        puts stderr "supply: $message"
        set failed 1
    }
}
puts "supply: [llength $parts] parts of [llength $devices] devices written to $record_doc and $datasheet"
exit $failed
