# Bowdac switch array layout

source scripts/layout_common.tcl

# Set the unit finger in um, and the fingers and cells of each segment
set unit {
    pmos_w 0.20 pmos_l 0.13
    nmos_w 0.17 nmos_l 0.13
    switch_w 1.2 switch_l 0.13
    cascode_w 3.0 cascode_l 0.45
    ballast_w 1.0 ballast_l 0.5
}
set segments {
    1 {fingers 10 cells 8}
    2 {fingers 15 cells 8}
    3 {fingers 19 cells 8}
    4 {fingers 36 cells 7}
}

# Order the segments along the drain bus, lower row then upper row, left to right
# Each row is mirrored about its middle, so every segment has its centroid at the centre of the bus.
set rows {
    {2 1 4 3 1 2 3 4 3 2 1 3 4 1 2}
    {3 4 1 2 4 3 2 1 1 2 3 4 2 1 4 3}
}
set probed {0 8 16 30}
set ballast_rows 3

# Size the vcas decoupling, the shunt capacitor and the test gates in um
set decoupling {
    mos_w 10.0 mos_l 1.0 fingers 200 mos_rows 10 spine_fingers 5
    mim_side 25.0 mim_count 4 mim_pitch 27.4
}

# Size the vdrv decoupling in um, the low-loss rows of each end and the damper in vcasdec's ten rows
set supply {
    low_rows {49 49 49 48} bar_height 2.4 spine_pitch 6.9
    damp_fingers 117 rppd_w 4.0 rppd_l 0.5 rppd_count 8
}
set shunt_side 17.5
set testgate {
    force_w 5.0 force_fingers 4 sense_w 2.0
    hv_l 0.45 lv_l 0.13
}

# Size the bus and rails in um
set bus_width 10.0
set vss_width 2.4
set vdrv_width 1.6
set vcas_width 1.6
set strap_height 3.0
set strap_width 5.0
set gap 1.2

# Size the vss return over the bus in um, with the x of its fingers
set return_width 6.7
set finger_width 2.4
set end_width 3.0
set return_fingers {-40 40}
set plate_from 115.0

# Create a device from the kit's generator and read its geometry
proc device {type args} {
    set name [magic::gencell_makecell sg13g2::$type {*}$args doports 1]
    load $name
    select top cell
    set bbox [lmap v [box values] {expr {$v}}]
    set geometry [dict create name $name bbox $bbox]
    if {[string match rppd $type]} {
        findlabel R1_0
        set y1 [lindex [box values] 1]
        findlabel R2_0
        dict set geometry pitch [expr {abs([lindex [box values] 1] - $y1)}]
    } else {
        set single [expr {[dict get $args nf] == 1}]
        findlabel [expr {$single ? "D" : "D0"}]
        lassign [box values] x0 row
        dict set geometry row $row
        findlabel [expr {$single ? "S" : "S1"}]
        dict set geometry c0 $x0
        dict set geometry pitch [expr {[lindex [box values] 0] - $x0}]
        findlabel G
        dict set geometry gate [lindex [box values] 1]
    }
    return $geometry
}

# Place a cell with its origin at x, y
proc place {geometry x y {orient 0}} {
    box values 0 0 0 0
    getcell [dict get $geometry name] $orient child 0 0 parent [um $x] [um $y]
}

# Give the half height of the metal2 over a source or drain contact
proc pad {w} {
    return [expr {max($w / 2 - 0.03, 0.105) + 0.045}]
}

# Give the x of contact k of a device centred at xm
proc contact {geometry xm k} {
    return [expr {$xm + [dict get $geometry c0] + $k * [dict get $geometry pitch]}]
}

# Draw one switch cell of n fingers, outer edge at y = 0, drain bus side up
proc build_cell {n} {
    global unit ballast_rows bus_width vss_width vdrv_width vcas_width gap
    dict with unit {}
    set cell pacell$n
    puts "array: drawing the cell of $n fingers"
    set common [list nf $n guard 0 conn_gates 1 viagate 0]
    set pmos [device sg13_lv_pmos {*}$common w $pmos_w l $pmos_l topc 1 botc 0]
    set nmos [device sg13_lv_nmos {*}$common w $nmos_w l $nmos_l topc 0 botc 1]
    set switch [device sg13_lv_nmos {*}$common w $switch_w l $switch_l topc 0 botc 1]
    set cascode [device sg13_hv_nmos {*}$common w $cascode_w l $cascode_l topc 1 botc 1]
    set per_row [expr {int(ceil(double($n) / $ballast_rows))}]
    set ballast {}
    for {set left $n} {$left > 0} {incr left -$per_row} {
        set count [expr {min($left, $per_row)}]
        set row [device rppd w $ballast_w l $ballast_l nx 1 m $count roverlap 1 guard 0 bar 0]
        lappend ballast [dict replace $row count $count]
    }
    set rpitch [dict get [lindex $ballast 0] pitch]
    cellname create $cell
    load $cell

    # Take the width from the widest row
    set span [expr {$per_row * $rpitch}]
    foreach dev [list $pmos $nmos $switch $cascode] {
        set span [expr {max($span, $n * [dict get $dev pitch])}]
    }
    set width [expr {$span + 2 * $gap + 0.3}]
    set xm [expr {$width / 2}]
    set xl [expr {$xm - $span / 2}]
    set xr [expr {$xm + $span / 2}]

    # Lay the vdrv rail over the n-well tap
    rect {m2 m3 m4} 0 0 $width $vdrv_width
    rect nsd 0.3 0.3 [expr {$width - 0.3}] [expr {$vdrv_width - 0.3}]
    rect {nsc via1} 0.5 0.5 [expr {$width - 0.5}] [expr {$vdrv_width - 0.5}]

    # Place the final inverter, p under n with fingers aligned and the dr strap between them
    set yp [expr {$vdrv_width + 0.9 - [dict get $pmos row]}]
    set yn [expr {$yp + [dict get $pmos gate] + 0.85 - [dict get $nmos gate]}]
    place $pmos $xm $yp
    place $nmos $xm $yn
    rect nwell 0 0 $width [expr {$yp + [lindex [dict get $pmos bbox] 3]}]
    set pg [expr {$yp + [dict get $pmos gate]}]
    set ng [expr {$yn + [dict get $nmos gate]}]
    rect m1 [contact $pmos $xm 0] [expr {$pg - 0.08}] [contact $pmos $xm $n] [expr {$ng + 0.08}]
    set prow [expr {$yp + [dict get $pmos row]}]
    set nrow [expr {$yn + [dict get $nmos row]}]
    set yout [expr {$nrow + 0.5}]
    set yvss [expr {$yout + 0.6}]
    rect m1 [expr {$xl - 0.9}] $yout [expr {$xr + 0.9}] [expr {$yout + 0.3}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [contact $pmos $xm $k]
        rect m1 [expr {$x - 0.15}] [expr {$prow - 0.25}] [expr {$x + 0.15}] $prow
        rect m1 [expr {$x - 0.15}] $nrow [expr {$x + 0.15}] [expr {$nrow + 0.25}]
        if {$k % 2} {
            rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $prow
            rect m2 [expr {$x - 0.1}] $nrow [expr {$x + 0.1}] [expr {$yvss + 0.5}]
        } else {
            rect m2 [expr {$x - 0.1}] $prow [expr {$x + 0.1}] [expr {$yout + 0.3}]
            rect via1 [expr {$x - 0.1}] $yout [expr {$x + 0.1}] [expr {$yout + 0.3}]
        }
    }

    # Lay the vss rail over the substrate tap, up to TopMetal2
    set yrail [expr {$yvss + $vss_width}]
    rect {m2 m3 m4 m5 m6 m7} 0 $yvss $width $yrail
    rect {via2 via3 via4} 0.3 [expr {$yvss + 0.2}] [expr {$width - 0.3}] [expr {$yrail - 0.2}]
    rect via5 0.6 [expr {$yvss + 0.5}] [expr {$width - 0.6}] [expr {$yrail - 0.5}]
    rect via6 0.6 [expr {$yvss + 0.2}] [expr {$width - 0.6}] [expr {$yrail - 0.2}]
    rect psd [expr {$xl - 0.2}] [expr {$yvss + 0.3}] [expr {$xr + 0.2}] [expr {$yrail - 0.3}]
    rect {psc via1} $xl [expr {$yvss + 0.5}] $xr [expr {$yrail - 0.5}]

    # Place the switch and feed its gate from the inverter output at both ends
    set ys [expr {$yrail + 1.2 - [dict get $switch gate]}]
    place $switch $xm $ys
    set sg [expr {$ys + [dict get $switch gate]}]
    set srow [expr {$ys + [dict get $switch row]}]
    rect m1 [expr {$xl - 0.9}] [expr {$sg - 0.08}] [expr {$xr + 0.9}] [expr {$sg + 0.08}]
    foreach x [list [expr {$xl - 0.9}] [expr {$xr + 0.6}]] {
        rect m1 $x $yout [expr {$x + 0.3}] [expr {$sg + 0.08}]
    }
    set ymid [expr {$srow + [pad $switch_w] + 0.25}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [contact $switch $xm $k]
        if {$k % 2} {
            rect m2 [expr {$x - 0.1}] [expr {$yrail - 0.5}] [expr {$x + 0.1}] $srow
        } else {
            rect m2 [expr {$x - 0.1}] $srow [expr {$x + 0.1}] [expr {$ymid + 0.3}]
        }
    }
    set mid [list $xm [expr {$ymid + 0.3}]]
    rect m2 [contact $cascode $xm 0] $ymid [contact $cascode $xm $n] [expr {$ymid + 0.6}]

    # Place the cascode with its gate on the vcas rail
    set yc [expr {max($ymid + 0.85 + [pad $cascode_w] - [dict get $cascode row],
        $ys + [lindex [dict get $switch bbox] 3] + 1.0 - [lindex [dict get $cascode bbox] 1])}]
    place $cascode $xm $yc
    set cg [expr {$yc + [dict get $cascode gate]}]
    set crow [expr {$yc + [dict get $cascode row]}]
    set yvcas [expr {$cg - 0.3}]
    set ytail [expr {$yvcas + $vcas_width + 0.4}]
    rect {m3 m4} 0 $yvcas $width [expr {$yvcas + $vcas_width}]
    rect m1 [expr {$xl - 0.9}] [expr {$cg - 0.08}] [expr {$xr + 0.9}] [expr {$cg + 0.08}]
    foreach x [list [expr {$xl - 0.9}] [expr {$xr + 0.4}]] {
        rect {via1 via2 via3} $x [expr {$cg - 0.25}] [expr {$x + 0.5}] [expr {$cg + 0.25}]
    }
    for {set k 0} {$k <= $n} {incr k} {
        set x [contact $cascode $xm $k]
        if {$k % 2} {
            rect m2 [expr {$x - 0.1}] $ymid [expr {$x + 0.1}] $crow
        } else {
            rect m2 [expr {$x - 0.1}] $crow [expr {$x + 0.1}] [expr {$ytail + 0.6}]
        }
    }
    set tail [list $xm [expr {$ytail + 0.3}]]

    # Place the ballast rows, contacts alternating tail and drain along each row
    set yb [expr {$ytail + 1.2}]
    set x0 [expr {$xm - $span / 2}]
    set top $yb
    set row 0
    foreach dev $ballast {
        set count [dict get $dev count]
        set half [expr {([lindex [dict get $dev bbox] 2] - [lindex [dict get $dev bbox] 0]) / 2}]
        set y [expr {$yb + $row * (2 * $half + 0.48) + $half}]
        place $dev [expr {$x0 + $count * $rpitch / 2}] $y 90
        set top [expr {$y + $half}]
        incr row
    }
    rect m2 [expr {min($x0, [contact $cascode $xm 0]) - 0.1}] $ytail [expr {max($x0 + $span, [contact $cascode $xm $n]) + 0.1}] [expr {$ytail + 0.6}]
    for {set k 0} {$k <= $per_row} {incr k} {
        set x [expr {$x0 + $k * $rpitch}]
        if {$k % 2} {
            rect {m2 m3 m4 m5} [expr {$x - 0.4}] $yb [expr {$x + 0.4}] $top
            rect {via2 via3 via4 via5} [expr {$x - 0.4}] [expr {$yb + 0.1}] [expr {$x + 0.4}] [expr {$top - 0.1}]
        } else {
            rect m2 [expr {$x - 0.15}] $ytail [expr {$x + 0.15}] $top
        }
    }
    set block [expr {$ballast_rows * ($ballast_w + 0.48) - 0.48}]
    set height [expr {$yb + max($block + 0.5, $bus_width / 2)}]
    rect m6 0 $yb $width $height

    return [dict create name $cell width $width height $height dr [list $xm [expr {($pg + $ng) / 2}]] \
        gate [list [expr {$xl - 0.75}] [expr {$yvss - 0.2}]] mid $mid tail $tail \
        vss [list $yvss $yrail] vcas [list $yvcas [expr {$yvcas + $vcas_width}]] bus $yb]
}

# Draw one row of a MOS capacitor, centred at x = 0, gate bar up and vss bar down
# Every finger's source and drain go to vss. Given spines, vias to them sit on both bars.
proc build_capacitor_row {cell type fingers {spine_fingers 0}} {
    global decoupling
    set mos_w [dict get $decoupling mos_w]
    set mos_l [dict get $decoupling mos_l]
    puts "array: drawing $cell, a row of $fingers fingers of $type"
    set mos [device $type nf $fingers w $mos_w l $mos_l guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
    cellname create $cell
    load $cell
    place $mos 0 0
    set pitch [dict get $mos pitch]
    set c0 [dict get $mos c0]
    set half [expr {$fingers * $pitch / 2 + 1.5}]

    # Widen the gate contact row into the gate bar
    set g [dict get $mos gate]
    set top [expr {$g + 0.7}]
    rect m1 -$half [expr {$g - 0.08}] $half $top
    rect m2 -$half [expr {$mos_w / 2 + 0.22}] $half $top
    rect via1 [expr {0.1 - $half}] [expr {$mos_w / 2 + 0.32}] [expr {$half - 0.1}] [expr {$top - 0.1}]

    # Run every source and drain down to the vss bar
    set bottom [expr {-$mos_w / 2 - 1.0}]
    rect m2 -$half $bottom $half [expr {-$mos_w / 2 - 0.25}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$c0 + $k * $pitch}]
        rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {0.1 - $mos_w / 2}]
    }

    # Drop vias to the spines, vss on even spines and the gate on odd ones
    set spines {}
    for {set k 0} {$spine_fingers && $k <= $fingers} {incr k $spine_fingers} {
        set x [expr {$c0 + $k * $pitch}]
        if {($k / $spine_fingers) % 2} {
            rect via2 [expr {$x - 0.55}] [expr {$mos_w / 2 + 0.32}] [expr {$x + 0.55}] [expr {$top - 0.1}]
        } else {
            rect via2 [expr {$x - 0.55}] [expr {$bottom + 0.1}] [expr {$x + 0.55}] [expr {-$mos_w / 2 - 0.35}]
        }
        lappend spines $x
    }
    return [dict create name $cell half $half top $top bottom $bottom bar [expr {$mos_w / 2 + 0.22}] spines $spines]
}

# Map a point of a cell placed at x with its outer edge at y0, flipped for the upper row
proc at {point x y0 flip} {
    lassign $point px py
    return [list [expr {$x + $px}] [expr {$flip ? $y0 - $py : $y0 + $py}]]
}

# Draw one cell for each segment
dict for {segment info} $segments {
    set master($segment) [build_cell [dict get $info fingers]]
}
set height [dict get $master(1) height]
cellname create array
load array

# Place the cells along the bus, numbered in order within each segment
set count 0
dict for {segment info} $segments {
    set first($segment) $count
    set next($segment) $count
    incr count [dict get $info cells]
}
set span 0
foreach row $rows {
    set length 0
    foreach segment $row {
        set length [expr {$length + [dict get $master($segment) width]}]
    }
    set span [expr {max($span, $length)}]
}
set dr_pins {}
foreach row $rows flip {0 1} {
    set length 0
    foreach segment $row {
        set length [expr {$length + [dict get $master($segment) width]}]
    }
    set x [expr {-$length / 2}]
    set y0 [expr {$flip ? 2 * $height : 0}]
    foreach segment $row {
        set cell $master($segment)
        set index $next($segment)
        incr next($segment)
        place $cell $x $y0 [expr {$flip ? "v" : 0}]
        pin dr$index m1 [at [dict get $cell dr] $x $y0 $flip] [expr {$index + 1}]
        lappend dr_pins [list $index {*}[at [dict get $cell dr] $x $y0 $flip] $x [dict get $cell width] $flip]
        if {$index in $probed} {
            pin xcell${index}_gate m1 [at [dict get $cell gate] $x $y0 $flip]
            pin xcell${index}_mid m2 [at [dict get $cell mid] $x $y0 $flip]
            pin xcell${index}_tail m2 [at [dict get $cell tail] $x $y0 $flip]
        }
        set x [expr {$x + [dict get $cell width]}]
    }
}
dict for {segment info} $segments {
    if {$next($segment) - $first($segment) != [dict get $info cells]} {
        error "segment $segment has [expr {$next($segment) - $first($segment)}] cells in the rows"
    }
}

# Join the rails of both rows, vss on the right
set cell $master(1)
set left [expr {-$span / 2}]
set right [expr {$span / 2}]
set top [expr {2 * $height}]
lassign [dict get $cell vss] v1 v2
lassign [dict get $cell vcas] c1 c2
set b1 [dict get $cell bus]
rect m6 $left $b1 $right [expr {$top - $b1}]
pin drain m6 [list 0 $height] [expr {$count + 1}]
foreach {y1 y2} [list $v1 $v2 [expr {$top - $v2}] [expr {$top - $v1}]] {
    rect {m2 m3 m4 m5 m6 m7} $left $y1 [expr {$right + 1 + $strap_width}] $y2
}
rect m7 [expr {$right + 1}] $v1 [expr {$right + 1 + $strap_width}] [expr {$top - $v1}]
pin vss m7 [list [expr {$right + 1 + $strap_width / 2}] $height] [expr {$count + 7}]

# Paint a box of the lower row, or its mirror in the upper row
proc row_box {flip layers x1 y1 x2 y2} {
    global top
    if {$flip} {
        lassign [list [expr {$top - $y2}] [expr {$top - $y1}]] y1 y2
    }
    rect $layers $x1 $y1 $x2 $y2
}

# Paint a box of the lower row and its mirror
proc mirrored {layers x1 y1 x2 y2} {
    row_box 0 $layers $x1 $y1 $x2 $y2
    row_box 1 $layers $x1 $y1 $x2 $y2
}

# Strap the vdrv rails with metal5 and both top metals along the rows
# The cells join their rail's metal3 and metal4 to metal2 nowhere, so the vias run the whole row.
mirrored {m2 m3 m4} $left 0 $right $vdrv_width
mirrored {m5 m6 m7} $left 0 $right $strap_height
mirrored {via2 via3 via4} $left 0.2 $right [expr {$vdrv_width - 0.2}]
mirrored via5 $left 0.5 $right [expr {$strap_height - 0.5}]
mirrored via6 $left 0.2 $right [expr {$strap_height - 0.2}]

# Strap the vcas rails the same way, short of the drain bus
# What the straps add to the drain's capacitance detunes the load, so they end over 2 um from the bus.
# TopMetal2 stays under 5 um wide, where a wider line needs 5 um of space to vss. There is no via3,
# because the cells' gate via stacks already join metal3 and metal4, and a second via3 array over them breaks the via rules.
mirrored {m3 m4} $left $c1 $right $c2
mirrored m5 $left [expr {$v2 + 0.26}] $right [expr {$c1 + 0.9}]
mirrored m6 $left [expr {$v2 + 2}] $right [expr {$v2 + 6.9}]
mirrored via4 $left [expr {$c1 + 0.2}] $right [expr {$c1 + 0.7}]
mirrored via5 $left [expr {$v2 + 2.5}] $right [expr {$c2 - 1.5}]

# Break the vcas TopMetal2 where the vss fingers cross it, vcas keeping its lower straps under the gaps
set from [expr {$left + $end_width + 2}]
foreach x [concat $return_fingers [expr {$plate_from + $finger_width / 2}]] {
    set to [expr {$x - $finger_width / 2 - 2}]
    mirrored m7 $from [expr {$v2 + 2}] $to [expr {$v2 + 6.9}]
    mirrored via6 [expr {$from + 0.5}] [expr {$v2 + 2.2}] [expr {$to - 0.5}] [expr {$v2 + 6.7}]
    set from [expr {$x + $finger_width / 2 + 2}]
}

# Return vss on a TopMetal2 band over the bus, joined to both rails by fingers and at both ends
# The band stays under 6.78 um wide, so that it keeps the 5 um of TM2.bR from the vcas straps.
# Few fingers are drawn, because each gap in the vcas TopMetal2 raises the vcas resistance.
# The left end's strap stays inside the rows, clear of the vdrv column, and reaches the vss over
# the left rows through the rails' lower metals.
set band [list [expr {$height - $return_width / 2}] [expr {$height + $return_width / 2}]]
rect m7 $left [lindex $band 0] [expr {$plate_from + 2}] [lindex $band 1]
rect m7 $left $v1 [expr {$left + $end_width}] [expr {$top - $v1}]
foreach x $return_fingers {
    mirrored m7 [expr {$x - $finger_width / 2}] $v1 [expr {$x + $finger_width / 2}] [lindex $band 0]
}

# Fill the last stretch before the pin's strap from rail to rail, in two plates split by a slit over the bus
# All the return current crosses this stretch, and little vcas current is left there, so vcas gives up
# its TopMetal2 to it. The slit keeps each plate under the 30 um that TopMetal2 may be wide without slits,
# and the plates stay under 50 um long, which keeps TM2.bR off their 2.19 um to the vdrv rails.
mirrored m7 $plate_from $v1 [expr {$right + 1}] [expr {$height - 1}]
puts [format "array: vss band on TopMetal2 from y = %.2f to %.2f um, fingers at x = %s um, plates from x = %.2f um" \
    {*}$band [join $return_fingers ", "] $plate_from]

# Draw the low-loss rows of one end, bars from x0, a pair of rows on each vdrv rail
# Each pair's gate bars meet over the rail, and vss spines on metal3 cross them from
# the outer row's bar to a vss plate over the inner row.
proc draw_low_loss {x0 rows} {
    global supply low_row vdrv_width strap_height v1 top
    dict with supply {}
    set half 0
    foreach n $rows {
        set half [expr {max($half, [dict get $low_row($n) half])}]
    }
    set x1 [expr {$x0 + 2 * $half}]
    set xm [expr {$x0 + $half}]
    set row $low_row([lindex $rows 0])
    set bar_low [expr {$vdrv_width - $bar_height}]
    set inner [expr {$vdrv_width + [dict get $row bar]}]
    set outer [expr {$bar_low - [dict get $row bar]}]
    set inner_edge [expr {$inner - [dict get $row bottom]}]
    set outer_edge [expr {$outer + [dict get $row bottom]}]

    # Space the vss spines evenly along the bars
    set count [expr {int(($x1 - $x0 - 4) / $spine_pitch) + 1}]
    set step [expr {($x1 - $x0 - 4) / ($count - 1)}]
    set spines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend spines [expr {$x0 + 2 + $k * $step}]
    }

    foreach flip {0 1} pair [list [lrange $rows 0 1] [lrange $rows 2 3]] {
        lassign $pair outer_fingers inner_fingers

        # Place the outer row gate bar inward and the inner row gate bar outward
        place $low_row($outer_fingers) $xm [expr {$flip ? $top - $outer : $outer}] [expr {$flip ? "v" : 0}]
        place $low_row($inner_fingers) $xm [expr {$flip ? $top - $inner : $inner}] [expr {$flip ? 0 : "v"}]

        # Join the gate bars over the rail, with metal3 between the spines
        row_box $flip {m1 m2 m4} $x0 $bar_low $x1 $vdrv_width
        row_box $flip via1 $x0 [expr {$outer + [dict get $row top] + 0.1}] $x1 [expr {$inner - [dict get $row top] - 0.1}]
        set from $x0
        foreach x [concat $spines [expr {$x1 + 0.99}]] {
            set to [expr {$x - 0.99}]
            if {$to - $from >= 0.8} {
                row_box $flip m3 $from $bar_low $to $vdrv_width
                row_box $flip {via2 via3} [expr {$from + 0.1}] [expr {$bar_low + 0.1}] [expr {$to - 0.1}] [expr {$vdrv_width - 0.1}]
            }
            set from [expr {$x + 0.99}]
        }

        # Carry the rail on metal5 and both top metals over the gate bars
        row_box $flip {m5 m6 m7} $x0 [expr {$bar_low - 2.2}] $x1 $strap_height
        row_box $flip via4 [expr {$x0 + 0.2}] [expr {$bar_low + 0.1}] [expr {$x1 - 0.2}] [expr {$vdrv_width - 0.1}]
        row_box $flip via5 [expr {$x0 + 0.5}] [expr {$bar_low - 1.7}] [expr {$x1 - 0.5}] [expr {$strap_height - 0.5}]
        row_box $flip via6 [expr {$x0 + 0.2}] [expr {$bar_low - 2.0}] [expr {$x1 - 0.2}] [expr {$strap_height - 0.2}]

        # Run the vss spines from the outer row's bar to the plate over the inner row
        row_box $flip m3 $x0 $outer_edge $x1 [expr {$outer_edge + 0.75}]
        row_box $flip via2 [expr {$x0 + 0.1}] [expr {$outer_edge + 0.1}] [expr {$x1 - 0.1}] [expr {$outer_edge + 0.65}]
        foreach x $spines {
            row_box $flip m3 [expr {$x - 0.75}] $outer_edge [expr {$x + 0.75}] $v1
        }
        row_box $flip {m3 m4 m5} $x0 $v1 $x1 $inner_edge
        row_box $flip via2 [expr {$x0 + 0.1}] [expr {$inner_edge - 0.65}] [expr {$x1 - 0.1}] [expr {$inner_edge - 0.1}]
        row_box $flip {via3 via4} [expr {$x0 + 0.2}] [expr {$v1 + 0.2}] [expr {$x1 - 0.2}] [expr {$inner_edge - 0.2}]

        # Tie the substrate along both vss bars
        foreach yt [list $outer_edge $inner_edge] {
            row_box $flip psd [expr {$x0 + 0.3}] [expr {$yt - 0.3}] [expr {$x1 - 0.3}] [expr {$yt + 0.3}]
            row_box $flip {psc via1} [expr {$x0 + 0.5}] [expr {$yt - 0.2}] [expr {$x1 - 0.5}] [expr {$yt + 0.2}]
        }
    }
    return [dict create x0 $x0 x1 $x1 inner_edge $inner_edge outer_edge $outer_edge]
}

# Draw the rows of vcasdec, of the low-loss vdrv decoupling and of its damper
dict with decoupling {}
dict with supply {}
set decap_row [build_capacitor_row decaprow sg13_hv_nmos $fingers $spine_fingers]
foreach n [lsort -unique -integer $low_rows] {
    set low_row($n) [build_capacitor_row lowrow$n sg13_lv_nmos $n]
}
set damp_row [build_capacitor_row damprow sg13_lv_nmos $damp_fingers $spine_fingers]
load array

# Place the left low-loss rows beside the column of the drivers' ck crossing
# The crossing runs on metal5 from x = left - 7 to the cells, so nothing here puts metal5 there.
set column [expr {$left - 7}]
set low_width 0
foreach n $low_rows {
    set low_width [expr {max($low_width, 2 * [dict get $low_row($n) half])}]
}
set low_left [draw_low_loss [expr {$column - 0.6 - $low_width}] $low_rows]
set lx0 [dict get $low_left x0]
set lx1 [dict get $low_left x1]
set inner_edge [dict get $low_left inner_edge]
set corridor [list [expr {$inner_edge + 0.6}] [expr {$top - $inner_edge - 0.6}]]

# Place the MOS capacitor rows of vcasdec beyond them, mirrored in pairs to share their bars
set half [dict get $decap_row half]
set row_top [dict get $decap_row top]
set row_bottom [dict get $decap_row bottom]
set xc [expr {$lx0 - 3 - $half}]
set y [expr {$height - ($mos_rows / 2) * $row_top + ($mos_rows / 2 - 1) * $row_bottom}]
set block_bottom [expr {$y + $row_bottom}]
set taps [list $block_bottom]
set row_y {}
for {set k 0} {$k < $mos_rows} {incr k} {
    place $decap_row $xc $y [expr {$k % 2 ? "v" : 0}]
    lappend row_y $y
    set block_top [expr {$k % 2 ? $y - $row_bottom : $y + $row_top}]
    if {$k % 2} {
        lappend taps $block_top
    }
    set y [expr {$y + ($k % 2 ? -2 * $row_bottom : 2 * $row_top)}]
}
set block_left [expr {$xc - $half}]
set block_right [expr {$xc + $half}]

# Tie the substrate along every vss bar, because the kit wants a tap within 20 um of all n+ diffusion
foreach yt $taps {
    rect hvpsd [expr {$block_left + 0.3}] [expr {$yt - 0.3}] [expr {$block_right - 0.3}] [expr {$yt + 0.3}]
    rect {hvpsc via1} [expr {$block_left + 0.5}] [expr {$yt - 0.2}] [expr {$block_right - 0.5}] [expr {$yt + 0.2}]
}

# Lay the MIM units over the rows, vss plates on m4 straps and vcas top plates joined on TopMetal1
set mim [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side doports 1]
load array
set plate [expr {$mim_side / 2 + 0.6}]
set mim_rows {}
for {set j 0} {$j < $mim_count} {incr j} {
    lappend mim_rows [expr {$height + ($j - ($mim_count - 1) / 2.0) * $mim_pitch}]
}
set mim_columns {}
for {set i 0} {$i < $mim_count} {incr i} {
    lappend mim_columns [expr {$block_left + 1 + $plate + $i * $mim_pitch}]
}
foreach ym $mim_rows {
    foreach xm $mim_columns {
        box values 0 0 0 0
        getcell $mim child 0 0 parent [um $xm] [um $ym]
    }
}
set drop [expr {[lindex $mim_columns end] + $plate + 2.5}]
foreach ym $mim_rows {
    rect m6 [lindex $mim_columns 0] [expr {$ym - 4}] [expr {$drop + 1.1}] [expr {$ym + 4}]
}
rect m6 [expr {$drop - 1.1}] [expr {[lindex $mim_rows 0] - 4}] [expr {$drop + 1.1}] [expr {[lindex $mim_rows end] + 4}]

# Join the spines with m4 straps, the array's rails among them
set vss_straps [list [list $v1 $v2] [list [expr {$top - $v2}] [expr {$top - $v1}]] \
    [list [expr {[lindex $mim_rows 0] - 1.2}] [expr {[lindex $mim_rows 0] + 1.2}]] \
    [list [expr {[lindex $mim_rows end] - 1.2}] [expr {[lindex $mim_rows end] + 1.2}]]]
set vcas_straps [list $corridor]
foreach strap $vss_straps {
    lassign $strap y1 y2
    rect m4 $block_left $y1 $block_right $y2
    foreach xm $mim_columns {
        rect via4 [expr {$xm - $plate + 1}] [expr {$y1 + 0.2}] [expr {$xm + $plate - 1}] [expr {$y2 - 0.2}]
    }
}
foreach strap $vcas_straps {
    lassign $strap y1 y2
    rect m4 $block_left $y1 [expr {$block_right + 0.5}] $y2
    rect m5 [expr {$drop - 1.1}] [expr {$y1 - 0.3}] [expr {$drop + 1.1}] [expr {$y2 + 0.3}]
    rect via5 [expr {$drop - 0.6}] [expr {$y1 + 0.2}] [expr {$drop + 0.6}] [expr {$y2 - 0.2}]
    rect via4 [expr {$drop - 0.8}] [expr {$y1 + 0.2}] [expr {$drop + 0.8}] [expr {$y2 - 0.2}]
}
set index 0
foreach x [dict get $decap_row spines] {
    set x [expr {$xc + $x}]
    rect m3 [expr {$x - 0.75}] $block_bottom [expr {$x + 0.75}] $block_top
    foreach strap [expr {$index % 2 ? $vcas_straps : $vss_straps}] {
        lassign $strap y1 y2
        rect via3 [expr {$x - 0.55}] [expr {$y1 + 0.2}] [expr {$x + 0.55}] [expr {$y2 - 0.2}]
    }
    incr index
}

# Bring vdrv and vss across the crossing's column to the cells, vss also over the inner rows from vcasdec
mirrored {m2 m3 m4} $lx1 0 $left $vdrv_width
mirrored {m6 m7} $lx1 0 $left $strap_height
mirrored {m2 m3 m4 m6} $lx1 $v1 $left $v2
mirrored m4 $block_right $v1 [expr {$left - 0.3}] $inner_edge
mirrored m3 [expr {$block_right + 0.5}] $v1 [expr {$left - 0.3}] $inner_edge

# Lay TopMetal1 vss over the left rows in two halves, because TopMetal1 over 30 um wide needs slits
mirrored m6 $block_right $v1 [expr {$left - 2}] [expr {$height - 0.82}]
mirrored via5 [expr {$lx0 + 0.5}] [expr {$v1 + 0.5}] [expr {$lx1 - 0.5}] [expr {$inner_edge - 0.5}]

# Bring vcas from vcasdec to the cells' rails between the inner low-loss rows
lassign $corridor y1 y2
rect {m3 m4} [expr {$block_right + 0.5}] $y1 $left $y2
rect m5 [expr {$block_right + 0.5}] $y1 $lx1 $y2
rect via3 [expr {$block_right + 0.7}] [expr {$y1 + 0.2}] [expr {$left - 0.2}] [expr {$y2 - 0.2}]
rect via4 [expr {$block_right + 0.7}] [expr {$y1 + 0.2}] [expr {$lx1 - 0.2}] [expr {$y2 - 0.2}]
pin vcas m3 [list [expr {$left - 4}] $height] [expr {$count + 5}]

# Join both rows' vdrv on TopMetal2 in the crossing's column, and pin it there
rect m7 $column 0 [expr {$left - 2}] $top
pin vdrv m7 [list [expr {$column + 2.5}] $height] [expr {$count + 6}]

# Place the damper's rows beside vcasdec, at the heights of vcasdec's rows
set damp_half [dict get $damp_row half]
set damp_right [expr {$block_left - 16}]
set xdamp [expr {$damp_right - $damp_half}]
set damp_left [expr {$xdamp - $damp_half}]
set k 0
foreach y $row_y {
    place $damp_row $xdamp $y [expr {$k % 2 ? "v" : 0}]
    incr k
}
foreach yt $taps {
    rect psd [expr {$damp_left + 0.3}] [expr {$yt - 0.3}] [expr {$damp_right - 0.3}] [expr {$yt + 0.3}]
    rect {psc via1} [expr {$damp_left + 0.5}] [expr {$yt - 0.2}] [expr {$damp_right - 0.5}] [expr {$yt + 0.2}]
}

# Strap every row on metal4, damp over even rows and vss over odd ones, damp out to a connector
set connector [list [expr {$damp_right + 0.8}] [expr {$damp_right + 3.8}]]
lassign $connector cx1 cx2
foreach x [dict get $damp_row spines] {
    rect m3 [expr {$xdamp + $x - 0.75}] $block_bottom [expr {$xdamp + $x + 0.75}] $block_top
}
set k 0
foreach y $row_y {
    rect m4 $damp_left [expr {$y - 2}] [expr {$k % 2 ? $damp_right : $cx2}] [expr {$y + 2}]
    set index 0
    foreach x [dict get $damp_row spines] {
        if {$index % 2 != $k % 2} {
            rect via3 [expr {$xdamp + $x - 0.55}] [expr {$y - 1.8}] [expr {$xdamp + $x + 0.55}] [expr {$y + 1.8}]
        }
        incr index
    }
    if {$k % 2} {
        rect {m5 m6} [expr {$damp_left + 0.5}] [expr {$y - 2}] [expr {$damp_right - 0.5}] [expr {$y + 2}]
        rect {via4 via6} [expr {$damp_left + 0.7}] [expr {$y - 1.8}] [expr {$damp_right - 0.7}] [expr {$y + 1.8}]
        rect via5 [expr {$damp_left + 1}] [expr {$y - 1.5}] [expr {$damp_right - 1}] [expr {$y + 1.5}]
    }
    incr k
}
rect {m3 m4 m5} $cx1 $block_bottom $cx2 $block_top
rect {via3 via4} [expr {$cx1 + 0.2}] [expr {$block_bottom + 0.2}] [expr {$cx2 - 0.2}] [expr {$block_top - 0.2}]

# Place the damping resistor between the connector and vcasdec, its contacts alternating vdrv and damp
set rppd [device rppd w $rppd_w l $rppd_l nx 1 m $rppd_count roverlap 1 guard 0 bar 0]
load array
set rpitch [dict get $rppd pitch]
set xr [expr {$cx2 + 5.4}]
set yr [expr {$strap_height - 5.5}]
place $rppd $xr $yr 90
set contact_first [expr {$xr - $rppd_count * $rpitch / 2}]
set contact_last [expr {$xr + $rppd_count * $rpitch / 2}]
for {set k 0} {$k <= $rppd_count} {incr k} {
    set x [expr {$contact_first + $k * $rpitch}]
    rect via2 [expr {$x - 0.12}] [expr {$yr - 1.5}] [expr {$x + 0.12}] [expr {$yr + 1.5}]
    if {$k % 2} {
        rect m3 [expr {$x - 0.2}] [expr {$yr - 4.5}] [expr {$x + 0.2}] [expr {$yr + 1.7}]
        rect via3 [expr {$x - 0.12}] [expr {$yr - 4.3}] [expr {$x + 0.12}] [expr {$yr - 2.7}]
    } else {
        rect m3 [expr {$x - 0.2}] [expr {$yr - 1.7}] [expr {$x + 0.2}] [expr {$yr + 5.5}]
        rect via3 [expr {$x - 0.12}] [expr {$yr + 2.7}] [expr {$x + 0.12}] [expr {$yr + 5.3}]
    }
}
rect m4 $cx1 [expr {$yr - 4.5}] [expr {$contact_last + 0.5}] [expr {$yr - 2.5}]
rect {m4 m5 m6} [expr {$contact_first - 0.5}] [expr {$yr + 2.5}] [expr {$contact_last + 0.5}] [expr {$yr + 5.5}]
rect {via4 via6} [expr {$contact_first - 0.3}] [expr {$yr + 2.7}] [expr {$contact_last + 0.3}] [expr {$yr + 5.3}]
rect via5 $contact_first [expr {$yr + 3}] $contact_last [expr {$yr + 5}]

# Feed the damper from the vdrv pin and return its vss to the array, both on TopMetal2 over vcasdec
# The feeds keep 5 um apart, the space that TopMetal2 lines wider than 5 um need, and vss over the
# damper is a spine with a stripe on each vss strap, because TopMetal2 over 30 um wide needs slits.
set feed_vss [list [expr {$strap_height + 5.06}] [expr {$top - $strap_height - 5.06}]]
rect m7 [expr {$contact_first - 0.5}] [expr {$yr - 9.5}] $lx1 $strap_height
rect m7 [expr {$contact_first - 12.5}] $block_bottom [expr {$contact_first - 2.5}] $block_top
rect m7 [expr {$contact_first - 2.5}] [lindex $feed_vss 0] [expr {$column - 2}] [lindex $feed_vss 1]
mirrored via6 [expr {$block_right + 0.5}] [expr {[lindex $feed_vss 0] + 0.5}] [expr {$column - 2.5}] [expr {$height - 1.32}]
set k 0
foreach y $row_y {
    if {$k % 2} {
        rect m7 [expr {$damp_left + 0.5}] [expr {$y - 2.45}] [expr {$contact_first - 12.5}] [expr {$y + 2.45}]
    }
    incr k
}

# Place the shunt capacitor beyond the vss strap, its top plate on the drain bus
set shunt [magic::gencell_makecell sg13g2::cap_cmim w $shunt_side l $shunt_side doports 1]
load array
set xs [expr {$right + 1 + $strap_width + 2 + $shunt_side / 2 + 0.6}]
box values 0 0 0 0
getcell $shunt child 0 0 parent [um $xs] [um $height]
set shunt_right [expr {$xs + $shunt_side / 2 + 0.6}]
rect m5 [expr {$right + $strap_width}] $v1 $shunt_right [expr {$top - $v1}]

# Place the test gates beyond the shunt, force path on the left and sense path on the right
dict with testgate {}
set common [list guard 0 conn_gates 1 viagate 0]
set force_outer [device sg13_hv_nmos {*}$common nf $force_fingers w $force_w l $hv_l topc 1 botc 0]
set sense_outer [device sg13_hv_nmos {*}$common nf 1 w $sense_w l $hv_l topc 1 botc 0]
set force_inner [device sg13_lv_nmos {*}$common nf $force_fingers w $force_w l $lv_l topc 0 botc 1]
set sense_inner [device sg13_hv_nmos {*}$common nf 1 w $sense_w l $hv_l topc 0 botc 1]
load array
set upper [expr {$top - ($c1 + $c2) / 2}]
set ymid [expr {$upper - $force_w - 0.82}]
set lower [expr {$ymid - $force_w - 0.82}]
set xf [expr {$shunt_right + 4}]
set xsense [expr {$xf + [lindex [dict get $force_outer bbox] 2] + 1.8 - [lindex [dict get $sense_outer bbox] 0]}]
foreach {dev x gate} [list $force_outer $xf $upper $sense_outer $xsense $upper $force_inner $xf $lower $sense_inner $xsense $lower] {
    place $dev $x [expr {$gate - [dict get $dev gate]}]
}
set gate_left [contact $force_outer $xf 0]
set gate_right [contact $sense_outer $xsense 1]
rect m1 [expr {$gate_left - 0.9}] [expr {$upper - 0.08}] [expr {$gate_right + 0.1}] [expr {$upper + 0.08}]
rect m1 [expr {$gate_left - 0.9}] [expr {$lower - 0.08}] [expr {$gate_right + 0.1}] [expr {$lower + 0.08}]
rect {via1 via2 via3} [expr {$gate_left - 0.9}] [expr {$upper - 0.25}] [expr {$gate_left - 0.4}] [expr {$upper + 0.25}]
rect {via1 via2} [expr {$gate_left - 0.9}] [expr {$lower - 0.25}] [expr {$gate_left - 0.4}] [expr {$lower + 0.25}]
rect {m3 m4} $right [expr {$top - $c2}] [expr {$gate_left - 0.4}] [expr {$top - $c1}]

# Run the outer sources and inner drains to the middle straps, the rest to the outer straps
foreach {dev x name} [list $force_outer $xf f $sense_outer $xsense s] {
    set n [expr {$name eq "f" ? $force_fingers : 1}]
    set strap_left [expr {[contact $dev $x 0] - 0.1}]
    set strap_right [expr {[contact $dev $x $n] + 0.1}]
    rect m2 $strap_left [expr {$ymid - 0.3}] $strap_right [expr {$ymid + 0.3}]
    rect m2 $strap_left [expr {$lower - 0.9}] $strap_right [expr {$lower - 0.3}]
    for {set k 0} {$k <= $n} {incr k} {
        set xk [contact $dev $x $k]
        if {$k % 2} {
            rect m2 [expr {$xk - 0.1}] [expr {$ymid - 0.3}] [expr {$xk + 0.1}] [expr {$upper - 0.5}]
        } else {
            rect m2 [expr {$xk - 0.1}] [expr {$upper - 1.0}] [expr {$xk + 0.1}] [expr {$upper + 0.9}]
        }
    }
    set inner [expr {$name eq "f" ? $force_inner : $sense_inner}]
    for {set k 0} {$k <= $n} {incr k} {
        set xk [contact $inner $x $k]
        if {$k % 2 == ($name eq "f")} {
            rect m2 [expr {$xk - 0.1}] [expr {$lower + 0.5}] [expr {$xk + 0.1}] [expr {$ymid + 0.3}]
        } else {
            rect m2 [expr {$xk - 0.1}] [expr {$lower - 0.9}] [expr {$xk + 0.1}] [expr {$lower + 1.0}]
        }
    }
}

# Bring the drain down from the bus to a strap over the outer gates
set xd [expr {$gate_right + 1.6}]
rect m2 [expr {$gate_left - 0.1}] [expr {$upper + 0.3}] [expr {$xd + 1.1}] [expr {$upper + 0.9}]
rect {m2 m3 m4 m5 m6} [expr {$xd - 1.1}] [expr {$upper - 0.5}] [expr {$xd + 1.1}] [expr {$upper + 1.7}]
rect {via2 via3 via4} [expr {$xd - 0.8}] [expr {$upper - 0.3}] [expr {$xd + 0.8}] [expr {$upper + 1.5}]
rect via5 [expr {$xd - 0.6}] [expr {$upper - 0.1}] [expr {$xd + 0.6}] [expr {$upper + 1.1}]
rect m6 $right $b1 [expr {$xd + 1.1}] [expr {$top - $b1}]
rect m6 [expr {$xd - 1.1}] $b1 [expr {$xd + 1.1}] [expr {$upper + 1.7}]

# Tie the substrate under the test gates to the vss plate of the shunt
set yt [expr {$lower - 2.2}]
rect psd [expr {$shunt_right - 1.7}] [expr {$yt - 0.3}] [expr {$xd + 1.1}] [expr {$yt + 0.3}]
rect psc [expr {$shunt_right - 1.5}] [expr {$yt - 0.2}] [expr {$xd + 0.9}] [expr {$yt + 0.2}]
rect {via1 via2 via3 via4} [expr {$shunt_right - 1.5}] [expr {$yt - 0.2}] [expr {$shunt_right - 0.3}] [expr {$yt + 0.2}]

# Label the test ports
pin force m2 [list [contact $force_inner $xf 0] [expr {$lower - 0.6}]] [expr {$count + 2}]
pin sense m2 [list [contact $sense_inner $xsense 1] [expr {$lower - 0.6}]] [expr {$count + 3}]
pin tg_en m2 [list [expr {$gate_left - 0.65}] $lower] [expr {$count + 4}]

# Place the right low-loss rows beyond the drivers' rail joins, which cross on metal3 from x = right + 7 to right + 11.5
set joins [list [expr {$right + 7}] [expr {$right + 11.5}]]
set low_right [draw_low_loss [expr {[lindex $joins 1] + 1.1}] $low_rows]
set rx0 [dict get $low_right x0]
set rx1 [dict get $low_right x1]

# Carry vdrv to them, with no metal3 over the drivers' joins, and join both rows beyond the vss strap
mirrored {m2 m4} $right 0 $rx0 $vdrv_width
mirrored m3 $right 0 [expr {[lindex $joins 0] - 0.24}] $vdrv_width
mirrored m3 [expr {[lindex $joins 1] + 0.24}] 0 $rx0 $vdrv_width
mirrored {m5 m6 m7} $right 0 $rx0 $strap_height
rect m7 [expr {$right + 3.2 + $strap_width}] 0 [expr {$right + 3.2 + 2 * $strap_width}] $top
mirrored {m4 m5} [expr {$right + 1}] $v1 $rx0 [dict get $low_right inner_edge]

# Join both rows' vcas at the right end
rect {m3 m4} $right $c1 [expr {$right + 5}] $c2
rect {m3 m4} [expr {$right + 1}] $c1 [expr {$right + 5}] [expr {$top - $c1}]
rect via3 [expr {$right + 1.2}] [expr {$c1 + 0.2}] [expr {$right + 4.8}] [expr {$top - $c1 - 0.2}]

# Report where the decoupling sits
set rows_bottom [expr {[dict get $low_left outer_edge] - 0.3}]
puts [format "array: low-loss rows from x = %.2f to %.2f um and %.2f to %.2f um, y = %.2f to %.2f um" \
    $lx0 $lx1 $rx0 $rx1 $rows_bottom [expr {$top - $rows_bottom}]]
puts [format "array: vcasdec from x = %.2f to %.2f um, damper from x = %.2f to %.2f um, y = %.2f to %.2f um" \
    $block_left $block_right $damp_left $damp_right [expr {$block_bottom - 0.3}] [expr {$block_top + 0.3}]]
puts [format "array: damping resistor at (%.2f, %.2f) um, vdrv pin at x = %.2f um" $xr $yr [expr {$column + 2.5}]]

# List the dr pins and the cell edges for the drivers' layout
file mkdir build/array
set output [open build/array/dr_pins.txt w]
puts $output "# dr pins of the drawn array, written by scripts/array_layout.tcl"
puts $output "# index x_um y_um cell_left_um cell_width_um upper_row"
foreach item [lsort -integer -index 0 $dr_pins] {
    puts $output [format "%d %.3f %.3f %.3f %.3f %d" {*}$item]
}
puts $output [format "# rows span %.3f um from x = %.3f, outer edges at y = 0 and %.3f um" $span [expr {-$span / 2}] [expr {2 * $height}]]
close $output

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "array: drawn %.2f um by %.2f um, from (%.2f, %.2f) to (%.2f, %.2f)" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
write_gds array
quit -noprompt
