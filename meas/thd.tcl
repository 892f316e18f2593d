# thd.tcl -- total harmonic distortion of a sine in a transient.
#
# usage: tclsh meas/thd.tcl FILE TIMECOL COL F0 TSTART ?NHARM?
#
# FILE is an ngspice wrdata table (header of vector names; time steps need not be uniform).
# The column COL is resampled linearly onto a uniform grid over the largest whole number of
# periods of F0 (Hz) from TSTART (s) to the end of the data, and its DFT taken at F0 and its
# harmonics 2..NHARM (default 9). Prints
#   fund_mv   peak amplitude of the fundamental (mV, for COL in volts)
#   thd_pct   100*sqrt(sum of harmonic amplitudes^2)/fundamental
# The data must hold at least 4 samples a period of harmonic NHARM (set the bench's maximum
# step; 1/(100*F0) or finer keeps the interpolation's own distortion far below 0.01 %).
# A fundamental under 1 % of sqrt(2) times the signal's AC rms, or under 1 uV, is absent:
# an error.
source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main thd {FILE TIMECOL COL F0 TSTART ?NHARM?} {} 5 6 $argv {{opts pos} {
    lassign $pos file ct cy f0 tstart nharm
    if {$nharm eq ""} {set nharm 9}
    set f0 [meas::number $f0 F0]
    set tstart [meas::number $tstart TSTART]
    if {![string is integer -strict $nharm]} {
        meas::fail VALUE "NHARM must be an integer of 2 or more, not '$nharm'"
    }
    set tab [meas::read_table $file]
    set t [meas::column $tab $ct]
    set y [meas::column $tab $cy]
    set r [meas::thd $t $y $f0 $tstart $nharm]
    list fund_mv [expr {1e3 * [dict get $r fund]}] thd_pct [dict get $r thd_pct]
}}
