# feedthrough.tcl: sidebands, carrier and modulation leaks of a product

source [file join [file dirname [file normalize [info script]]] model.tcl]

meas::main feedthrough {FILE TIMECOL OUTCOL TSTART} {} 4 4 $argv {{opts pos} {
    lassign $pos file ct cy tstart
    set tstart [meas::number $tstart TSTART]
    set table [meas::read_table $file]
    set spectrum [meas::line_spectrum [meas::column $table $ct] [meas::column $table $cy] \
        10e3 $tstart 1e6]
    set sideband [expr {max([dict get $spectrum 190000.0], [dict get $spectrum 210000.0])}]
    set carrier [dict get $spectrum 200000.0]
    set modulation [dict get $spectrum 10000.0]
    list sideband_mv [expr {1e3 * $sideband}] \
        carrier_mv [expr {1e3 * $carrier}] modulation_mv [expr {1e3 * $modulation}] \
        carrier_dbc [expr {20.0 * log10($carrier / $sideband)}] \
        modulation_dbc [expr {20.0 * log10($modulation / $sideband)}]
}}
