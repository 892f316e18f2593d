# dtm_core layout

drc off
snap internal
load dtm_core -silent
cellname delete (UNNAMED)
select top cell

# Paint one rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a rectangle given its centre and size
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Place a via with its landing pads on both metals
proc via {kind x y} {
    switch $kind {
        via1 {set size 0.26; set pads {metal1 0.40 metal2 0.40}}
        via2 {set size 0.28; set pads {metal2 0.40 metal3 0.50}}
        via3 {set size 0.32; set pads {metal3 0.50 metal4 0.50}}
        via4 {set size 1.18; set pads {metal4 1.20 metal5 1.60}}
    }
    foreach {layer pad} $pads {crect $layer $x $y $pad $pad}
    crect $kind $x $y $size $size
}

# Take a metal1 point at (x, y) to its metal3 bus at yb: via1, a metal2 riser, via2
proc to_bus {x y yb} {
    via via1 $x $y
    if {$yb > $y} {
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yb + 0.2}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$yb - 0.2}] [expr {$x + 0.15}] $y
    }
    via via2 $x $yb
}

# Label a port on top-cell metal
proc pin {name layer x y} {
    crect $layer $x $y 0.3 0.3
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Generate a device once and return its cell
proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind GEN {*}$args
    set def [instance list celldef GEN]
    select cell GEN
    delete
    return $def
}

# Place a copy of a generated cell with its own origin at (x, y)
proc place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# Draw a tap strip (p+ in the substrate, n+ in a well) with contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $diff $x1 [expr {$yc - 0.30}] $x2 [expr {$yc + 0.30}]
        rect $cont [expr {$x1 + 0.20}] [expr {$yc - 0.085}] [expr {$x2 - 0.20}] [expr {$yc + 0.085}]
        rect locali [expr {$x1 + 0.10}] [expr {$yc - 0.20}] [expr {$x2 - 0.10}] [expr {$yc + 0.20}]
        rect mcon [expr {$x1 + 0.20}] [expr {$yc - 0.085}] [expr {$x2 - 0.20}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x1 + 0.10}] [expr {$yc - 0.20}] [expr {$x2 - 0.10}] [expr {$yc + 0.20}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $diff [expr {$xc - 0.30}] $y1 [expr {$xc + 0.30}] $y2
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.20}] [expr {$xc + 0.085}] [expr {$y2 - 0.20}]
        rect locali [expr {$xc - 0.20}] [expr {$y1 + 0.10}] [expr {$xc + 0.20}] [expr {$y2 - 0.10}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.20}] [expr {$xc + 0.085}] [expr {$y2 - 0.20}]
        rect metal1 [expr {$xc - 0.20}] [expr {$y1 + 0.10}] [expr {$xc + 0.20}] [expr {$y2 - 0.10}]
    }
}

# Generate the devices
# Terminal strips below are those the generator draws for these sizes (um, device frame):
# source and drain metal1 at x = -/+(L/2 + 0.03 .. L/2 + 0.26), gate contact strip on top
# (on the bottom for the switch).
set squarer [device sky130_fd_pr__nfet_01v8 w 2.4 l 4 nf 1 m 1 guard 0 botc 0]
set sink    [device sky130_fd_pr__nfet_01v8 w 18 l 8 nf 1 m 1 guard 0 botc 0]
set lsw 0.5
set switch  [device sky130_fd_pr__nfet_01v8_lvt w 0.42 l $lsw nf 1 m 1 guard 0 topc 0]
set pload   [device sky130_fd_pr__pfet_01v8 w 24 l 4 nf 1 m 1 guard 0 botc 0]
set unit    [device sky130_fd_pr__cap_mim_m3_1 w 11 l 11 nx 1 ny 1]
set cbcap   [device sky130_fd_pr__cap_mim_m3_1 w 7.6 l 7.6 nx 1 ny 1]

# Floor plan
# The 14.2 um column pitch keeps every MIM 1.34 um from the next unit's metal3 (capm.11).
# A unit's top plate is centred 0.73 um west of its origin, and the gate wires are centred on it.
set px 14.2
set py 13.5
set gates {GA1 GA2 GB1 GB2 GB2 GB1 GA2 GA1}
set names {A1 A2 B1 B2 B2 B1 A2 A1}
set inputs {GA1 {V1P V2P} GA2 {V1N V2N} GB1 {V1P V2N} GB2 {V1N V2P}}
set rowkind {1 V1 2 V2 3 V2 4 V1}
proc xcol {j} {return [expr {$j * $::px}]}
proc yrow {i} {return [expr {$i * $::py}]}

set ycb   -11.5
set ytrack {GA1 -17.9 GA2 -19.8 GB1 -21.7 GB2 -23.6}
set yshield {-16.95 -18.85 -20.75 -22.65 -24.55}
set ysw   -26.5
set ytapa -29.5
set ysq   -33.5
set ytapb -35.7
set ybus  {OUTX -37.5 NMA -38.5 NMB -39.5 OUTY -40.5}
set ysink -52.5
set ypfet -55.5
set ring  {-14.0 -71.5 138.0 77.0}

# --- MIM array, 8 x 4 units for the four gates inside a ring of dummies ---
for {set i 0} {$i <= 5} {incr i} {
    for {set j 0} {$j <= 9} {incr j} {
        set x [xcol $j]
        set y [yrow $i]
        if {$i == 0 || $i == 5 || $j == 0 || $j == 9} {
            place $unit CD_${i}_$j $x $y

            # Short the dummy's plates so that it drops out of LVS
            rect metal4 [expr {$x + 4.40}] [expr {$y - 1.0}] [expr {$x + 6.10}] [expr {$y + 1.0}]
        } else {
            set c [expr {$j - 1}]
            set g [lindex $gates $c]
            set kind [dict get $rowkind $i]
            set in [lindex [dict get $inputs $g] [expr {$kind eq "V1" ? 0 : 1}]]
            place $unit C[lindex $names $c]${kind}_${i}_$j $x $y

            # Drop the bottom plate to its input bus, clear of the MIM dielectric
            set yb [expr {[string index $in end] eq "P" ? $y + 2.5 : $y - 2.5}]
            via via2 [expr {$x + 5.09}] $yb
        }
    }
}

# Join the dummies' plates around the ring and tie them to the substrate
for {set j 0} {$j < 9} {incr j} {
    foreach i {0 5} {
        set x [xcol $j]
        rect metal3 [expr {$x + 6.0}] [expr {[yrow $i] - 2.0}] [expr {$x + $px - 6.0}] [expr {[yrow $i] + 2.0}]
    }
}
for {set i 0} {$i < 5} {incr i} {
    foreach j {0 9} {
        set y [yrow $i]
        rect metal3 [expr {[xcol $j] - 2.0}] [expr {$y + 5.3}] [expr {[xcol $j] + 2.0}] [expr {$y + $py - 5.3}]
    }
}
lassign $ring rx1 ry1 rx2 ry2
set xt [expr {[xcol 5] + 5.6}]
rect metal3 [expr {$xt - 0.3}] [expr {[yrow 5] + 5.5}] [expr {$xt + 0.3}] [expr {$ry2 - 0.4}]
via via2 $xt [expr {$ry2 - 0.7}]
rect metal2 [expr {$xt - 0.2}] [expr {$ry2 - 0.9}] [expr {$xt + 0.2}] [expr {$ry2 + 0.2}]
via via1 $xt $ry2

# Input buses under the active rows, joined at the left edge
set xin {V1P -8.5 V1N -9.5 V2P -10.5 V2N -11.5}
set xbus2 [expr {[xcol 8] + 5.5}]
foreach {i kind} $rowkind {
    foreach pol {P N} dy {2.5 -2.5} {
        set y [expr {[yrow $i] + $dy}]
        rect metal2 -11.9 [expr {$y - 0.2}] $xbus2 [expr {$y + 0.2}]
        via via2 [dict get $xin $kind$pol] $y
        lappend ybusin($kind$pol) $y
    }
}
foreach net {V1P V1N V2P V2N} {
    set x [dict get $xin $net]
    set ylist [lsort -real $ybusin($net)]
    rect metal3 [expr {$x - 0.25}] [expr {[lindex $ylist 0] - 0.3}] [expr {$x + 0.25}] [expr {[lindex $ylist end] + 0.3}]
    pin $net metal3 $x [expr {([lindex $ylist 0] + [lindex $ylist end]) / 2.0}]
}

# --- Gate columns, top plates joined on metal4 and carried over the bottom dummies on metal5 ---
set yvia4a [expr {[yrow 1] - 5.305 - 0.79}]
set yvia4b [expr {[yrow 0] - 5.305 - 1.05}]
for {set c 0} {$c < 8} {incr c} {
    set x [expr {[xcol [expr {$c + 1}]] - 0.73}]
    rect metal4 [expr {$x - 0.6}] [expr {$yvia4a - 0.6}] [expr {$x + 0.6}] [expr {[yrow 4] - 5.0}]
    via via4 $x $yvia4a
    via via4 $x $yvia4b
    rect metal5 [expr {$x - 0.8}] [expr {$yvia4b - 0.8}] [expr {$x + 0.8}] [expr {$yvia4a + 0.8}]
    rect metal4 [expr {$x - 0.6}] [expr {$ysq + 2.45}] [expr {$x + 0.6}] [expr {$yvia4b + 0.6}]
}

# Gate tracks on metal3, each the full width so the four gates carry equal wire
set xtr1 [expr {[xcol 1] - 1.6}]
set xtr2 [expr {[xcol 8] + 0.2}]
dict for {g y} $ytrack {
    rect metal3 $xtr1 [expr {$y - 0.25}] $xtr2 [expr {$y + 0.25}]
}

# Shield every track on both sides, so that no gate couples to another and each sees the same
foreach y $yshield {
    rect metal3 [expr {$rx1 + 1.3}] [expr {$y - 0.2}] $xtr2 [expr {$y + 0.2}]
    via via2 [expr {$rx1 + 1.6}] $y
    rect metal2 [expr {$rx1 + 0.7}] [expr {$y - 0.2}] [expr {$rx1 + 1.8}] [expr {$y + 0.2}]
    via via1 [expr {$rx1 + 0.9}] $y
    rect metal1 $rx1 [expr {$y - 0.2}] [expr {$rx1 + 1.1}] [expr {$y + 0.2}]
}
for {set c 0} {$c < 8} {incr c} {
    set g [lindex $gates $c]
    via via3 [expr {[xcol [expr {$c + 1}]] - 0.73}] [dict get $ytrack $g]
}

# --- CB and reset switch of each gate, in the gaps beside the array's centre ---
set cbgap {GA1 2 GA2 3 GB1 5 GB2 6}

# The A pair's switches reset to their own nets RA1 and RA2, taken out west on metal1 below CB
set ystop {GA1 -14.2 GA2 -15.2}
set xra [expr {[xcol 2] + 1.0}]
set ytop [expr {[dict get $ytrack GA1] + 0.25}]
set ylow [expr {[dict get $ytrack GB2] - 0.25}]
dict for {g j} $cbgap {
    set xg [expr {[xcol $j] + 6.2}]
    place $cbcap CB_$g $xg $ycb

    # Reach the top plate from the south, down past every track
    rect metal4 [expr {$xg - 0.98}] $ylow [expr {$xg - 0.48}] [expr {$ycb - 3.3}]
    via via3 [expr {$xg - 0.73}] [dict get $ytrack $g]

    # Drop the bottom plate to VG
    via via2 [expr {$xg + 3.34}] $ycb

    place $switch MR_$g $xg $ysw

    # Bring source and drain up on metal2, the drain as far as the top track for every gate
    set xi [expr {$lsw / 2.0 + 0.03}]
    set xo [expr {$lsw / 2.0 + 0.26}]
    rect metal1 [expr {$xg - $xo}] [expr {$ysw - 0.055}] [expr {$xg - $xi}] [expr {$ysw + 0.95}]
    rect metal1 [expr {$xg - 0.90}] [expr {$ysw + 0.55}] [expr {$xg - $xi}] [expr {$ysw + 0.95}]
    rect metal1 [expr {$xg + $xi}] [expr {$ysw - 0.055}] [expr {$xg + $xo}] [expr {$ysw + 0.95}]
    rect metal1 [expr {$xg + $xi}] [expr {$ysw + 0.55}] [expr {$xg + 0.90}] [expr {$ysw + 0.95}]
    via via1 [expr {$xg - 0.70}] [expr {$ysw + 0.75}]
    via via1 [expr {$xg + 0.70}] [expr {$ysw + 0.75}]
    if {[dict exists $ystop $g]} {
        set y [dict get $ystop $g]
        rect metal2 [expr {$xg - 0.85}] [expr {$ysw + 0.75}] [expr {$xg - 0.55}] [expr {$y + 0.2}]
        via via1 [expr {$xg - 0.70}] $y
        rect metal1 $xra [expr {$y - 0.15}] [expr {$xg - 0.50}] [expr {$y + 0.15}]
        pin R[string range $g 1 end] metal1 [expr {$xra + 0.3}] $y
    } else {
        rect metal2 [expr {$xg - 0.85}] [expr {$ysw + 0.75}] [expr {$xg - 0.55}] [expr {$ycb + 0.25}]
    }
    rect metal2 [expr {$xg + 0.55}] [expr {$ysw + 0.75}] [expr {$xg + 0.85}] $ytop
    via via2 [expr {$xg + 0.70}] [dict get $ytrack $g]

    # Take the gate down to RSTG
    rect metal1 [expr {$xg - 0.2}] [expr {$ysw - 1.15}] [expr {$xg + 0.2}] [expr {$ysw - 0.215}]
    via via1 $xg [expr {$ysw - 0.95}]
}
set xvg1 [expr {[xcol 2] + 4.0}]
set xvg2 [expr {[xcol 6] + 12.0}]
rect metal2 $xvg1 [expr {$ycb - 0.25}] $xvg2 [expr {$ycb + 0.25}]
pin VG metal2 [expr {$xvg2 - 0.5}] $ycb
rect metal2 $xvg1 [expr {$ysw - 1.15}] $xvg2 [expr {$ysw - 0.75}]
pin RSTG metal2 [expr {$xvg2 - 0.5}] [expr {$ysw - 0.95}]

# --- Squarer row: A1 A2 B1 B2 B2 B1 A2 A1 under their columns, a dummy at each end ---
set drains {OUTX OUTX NMB NMB OUTY OUTY NMA NMA}
set sqnames {MA1a MA2a MB1a MB2a MB2b MB1b MA2b MA1b}
for {set j 0} {$j <= 9} {incr j} {
    set x [xcol $j]
    set dummy [expr {$j == 0 || $j == 9}]
    place $squarer [expr {$dummy ? "MD_$j" : [lindex $sqnames [expr {$j - 1}]]}] $x $ysq

    # Run the source down to the substrate tap
    rect metal1 [expr {$x - 2.26}] [expr {$ytapb - 0.1}] [expr {$x - 2.03}] [expr {$ysq - 1.0}]
    if {$dummy} {
        # Tie the dummy's gate and drain to the substrate too
        rect metal1 [expr {$x + 2.03}] [expr {$ytapb - 0.1}] [expr {$x + 2.26}] [expr {$ysq - 1.0}]
        rect metal1 [expr {$x - 2.26}] [expr {$ysq + 0.9}] [expr {$x - 1.9}] [expr {$ysq + 1.435}]
        continue
    }

    # Climb from the gate contact to the column's metal4
    set xs [expr {$x - 0.73}]
    rect metal1 [expr {$x - 1.98}] [expr {$ysq + 1.205}] [expr {$x + 1.98}] [expr {$ysq + 1.75}]
    via via1 $xs [expr {$ysq + 1.5}]
    rect metal2 [expr {$xs - 0.2}] [expr {$ysq + 1.3}] [expr {$xs + 0.2}] [expr {$ysq + 2.3}]
    via via2 $xs [expr {$ysq + 2.1}]
    rect metal3 [expr {$xs - 0.3}] [expr {$ysq + 1.9}] [expr {$xs + 0.3}] [expr {$ysq + 3.0}]
    via via3 $xs [expr {$ysq + 2.75}]

    # Take the drain down to its bus
    set yb [dict get $ybus [lindex $drains [expr {$j - 1}]]]
    rect metal1 [expr {$x + 2.03}] [expr {$ysq - 0.5}] [expr {$x + 2.45}] [expr {$ysq + 0.3}]
    to_bus [expr {$x + 2.24}] [expr {$ysq - 0.1}] $yb
}

# Drain buses
dict for {net y} $ybus {
    rect metal3 0.0 [expr {$y - 0.25}] 120.0 [expr {$y + 0.25}]
}
pin OUTX metal3 119.0 [dict get $ybus OUTX]
pin OUTY metal3 119.0 [dict get $ybus OUTY]

# --- Sinks, X Y Y X ---
set sinks {MSX1 OUTX MSY1 OUTY MSY2 OUTY MSX2 OUTX}
set k 0
foreach {name net} $sinks {
    set x [expr {5.0 + 10.0 * $k}]
    place $sink $name $x $ysink
    rect metal1 [expr {$x - 4.26}] [expr {$ysink - 9.9}] [expr {$x - 4.03}] [expr {$ysink - 9.0}]
    rect metal1 [expr {$x + 4.03}] [expr {$ysink + 7.6}] [expr {$x + 4.45}] [expr {$ysink + 8.4}]
    to_bus [expr {$x + 4.24}] [expr {$ysink + 8.0}] [dict get $ybus $net]
    incr k
}
rect metal1 1.02 [expr {$ysink + 9.005}] 38.98 [expr {$ysink + 9.4}]
pin NB metal1 20.0 [expr {$ysink + 9.2}]

# --- Loads and mirrors in one n-well, LX PAd PBo PBd PAo LY ---
set pfets {MLX OUTX OUTX MPAd NMA NMA MPBo NMB OUTX MPBd NMB NMB MPAo NMA OUTY MLY OUTY OUTY}
set k 0
foreach {name gnet dnet} $pfets {
    set x [expr {80.0 + 6.0 * $k}]
    place $pload $name $x $ypfet

    # Run the source down to the n-well tap
    rect metal1 [expr {$x - 2.26}] [expr {$ypfet - 12.9}] [expr {$x - 2.03}] [expr {$ypfet - 12.0}]

    # Take the gate up to its bus
    rect metal1 [expr {$x - 0.3}] [expr {$ypfet + 12.025}] [expr {$x + 0.3}] [expr {$ypfet + 12.6}]
    to_bus $x [expr {$ypfet + 12.33}] [dict get $ybus $gnet]

    if {$gnet eq $dnet} {
        # Join the diode's drain to its gate
        rect metal1 [expr {$x + 1.8}] [expr {$ypfet + 11.6}] [expr {$x + 2.26}] [expr {$ypfet + 12.255}]
    } else {
        rect metal1 [expr {$x + 2.03}] [expr {$ypfet + 10.9}] [expr {$x + 2.45}] [expr {$ypfet + 11.6}]
        to_bus [expr {$x + 2.24}] [expr {$ypfet + 11.25}] [dict get $ybus $dnet]
    }
    incr k
}
set xw1 76.5
set xw2 115.0
rect nwell $xw1 [expr {$ypfet - 13.7}] $xw2 [expr {$ypfet + 14.0}]
tap n [expr {$xw1 + 0.5}] [expr {$ypfet + 12.9}] [expr {$xw2 - 0.5}] [expr {$ypfet + 13.5}]
tap n [expr {$xw1 + 0.5}] [expr {$ypfet - 13.3}] [expr {$xw2 - 0.5}] [expr {$ypfet - 12.7}]
rect metal1 113.3 [expr {$ypfet - 13.2}] 113.8 [expr {$ypfet + 13.4}]
pin VDD metal1 113.55 $ypfet

# --- Guard ring and substrate taps, all on VSS ---
tap p [expr {$rx1 - 0.3}] [expr {$ry1 - 0.3}] [expr {$rx2 + 0.3}] [expr {$ry1 + 0.3}]
tap p [expr {$rx1 - 0.3}] [expr {$ry2 - 0.3}] [expr {$rx2 + 0.3}] [expr {$ry2 + 0.3}]
tap p [expr {$rx1 - 0.3}] [expr {$ry1 - 0.3}] [expr {$rx1 + 0.3}] [expr {$ry2 + 0.3}]
tap p [expr {$rx2 - 0.3}] [expr {$ry1 - 0.3}] [expr {$rx2 + 0.3}] [expr {$ry2 + 0.3}]
tap p [expr {$rx1 - 0.3}] [expr {$ytapa - 0.3}] [expr {$rx2 + 0.3}] [expr {$ytapa + 0.3}]
tap p [expr {$rx1 - 0.3}] [expr {$ytapb - 0.3}] [expr {$rx2 + 0.3}] [expr {$ytapb + 0.3}]
tap p [expr {$rx1 - 0.3}] [expr {$ysink + 9.7}] 41.0 [expr {$ysink + 10.3}]
tap p [expr {$rx1 - 0.3}] [expr {$ysink - 10.3}] 41.0 [expr {$ysink - 9.7}]
rect metal1 [expr {$rx1 - 1.2}] -0.2 $rx1 0.2
pin VSS metal1 [expr {$rx1 - 0.9}] 0.0

# Write the cell
select top cell
writeall force
gds write dtm_core.gds
quit -noprompt
