# all.tcl: the tcltest suite of meas/

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
# Seconds a test file may take (the whole suite takes a few).
set timeout_s 120

# take the test files named by the arguments, or every *.test
set patterns [expr {[llength $argv] ? $argv : {*.test}}]
set files {}
foreach pattern $patterns {
    lappend files {*}[glob -nocomplain -directory $here -types f $pattern]
}
set files [lsort -unique $files]

# run every file in a folder of its own, removed at the end
set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set rundir [file join $base meas-all-[pid]-[clock clicks]]
file mkdir $rundir
# The test files make their temporary folders here too; all of it goes at the end.
set env(TMPDIR) $rundir

# Run one test file in its own tclsh and return {status output timedout}.
proc run_file {file} {
    global tclsh timeout_s rundir
    set here [pwd]
    cd $rundir
    set ch [open |[list $tclsh $file 2>@1] r]
    cd $here
    fconfigure $ch -blocking 0 -translation auto
    set ::chout($ch) ""
    set ::chdone($ch) 0
    fileevent $ch readable [list apply {{ch} {
        append ::chout($ch) [read $ch]
        if {[eof $ch]} {set ::chdone($ch) 1}
    }} $ch]
    set timer [after [expr {$timeout_s * 1000}] [list set ::chdone($ch) timeout]]
    vwait ::chdone($ch)
    after cancel $timer
    set timedout [expr {$::chdone($ch) eq "timeout"}]
    if {$timedout} {
        # End the test file this script started, by its own process id.
        foreach pid [pid $ch] {
            catch {exec kill $pid}
        }
    }
    fconfigure $ch -blocking 1
    set status 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set out $::chout($ch)
    unset ::chout($ch) ::chdone($ch)
    list $status $out $timedout
}

# Add up tcltest's counts. A skipped test counts as failed, because a check that cannot run
# fails, and a file that exits non-zero, prints no counts, runs no test or times out counts as
# one failure more.
set passed 0
set failed 0
set ran 0
set bad_files {}
try {
    foreach file $files {
        set name [file tail $file]
        puts "all.tcl: run $name"
        flush stdout
        lassign [run_file $file] status out timedout
        puts -nonewline $out
        if {$out ne "" && [string index $out end] ne "\n"} {puts ""}
        set counts [regexp -all -inline -line \
            {^\S+\.test:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $out]
        set problem ""
        if {$timedout} {
            set problem "timed out after $timeout_s s"
        } elseif {[llength $counts] != 5} {
            set problem "printed no tcltest counts (exit $status)"
        } elseif {$status != 0} {
            set problem "exited with status $status"
        }
        if {[llength $counts] == 5} {
            lassign $counts -> total passed_here skipped failed_here
            incr passed $passed_here
            incr failed [expr {$failed_here + $skipped}]
            incr ran $total
            if {$total == 0 && $problem eq ""} {
                set problem "ran no test"
            }
            if {$skipped > 0} {
                puts "all.tcl: $name: $skipped test(s) skipped, counted as failed"
            }
        }
        if {$problem ne ""} {
            puts "all.tcl: $name: $problem; counted as one failure"
            incr failed
            lappend bad_files $name
        }
    }
} finally {
    file delete -force $rundir
}

if {![llength $files]} {
    puts "all.tcl: no test file matches [join $patterns { }] in $here"
}
if {$ran == 0} {
    puts "all.tcl: no test ran"
}
# end on the plain count line that CI reads
puts "meas: $passed passed, $failed failed"
exit [expr {($failed > 0 || $ran == 0 || [llength $bad_files]) ? 1 : 0}]
