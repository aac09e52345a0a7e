# Bowdac clock receiver layout

source scripts/layout_common.tcl

# Set the device sizes in um, as in cells/clkrx.sp
set sizes {
    xn1 {sg13_lv_nmos 1.5} xp1 {sg13_lv_pmos 3.0}
    xn2 {sg13_lv_nmos 3.0} xp2 {sg13_lv_pmos 6.0}
}
set length 0.13
set coupling_side 12.0
set feedback_w 0.5
set feedback_l 40.0

# Size the rails and spacings in um
set rail_width 1.0
set stage_pitch 2.0
set gate_gap 1.0
set well_margin 1.0

# Read the centre of a label of the loaded cell
proc spot {name} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Create a device from the kit's generator and read its geometry
proc device {type args} {
    set name [magic::gencell_makecell sg13g2::$type {*}$args doports 1]
    load $name
    select top cell
    set geometry [dict create name $name bbox [lmap v [box values] {expr {$v}}]]
    switch -glob $type {
        rppd { dict set geometry ends [list [spot R1] [spot R2]] }
        cap_* { dict set geometry top [spot C1] }
        default {
            dict set geometry drain [spot D]
            dict set geometry source [spot S]
            dict set geometry gate [spot G]
        }
    }
    return $geometry
}

# Place a cell with its origin at x, y
proc place {geometry x y {orient 0}} {
    box values 0 0 0 0
    getcell [dict get $geometry name] $orient child 0 0 parent [um $x] [um $y]
}

# Map a point of a device placed at x, y
proc at {geometry key x y} {
    lassign [dict get $geometry $key] px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# Stack vias between two metals at a point
proc stack {point bottom top} {
    lassign $point x y
    for {set k $bottom} {$k <= $top} {incr k} {
        rect m$k [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set k $bottom} {$k < $top} {incr k} {
        rect via$k [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Draw the devices
puts "clkrx: drawing the devices"
set common [list l $length nf 1 guard 0 conn_gates 1 viagate 0]
dict for {instance info} $sizes {
    lassign $info type w
    if {[string match *nmos $type]} {
        set dev($instance) [device $type {*}$common w $w topc 1 botc 0]
    } else {
        set dev($instance) [device $type {*}$common w $w topc 0 botc 1]
    }
}
set coupling [device cap_cmim w $coupling_side l $coupling_side]
set feedback [device rppd w $feedback_w l $feedback_l nx 1 m 1 guard 0 bar 0]
cellname create clkrx
load clkrx

# Align the nmos gate pads above the vss rail and the pmos gate pads above them
set drop 0
foreach instance {xn1 xn2} {
    set drop [expr {max($drop, [lindex [dict get $dev($instance) gate] 1] - [lindex [dict get $dev($instance) bbox] 1])}]
}
set npad [expr {$rail_width + 0.5 + $drop}]
set ppad [expr {$npad + $gate_gap}]
set ymid [expr {($npad + $ppad) / 2}]
set x2 1.0
set x1 [expr {$x2 + $stage_pitch}]
set ptop 0
foreach stage {1 2} {
    set x [set x$stage]
    set n $dev(xn$stage)
    set p $dev(xp$stage)
    set yn($stage) [expr {$npad - [lindex [dict get $n gate] 1]}]
    set yp($stage) [expr {$ppad - [lindex [dict get $p gate] 1]}]
    place $n $x $yn($stage)
    place $p $x $yp($stage)
    set ptop [expr {max($ptop, $yp($stage) + [lindex [dict get $p bbox] 3])}]
}

# Join each stage's gates, and its drains on metal2
foreach stage {1 2} {
    set x [set x$stage]
    rect m1 [expr {$x - 0.255}] [expr {$npad - 0.08}] [expr {$x + 0.255}] [expr {$ppad + 0.08}]
    set nd [at $dev(xn$stage) drain $x $yn($stage)]
    set pd [at $dev(xp$stage) drain $x $yp($stage)]
    rect m2 [expr {[lindex $nd 0] - 0.1}] [lindex $nd 1] [expr {[lindex $nd 0] + 0.1}] [lindex $pd 1]
    set output($stage) $nd
}

# Lay the vss rail over the substrate tap, and drop the nmos sources onto it
set vdd_bottom [expr {$ptop + 0.4}]
set vdd_top [expr {$vdd_bottom + $rail_width}]
set res_half [expr {[lindex [dict get $feedback bbox] 3] + 0.4}]
set width [expr {2 * $res_half}]
set well_right [expr {$x1 + $well_margin}]
rect {m1 m2} 0 0 $width $rail_width
rect psd 0.2 0.2 [expr {$well_right - 0.2}] [expr {$rail_width - 0.2}]
rect {psc via1} 0.4 0.4 [expr {$well_right - 0.4}] [expr {$rail_width - 0.4}]
foreach stage {1 2} {
    lassign [at $dev(xn$stage) source [set x$stage] $yn($stage)] x y
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
}

# Lay the vdd rail over the n-well tap, and lift the pmos sources onto it
rect nwell 0 [expr {$ppad - 0.1}] $well_right [expr {$vdd_top + 0.3}]
rect {m1 m2} 0 $vdd_bottom $width $vdd_top
rect nsd 0.3 [expr {$vdd_bottom + 0.2}] [expr {$well_right - 0.3}] [expr {$vdd_top - 0.2}]
rect {nsc via1} 0.5 [expr {$vdd_bottom + 0.4}] [expr {$well_right - 0.5}] [expr {$vdd_top - 0.4}]
foreach stage {1 2} {
    lassign [at $dev(xp$stage) source [set x$stage] $yp($stage)] x y
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $vdd_bottom
}

# Feed stage 2 from the stage 1 drain across the gate gap
rect m1 [expr {$x2 + 0.2}] [expr {$ymid - 0.2}] [expr {$x2 + 1.05}] [expr {$ymid + 0.2}]
rect via1 [expr {$x2 + 0.6}] [expr {$ymid - 0.15}] [expr {$x2 + 0.9}] [expr {$ymid + 0.15}]
set mid_x [lindex $output(1) 0]
rect m2 [expr {$x2 + 0.5}] [expr {$ymid - 0.2}] [expr {$mid_x + 0.2}] [expr {$ymid + 0.2}]

# Place the coupling capacitor right of the stages, its bottom plate on in
puts "clkrx: placing the coupling capacitor and the feedback resistor"
set cap_left [expr {$x1 + 2.0}]
set cap_right [expr {$cap_left + $coupling_side + 1.2}]
set xcap [expr {($cap_left + $cap_right) / 2}]
set ycap [expr {$coupling_side / 2 + 0.6}]
place $coupling $xcap $ycap
set via_in [list [expr {$cap_left - 0.6}] $ymid]
stack $via_in 1 5
rect m5 [expr {$cap_left - 0.85}] [expr {$ymid - 0.25}] [expr {$cap_left + 0.5}] [expr {$ymid + 0.25}]
rect m1 [expr {$x1 + 0.2}] [expr {$ymid - 0.15}] [lindex $via_in 0] [expr {$ymid + 0.15}]

# Place the feedback resistor along the top, mid on its left end and in on its right end
set yres [expr {$vdd_top + 0.3 + $well_margin + [lindex [dict get $feedback bbox] 2] + 0.2}]
place $feedback $res_half $yres 90
set ends {}
foreach end [dict get $feedback ends] {
    lappend ends [list [expr {$res_half + [lindex $end 1]}] $yres]
}
lassign [lsort -real -index 0 $ends] mid_end in_end
stack $mid_end 2 3
stack $in_end 2 5
rect via2 [expr {$mid_x - 0.1}] [expr {$ymid - 0.15}] [expr {$mid_x + 0.1}] [expr {$ymid + 0.15}]
rect m3 [expr {$mid_x - 0.15}] [expr {$ymid - 0.2}] [expr {$mid_x + 0.15}] [expr {$yres + 0.15}]
rect m3 [expr {[lindex $mid_end 0] - 0.25}] [expr {$yres - 0.15}] [expr {$mid_x + 0.15}] [expr {$yres + 0.15}]
rect m5 [expr {$cap_right - 1.0}] [expr {$ycap + $coupling_side / 2}] $cap_right [expr {$yres + 0.25}]
rect m5 [expr {$cap_right - 1.0}] [expr {$yres - 0.25}] [expr {[lindex $in_end 0] + 0.25}] [expr {$yres + 0.25}]

# Take clk down from the stage 2 drain to the bottom edge on metal3
lassign $output(2) xclk yclk
rect via2 [expr {$xclk - 0.1}] [expr {$yclk - 0.2}] [expr {$xclk + 0.1}] [expr {$yclk + 0.2}]
rect m3 [expr {$xclk - 0.15}] 0 [expr {$xclk + 0.15}] [expr {$yclk + 0.25}]

# Label the ports and the probed inner nets
pin rfclk m6 [list $xcap $ycap] 1
pin clk m3 [list $xclk 0.15] 2
pin vdd m2 [list [expr {$width - 1.0}] [expr {($vdd_bottom + $vdd_top) / 2}]] 3
pin vss m2 [list [expr {$width - 1.0}] [expr {$rail_width / 2}]] 4
pin in m1 [list [expr {$x1 + 1.0}] $ymid]
pin mid m2 [list [expr {$x2 + 1.5}] $ymid]
select top cell
lassign [box values] left bottom right top
puts [format "clkrx: cell is %.2f um by %.2f um" [expr {($right - $left)}] [expr {($top - $bottom)}]]

# Write the GDS
write_gds clkrx
quit -noprompt
