# dynrange.tcl: input dynamic range from the output noise and the model's THD

source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

# Run the model with a sine of the given peak on V1 and return its fundamental and THD.
proc model_thd {params amplitude} {
    set name model_thd_[format %.0f [expr {1e3 * $amplitude}]]mv
    cmdbench::run benches/model_thd.sp $name [list ".param amplitude = $amplitude" \
        [modelfit::instance $params]] {}
    file rename -force [file join [cmdbench::env SIGNOFF_DIR] thd.txt] \
        [file join [cmdbench::env SIGNOFF_DIR] $name.txt]
    lassign [modelfit::columns $name.txt time vo] t vo
    set result [meas::thd $t $vo 10e3 50e-6]
    list [dict get $result fund] [dict get $result thd_pct]
}

cmdbench::main {
    # fit the model at this corner
    set fit [modelfit::fit]
    set params [dict get $fit params]
    set range [dict get $fit range]
    set fp [dict get $params fp]

    # integrate the output noise up to the pole, with the reset held
    puts "dynrange: output noise from .noise up to [format %.3g $fp] Hz, reset held"
    flush stdout
    set noise [cmdbench::run benches/dynrange_noise.sp dynrange_noise \
        [list ".param fnoise = $fp"] noise_rms_uv]
    set noise_rms [expr {1e-6 * [dict get $noise noise_rms_uv]}]
    if {!($noise_rms > 0) || ![meas::is_finite $noise_rms]} {
        error "dynrange: .noise gave an output noise of '$noise_rms' V rms"
    }

    # sweep the model's amplitude within the fitted range, V2 held at 200 mV
    set one_pct {}
    set previous {}
    for {set step 1} {$step <= 8} {incr step} {
        set amplitude [expr {$range * $step / 8.0}]
        lassign [model_thd $params $amplitude] fundamental thd
        puts "dynrange: V1 [format %.0f [expr {1e3 * $amplitude}]] mV peak, THD [format %.3g $thd] %"
        flush stdout
        if {$one_pct eq "" && $thd >= 1.0} {
            if {$previous eq ""} {
                set one_pct $amplitude
            } else {
                lassign $previous a0 thd0
                set one_pct [expr {$a0 + ($amplitude - $a0) * (1.0 - $thd0) / ($thd - $thd0)}]
            }
        }
        set previous [list $amplitude $thd]
    }

    # take the lowest of the three limits on the top amplitude
    set k [dict get $params k]
    set swing [expr {min([dict get $params vhigh], -[dict get $params vlow])}]
    set limits [dict create "fitted range" $range \
        "output swing" [expr {$swing / abs($k * 0.2)}]]
    if {$one_pct ne ""} {
        dict set limits "1 % THD point" $one_pct
    }
    set top $range
    set reason "fitted range"
    dict for {name value} $limits {
        if {$value < $top} {
            set top $value
            set reason $name
        }
    }
    lassign [model_thd $params $top] fundamental thd_top
    set dr [expr {20.0 * log10($fundamental / sqrt(2.0) / $noise_rms)}]
    puts "dynrange: the top amplitude, [format %.0f [expr {1e3 * $top}]] mV, is set by the $reason"
    puts "dynrange: the noise of this clocked circuit is an estimate from .noise with the reset held"
    flush stdout

    list noise_rms_uv [expr {1e6 * $noise_rms}] fp_mhz [expr {1e-6 * $fp}] \
        top_amplitude_mv [expr {1e3 * $top}] thd_top_pct $thd_top \
        top_by_thd [expr {$reason eq "1 % THD point"}] \
        top_by_range [expr {$reason eq "fitted range"}] \
        top_by_swing [expr {$reason eq "output swing"}] \
        dr_db $dr
}
