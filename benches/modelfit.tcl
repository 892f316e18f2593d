# modelfit.tcl: the model's parameters from the block benches at one corner

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]
source [file join $cmdbench::root meas model.tcl]

namespace eval modelfit {}

# Read the columns of a table that a deck wrote in the run's folder.
proc modelfit::columns {file args} {
    set table [meas::read_table [file join [cmdbench::env SIGNOFF_DIR] $file]]
    lmap name $args {meas::column $table $name}
}

# Fit the core on its grid and the amplifier in its loop, and return the model's parameters
# with the fitted range and the amplifier's figures.
proc modelfit::fit {} {
    # fit the core's differential output on the grid
    puts "modelfit: core, bias and DAC on the 9 x 9 grid"
    flush stdout
    set core [cmdbench::run benches/model_core.sp model_core {} core_cm]
    lassign [columns coregrid.txt v1 v2 vo] v1 v2 vo
    set core_fit [meas::product_fit $v1 $v2 $vo]
    set range [tcl::mathfunc::max {*}[lmap v $v1 {expr {abs($v)}}]]
    set core_span [tcl::mathfunc::max {*}[lmap v $vo {expr {abs($v)}}]]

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
        a10 [expr {$gain * [dict get $core_fit a10]}] \
        a01 [expr {$gain * [dict get $core_fit a01]}] \
        vos 0.0 \
        fp $fp \
        vhigh [tcl::mathfunc::max {*}$vamp] \
        vlow [tcl::mathfunc::min {*}$vamp]]
    set untrimmed [expr {$gain * [dict get $core_fit a00] + [dict get $line intercept]}]
    dict create params $params range $range gain $gain core_cm $cm \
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
