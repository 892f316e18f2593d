# cmdbench.tcl -- running a project deck inside a command bench of the sign-off tool.
#
# A command bench (hold, ktemp) runs one of the plain decks in benches/ more than once, with
# lines added (a stress device, another temperature). The tool gives it, in the environment,
# SIGNOFF_HEADER (models, corner, temperature, seed, vdd) and SIGNOFF_NETLIST (the leaf cells
# and the kit cells that the bench lists), and a folder of its own, SIGNOFF_DIR. Each run here
# writes DIR/NAME.sp = title, header, netlist, the deck's body (its title line dropped, $ROOT
# replaced by the project's root), then the added lines; runs ngspice in batch in DIR, and
# returns the figures the run printed as "name = number". A run that exits non-zero, times
# out, or prints none of the figures asked for is an error: never a figure.

namespace eval cmdbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc cmdbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "cmdbench: $name is not set (run this from a command bench of signoff)"
    }
    return $::env($name)
}

# Write and run one deck. deck: path under the project root; name: the run's name;
# extra: lines put after the deck's body (whose .end is cut) and before a new .end;
# want: the figure names that must appear. Returns a dict name -> value of every figure.
proc cmdbench::run {deck name extra want {timeout 1800}} {
    variable root
    set dir [cmdbench::env SIGNOFF_DIR]
    set header [cmdbench::env SIGNOFF_HEADER]
    set netlist [cmdbench::env SIGNOFF_NETLIST]
    set f [open [file join $root $deck]]
    set body [read $f]
    close $f
    # drop the title line; put the project's root where the deck says $ROOT
    set body [string map [list {$ROOT} $root] [join [lrange [split $body \n] 1 end] \n]]
    # the deck's .end would hide added lines: cut it, add them, end again
    regsub -line -nocase {^\.end\s*$} $body {} body
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set f [open $sp w]
    puts $f "* $name: $deck run by a command bench (benches/cmdbench.tcl)"
    puts $f ".include $header"
    puts $f ".include $netlist"
    puts $f $body
    puts $f [join $extra \n]
    puts $f ".end"
    close $f
    set cmd [list timeout $timeout ngspice -b $sp -o $log]
    if {[catch {exec {*}$cmd >/dev/null 2>@1} msg opts]} {
        error "cmdbench: ngspice on $name failed ([string trim $msg]); see $log"
    }
    set figures [cmdbench::figures $log]
    foreach w $want {
        if {![dict exists $figures $w]} {
            error "cmdbench: run $name printed no $w; see $log"
        }
    }
    return $figures
}

# The figures an ngspice log printed as "name = number" (meas, print, echo), as a dict; a later
# line of the same name wins.
proc cmdbench::figures {log} {
    set figures [dict create]
    set f [open $log]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]
            && [string is double -strict $v]} {
            dict set figures $k $v
        }
    }
    close $f
    return $figures
}

# The main body of a command bench: run script, print its figures as "name = number", exit 1
# with the message on any error.
proc cmdbench::main {script} {
    if {[catch {uplevel #0 $script} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {k v} $figures {
        puts "$k = $v"
    }
    exit 0
}
