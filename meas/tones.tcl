# tones.tcl: gain at each tone and the -3 dB bandwidth

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main tones {?-base HZ? ?-atleast? FILE TIMECOL INCOL OUTCOL TSTART F1 F2 ...} \
    {-base {value {}} -atleast {flag 0}} 7 -1 $argv {{opts pos} {
    set pos [lassign $pos file ct cx cy tstart]
    set tstart [meas::number $tstart TSTART]
    set freqs [lmap f $pos {meas::number $f "tone"}]
    set base [dict get $opts -base]
    if {$base ne ""} {set base [meas::number $base "-base"]}
    set tab [meas::read_table $file]
    set t [meas::column $tab $ct]
    set x [meas::column $tab $cx]
    set y [meas::column $tab $cy]
    set r [meas::tones $t $x $y $tstart $freqs $base]
    set gains [dict get $r gains_db]
    set bw [meas::bandwidth $freqs $gains [dict get $opts -atleast]]
    set figs {}
    set i 0
    foreach g $gains {
        lappend figs gain_[incr i]_db $g
    }
    if {![dict get $bw found]} {
        meas::note tones "the gain does not fall 3 dB within the tones; bw_mhz is the\
            highest tone, a lower bound (-atleast)"
    }
    lappend figs bw_mhz [expr {1e-6 * [dict get $bw bw]}]
}}
