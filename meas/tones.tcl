# tones.tcl -- gain at each tone of a multi-tone transient, and the -3 dB bandwidth.
#
# usage: tclsh meas/tones.tcl ?-base HZ? ?-atleast? FILE TIMECOL INCOL OUTCOL TSTART F1 F2 ...
#
# FILE is an ngspice wrdata table (header of vector names; time steps need not be uniform).
# The tones F1 < F2 < ... (Hz) must all be integer multiples of one base frequency (-base,
# default F1), so that a window of whole periods of the base holds whole periods of every
# tone. INCOL and OUTCOL are resampled linearly onto a uniform grid over the largest whole
# number of base periods from TSTART (s) to the end, and their DFTs taken at each tone.
# Prints
#   gain_<i>_db  20*log10(|OUT|/|IN|) at tone i (1 = F1, in the order given)
#   bw_mhz       frequency (MHz) where the gain falls 3 dB below gain_1, interpolated
#                linearly in dB against log frequency
# If the gain never falls 3 dB within the tones it is an error, unless -atleast is given:
# then bw_mhz is the highest tone, and stderr says so. An input tone under 1 % of sqrt(2)
# times the input's AC rms, or under 1 uV, or an output under 1 uV, is absent: an error.
# The data must hold at least 4 samples a period of the highest tone.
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
