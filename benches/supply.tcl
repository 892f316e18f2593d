# supply.tcl: the power bench's supply current, device by device

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]
source [file join $cmdbench::root meas supply.tcl]

# window of benches/power.sp
set window {from=45u to=55u}

# nets of the top level that are split besides VDD: where the core's current goes to ground,
# and what the DAC draws from the core's outputs
set splits {dtm_core {vss} dtm_dac {outx outy}}

cmdbench::main {
    set dir [cmdbench::env SIGNOFF_DIR]

    # copy the netlist with plain instance names, because ngspice reads a bracket as an index
    set text [cmdbench::slurp [cmdbench::env SIGNOFF_NETLIST]]
    set plain [file join $dir plain_netlist.spice]
    set f [open $plain w]
    puts $f [supply::plain_netlist $text]
    close $f
    set cells [supply::subckts $text]

    # find the leaves of the top level and the ports they have on VDD and on the split nets
    lassign [supply::top_instances [cmdbench::slurp [file join $cmdbench::root spice dtm_top.spice]] dtm_top] \
        top_ports instances
    if {"vdd" ni $top_ports} {
        error "supply: dtm_top has no port VDD"
    }
    set probes {}
    set leaves {}
    foreach entry $instances {
        lassign $entry instance cell nets
        if {![dict exists $cells $cell]} continue
        set ports [dict get $cells $cell ports]
        set wanted [expr {[dict exists $splits $cell] ? [dict get $splits $cell] : {}}]
        set on_vdd {}
        set on_split {}
        foreach port $ports net $nets {
            if {$net eq "vdd"} {lappend on_vdd $port}
            if {$net in $wanted} {lappend on_split $port}
        }
        if {![llength $on_vdd]} continue
        lappend leaves $instance $cell
        foreach {group members} [list vdd $on_vdd split $on_split] {
            if {![llength $members]} continue
            foreach probe [supply::probes $cells $cell xdut.$instance $members] {
                dict set probe group $group
                dict set probe instance $instance
                dict set probe cell $cell
                lappend probes $probe
            }
        }
    }
    if {![llength $probes]} {
        error "supply: no device touches VDD in the netlist"
    }
    puts "supply: [llength $probes] probes in [expr {[llength $leaves] / 2}] instances on VDD"

    # save each device's current and average it over the power bench's window
    set extra {}
    set names {}
    set n 0
    foreach probe $probes {
        foreach vector [dict get $probe vectors] {
            lappend extra ".save $vector"
        }
    }
    lappend extra ".control" "setplot tran1"
    foreach probe $probes {
        set name i_[incr n]
        lappend names $name
        lappend extra "let s_$n = [dict get $probe expression]"
        lappend extra "meas tran $name avg s_$n $window" "print $name"
    }
    lappend extra ".endc"
    set ::env(SIGNOFF_NETLIST) $plain
    set run [cmdbench::run benches/power.sp supply $extra [list total_uw idd_ua {*}$names]]

    # write the table of devices and sum each instance's VDD current
    set table [file join $dir supply.txt]
    set f [open $table w]
    puts $f "instance cell group port kind device other gate current_ua"
    set sums [dict create]
    set n 0
    foreach probe $probes {
        set current [expr {1e6 * [dict get $run i_[incr n]]}]
        dict with probe {
            puts $f [list $instance $cell $group $port $kind [string range $path [string length xdut.$instance.] end] \
                $other [expr {$gate eq "" ? "-" : $gate}] [format %.6g $current]]
            if {$group eq "vdd"} {
                dict set sums $instance [expr {([dict exists $sums $instance] ? [dict get $sums $instance] : 0) + $current}]
            }
        }
    }
    close $f
    puts "supply: device table in $table"

    # report the total, each instance's part and what no device accounts for
    set figures [list total_uw [dict get $run total_uw] idd_ua [dict get $run idd_ua]]
    set counted 0.0
    foreach {instance cell} $leaves {
        set part [expr {[dict exists $sums $instance] ? [dict get $sums $instance] : 0.0}]
        lappend figures ${instance}_ua [format %.6g $part]
        set counted [expr {$counted + $part}]
    }
    lappend figures counted_ua [format %.6g $counted] \
        remainder_ua [format %.6g [expr {[dict get $run idd_ua] - $counted}]]
}
