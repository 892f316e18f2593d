# flow.tcl: dtm_cal through the stock OpenROAD flow

package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]

# Return a value of an ORFS metrics file, or fail with the file's name.
proc metric {file key} {
    if {![file readable $file]} {
        error "flow: no metrics file $file"
    }
    set f [open $file]
    set data [json::json2dict [read $f]]
    close $f
    if {![dict exists $data $key]} {
        error "flow: $file has no $key"
    }
    return [dict get $data $key]
}

proc main {root} {
    # work under the bench's run folder
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "flow: SIGNOFF_DIR is not set (run this as a command bench: make flow)"
    }
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "flow: $name is not set to a folder"
        }
    }
    file delete -force $work
    file mkdir $work

    # Point TMPDIR at /tmp because Yosys's abc hangs where it is long.
    set ::env(TMPDIR) /tmp
    set log [file join $work flow.log]
    puts "flow: make -C $::env(FLOW_HOME) WORK_HOME=$work (log $log)"
    flush stdout
    set command [list make -C $::env(FLOW_HOME) WORK_HOME=$work \
        DESIGN_CONFIG=[file join $root flow config.mk] NUM_CORES=2]
    # stream the flow's output into its log and name each step as it starts
    set pipe [open |[list {*}$command 2>@1] r]
    set out [open $log w]
    set seen {}
    while {[gets $pipe line] >= 0} {
        puts $out $line
        if {[regexp {^Running \S+, stage (\S+)} $line -> step] && $step ni $seen} {
            lappend seen $step
            puts "flow: $step"
            flush stdout
        }
    }
    close $out
    if {[catch {close $pipe} message]} {
        error "flow: make failed, see $log"
    }

    # read the worst slack over both corners and the last route's violations
    set logs [file join $work logs sky130hd dtm_cal base]
    set report [file join $logs 6_report.json]
    set setup [metric $report finish__timing__setup__ws]
    set hold [metric $report finish__timing__hold__ws]
    set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = $violations"
}

if {[catch {main $root} message]} {
    puts stderr $message
    exit 1
}
