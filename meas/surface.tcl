# surface.tcl -- least-squares K*V1*V2 surface of a multiplier and its largest error.
#
# usage: tclsh meas/surface.tcl ?-fullscale V? ?-ref REFCOL? FILE V1COL V2COL OUTCOL
#
# FILE is an ngspice wrdata table (header of vector names); each row is one point of the
# grid, e.g. the 9 x 9 grid over +-200 mV: inputs v1, v2 and the output minus the reference
# (OUTCOL), all in volts. With -ref REFCOL the output is OUTCOL - REFCOL. Fits
# out = K*v1*v2 + c0 and prints
#   k_fit_per_v     K (1/V)
#   offset_fit_mv   c0 (mV)
#   error_pct       largest |out - (K*v1*v2 + c0)| as a % of |K|*fullscale^2
# -fullscale: the full-scale input (V), default 0.2. At least 3 x 3 distinct points.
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
