# fsm.tcl: the calibration FSM's self-checking bench and reset test in Icarus

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

# Compile one bench with the FSM, run it, echo its progress and return the figures it printed.
# A bench that exits non-zero, crashes or lacks a figure of want is an error, never a figure.
proc bench {root dir top source want} {
    set vvp [file join $dir $top.vvp]
    set log [file join $dir $top.log]
    puts "fsm: compile $source"
    flush stdout
    if {[catch {exec iverilog -g2012 -o $vvp -s $top [file join $root rtl dtm_cal.sv] \
            [file join $root $source] 2>@1} message]} {
        error "fsm: iverilog failed on $source: $message"
    }

    puts "fsm: run $top"
    flush stdout
    set pipe [open |[list timeout 600 vvp -n $vvp 2>@1] r]
    set out [open $log w]
    set figures [dict create]
    while {[gets $pipe line] >= 0} {
        puts $out $line
        if {[regexp {^([a-z_]+) = ([0-9]+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            puts "fsm: $line"
            flush stdout
        }
    }
    close $out
    if {[catch {close $pipe} message]} {
        error "fsm: vvp on $top did not finish cleanly ($message), see $log"
    }
    foreach name $want {
        if {![dict exists $figures $name]} {
            error "fsm: $top printed no $name, see $log"
        }
    }
    return $figures
}

proc main {root} {
    # work in the bench's run folder
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "fsm: SIGNOFF_DIR is not set (run this as a command bench: make fsm)"
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir

    set search [bench $root $dir dtm_cal_tb tb/dtm_cal_tb.sv \
        {runs failures done_cycle_offset done_cycle_gain}]
    set reset [bench $root $dir dtm_cal_reset_tb tb/dtm_cal_reset_tb.sv {reset_x_outputs}]

    puts "runs = [dict get $search runs]"
    puts "failures = [dict get $search failures]"
    puts "done_cycle_offset = [dict get $search done_cycle_offset]"
    puts "done_cycle_gain = [dict get $search done_cycle_gain]"
    puts "reset_x_outputs = [dict get $reset reset_x_outputs]"
}

if {[catch {main $root} message]} {
    puts stderr $message
    exit 1
}
