# demo.tcl: what make demo prints and draws

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]

# Read the figures a run printed as "name = number" in its run.log.
proc figures {dir} {
    set log [file join $dir run.log]
    if {![file readable $log]} { error "demo: no run log $log" }
    cmdbench::figures $log
}

# Return one figure, or fail if the run did not print it.
proc need {figures name} {
    if {![dict exists $figures $name]} { error "demo: the run printed no $name" }
    return [dict get $figures $name]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/demo.tcl STARTUP_RUN_DIR MULTIPLY_RUN_DIR OUT_DIR"
    exit 2
}
lassign $argv startup_dir multiply_dir out
if {[catch {
    # print the figures of the two runs
    set startup [figures $startup_dir]
    set multiply [figures $multiply_dir]
    puts "dewtrim_multiplier at tt_1v80_27c (dtm_core extracted, the other blocks schematic, FSM in d_cosim):"
    puts [format "  DONE at clock cycle        %d (limit 100)" [expr {int([need $startup done_cycles])}]]
    puts [format "  trim code                  %d" [expr {int([need $startup trim_code])}]]
    puts [format "  offset before trim         %+.2f mV" [need $startup offset_untrimmed_mv]]
    puts [format "  offset after trim          %+.2f mV (limit +-10)" [need $startup offset_trimmed_mv]]
    puts [format "  K from four points         %.3f /V (limit 9.5-10.5 at typical)" [need $multiply k_per_v]]
    foreach point {pp pm mp mm} {
        puts [format "    output at (%s200 mV, %s200 mV)  %+.1f mV" \
            [expr {[string index $point 0] eq "p" ? "+" : "-"}] \
            [expr {[string index $point 1] eq "p" ? "+" : "-"}] [need $multiply out_${point}_mv]]
    }

    # draw the start-up waveforms with gnuplot
    set data [file join $startup_dir startup.txt]
    if {![file readable $data]} { error "demo: no waveform $data" }
    file mkdir $out
    set png [file join $out startup.png]
    set script [open [file join $out startup.gp] w]
    puts $script "set terminal pngcairo size 900,640 font ',10'"
    puts $script "set output '$png'"
    puts $script "set multiplot layout 2,1 title 'dewtrim\\_multiplier start-up at tt, 1.8 V, 27 C (dtm_core extracted)'"
    puts $script "set xlabel 'time (us)'; set ylabel 'V'; set key outside right; set grid"
    puts $script "plot '$data' skip 1 using (\$1*1e6):2 with lines title 'VDD', \
        '' skip 1 using (\$1*1e6):3 with lines title 'RSTG', \
        '' skip 1 using (\$1*1e6):4 with lines title 'TRIM5', \
        '' skip 1 using (\$1*1e6):5 with lines title 'DONE'"
    puts $script "set ylabel 'VOUT - VREF (mV)'; set yrange \[-150:150\]"
    puts $script "plot '$data' skip 1 using (\$1*1e6):((\$6-\$7)*1e3) with lines title 'VOUT - VREF'"
    puts $script "unset multiplot"
    close $script
    exec gnuplot [file join $out startup.gp]
    puts "  startup plot               $png"
} message]} {
    puts stderr $message
    exit 1
}
