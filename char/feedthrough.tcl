# Feedthrough record for the documents

set here [file dirname [file normalize [info script]]]
source [file join $here record.tcl]
source [file join [file dirname $here] meas meas.tcl]

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh char/feedthrough.tcl RUNDIR COMMAND RUNDIR_1M COMMAND_1M DOC"
    exit 2
}
lassign $argv rundir command rundir1m command1m doc

# Read each sample's figures of BENCH from its post script's log. Returns {rows values}.
proc samples {rundir bench names} {
    set rows {}
    set values [dict create]
    set folders [glob -nocomplain -directory [file join $rundir spec $bench] tt_1v80_27c_sample_*]
    foreach folder $folders {
        regexp {_sample_(\d+)$} $folder -> sample
        if {[catch {record::figures [file join $folder post.log]} figures]} {
            set figures [dict create]
        }
        set row [list $sample]
        foreach name $names {
            if {![dict exists $figures $name]} {
                puts stderr "feedthrough: sample $sample of $bench left no $name in $folder/post.log"
                exit 1
            }
            lappend row [dict get $figures $name]
            dict lappend values $name [dict get $figures $name]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        puts stderr "feedthrough: no sample of $bench under $rundir"
        exit 1
    }
    puts "feedthrough: [llength $rows] samples of $bench"
    list $rows $values
}

# Write one row a sample, in the order of the samples, under the table's HEAD.
proc sample_table {f head rows} {
    puts $f $head
    puts $f "|[string repeat ---| [expr {[llength [split $head |]] - 2}]]"
    foreach row [lsort -integer -index 0 $rows] {
        puts $f "| [join [lmap v $row {format %.4g $v}] { | }] |"
    }
}

# Write the mean, sigma and worst (largest) of each figure as a table.
proc spread_table {f values names labels} {
    puts $f "| Figure | Mean | Sigma | Worst |"
    puts $f "|---|---|---|---|"
    foreach name $names label $labels {
        set spread [meas::spread [dict get $values $name] $name]
        puts $f [format "| %s | %.1f | %.1f | %.1f |" $label [dict get $spread mean] \
            [dict get $spread sigma] [dict get $spread max]]
    }
}

lassign [samples $rundir feedthrough {carrier_mv carrier_dbc modulation_mv modulation_dbc sideband_mv}] rows values
lassign [samples $rundir1m am1m {carrier_dbc second_dbc spur_dbc spur_khz sideband_mv}] rows1m values1m

# write the record
set f [open $doc w]
puts $f "# Carrier and modulation feedthrough over mismatch\n"
puts $f "The whole circuit on transistors (dtm_core extracted, the other blocks schematic)\
    calibrates, then takes a 200 mV-peak 200 kHz carrier on V1 and a 200 mV-peak 10 kHz\
    modulation on V2. The output's tones at 200 kHz (carrier) and 10 kHz (modulation) are given\
    against the larger sideband, at 190 or 210 kHz, over one 100 us period from 60 us. Each\
    sample is a fixed-seed mismatch draw. The record is written by `make feedthrough`, which\
    runs\n"
puts $f "    $command\n"
sample_table $f "| Sample | Carrier (mV) | Carrier (dBc) | Modulation (mV) | Modulation (dBc) | Sideband (mV) |" $rows
puts $f ""
spread_table $f $values {carrier_dbc modulation_dbc} {"Carrier (dBc)" "Modulation (dBc)"}

puts $f "\n## At a 1 MHz carrier\n"
puts $f "The bench am1m takes a 200 mV-peak 1 MHz carrier on V1 and a 200 mV-peak 50 kHz\
    modulation on V2 after DONE, over two 20 us periods from 60 us. The lines are given\
    against the mean of the two sidebands at 950 and 1050 kHz. The largest line is the\
    largest up to 3 MHz other than the sidebands and DC, the figure of the row am_spur. The\
    same ten samples are run by\n"
puts $f "    $command1m\n"
sample_table $f "| Sample | Carrier (dBc) | 2 MHz (dBc) | Largest line (dBc) | At (kHz) | Sideband (mV) |" $rows1m
puts $f ""
spread_table $f $values1m {carrier_dbc second_dbc spur_dbc} \
    {"Carrier (dBc)" "2 MHz (dBc)" "Largest line (dBc)"}
close $f
puts "feedthrough: wrote $doc"
