# demo.tcl -- what `make demo` prints and draws, from the startup and multiply runs at typical.
#
# usage: tclsh benches/demo.tcl STARTUP_RUN_DIR MULTIPLY_RUN_DIR OUT_DIR
#
# Reads the figures that the two decks printed ("name = number" in each run.log) and prints
# K, the offset before and after trim, the trim code and DONE's cycle; draws OUT_DIR/startup.png
# from the startup run's startup.txt with gnuplot. A missing file or figure is an error.

source [file join [file dirname [file normalize [info script]]] cmdbench.tcl]

proc figures {dir} {
    set log [file join $dir run.log]
    if {![file readable $log]} { error "demo: no run log $log" }
    cmdbench::figures $log
}

proc need {d k} {
    if {![dict exists $d $k]} { error "demo: the run printed no $k" }
    return [dict get $d $k]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/demo.tcl STARTUP_RUN_DIR MULTIPLY_RUN_DIR OUT_DIR"
    exit 2
}
lassign $argv sdir mdir out
if {[catch {
    set s [figures $sdir]
    set m [figures $mdir]
    puts "dewtrim_multiplier at tt_1v80_27c (schematic leaves, FSM in d_cosim):"
    puts [format "  DONE at clock cycle        %d (limit 100)" [expr {int([need $s done_cycles])}]]
    puts [format "  trim code                  %d" [expr {int([need $s trim_code])}]]
    puts [format "  offset before trim         %+.2f mV" [need $s offset_untrimmed_mv]]
    puts [format "  offset after trim          %+.2f mV (limit +-10)" [need $s offset_trimmed_mv]]
    puts [format "  K from four points         %.3f /V (limit 9.5-10.5 at typical)" [need $m k_per_v]]
    foreach p {pp pm mp mm} {
        puts [format "    output at (%s200 mV, %s200 mV)  %+.1f mV" \
            [expr {[string index $p 0] eq "p" ? "+" : "-"}] \
            [expr {[string index $p 1] eq "p" ? "+" : "-"}] [need $m out_${p}_mv]]
    }
    set data [file join $sdir startup.txt]
    if {![file readable $data]} { error "demo: no waveform $data" }
    file mkdir $out
    set png [file join $out startup.png]
    set gp [open [file join $out startup.gp] w]
    puts $gp "set terminal pngcairo size 900,640 font ',10'"
    puts $gp "set output '$png'"
    puts $gp "set multiplot layout 2,1 title 'dewtrim\\_multiplier start-up at tt, 1.8 V, 27 C (schematic)'"
    puts $gp "set xlabel 'time (us)'; set ylabel 'V'; set key outside right; set grid"
    puts $gp "plot '$data' skip 1 using (\$1*1e6):2 with lines title 'VDD', \
        '' skip 1 using (\$1*1e6):3 with lines title 'RSTG', \
        '' skip 1 using (\$1*1e6):4 with lines title 'TRIM5', \
        '' skip 1 using (\$1*1e6):5 with lines title 'DONE'"
    puts $gp "set ylabel 'VOUT - VREF (mV)'; set yrange \[-150:150\]"
    puts $gp "plot '$data' skip 1 using (\$1*1e6):((\$6-\$7)*1e3) with lines title 'VOUT - VREF'"
    puts $gp "unset multiplot"
    close $gp
    exec gnuplot [file join $out startup.gp]
    puts "  startup plot               $png"
} msg]} {
    puts stderr $msg
    exit 1
}
