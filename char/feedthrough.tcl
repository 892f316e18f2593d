# Feedthrough record for the documents

set here [file dirname [file normalize [info script]]]
source [file join $here record.tcl]
source [file join [file dirname $here] meas meas.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/feedthrough.tcl RUNDIR COMMAND DOC"
    exit 2
}
lassign $argv rundir command doc

# read each sample's figures from its post script's log
set names {carrier_mv carrier_dbc modulation_mv modulation_dbc sideband_mv}
set rows {}
set values [dict create]
set folders [glob -nocomplain -directory [file join $rundir spec feedthrough] tt_1v80_27c_sample_*]
foreach folder $folders {
    regexp {_sample_(\d+)$} $folder -> sample
    if {[catch {record::figures [file join $folder post.log]} figures]} {
        set figures [dict create]
    }
    set row [list $sample]
    foreach name $names {
        if {![dict exists $figures $name]} {
            puts stderr "feedthrough: sample $sample left no $name in $folder/post.log"
            exit 1
        }
        lappend row [dict get $figures $name]
        dict lappend values $name [dict get $figures $name]
    }
    lappend rows $row
}
if {[llength $rows] == 0} {
    puts stderr "feedthrough: no sample under $rundir"
    exit 1
}
puts "feedthrough: [llength $rows] samples"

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
puts $f "| Sample | Carrier (mV) | Carrier (dBc) | Modulation (mV) | Modulation (dBc) | Sideband (mV) |"
puts $f "|---|---|---|---|---|---|"
foreach row [lsort -integer -index 0 $rows] {
    puts $f "| [join [lmap v $row {format %.4g $v}] { | }] |"
}
puts $f ""
puts $f "| Figure | Mean | Sigma | Worst |"
puts $f "|---|---|---|---|"
foreach name {carrier_dbc modulation_dbc} label {"Carrier (dBc)" "Modulation (dBc)"} {
    set spread [meas::spread [dict get $values $name] $name]
    puts $f [format "| %s | %.1f | %.1f | %.1f |" $label [dict get $spread mean] \
        [dict get $spread sigma] [dict get $spread max]]
}
close $f
puts "feedthrough: wrote $doc"
