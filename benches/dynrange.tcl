# dynrange.tcl: input dynamic range from the output noise and the model's THD

source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

namespace eval dynrange {
    # The noise is taken over the signal band, the specification's 1.5 MHz from V1 to the
    # output, and also to 100 MHz for a load that does not filter it.
    variable band 1.5e6
    variable target_pct 1.0
    variable coarse_steps 8
    variable bisections 5
    variable hold 0.2
}

# Run the model with a sine of the given peak on V1 and return its fundamental and THD.
proc dynrange::model_thd {params amplitude {tag ""}} {
    set name model_thd[expr {$tag eq "" ? "" : "_$tag"}]_[format %.0f [expr {1e6 * $amplitude}]]uv
    cmdbench::run benches/model_thd.sp $name [list ".param amplitude = $amplitude" \
        [modelfit::instance $params]] {}
    file rename -force [file join [cmdbench::env SIGNOFF_DIR] thd.txt] \
        [file join [cmdbench::env SIGNOFF_DIR] $name.txt]
    lassign [modelfit::columns $name.txt time vo] t vo
    set result [meas::thd $t $vo 10e3 50e-6]
    list [dict get $result fund] [dict get $result thd_pct]
}

proc dynrange::report {amplitude thd} {
    puts "dynrange: V1 [format %.1f [expr {1e3 * $amplitude}]] mV peak, THD [format %.3g $thd] %"
    flush stdout
}

cmdbench::main {
    set band $dynrange::band
    set target $dynrange::target_pct
    set hold $dynrange::hold

    # fit the model at this corner
    set fit [modelfit::fit]
    set params [dict get $fit params]
    set range [dict get $fit range]
    if {[dict get $fit range_v2] < $hold} {
        error "dynrange: V2 is held at $hold V, outside the fitted [dict get $fit range_v2] V"
    }

    # integrate the output noise over the signal band and to 100 MHz, with the reset held
    puts "dynrange: output noise from .noise to [format %.3g $band] Hz and to 100 MHz, reset held"
    flush stdout
    set noise [cmdbench::run benches/dynrange_noise.sp dynrange_noise \
        [list ".param fband = $band"] {noise_band_uv noise_total_uv}]
    foreach name {noise_band_uv noise_total_uv} {
        set value [expr {1e-6 * [dict get $noise $name]}]
        if {![meas::is_finite $value] || !($value > 0)} {
            error "dynrange: .noise gave $name = '[dict get $noise $name]'"
        }
    }
    set noise_band [expr {1e-6 * [dict get $noise noise_band_uv]}]
    set noise_total [expr {1e-6 * [dict get $noise noise_total_uv]}]

    # sweep V1's amplitude in coarse steps up to the fitted range, V2 held at 200 mV
    set below {}
    set above {}
    for {set step 1} {$step <= $dynrange::coarse_steps} {incr step} {
        set amplitude [expr {$range * $step / double($dynrange::coarse_steps)}]
        lassign [dynrange::model_thd $params $amplitude] fundamental thd
        dynrange::report $amplitude $thd
        if {$thd >= $target} {
            set above [list $amplitude $thd]
            break
        }
        set below [list $amplitude $thd]
    }

    # Halve the bracket of the 1 % point a fixed number of times, then interpolate in it.
    if {$above ne "" && $below eq ""} {
        error "dynrange: THD is [lindex $above 1] % at the first step, [lindex $above 0] V"
    }
    if {$above ne ""} {
        for {set i 0} {$i < $dynrange::bisections} {incr i} {
            set amplitude [expr {([lindex $below 0] + [lindex $above 0]) / 2.0}]
            lassign [dynrange::model_thd $params $amplitude] fundamental thd
            dynrange::report $amplitude $thd
            if {$thd >= $target} {
                set above [list $amplitude $thd]
            } else {
                set below [list $amplitude $thd]
            }
        }
        set top [meas::crossing {*}$below {*}$above $target]
    } else {
        set top $range
    }
    lassign [dynrange::model_thd $params $top] fundamental thd_top
    dynrange::report $top $thd_top

    # Run the top amplitude again without the clip: where the curvature alone stays under
    # half the target, the amplifier's swing set the 1 % point.
    set unclipped [dict merge $params {vhigh 100.0 vlow -100.0}]
    lassign [dynrange::model_thd $unclipped $top unclipped] -> thd_unclipped
    if {$above eq ""} {
        set reason "fitted range"
    } elseif {$thd_unclipped < $target / 2.0} {
        set reason "output swing"
    } else {
        set reason "1 % THD point"
    }

    set signal_rms [expr {$fundamental / sqrt(2.0)}]
    set dr [expr {20.0 * log10($signal_rms / $noise_band)}]
    set dr_total [expr {20.0 * log10($signal_rms / $noise_total)}]
    puts "dynrange: the top amplitude, [format %.1f [expr {1e3 * $top}]] mV, is set by the $reason\
        (THD [format %.3g $thd_unclipped] % without the clip)"
    puts "dynrange: the noise of this clocked circuit is an estimate from .noise with the reset held"
    flush stdout

    list noise_band_mhz [expr {1e-6 * $band}] noise_rms_uv [expr {1e6 * $noise_band}] \
        noise_total_uv [expr {1e6 * $noise_total}] fp_mhz [expr {1e-6 * [dict get $params fp]}] \
        fit_range_mv [expr {1e3 * $range}] \
        top_amplitude_mv [expr {1e3 * $top}] thd_top_pct $thd_top \
        thd_unclipped_pct $thd_unclipped \
        top_by_thd [expr {$reason eq "1 % THD point"}] \
        top_by_range [expr {$reason eq "fitted range"}] \
        top_by_swing [expr {$reason eq "output swing"}] \
        dr_db $dr dr_total_db $dr_total
}
