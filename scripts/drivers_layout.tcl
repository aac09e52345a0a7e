# Bowdac cell drivers layout

source scripts/layout_common.tcl

# Set each segment's driver widths in um, as in cells/drivers.sp
set segments {
    1 {nand 0.8 enable_p 0.15 first_p 1.2 first_n 0.53 second_p 2.1 second_n 1.05 count 8}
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
    pin en$index m2 [at [dict get $block pins en] $cell_left $y0 $height $upper] [expr {$index + 3}]
    lassign $ends($upper) x1 x2
    set ends($upper) [list [expr {min($x1, $cell_left)}] [expr {max($x2, $cell_left + $cell_width)}]]
}
foreach upper {0 1} name {lower upper} {
    puts [format "drivers: %s strip from x = %.2f to %.2f um, %.2f um tall" $name {*}$ends($upper) $height]
}
set right_end [expr {max([lindex $ends(0) 1], [lindex $ends(1) 1])}]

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

# Join the supplies of both strips beyond the array's right end
set joins [list vdd [dict get $rows vdd] [expr {$right_end + 7.0}] vss [dict get $rows vss] [expr {$right_end + 10.0}]]
foreach {net span x} $joins {
    lassign $span y1 y2
    set lower [list [expr {$bottom - $height + $y1}] [expr {$bottom - $height + $y2}]]
    set upper [list [expr {$top + $height - $y2}] [expr {$top + $height - $y1}]]
    rect m3 [lindex $ends(0) 1] [lindex $lower 0] [expr {$x + 1.5}] [lindex $lower 1]
    rect m3 [lindex $ends(1) 1] [lindex $upper 0] [expr {$x + 1.5}] [lindex $upper 1]
    rect m3 $x [lindex $lower 0] [expr {$x + 1.5}] [lindex $upper 1]
    set point($net) [list [expr {$x + 0.75}] [expr {($bottom + $top) / 2}]]
}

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
pin vdd m3 $point(vdd) 65
pin vss m3 $point(vss) 66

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
