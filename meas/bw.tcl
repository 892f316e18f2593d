# bw.tcl: -3 dB bandwidth from a gain table

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main bw {?-atleast? ?-amp? ?-in INCOL? FILE FREQCOL GAINCOL|OUTCOL} \
    {-atleast {flag 0} -amp {flag 0} -in {value {}}} 3 3 $argv {{opts pos} {
    lassign $pos file cf cg
    set amp [dict get $opts -amp]
    set cin [dict get $opts -in]
    if {$cin ne "" && !$amp} {
        meas::fail USAGE "-in INCOL needs -amp"
    }
    set tab [meas::read_table $file]
    set freqs [meas::column $tab $cf]
    set col [meas::column $tab $cg]
    if {$amp} {
        set ins [expr {$cin eq "" ? [lrepeat [llength $col] 1.0] : [meas::column $tab $cin]}]
        set gains {}
        foreach f $freqs a $ins b $col {
            foreach v [list $a $b] what [list "input ($cin)" "output ($cg)"] {
                if {$v < $meas::abs_floor} {
                    meas::fail ABSENT "$what amplitude at [format %.6g $f] Hz is\
                        [format %.3g $v] V, below $meas::abs_floor V: the tone is absent"
                }
            }
            lappend gains [expr {20.0 * log10($b / $a)}]
        }
    } else {
        set gains $col
    }
    set bw [meas::bandwidth $freqs $gains [dict get $opts -atleast]]
    if {![dict get $bw found]} {
        meas::note bw "the gain does not fall 3 dB within the table; bw_mhz is the highest\
            frequency, a lower bound (-atleast)"
    }
    list gain_ref_db [lindex $gains 0] bw_mhz [expr {1e-6 * [dict get $bw bw]}]
}}
