# Bowdac cell drivers layout

source scripts/layout_common.tcl

# Set each segment's driver widths in um, as in cells/drivers.sp
set segments {
    1 {nand 0.8 enable_p 0.15 first_p 1.66 first_n 0.72 second_p 2.1 second_n 1.05 count 8}
    2 {nand 0.6 enable_p 0.15 first_p 1.27 first_n 0.57 second_p 2.36 second_n 1.18 count 8}
    3 {nand 0.55 enable_p 0.15 first_p 1.37 first_n 0.61 second_p 3 second_n 1.5 count 8}
    4 {nand 0.67 enable_p 0.15 first_p 2.08 first_n 1.02 second_p 5.28 second_n 2.64 count 7}
}
set length 0.13
set pitch 0.51

# Size the rails, tracks and gaps in um
set rail_width 1.6
set track_width 0.3
set channel 0.7
set edge_gap 1.0
set tree_gap 1.0
set crossing_offset 3.6
set feed_offset 1.6

# Size the supply decoupling in um
# The low-loss part lies in one row along each strip's outer edge, and the damper in rows beyond the upper one.
set decoupling {
    finger_w 10.0 finger_l 1.0
    lower_fingers 180 upper_fingers 210
    damper_rows 6 damper_fingers 195 spine_fingers 5
    resistor_w 4.0 resistor_l 0.5 resistors 8
}
set band_gap 0.4
set slot_step 4.0

# Keep the top-metal columns clear of the array's metal
# The array's vdrv strap ends at x = -161.4 um and its shunt and test gates at x = 192.42 um.
set strap_edge -161.4
set array_right 192.42
set column_width 6.0

# Round a value to a grid
proc snap {value {grid 0.005}} {
    return [expr {round($value / $grid) * $grid}]
}

# Create a device from the kit's generator and read its geometry
proc device {type w nf side} {
    global length
    set gate [expr {$side eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set name [magic::gencell_makecell sg13g2::$type nf $nf w $w l $length guard 0 conn_gates 1 viagate 0 {*}$gate doports 1]
    load $name
    select top cell
    findlabel [expr {$nf == 1 ? "D" : "D0"}]
    set row [lindex [box values] 1]
    findlabel G
    set gate [lindex [box values] 1]
    return [dict create name $name row $row gate $gate]
}

# Place a cell with its origin at x, y
proc place {name x y {orient 0}} {
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [um $x] [um $y]
}

# Split one total width into equal fingers, p and n of a pair alike
# The generator draws widths on a 10 nm grid, so where no split comes within 0.4 %
# the closest is taken.
proc fingers {wp wn wp_max wn_max} {
    set first [expr {max(int(ceil($wp / $wp_max - 1e-9)), int(ceil($wn / $wn_max - 1e-9)), 1)}]
    set best {}
    for {set nf $first} {$nf < $first + 8} {incr nf} {
        set p [snap [expr {double($wp) / $nf}] 0.01]
        set n [snap [expr {double($wn) / $nf}] 0.01]
        if {$n < 0.15} break
        set error [expr {max(abs($nf * $p - $wp) / $wp, abs($nf * $n - $wn) / $wn)}]
        if {$error < 0.004} {
            return [list $nf $p $n]
        }
        if {$best eq "" || $error < [lindex $best 3]} {
            set best [list $nf $p $n $error]
        }
    }
    return [lrange $best 0 2]
}

# Give the heights of the rails, tracks and rows for the widest fingers
# Heights run from the far edge (0) to the edge that faces the array. A generated
# device's diffusion starts 0.22 um from the centre of its gate bar.
proc rows {wn_max wp_max} {
    global rail_width track_width edge_gap
    set space 0.4
    set bar 0.22
    set rows [dict create wn_max $wn_max wp_max $wp_max]
    dict set rows vss [list $space [expr {$space + $rail_width}]]
    set y [expr {$space + $rail_width + $space}]
    dict set rows ntrack $y
    dict set rows ngate [expr {$y + $track_width + $space + $bar + $wn_max}]
    dict set rows pgate [expr {[dict get $rows ngate] + 0.85}]
    dict set rows middle [expr {[dict get $rows ngate] + 0.425}]
    set y [expr {[dict get $rows pgate] + $bar + $wp_max + $space}]
    dict set rows ptrack $y
    set y [expr {$y + $track_width + $space}]
    dict set rows out $y
    set y [expr {$y + $track_width + $space}]
    dict set rows vdd [list $y [expr {$y + $rail_width}]]
    dict set rows height [expr {$y + $rail_width + $edge_gap}]
    return $rows
}

# Lay a rail with its tap under it
# The tap stays clear of every crossing and of the block's ends, and the rail's
# metal2, which the straps join, clear of the crossings on metal2.
proc rail {net span m1_gaps m2_gaps width} {
    lassign $span y1 y2
    rect m3 0 $y1 $width $y2
    foreach piece [pieces $m2_gaps $width] {
        lassign $piece x1 x2
        if {$x2 - $x1 < 1.0} continue
        rect m2 $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
    }
    set tap [expr {$net eq "vdd" ? "nsd" : "psd"}]
    set contact [expr {$net eq "vdd" ? "nsc" : "psc"}]
    foreach piece [pieces [concat $m1_gaps $m2_gaps] $width] {
        lassign $piece x1 x2
        set x1 [expr {max($x1, 0.3)}]
        set x2 [expr {min($x2, $width - 0.3)}]
        if {$x2 - $x1 < 1.0} continue
        rect $tap $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
        rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.5}] [expr {$x2 - 0.2}] [expr {$y2 - 0.5}]
        rect {via1 via2} [expr {$x1 + 0.3}] [expr {$y1 + 0.6}] [expr {$x2 - 0.3}] [expr {$y2 - 0.6}]
    }
}

# Split the width into pieces that keep 0.6 um from each gap
proc pieces {gaps width} {
    set pieces {}
    set x 0
    foreach gap [lsort -real $gaps] {
        lappend pieces [list $x [expr {$gap - 0.6}]]
        set x [expr {$gap + 0.6}]
    }
    lappend pieces [list $x $width]
    return $pieces
}

# Draw a row of gate pairs, p over n with aligned fingers and a shared gate plate
# Each pair gives its two devices' nets on even and odd contacts, and how its gate
# is fed: from the m3 line, from the far edge, or by a hop from a track.
proc build_block {name width rows pairs tracks exit} {
    global pitch channel track_width
    dict with rows {}

    # Make the devices and set out the pairs from the left
    set placed {}
    set group [expr {-$channel}]
    foreach pair $pairs {
        lassign [fingers [dict get $pair wp] [dict get $pair wn] $wp_max $wn_max] nf wp wn
        dict set pair pmos [device sg13_lv_pmos $wp $nf bottom]
        dict set pair nmos [device sg13_lv_nmos $wn $nf top]
        dict set pair nf $nf
        lappend placed $pair
        set group [expr {$group + $nf * $pitch + 2 * $channel}]
    }
    if {$width eq ""} {
        set width [expr {$group + $channel + 2.6}]
        set x [expr {1.0 + $channel}]
    } else {
        set x [expr {($width - $group) / 2 + $channel}]
    }
    cellname create $name
    load $name

    # Place each pair and join its gate bars with an m1 plate
    set contacts {}
    set feeds {}
    set edges {}
    foreach pair $placed {
        set nf [dict get $pair nf]
        set xc [expr {$x + $nf * $pitch / 2}]
        set pmos [dict get $pair pmos]
        set nmos [dict get $pair nmos]
        place [dict get $pmos name] $xc [expr {$pgate - [dict get $pmos gate]}]
        place [dict get $nmos name] $xc [expr {$ngate - [dict get $nmos gate]}]
        set feed [expr {$x - $channel}]
        rect m1 [expr {$feed - 0.15}] [expr {$ngate - 0.08}] [expr {$x + $nf * $pitch}] [expr {$pgate + 0.08}]
        set prow [expr {$pgate - [dict get $pmos gate] + [dict get $pmos row]}]
        set nrow [expr {$ngate - [dict get $nmos gate] + [dict get $nmos row]}]
        for {set k 0} {$k <= $nf} {incr k} {
            set parity [expr {$k % 2 ? "odd" : "even"}]
            lappend contacts [list [expr {$x + $k * $pitch}] $prow $nrow \
                [dict get $pair p $parity] [dict get $pair n $parity]]
        }
        lappend feeds [list $feed [dict get $pair feed]]
        set x [expr {$x + $nf * $pitch + $channel * 2}]
    }
    set right [expr {$x - $channel}]

    # Run each contact to its rail, track or partner across the gate plate
    set spans {}
    foreach item $contacts {
        lassign $item xk prow nrow pnet nnet
        set x1 [expr {$xk - 0.1}]
        set x2 [expr {$xk + 0.1}]
        # Pad the contacts of narrow fingers to the least metal1 area
        rect m1 [expr {$xk - 0.15}] $prow [expr {$xk + 0.15}] [expr {$prow + 0.35}]
        rect m1 [expr {$xk - 0.15}] [expr {$nrow - 0.35}] [expr {$xk + 0.15}] $nrow
        set joined 0
        if {$pnet eq $nnet} {
            rect m2 $x1 $nrow $x2 $prow
            set joined 1
        }
        if {$pnet eq "vdd"} {
            rect m2 $x1 $prow $x2 [expr {([lindex $vdd 0] + [lindex $vdd 1]) / 2}]
        } elseif {$pnet in [dict get $tracks p]} {
            rect m2 $x1 $prow $x2 [expr {$ptrack + $track_width}]
            rect via1 $x1 $ptrack $x2 [expr {$ptrack + $track_width}]
            dict lappend spans p,$pnet $xk
        } elseif {$pnet in [dict get $tracks out]} {
            rect m2 $x1 $prow $x2 [expr {$out + $track_width}]
            rect via1 $x1 $out $x2 [expr {$out + $track_width}]
            dict lappend spans out,$pnet $xk
        } elseif {!$joined} {
            error "$name: p contact at $xk on $pnet goes nowhere"
        }
        if {$nnet eq "vss"} {
            rect m2 $x1 [expr {([lindex $vss 0] + [lindex $vss 1]) / 2}] $x2 $nrow
        } elseif {$nnet in [dict get $tracks n]} {
            rect m2 $x1 $ntrack $x2 $nrow
            rect via1 $x1 $ntrack $x2 [expr {$ntrack + $track_width}]
            dict lappend spans n,$nnet $xk
        } elseif {!$joined} {
            error "$name: n contact at $xk on $nnet goes nowhere"
        }
    }

    # Feed each gate plate from the m3 line, the far edge or a track
    set pins {}
    foreach item $feeds {
        lassign $item xf feed
        lassign $feed kind net
        switch $kind {
            line {
                rect {via1 via2} [expr {$xf - 0.25}] [expr {$middle - 0.25}] [expr {$xf + 0.25}] [expr {$middle + 0.25}]
            }
            edge {
                rect m2 [expr {$xf - 0.1}] 0 [expr {$xf + 0.1}] [expr {$middle + 0.15}]
                rect via1 [expr {$xf - 0.1}] [expr {$middle - 0.15}] [expr {$xf + 0.1}] [expr {$middle + 0.15}]
                lappend edges $xf
                dict set pins $net [list $xf 0.1]
            }
            ptrack - ntrack {
                set y [expr {$kind eq "ptrack" ? $ptrack : $ntrack}]
                set y1 [expr {min($y, $middle - 0.15)}]
                set y2 [expr {max($y + $track_width, $middle + 0.15)}]
                rect m2 [expr {$xf - 0.1}] $y1 [expr {$xf + 0.1}] $y2
                rect via1 [expr {$xf - 0.1}] $y [expr {$xf + 0.1}] [expr {$y + $track_width}]
                rect via1 [expr {$xf - 0.1}] [expr {$middle - 0.15}] [expr {$xf + 0.1}] [expr {$middle + 0.15}]
                dict lappend spans [string index $kind 0],$net $xf
            }
        }
    }

    # Lead the output off its track, up to the facing edge or into a via stack
    set net [lindex [dict get $tracks out] 0]
    if {$exit eq "edge"} {
        set xe [expr {$width / 2}]
        rect m1 [expr {$xe - 0.15}] $out [expr {$xe + 0.15}] $height
        dict set pins $net [list $xe [expr {$height - 0.1}]]
        set gaps [list $xe]
    } else {
        set xe [expr {$right + $channel + 0.3}]
        rect {via1 via2 via3} [expr {$xe - 0.25}] [expr {$out - 0.1}] [expr {$xe + 0.25}] [expr {$out + 0.4}]
        dict set pins $net [list $xe [expr {$out + 0.15}]]
        set gaps {}
    }
    dict lappend spans out,$net $xe

    # Draw the track segments, which must not meet
    foreach side {p n out} y [list $ptrack $ntrack $out] {
        set taken {}
        foreach key [dict keys $spans $side,*] {
            set x1 [expr {[tcl::mathfunc::min {*}[dict get $spans $key]] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}[dict get $spans $key]] + 0.15}]
            foreach other $taken {
                if {$x1 < [lindex $other 1] + 0.2 && $x2 > [lindex $other 0] - 0.2} {
                    error "$name: track segments meet on the $side track"
                }
            }
            lappend taken [list $x1 $x2]
            rect m1 $x1 $y $x2 [expr {$y + $track_width}]
        }
    }

    # Lay the rails, the n-well and the ck line across the whole width
    rail vss $vss {} $edges $width
    rail vdd $vdd $gaps {} $width
    rect nwell 0 $middle $width [lindex $vdd 1]
    if {[lsearch -index {1 0} $feeds line] >= 0} {
        rect m3 0 [expr {$middle - 0.25}] $width [expr {$middle + 0.25}]
    }
    puts [format "drivers: drew %s, %.2f um by %.2f um" $name $width $height]
    return [dict create name $name width $width height $height pins $pins rows $rows]
}

# Draw a row of the MOS capacitor, centred at x = 0, gate bar up and vss bar down
# Every finger's source and drain run down to the vss bar. Taps and the vias to
# other metals are drawn where the row is placed.
proc capacitor_row {name fingers} {
    global decoupling
    dict with decoupling {}
    set mos [magic::gencell_makecell sg13g2::sg13_lv_nmos nf $fingers w $finger_w l $finger_l \
        guard 0 conn_gates 1 viagate 0 topc 1 botc 0 doports 1]
    load $mos
    select top cell
    findlabel D0
    set c0 [lindex [box values] 0]
    findlabel S1
    set pitch [expr {[lindex [box values] 0] - $c0}]
    findlabel G
    set gate [lindex [box values] 1]
    cellname create $name
    load $name
    place $mos 0 0
    set half [expr {$fingers * $pitch / 2 + 1.5}]

    # Widen the gate contact row into a gate bar with two rows of vias
    set top [expr {$gate + 1.2}]
    rect m1 -$half [expr {$gate - 0.08}] $half $top
    rect m2 -$half [expr {$finger_w / 2 + 0.22}] $half $top
    rect via1 [expr {0.1 - $half}] [expr {$finger_w / 2 + 0.32}] [expr {$half - 0.1}] [expr {$top - 0.1}]

    # Run every source and drain down to the vss bar
    set bottom [expr {-$finger_w / 2 - 1.1}]
    rect m2 -$half $bottom $half [expr {-$finger_w / 2 - 0.25}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$c0 + $k * $pitch}]
        rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {0.1 - $finger_w / 2}]
    }
    puts [format "drivers: drew %s, %d fingers, %.2f um by %.2f um" $name $fingers [expr {2 * $half}] [expr {$top - $bottom}]]
    return [dict create name $name fingers $fingers half $half c0 $c0 pitch $pitch height [expr {$top - $bottom}] bottom $bottom \
        gate_bar [expr {$top - $finger_w / 2 - 0.22}]]
}

# Place a capacitor row at x with its vss edge at y, its gate bar up or down, and give the gate edge
proc place_row {row x y up} {
    set offset [expr {-[dict get $row bottom]}]
    if {$up} {
        place [dict get $row name] $x [expr {$y + $offset}]
        return [expr {$y + [dict get $row height]}]
    }
    place [dict get $row name] $x [expr {$y - $offset}] v
    return [expr {$y - [dict get $row height]}]
}

# Tie the substrate along a vss edge, because the kit wants a tap within 20 um of all n+ diffusion
proc tap {x1 x2 y} {
    rect psd [expr {$x1 + 0.3}] [expr {$y - 0.4}] [expr {$x2 - 0.3}] [expr {$y + 0.4}]
    rect {psc via1} [expr {$x1 + 0.5}] [expr {$y - 0.2}] [expr {$x2 - 0.5}] [expr {$y + 0.2}]
    rect m2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Choose slots along a strip at least step apart, each 1.3 um clear of the blocked spans on metal4
proc slots {x1 x2 blocked step} {
    set found {}
    set last -1e9
    for {set x [expr {$x1 + 2.0}]} {$x <= $x2 - 2.0} {set x [expr {$x + 0.25}]} {
        if {$x - $last < $step} continue
        set free 1
        foreach span $blocked {
            if {$x + 1.3 > [lindex $span 0] && $x - 1.3 < [lindex $span 1]} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend found $x
            set last $x
        }
    }
    return $found
}

# Give the nets of one driver: nand2, then the delay inverter and the output inverter
proc driver_pairs {nand enable_p first_p first_n second_p second_n} {
    return [list \
        [dict create wp $nand wn $nand feed {line ck} p {even vdd odd nd} n {even stack odd nd}] \
        [dict create wp $enable_p wn $nand feed {edge en} p {even nd odd vdd} n {even stack odd vss}] \
        [dict create wp $first_p wn $first_n feed {ptrack nd} p {even n1 odd vdd} n {even n1 odd vss}] \
        [dict create wp $second_p wn $second_n feed {ptrack n1} p {even dr odd vdd} n {even dr odd vss}]]
}

# Read the array's dr pins, cell edges and outer edges
set input [open build/array/dr_pins.txt]
set cells {}
while {[gets $input line] >= 0} {
    if {[regexp {outer edges at y = ([-0-9.]+) and ([-0-9.]+) um} $line -> bottom top]} continue
    if {[string match #* $line] || [string trim $line] eq ""} continue
    lappend cells $line
}
close $input
if {![info exists top] || [llength $cells] != 31} {
    error "build/array/dr_pins.txt must give 31 cells and the array's outer edges"
}
puts "drivers: [llength $cells] dr pins, array edges at y = $bottom and $top um"

# Draw one driver for each segment, its width that of the segment's array cell
set rows [rows 0.8 1.6]
set height [dict get $rows height]
set first 0
dict for {segment info} $segments {
    dict with info {}
    set index [lsearch -index 0 -integer $cells $first]
    set width [lindex $cells $index 4]
    set master($segment) [build_block drivers_segment$segment $width $rows [driver_pairs $nand $enable_p $first_p $first_n $second_p $second_n] \
        {p {nd n1} n {stack} out {dr}} edge]
    for {set k $first} {$k < $first + $count} {incr k} {
        set segment_of($k) $segment
    }
    incr first $count
}

# Draw the hold gate and the ck driver with their own, taller rows
set tree_rows [rows 1.0 2.5]
set tree [build_block drivers_clktree "" $tree_rows [list \
    [dict create wp 20 wn 5 feed {edge clk} p {even ckb odd stack} n {even ckb odd vss}] \
    [dict create wp 20 wn 5 feed {edge hold} p {even stack odd vdd} n {even ckb odd vss}] \
    [dict create wp 23.5 wn 10 feed {ntrack ckb} p {even ck odd vdd} n {even ck odd vss}]] \
    {p {stack} n {ckb} out {ck}} stack]

# Draw the capacitor rows and the damping resistors of the supply decoupling
dict with decoupling {}
set lower_row [capacitor_row drivers_decap_lower $lower_fingers]
set upper_row [capacitor_row drivers_decap_upper $upper_fingers]
set damper_row [capacitor_row drivers_damper $damper_fingers]
set resistor [magic::gencell_makecell sg13g2::rppd w $resistor_w l $resistor_l nx 1 m $resistors roverlap 1 guard 0 bar 0 doports 1]
load $resistor
findlabel R1_0
set head [lindex [box values] 1]
findlabel R2_0
set head_pitch [expr {abs([lindex [box values] 1] - $head)}]
set head [expr {min($head, [lindex [box values] 1])}]

cellname create drivers
load drivers

# Map a point of a block placed at x with its facing edge at y0, flipped for the upper strip
proc at {point x y0 height flip} {
    lassign $point px py
    return [list [expr {$x + $px}] [expr {$flip ? $y0 + $height - $py : $y0 - $height + $py}]]
}

# Place each driver against its array cell, lower row below and upper row above
set ends(0) {1e9 -1e9}
set ends(1) {1e9 -1e9}
foreach line $cells {
    lassign $line index x y cell_left cell_width upper
    set block $master($segment_of($index))
    if {abs($cell_width - [dict get $block width]) > 0.01} {
        error "cell $index is [format %.3f $cell_width] um wide, its driver [dict get $block width] um"
    }
    set y0 [expr {$upper ? $top : $bottom}]
    if {$upper} {
        place [dict get $block name] $cell_left [expr {$y0 + $height}] v
    } else {
        place [dict get $block name] $cell_left [expr {$y0 - $height}]
    }
    set dr [at [dict get $block pins dr] $cell_left $y0 $height $upper]
    if {abs([lindex $dr 0] - $x) > 0.01} {
        error "dr$index is drawn at x = [lindex $dr 0], the array's pin at $x"
    }
    pin dr$index m1 $dr [expr {$index + 34}]
    set en_point($index) [at [dict get $block pins en] $cell_left $y0 $height $upper]
    lassign $ends($upper) x1 x2
    set ends($upper) [list [expr {min($x1, $cell_left)}] [expr {max($x2, $cell_left + $cell_width)}]]
}
foreach upper {0 1} name {lower upper} {
    puts [format "drivers: %s strip from x = %.2f to %.2f um, %.2f um tall" $name {*}$ends($upper) $height]
}

# Branch ck to both strips from the middle of a metal5 crossing beside the array's cells
# The array's vss rails fill every metal over its cells and leave metal5 free only
# from x = -161.4 um to its cells, so the crossing and the feed share that column.
# Both branches are equally long, so a driver's ck delay follows its x alone.
set crossing_x [expr {min([lindex $ends(0) 0], [lindex $ends(1) 0]) - $crossing_offset}]
set feed_x [expr {$crossing_x + $feed_offset}]
set middle [dict get $rows middle]
set lower_ck [expr {$bottom - $height + $middle}]
set upper_ck [expr {$top + $height - $middle}]
set branch_y [expr {($lower_ck + $upper_ck) / 2}]
foreach y [list $lower_ck $upper_ck] upper {0 1} {
    rect m3 [expr {$crossing_x - 0.4}] [expr {$y - 0.25}] [lindex $ends($upper) 0] [expr {$y + 0.25}]
    rect {via3 via4} [expr {$crossing_x - 0.4}] [expr {$y - 0.4}] [expr {$crossing_x + 0.4}] [expr {$y + 0.4}]
}
rect m5 [expr {$crossing_x - 0.4}] [expr {$lower_ck - 0.4}] [expr {$crossing_x + 0.4}] [expr {$upper_ck + 0.4}]
set branch [expr {$branch_y - $lower_ck}]
puts [format "drivers: ck branches at x = %.1f um, y = %.2f um, %.1f um to each strip" $crossing_x $branch_y $branch]

# Place the clock tree mirrored under the lower strip's left end, its ck output toward the crossing
set tree_width [dict get $tree width]
set tree_height [dict get $tree height]
set tree_right [expr {[lindex $ends(0) 0] + $tree_width}]
set tree_y [expr {$bottom - $height - $tree_gap - $tree_height}]
place [dict get $tree name] $tree_right $tree_y h
set strip_y [expr {$bottom - $height}]
foreach net {clk hold} index {1 2} {
    lassign [dict get $tree pins $net] px py
    pin $net m2 [list [expr {$tree_right - $px}] [expr {$tree_y + $py}]] $index
}

# Feed ck from the clock tree to the branch point on metal5
lassign [dict get $tree pins ck] px py
set x [expr {$tree_right - $px}]
set y [expr {$tree_y + $py}]
# Give the via onto metal5 four cuts, because one cut adds 9 ohm in series with the whole ck load
rect via4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
rect m5 [expr {$feed_x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.25}] [expr {$y + 0.4}]
rect m5 [expr {$feed_x - 0.4}] [expr {$y - 0.4}] [expr {$feed_x + 0.4}] [expr {$branch_y + 0.4}]
rect m5 $crossing_x [expr {$branch_y - 0.4}] $feed_x [expr {$branch_y + 0.4}]
set feed [expr {$x - $feed_x + $branch_y - $y + $feed_x - $crossing_x}]

# Lift vdd and vss from the clock tree to the lower strip on metal4
set tree_rows [dict get $tree rows]
foreach net {vdd vss} x [list [expr {$tree_right - 1.0}] [expr {$tree_right - 2.6}]] {
    lassign [dict get $tree_rows $net] t1 t2
    lassign [dict get $rows $net] s1 s2
    rect m4 [expr {$x - 0.5}] [expr {$tree_y + $t1}] [expr {$x + 0.5}] [expr {$strip_y + $s2}]
    rect via3 [expr {$x - 0.5}] [expr {$tree_y + $t1 + 0.3}] [expr {$x + 0.5}] [expr {$tree_y + $t2 - 0.3}]
    rect via3 [expr {$x - 0.5}] [expr {$strip_y + $s1 + 0.3}] [expr {$x + 0.5}] [expr {$strip_y + $s2 - 0.3}]
}

# Map a distance from a strip's outer edge, counted toward the array, to y
proc level {upper b} {
    global bottom top height
    return [expr {$upper ? $top + $height - $b : $bottom - $height + $b}]
}

# Paint a box given by x and by distances from a strip's outer edge
proc strip_rect {layers upper x1 b1 x2 b2} {
    set y1 [level $upper $b1]
    set y2 [level $upper $b2]
    rect $layers $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Lay a capacitor row along each strip's outer edge, the lower one clear of the clock tree
lassign [dict get $rows vss] vss1 vss2
lassign [dict get $rows vdd] vdd1 vdd2
set vss_edge [expr {-$band_gap - 0.4}]
set band(0) [list [expr {$tree_right + 2.0}] [expr {$tree_right + 2.0 + 2 * [dict get $lower_row half]}]]
set band(1) [list [expr {-[dict get $upper_row half]}] [dict get $upper_row half]]
if {[lindex $band(0) 1] > [lindex $ends(0) 1] || [lindex $band(1) 1] > [lindex $ends(1) 1]} {
    error "a capacitor row is longer than its strip"
}
foreach upper {0 1} row [list $lower_row $upper_row] {
    lassign $band($upper) x1 x2
    place_row $row [expr {($x1 + $x2) / 2}] [level $upper $vss_edge] $upper
    tap $x1 $x2 [level $upper $vss_edge]
    set gate_edge($upper) [expr {$vss_edge - [dict get $row height]}]

    # Join the row's vss bar to the strip's vss rail on metal3
    strip_rect m3 $upper $x1 [expr {$vss_edge - 0.85}] $x2 $vss2
    strip_rect via2 $upper [expr {$x1 + 0.3}] [expr {$vss_edge - 0.75}] [expr {$x2 - 0.3}] [expr {$vss_edge + 0.2}]
    set y1 [level $upper $gate_edge($upper)]
    set y2 [level $upper -$band_gap]
    puts [format "drivers: %d capacitor fingers from (%.2f, %.2f) to (%.2f, %.2f)" [dict get $row fingers] \
        $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

# Stack the damper rows beyond the upper capacitor row, vss and damp edges shared in pairs
set damper_half [dict get $damper_row half]
set y [expr {[level 1 $gate_edge(1)] + 1.0}]
set vss_seams [list $y]
set damp_seams {}
for {set k 0} {$k < $damper_rows} {incr k} {
    if {$k % 2 == 0} {
        set y [place_row $damper_row 0 $y 1]
        lappend damp_seams $y
    } else {
        set y [expr {$y + [dict get $damper_row height]}]
        place_row $damper_row 0 $y 0
        lappend vss_seams $y
    }
}
foreach seam $vss_seams {
    tap -$damper_half $damper_half $seam
}
set damper_top [expr {[lindex $vss_seams end] + 0.4}]
puts [format "drivers: %d damper fingers from (%.2f, %.2f) to (%.2f, %.2f)" [expr {$damper_rows * $damper_fingers}] \
    -$damper_half [expr {[lindex $vss_seams 0] - 0.4}] $damper_half $damper_top]

# Place the damping resistors beside the first damper row, heads alternating vdd and damp
set cx [expr {$damper_half + 5.5}]
set cy [expr {[lindex $vss_seams 0] + 4.5}]
box values 0 0 0 0
getcell $resistor child 0 0 parent [um $cx] [um $cy]
set vdd_bar [list [expr {$cx - 1.93}] [expr {$cx - 0.35}]]
set damp_bar [list [expr {$cx + 0.35}] [expr {$cx + 1.93}]]
for {set k 0} {$k <= $resistors} {incr k} {
    lassign [expr {$k % 2 ? $damp_bar : $vdd_bar}] x1 x2
    set y [expr {$cy + $head + $k * $head_pitch}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
}
set last [expr {$cy + $head + $resistors * $head_pitch}]
lassign $vdd_bar x1 x2
set gate_y [level 1 $gate_edge(1)]
rect m3 $x1 [expr {$gate_y - 0.6}] $x2 [expr {$last + 0.2}]
lassign $damp_bar x1 x2
set seam [lindex $damp_seams 0]
rect m3 $x1 [expr {$cy + $head + $head_pitch - 0.2}] $x2 [expr {$seam + 0.6}]
set gate_bar [dict get $damper_row gate_bar]
rect m2 $damper_half [expr {$seam - $gate_bar}] [expr {$x2 + 0.1}] [expr {$seam + $gate_bar}]
rect via2 [expr {$x1 + 0.1}] [expr {$seam - $gate_bar + 0.1}] [expr {$x2 - 0.1}] [expr {$seam + $gate_bar - 0.1}]
puts [format "drivers: %d damping resistors at (%.2f, %.2f)" $resistors $cx $cy]

# Lead each en line out across the capacitor rows on metal4, except above the clock tree
set outer(0) $gate_edge(0)
set outer(1) [expr {$top + $height - $damper_top}]
set blocked(0) [list [list [expr {$tree_right - 3.1}] [expr {$tree_right - 0.5}]]]
set blocked(1) [list [list [expr {$cx - 2.3}] [expr {$cx + 2.3}]]]
foreach index [lsort -integer [array names en_point]] {
    lassign $en_point($index) x y
    set upper [expr {$y > $top}]
    if {!$upper && $x < $tree_right} {
        pin en$index m2 $en_point($index) [expr {$index + 3}]
        continue
    }
    strip_rect {via2 via3} $upper [expr {$x - 0.1}] 2.95 [expr {$x + 0.1}] 3.35
    strip_rect m3 $upper [expr {$x - 0.25}] 2.75 [expr {$x + 0.25}] 3.55
    strip_rect m4 $upper [expr {$x - 0.15}] $outer($upper) [expr {$x + 0.15}] 3.55
    pin en$index m4 [list $x [level $upper [expr {$outer($upper) + 0.1}]]] [expr {$index + 3}]
    lappend blocked($upper) [list [expr {$x - 0.15}] [expr {$x + 0.15}]]
}

# Lay the top-metal lanes along both strips and join them in a column at each end
# vss runs on TopMetal1 and vdd on TopMetal2, and neither lane covers the ck line.
# The two vdd lanes of a strip stand 5 um apart, as the kit's TM2.bR wants for long parallel runs.
# The left column stands in the array's free column with the least TopMetal1 over
# the ck crossing, and the right one beyond the array's right end.
set tm1_left [expr {$strap_edge + 1.7}]
set tm2_left [expr {$strap_edge + 2.0}]
set column_left [expr {$array_right + 2.6}]
set column_right [expr {$column_left + $column_width}]
foreach upper {0 1} {
    strip_rect m6 $upper $tm1_left -12.4 $column_right 2.45
    strip_rect m7 $upper $tm2_left -12.4 $column_right 2.45
    strip_rect m7 $upper $tm2_left 7.5 $column_right 10.9
}
set y1 [level 0 -12.4]
set y2 [level 1 -12.4]
rect m6 $tm1_left $y1 [expr {$tm1_left + 1.8}] $y2
rect m7 $tm2_left $y1 [expr {[lindex $ends(1) 0] - 2.0}] $y2
rect {m6 m7} $column_left $y1 $column_right $y2

# Feed each strip's rails from the lanes, vdd straps and vss stacks alternating along it
# A strap lands on its capacitor row's gate bar wherever the row lies under it, and
# crosses the strip on metal5 only, which keeps it farther from the ck line.
set gate_bar [dict get $lower_row gate_bar]
foreach upper {0 1} {
    lassign $band($upper) band_left band_right
    set straps($upper) {}
    set stacks($upper) {}
    set k 0
    foreach x [slots {*}$ends($upper) $blocked($upper) $slot_step] {
        if {[incr k] % 2} {
            lappend straps($upper) $x
            strip_rect {via3 via4} $upper [expr {$x - 0.8}] [expr {$vdd1 + 0.2}] [expr {$x + 0.8}] [expr {$vdd2 - 0.2}]
            strip_rect {m4 m5} $upper [expr {$x - 1.0}] $vdd1 [expr {$x + 1.0}] $vdd2
            strip_rect via5 $upper [expr {$x - 0.9}] [expr {$vdd1 + 0.1}] [expr {$x + 0.9}] [expr {$vdd2 - 0.1}]
            strip_rect {m6 via6} $upper [expr {$x - 1.95}] [expr {$vdd1 - 0.45}] [expr {$x + 1.95}] [expr {$vdd2 + 0.45}]
            if {$x - 1.5 > $band_left && $x + 1.5 < $band_right} {
                strip_rect m5 $upper [expr {$x - 1.0}] $gate_edge($upper) [expr {$x + 1.0}] $vdd2
                strip_rect m4 $upper [expr {$x - 1.0}] $gate_edge($upper) [expr {$x + 1.0}] [expr {$gate_edge($upper) + $gate_bar}]
                strip_rect {via3 via4} $upper [expr {$x - 0.8}] [expr {$gate_edge($upper) + 0.1}] [expr {$x + 0.8}] [expr {$gate_edge($upper) + $gate_bar - 0.1}]
            }
        } else {
            lappend stacks($upper) $x
            set low [expr {$x - 1.5 > $band_left && $x + 1.5 < $band_right ? $vss_edge - 0.85 : $vss1}]
            strip_rect {via3 via4} $upper [expr {$x - 0.8}] [expr {$low + 0.2}] [expr {$x + 0.8}] [expr {$vss2 - 0.2}]
            strip_rect {m4 m5} $upper [expr {$x - 1.0}] $low [expr {$x + 1.0}] $vss2
            strip_rect via5 $upper [expr {$x - 0.9}] [expr {$low + 0.1}] [expr {$x + 0.9}] [expr {$vss2 - 0.1}]
        }
    }
    puts [format "drivers: %s strip fed by %d vdd straps and %d vss stacks" [expr {$upper ? "upper" : "lower"}] \
        [llength $straps($upper)] [llength $stacks($upper)]]
}

# Join the damper's bars with metal3 spines, and run the vss spines down to the upper row's vss plate where no strap lands
set c0 [dict get $damper_row c0]
set pitch [dict get $damper_row pitch]
set plate [level 1 [expr {$vss_edge - 0.85}]]
set crossings {}
for {set k 0} {$k <= $damper_fingers} {incr k $spine_fingers} {
    set x [expr {$c0 + $k * $pitch}]
    if {($k / $spine_fingers) % 2} {
        rect m3 [expr {$x - 0.75}] [expr {[lindex $damp_seams 0] - 0.6}] [expr {$x + 0.75}] [expr {[lindex $damp_seams end] + 0.6}]
        foreach seam $damp_seams {
            rect via2 [expr {$x - 0.55}] [expr {$seam - $gate_bar + 0.1}] [expr {$x + 0.55}] [expr {$seam + $gate_bar - 0.1}]
        }
        continue
    }
    set low [expr {[lindex $vss_seams 0] - 0.3}]
    if {[lsearch -exact [lmap strap $straps(1) {expr {abs($strap - $x) < 2.05}}] 1] < 0} {
        set low [expr {$plate - 0.5}]
        lappend crossings $x
    }
    rect m3 [expr {$x - 0.75}] $low [expr {$x + 0.75}] [expr {[lindex $vss_seams end] + 0.3}]
    foreach seam $vss_seams {
        rect via2 [expr {$x - 0.55}] [expr {$seam - 0.2}] [expr {$x + 0.55}] [expr {$seam + 0.2}]
    }
}

# Lay each capacitor row's gate bar on metal3 as well, broken where a damper spine crosses it
set gaps(0) {}
set gaps(1) $crossings
foreach upper {0 1} {
    lassign $band($upper) x1 x2
    set ge $gate_edge($upper)
    foreach gap [concat $gaps($upper) [list [expr {$x2 + 1.05}]]] {
        set right [expr {$gap - 1.05}]
        if {$right - $x1 > 2.0} {
            strip_rect m3 $upper $x1 $ge $right [expr {$ge + $gate_bar}]
            strip_rect via2 $upper [expr {$x1 + 0.3}] [expr {$ge + 0.1}] [expr {$right - 0.3}] [expr {$ge + $gate_bar - 0.1}]
        }
        set x1 [expr {$gap + 1.05}]
    }
}

# Pin the supplies on the right column
set xp [expr {($column_left + $column_right) / 2}]
pin vdd m7 [list $xp [expr {($y1 + $y2) / 2 - 2.0}]] 65
pin vss m6 [list $xp [expr {($y1 + $y2) / 2 + 2.0}]] 66
puts [format "drivers: vdd on TopMetal2 and vss on TopMetal1, columns at x = %.2f to %.2f and %.2f to %.2f um, from y = %.2f to %.2f um" \
    $tm1_left [expr {[lindex $ends(1) 0] - 2.0}] $column_left $column_right $y1 $y2]

# Report the ck line's length, along both strips from the crossing, the branches and the feed
set strips [expr {[lindex $ends(0) 1] + [lindex $ends(1) 1] - 2 * $crossing_x}]
set ck_length [expr {$strips + 2 * $branch + $feed}]
puts [format "drivers: ck line %.0f um long (%.0f um along the strips, %.0f um of branches, %.0f um of feed), about %.0f fF at 0.2 fF/um" \
    $ck_length $strips [expr {2 * $branch}] $feed [expr {0.2 * $ck_length}]]

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "drivers: drawn %.2f um by %.2f um, from (%.2f, %.2f) to (%.2f, %.2f)" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
write_gds drivers
quit -noprompt
