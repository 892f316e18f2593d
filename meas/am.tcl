# am.tcl: sidebands and spurs of an amplitude modulator

source [file join [file dirname [file normalize [info script]]] model.tcl]

meas::main am {FILE TIMECOL OUTCOL TSTART FC FM FMAX} {} 7 7 $argv {{opts pos} {
    lassign $pos file ct cy tstart fc fm fmax
    set tstart [meas::number $tstart TSTART]
    foreach name {fc fm fmax} {
        set value [meas::number [set $name] [string toupper $name]]
        if {$value <= 0} {
            meas::fail VALUE "[string toupper $name] must be a positive number of hertz,\
                not '[set $name]'"
        }
        set $name $value
    }

    # place the carrier and the lines on the FM grid
    set carrier [expr {round($fc / $fm)}]
    if {$carrier < 1 || abs($fc / $fm - $carrier) > 1e-6 * $carrier} {
        meas::fail VALUE "FC [format %.9g $fc] Hz is not an integer multiple of FM\
            [format %.9g $fm] Hz"
    }
    if {$carrier < 4} {
        meas::fail VALUE "FC [format %.9g $fc] Hz must be at least 4 FM for FC-3FM\
            to be a line"
    }
    set top [expr {int(floor($fmax / $fm * (1.0 + 1e-9)))}]
    if {$carrier + 1 > $top} {
        meas::fail VALUE "FC+FM [format %.9g [expr {$fc + $fm}]] Hz lies above FMAX\
            [format %.9g $fmax] Hz"
    }
    if {2 * $carrier > $top} {
        meas::fail VALUE "2 FC [format %.9g [expr {2.0 * $fc}]] Hz lies above FMAX\
            [format %.9g $fmax] Hz"
    }

    # take the lines at 1..top times FM
    set table [meas::read_table $file]
    set spectrum [meas::line_spectrum [meas::column $table $ct] [meas::column $table $cy] \
        $fm $tstart [expr {$top * $fm}]]
    set lines [dict values $spectrum]

    # check both sidebands against the library's floor
    # The rms is taken over the lines up to FMAX, because line_spectrum returns no other
    # record of the signal. Leaving out what lies above FMAX can only lower the floor.
    set power 0.0
    foreach amplitude $lines {
        set power [expr {$power + $amplitude * $amplitude / 2.0}]
    }
    set floor [meas::floor_of [expr {sqrt($power)}]]
    set sidebands {}
    foreach h [list [expr {$carrier - 1}] [expr {$carrier + 1}]] {
        set amplitude [lindex $lines $h-1]
        if {$amplitude < $floor} {
            meas::fail ABSENT "sideband at [format %.6g [expr {1e-3 * $h * $fm}]] kHz absent:\
                [format %.3g $amplitude] V peak, below the floor of [format %.3g $floor] V\
                (1% of the output's sqrt(2)*rms up to FMAX, or 1 uV)"
        }
        lappend sidebands $amplitude
    }
    set sideband [expr {([lindex $sidebands 0] + [lindex $sidebands 1]) / 2.0}]

    # find the largest other line, the lowest on a tie
    set spur 0.0
    set spur_h 0
    for {set h 1} {$h <= $top} {incr h} {
        if {abs($h - $carrier) == 1} continue
        if {[lindex $lines $h-1] > $spur} {
            set spur [lindex $lines $h-1]
            set spur_h $h
        }
    }

    # report against the mean sideband
    set figures [list sideband_mv [expr {1e3 * $sideband}] \
        spur_dbc [expr {20.0 * log10($spur / $sideband)}] \
        spur_khz [expr {1e-3 * $spur_h * $fm}]]
    foreach {name h} [list carrier $carrier second [expr {2 * $carrier}] \
            low3 [expr {$carrier - 3}] high3 [expr {$carrier + 3}] twofm 2] {
        lappend figures ${name}_dbc [expr {20.0 * log10([lindex $lines $h-1] / $sideband)}]
    }
    return $figures
}}
