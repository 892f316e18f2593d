# helpers.tcl: set-up shared by the tcltest files

package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*

# find the repository from this file's path, never from the current folder
set ::T(root) [file dirname [file dirname [file normalize [info script]]]]
set ::T(meas) [file join $::T(root) meas]
set ::T(cases) [file join $::T(root) tests cases]
set ::T(tclsh) [info nameofexecutable]
set ::T(runs) 0

# Make a fresh temporary folder under TMPDIR, or /tmp. Each test file removes it with
# cleanup_tmp after cleanupTests.
proc make_tmp {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    for {set i 0} {$i < 100} {incr i} {
        set folder [file join $base meas-tests-[pid]-[clock clicks]-$i]
        if {![file exists $folder]} {
            file mkdir $folder
            return $folder
        }
    }
    error "cannot make a temporary folder under $base"
}
set ::T(tmp) [make_tmp]
# tcltest's own makeFile and friends write here, never into the repository or the cwd.
tcltest::configure -tmpdir $::T(tmp)

proc cleanup_tmp {} {
    if {[info exists ::T(tmp)] && [string match */meas-tests-* $::T(tmp)]} {
        file delete -force $::T(tmp)
    }
}

# Return the path of a case file in tests/cases/.
proc case {name} {
    file join $::T(cases) $name
}

# Run `tclsh meas/PROG.tcl ARGS...` from the temporary folder, as a bench does, and return a
# dict of status (exit code), out (stdout) and err (stderr).
proc run {prog args} {
    set stem [file join $::T(tmp) run-[incr ::T(runs)]]
    set here [pwd]
    cd $::T(tmp)
    set status 0
    try {
        exec $::T(tclsh) [file join $::T(meas) $prog.tcl] {*}$args > $stem.out 2> $stem.err
    } trap CHILDSTATUS {msg opts} {
        set status [lindex [dict get $opts -errorcode] 2]
    } finally {
        cd $here
    }
    set result [dict create status $status]
    foreach stream {out err} {
        set f [open $stem.$stream r]
        dict set result $stream [string trimright [read $f]]
        close $f
        file delete $stem.$stream
    }
    return $result
}

# Return the 'name = number' lines of stdout as a dict; any other line is an error.
proc figures {out} {
    set figures [dict create]
    foreach line [split $out \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "stdout line is not a figure: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Return 1 if |A - B| <= TOL.
proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

# Return the first two words of the errorcode that SCRIPT throws, or "no error".
proc errcode {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [lrange [dict get $opts -errorcode] 0 1]
    }
    return "no error"
}

# Run a command and check its exit status and that it printed nothing on stdout. Returns a
# list: the run (see run) and the problems found so far.
proc run_checked {prog status args} {
    set r [run $prog {*}$args]
    set problems {}
    if {[dict get $r status] != $status} {
        lappend problems "exit [dict get $r status]"
    }
    if {[dict get $r out] ne ""} {
        lappend problems "stdout '[dict get $r out]'"
    }
    list $r $problems
}

# A bad-input run: exit 1, nothing on stdout, and stderr holding one line that starts with
# 'PROG: error:' and matches the pattern. Returns "ok" or what was wrong.
proc bad_run {prog pattern args} {
    lassign [run_checked $prog 1 {*}$args] r problems
    set err [dict get $r err]
    if {![string match "$prog: error: *" $err] || [llength [split $err \n]] != 1} {
        lappend problems "stderr '$err'"
    } elseif {![regexp -- $pattern $err]} {
        lappend problems "stderr '$err' does not match '$pattern'"
    }
    expr {[llength $problems] ? [join $problems "; "] : "ok"}
}

# A usage run: exit 2, nothing on stdout, stderr naming the problem and the usage line.
proc usage_run {prog args} {
    lassign [run_checked $prog 2 {*}$args] r problems
    if {![regexp "\nusage: tclsh meas/$prog.tcl " [dict get $r err]]} {
        lappend problems "stderr '[dict get $r err]'"
    }
    expr {[llength $problems] ? [join $problems "; "] : "ok"}
}
