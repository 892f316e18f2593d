# badinput.test: bad waveform files

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Files made here: a missing one and one of zero bytes (what a crashed run leaves).
set zero [file join $::T(tmp) zero.txt]
close [open $zero w]
set missing [file join $::T(tmp) no-such-waveform.txt]

# Every command that reads a waveform must meet each bad file with one clear error on stderr,
# exit 1 and no figure on stdout.
# file, and the pattern its error message must match
set ::BAD [list \
    $missing                      {file '.*no-such-waveform.txt' does not exist} \
    $zero                         {is empty \(no header, no data\)} \
    $::T(cases)                   {is not a readable file} \
    [case bad_empty.txt]          {is empty \(no header, no data\)} \
    [case bad_header_only.txt]    {has a header but no data rows} \
    [case bad_parse.txt]          {bad_parse.txt:6: column 'v\(out\)' '0.9.1' does not parse} \
    [case bad_nan.txt]            {bad_nan.txt:6: column 'v\(out\)' is 'nan', not a finite} \
    [case bad_ragged.txt]         {bad_ragged.txt:6: 1 fields where the header names 2} \
    [case bad_noheader.txt]       {first line holds numbers, not a header}]

# each command as a bench would call it on a two-column table (time, v(out))
set ::CMDS {
    surface {FILE time time v(out)}
    thd     {FILE time v(out) 1e5 0}
    tones   {FILE time v(out) v(out) 0 1e5 2e5}
    bw      {FILE time v(out)}
    am      {FILE time v(out) 0 1e6 5e4 3e6}
}

set n 0
foreach {prog argt} $::CMDS {
    foreach {file pattern} $::BAD {
        set args [lmap a $argt {expr {$a eq "FILE" ? $file : $a}}]
        test badinput-[incr n] "$prog on [file tail $file]: an error, no figure" -body {
            bad_run $prog $pattern {*}$args
        } -result ok
    }
}

test badinput-time-1 {time that goes back: thd and tones refuse it} -body {
    list [bad_run thd {time column decreases at data row 7} [case bad_time.txt] time v(out) 1e5 0] \
        [bad_run tones {time column decreases} [case bad_time.txt] time v(out) v(out) 0 1e5 2e5]
} -result {ok ok}

test badinput-column-1 {a column that is not in the file, for each command} -body {
    list [bad_run surface {no column 'v\(in9\)'} [case surface_exact.txt] v(in9) v(in2) v(outd)] \
        [bad_run thd {no column 'tim'} [case sine.txt] tim v(out) 1e4 5e-5] \
        [bad_run tones {no column 'v\(o\)'} [case tones.txt] time v(in) v(o) 2e-6 1e5 2e6] \
        [bad_run bw {no column 'freq'} [case ac.txt] freq gdb] \
        [bad_run am {no column 'v\(o\)'} [case am.txt] time v(o) 10e-6 1e6 5e4 3e6]
} -result {ok ok ok ok ok}

cleanupTests
cleanup_tmp
