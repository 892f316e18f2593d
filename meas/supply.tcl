# supply.tcl: supply-current probes from a netlist

package require Tcl 8.6

namespace eval supply {}

# Lines of a SPICE text with continuations joined and comments dropped.
proc supply::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        } else {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Subcircuits of a SPICE text, as a dict NAME -> {ports {...} lines {...}}, names in lower case.
proc supply::subckts {text} {
    set found [dict create]
    set name ""
    foreach line [supply::lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set found $name [dict create ports $ports lines {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with found $name {lappend lines $words}
        }
    }
    if {![dict size $found]} {
        error "supply: the netlist holds no subcircuit"
    }
    return $found
}

# Nets and subcircuit of an X line: the words before the first parameter, the last one the
# subcircuit's name.
proc supply::instance {words} {
    set nets {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        lappend nets $word
    }
    list [lrange $nets 0 end-1] [lindex $nets end]
}

# A name that ngspice can take in a vector: no brackets.
proc supply::plain {name} {
    string map {[ _ ] _} $name
}

# The netlist with every instance name made plain, so that its devices' vectors can be named.
proc supply::plain_netlist {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^([xXmMrRcC]\S*)(.*)$} $line -> name rest]} {
            set line "[supply::plain $name]$rest"
        }
        lappend out $line
    }
    join $out \n
}

# Probes of the devices that touch the nets of NETS inside instance PATH of subcircuit CELL, as
# a list of dicts: path (instance path from the top), cell, port (the net touched), kind (nmos,
# pmos, res), other (the device's far net), gate, vectors (to save) and expression, the current
# into the device from that net in ngspice's terms. MOS are read as d g s b, resistors as r0 r1
# b, and subcircuits of the netlist are followed; capacitors and diodes carry no DC and are
# left out.
proc supply::probes {cells cell path nets} {
    set probes {}
    foreach words [dict get $cells $cell lines] {
        set device [supply::plain [lindex $words 0]]
        if {[string index $device 0] ne "x"} continue
        lassign [supply::instance $words] terminals model
        set here $path.$device
        if {[dict exists $cells $model]} {
            # follow a subcircuit with its ports mapped onto these nets
            set inner {}
            foreach port [dict get $cells $model ports] net $terminals {
                if {$net in $nets} {lappend inner $port}
            }
            if {[llength $inner]} {
                foreach probe [supply::probes $cells $model $here $inner] {
                    dict set probe cell $cell
                    lappend probes $probe
                }
            }
            continue
        }
        if {[regexp {^sky130_fd_pr__(?:special_)?([np])fet_} $model -> type]} {
            lassign $terminals d g s b
            set device "@m.$here.m$model"
            set type [expr {$type eq "n" ? 1 : -1}]
            # ngspice's id is the channel current from the higher of drain and source to the
            # lower, for either type, and its vds is the drain's voltage over the source's times
            # the type, so the sign of vds tells which way the current goes (ngspice has no sgn).
            set vds $device\[vds\]
            foreach {end far higher} [list $d $s $type $s $d [expr {-$type}]] {
                if {$end in $nets && $far ni $nets} {
                    set kind [expr {$type > 0 ? "nmos" : "pmos"}]
                    lappend probes [dict create path $here cell $cell port $end kind $kind \
                        other $far gate $g vectors [list $device\[id\] $device\[vds\]] \
                        expression "$device\[id\] * (($higher * $vds gt 0) - ($higher * $vds lt 0))"]
                }
            }
        } elseif {[regexp {^sky130_fd_pr__res_} $model]} {
            lassign $terminals r0 r1
            # ngspice's i of the body runs from r0 to r1
            set vector "@r.$here.rbody\[i\]"
            foreach {end far into} [list $r0 $r1 1 $r1 $r0 -1] {
                if {$end in $nets && $far ni $nets} {
                    lappend probes [dict create path $here cell $cell port $end kind res \
                        other $far gate {} vectors [list $vector] expression "$into * $vector"]
                }
            }
        }
    }
    return $probes
}

# Instances of the top subcircuit TOP in TEXT, as a list of {instance cell nets}.
proc supply::top_instances {text top} {
    set cells [supply::subckts $text]
    if {![dict exists $cells $top]} {
        error "supply: no subcircuit $top"
    }
    set found {}
    foreach words [dict get $cells $top lines] {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} continue
        lassign [supply::instance $words] nets cell
        lappend found [list $name $cell $nets]
    }
    list [dict get $cells $top ports] $found
}
