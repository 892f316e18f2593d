# surface.tcl: K*V1*V2 surface fit and its largest error

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main surface {?-fullscale V? ?-ref REFCOL? FILE V1COL V2COL OUTCOL} \
    {-fullscale {value 0.2} -ref {value {}}} 4 4 $argv {{opts pos} {
    lassign $pos file c1 c2 co
    set fs [meas::number [dict get $opts -fullscale] "-fullscale"]
    set tab [meas::read_table $file]
    set v1 [meas::column $tab $c1]
    set v2 [meas::column $tab $c2]
    set out [meas::column $tab $co]
    set ref [dict get $opts -ref]
    if {$ref ne ""} {
        set out [lmap o $out r [meas::column $tab $ref] {expr {$o - $r}}]
    }
    set fit [meas::surface_fit $v1 $v2 $out $fs]
    list k_fit_per_v [dict get $fit k] \
        offset_fit_mv [expr {1e3 * [dict get $fit c0]}] \
        error_pct [dict get $fit error_pct]
}}
