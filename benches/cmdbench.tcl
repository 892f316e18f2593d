# cmdbench.tcl: project decks run inside a command bench

namespace eval cmdbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Return a variable that the sign-off tool sets for a command bench, or fail.
proc cmdbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "cmdbench: $name is not set (run this from a command bench of signoff)"
    }
    return $::env($name)
}

# Return the whole text of a file.
proc cmdbench::slurp {file} {
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

# Run one deck under the tool's header and netlist, with extra lines after its body, and return
# the figures it printed as a dict. A run that exits non-zero, times out, or lacks a figure of
# want is an error, never a figure.
proc cmdbench::run {deck name extra want {timeout 1800}} {
    variable root
    set dir [cmdbench::env SIGNOFF_DIR]
    set header [cmdbench::env SIGNOFF_HEADER]
    set netlist [cmdbench::env SIGNOFF_NETLIST]
    puts "cmdbench: run $name ($deck)"
    flush stdout

    # read the deck, drop its title line, put the project's root where it says $ROOT
    set f [open [file join $root $deck]]
    set body [read $f]
    close $f
    set body [string map [list {$ROOT} $root] [join [lrange [split $body \n] 1 end] \n]]

    # Link each co-simulation file into the run's folder under a lowercase name, because
    # ngspice lowercases a model's quoted parameters and a path with capitals is then not found.
    set n 0
    foreach {-> target} [regexp -all -inline {sim_args=\["([^"]+)"\]} $body] {
        set link [string tolower "cosim_${name}_[incr n]"]
        file delete [file join $dir $link]
        file link -symbolic [file join $dir $link] $target
        set body [string map [list "\"$target\"" "\"./$link\""] $body]
    }

    # cut the deck's .end, which would hide the added lines, and end again after them
    regsub -line -nocase {^\.end\s*$} $body {} body
    set deck_file [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set f [open $deck_file w]
    puts $f "* $name: $deck run by a command bench (benches/cmdbench.tcl)"
    puts $f ".include $header"
    puts $f ".include $netlist"
    puts $f $body
    puts $f [join $extra \n]
    puts $f ".end"
    close $f

    # run ngspice in batch in the run's folder, where the deck's own files go, and collect
    # the figures
    set command [list timeout $timeout ngspice -b $deck_file -o $log]
    set here [pwd]
    cd $dir
    set failed [catch {exec {*}$command >/dev/null 2>@1} message]
    cd $here
    if {$failed} {
        error "cmdbench: ngspice on $name failed ([string trim $message]); see $log"
    }
    set figures [cmdbench::figures $log]
    foreach figure $want {
        if {![dict exists $figures $figure]} {
            error "cmdbench: run $name printed no $figure; see $log"
        }
    }
    return $figures
}

# Return the figures that an ngspice log printed as "name = number" (meas, print, echo).
# A later line of the same name wins.
proc cmdbench::figures {log} {
    set figures [dict create]
    set f [open $log]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $f
    return $figures
}

# Run a command bench's script and print its figures as "name = number", or print the error
# and exit 1.
proc cmdbench::main {script} {
    if {[catch {uplevel #0 $script} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    exit 0
}
