# model.tcl: the Verilog-A model against the transistors at one corner

source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

cmdbench::main {
    # fit the blocks
    set fit [modelfit::fit]
    set params [dict get $fit params]

    # run the whole circuit on the four points
    puts "model: whole circuit on the four full-scale points"
    flush stdout
    set circuit [cmdbench::run benches/multiply.sp model_circuit {} \
        {k_per_v out_pp_mv out_pm_mv out_mp_mv out_mm_mv}]
    set k_circuit [dict get $circuit k_per_v]

    # Give the model the calibrated circuit's residual offset, the mean of the four points,
    # because the blocks alone carry the untrimmed offset that the calibration removes.
    set residual 0.0
    foreach point {out_pp_mv out_pm_mv out_mp_mv out_mm_mv} {
        set residual [expr {$residual + [dict get $circuit $point] / 4e3}]
    }
    dict set params vos $residual
    set instance [modelfit::instance $params]
    puts "model: $instance"

    # run the model on the same points
    puts "model: model on the four full-scale points"
    flush stdout
    set points [cmdbench::run benches/model_points.sp model_points [list $instance] k_per_v]
    set k_model [dict get $points k_per_v]

    # run the model with the carrier and the modulation, and find its largest spur
    puts "model: model with a 200 kHz carrier and 10 kHz modulation"
    flush stdout
    cmdbench::run benches/model_am.sp model_am [list $instance] {}
    lassign [modelfit::columns am.txt time vo] t vo
    set spectrum [meas::line_spectrum $t $vo 10e3 20e-6 1e6]
    set sideband [expr {max([dict get $spectrum 190000.0], [dict get $spectrum 210000.0])}]
    set spur 0.0
    set spur_f 0.0
    dict for {f amplitude} $spectrum {
        if {$f != 190000.0 && $f != 210000.0 && $amplitude > $spur} {
            set spur $amplitude
            set spur_f $f
        }
    }

    list k_model_per_v $k_model k_circuit_per_v $k_circuit \
        k_error_pct [expr {100.0 * abs($k_model - $k_circuit) / abs($k_circuit)}] \
        c31_per_v3 [dict get $params c31] c13_per_v3 [dict get $params c13] \
        c51_per_v5 [dict get $params c51] c33_per_v5 [dict get $params c33] \
        a10 [dict get $params a10] a01 [dict get $params a01] \
        vos_mv [expr {1e3 * $residual}] untrimmed_offset_mv [expr {1e3 * [dict get $fit untrimmed]}] \
        amp_gain [dict get $fit gain] fp_mhz [expr {1e-6 * [dict get $params fp]}] \
        swing_high_v [dict get $params vhigh] swing_low_v [dict get $params vlow] \
        fit_range_mv [expr {1e3 * [dict get $fit range]}] \
        fit_range_v2_mv [expr {1e3 * [dict get $fit range_v2]}] \
        core_residual_mv [expr {1e3 * [dict get $fit core_residual]}] \
        sideband_mv [expr {1e3 * $sideband}] am_spur_khz [expr {1e-3 * $spur_f}] \
        am_spur_dbc [expr {20.0 * log10($spur / $sideband)}]
}
