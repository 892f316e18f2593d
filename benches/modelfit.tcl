# modelfit.tcl: the model's parameters from the block benches at one corner

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]
source [file join $cmdbench::root meas model.tcl]

namespace eval modelfit {
    # Run V1 to 600 mV, past the 1 % THD point that the output's swing sets (the swing is
    # reached near 430 mV at tt and 480 mV at ff with V2 at 200 mV), and V2 over its full
    # scale. Both keep the 50 mV levels of the full-scale grid.
    variable v1_levels {}
    variable v2_levels {}
    for {set i -12} {$i <= 12} {incr i} {
        lappend v1_levels [expr {0.05 * $i}]
    }
    for {set i -4} {$i <= 4} {incr i} {
        lappend v2_levels [expr {0.05 * $i}]
    }
    variable dwell 2e-6
    variable edge 50e-9
}

# Return the lines of a PWL source that holds each level for hold seconds, with 50 ns edges,
# plays the list of levels repeats times, and starts after the deck's tr.
proc modelfit::staircase {name node levels hold repeats} {
    variable edge
    set points [list 0 0]
    set t 0.0
    for {set r 0} {$r < $repeats} {incr r} {
        foreach level $levels {
            lappend points [format %.6g [expr {$t + $edge}]] $level
            set t [expr {$t + $hold}]
            lappend points [format %.6g $t] $level
        }
    }
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ ) td={tr}"
    return $lines
}

# Read the columns of a table that a deck wrote in the run's folder.
proc modelfit::columns {file args} {
    set table [meas::read_table [file join [cmdbench::env SIGNOFF_DIR] $file]]
    lmap name $args {meas::column $table $name}
}

# Fit the core on its grid and the amplifier in its loop, and return the model's parameters
# with the fitted ranges of V1 and V2 and the amplifier's figures.
proc modelfit::fit {} {
    # fit the core's differential output on the grid
    variable v1_levels
    variable v2_levels
    variable dwell
    set n1 [llength $v1_levels]
    set n2 [llength $v2_levels]
    puts "modelfit: core, bias and DAC on the $n1 x $n2 grid"
    flush stdout
    set sources [list ".param points = [expr {$n1 * $n2}]"]
    lappend sources {*}[staircase vg1 g1 $v1_levels [expr {$n2 * $dwell}] 1]
    lappend sources {*}[staircase vg2 g2 $v2_levels $dwell $n1]
    set core [cmdbench::run benches/model_core.sp model_core $sources core_cm]
    lassign [columns coregrid.txt v1 v2 vo] v1 v2 vo
    set core_fit [meas::product_fit $v1 $v2 $vo]
    set range [tcl::mathfunc::max {*}[lmap v $v1 {expr {abs($v)}}]]
    set range_v2 [tcl::mathfunc::max {*}[lmap v $v2 {expr {abs($v)}}]]

    # Take the core's span over the full-scale points only, so that the amplifier's gain is
    # its straight line there and the swing is left to the model's clip.
    set core_span 0.0
    foreach a $v1 b $v2 out $vo {
        if {abs($a) <= 0.2 + 1e-6 && abs($b) <= 0.2 + 1e-6} {
            set core_span [expr {max($core_span, abs($out))}]
        }
    }

    # fit the amplifier's gain over the core's span, its swing and its pole
    puts "modelfit: amplifier and divider, DC sweep and AC"
    flush stdout
    set cm [dict get $core core_cm]
    cmdbench::run benches/model_amp.sp model_amp [list ".param vcx = $cm"] {}
    lassign [columns amp_dc.txt v-sweep vo] vd vamp
    set line [meas::line_fit $vd $vamp $core_span]
    set gain [dict get $line slope]
    lassign [columns amp_ac.txt frequency gain] freqs mags
    set fp [meas::corner_3db $freqs $mags]

    # refer the core's terms to the output through the amplifier's gain
    set params [dict create \
        k   [expr {$gain * [dict get $core_fit a11]}] \
        c31 [expr {$gain * [dict get $core_fit a31]}] \
        c13 [expr {$gain * [dict get $core_fit a13]}] \
        c51 [expr {$gain * [dict get $core_fit a51]}] \
        c33 [expr {$gain * [dict get $core_fit a33]}] \
        a10 [expr {$gain * [dict get $core_fit a10]}] \
        a01 [expr {$gain * [dict get $core_fit a01]}] \
        vos 0.0 \
        fp $fp \
        vhigh [tcl::mathfunc::max {*}$vamp] \
        vlow [tcl::mathfunc::min {*}$vamp]]
    set untrimmed [expr {$gain * [dict get $core_fit a00] + [dict get $line intercept]}]
    dict create params $params range $range range_v2 $range_v2 gain $gain core_cm $cm \
        core_residual [dict get $core_fit max_residual] untrimmed $untrimmed
}

# The model's instance line, with its parameters written in.
proc modelfit::instance {params} {
    set line "n1 s1p s1n s2p s2n vout vref dtm_model"
    dict for {name value} $params {
        append line " $name=[format %.6g $value]"
    }
    return $line
}
