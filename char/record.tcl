# Reading signoff printouts and writing tables

namespace eval record {}

# The whole printout of one file; a missing file is an error.
proc record::text {file} {
    if {[catch {open $file} f]} {
        error "record: $f"
    }
    set text [read $f]
    close $f
    return $text
}

# Figures that a log printed as "name = number", as a dict; a missing file is an error.
proc record::figures {file} {
    set figures [dict create]
    foreach line [split [record::text $file] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> k v]
            && [string is double -strict $v]} {
            dict set figures $k $v
        }
    }
    return $figures
}

# Figures of every run line of BENCH, as a dict WHERE -> {name value ...}.
proc record::runs {text bench} {
    set runs [dict create]
    foreach line [split $text \n] {
        if {![regexp "^[string map {. \\.} $bench] (\[^:\]+): (.*)\$" $line -> where rest]} continue
        set figures [dict create]
        foreach pair [split $rest ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $pair -> k v]} {
                dict set figures $k $v
            }
        }
        dict set runs $where $figures
    }
    return $runs
}

# Verdicts of the row lines, as a dict "ROW WHERE" -> {status netlist value unit limit}.
proc record::rows {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp {^row (\w+), (\w+) on the (\w+): (\S+) ?(\S*) \((.*)\) at (.+)$} $line \
                 -> row status netlist value unit limit where]} {
            dict set rows "$row $where" [list $status $netlist $value $unit $limit]
        }
    }
    return $rows
}

# Put lines between DOC's markers "<!-- NAME" ... "<!-- /NAME -->", the first marker kept
# as it is.
proc record::splice {doc name lines} {
    set text [record::text $doc]
    set end "<!-- /$name -->"
    set a [string first "<!-- $name" $text]
    set b [string first $end $text]
    if {$a < 0 || $b < $a} {
        error "record: $doc has no $name markers"
    }
    set first [string first \n $text $a]
    set head [string range $text 0 $first]
    set tail [string range $text $b end]
    set f [open $doc w]
    puts -nonewline $f "$head[join $lines \n]\n$tail"
    close $f
}

# Date (UTC) of the newest of the files.
proc record::date {files} {
    set newest 0
    foreach file $files {
        if {[file exists $file]} {
            set newest [expr {max($newest, [file mtime $file])}]
        }
    }
    if {!$newest} {
        error "record: none of the runs exists"
    }
    clock format $newest -format %Y-%m-%d -gmt 1
}
