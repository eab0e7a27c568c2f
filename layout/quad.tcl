# Cross-coupled quad layout

# da leaves the quad row only upwards and db only downwards, so that the two output wires stay
# on opposite sides of the row and their coupling stays near zero.

# set device sizes (um)
# These must agree with xschem/quad.toml, because LVS compares W and L within 1%.
set tail_width 50.0     ;# each of MTA and MTB
set tail_length 2.0
set tail_pairs 4        ;# a pair shares one drain, and an even count gives a common centroid
set outer_width 60.0    ;# each of MOA and MOB
set inner_width 20.0    ;# each of MIA and MIB
set quad_length 7.0
set outer_fingers 3     ;# per well, each well holding half of MOA or MOB
set inner_fingers 1     ;# per well, likewise for MIA and MIB

# set drawing constants (um)
set column_width 0.29           ;# 0.06 + licon 0.17 + 0.06
set break_space 0.30            ;# MV diffusion spacing at a row break (diff/tap.15a)
set poly_contact_offset 0.235   ;# to diffusion (licon.9 for MV pdiff)
set poly_contact_height 0.17
set poly_head [expr {$poly_contact_offset + $poly_contact_height + 0.08}]
set poly_endcap 0.13            ;# poly.8
set poly_contact_inset 0.25     ;# from the gate edges, keeps its li 0.17 from the column li
set ring_gap 0.30               ;# device core to n-tap ring
set tap_width 0.41              ;# licon 0.17 + 0.12 each side
set nwell_overlap 0.33          ;# of MV n-tap (diff/tap.19)
set well_gap 2.0                ;# HV n-well spacing (nwell.8)
set ptap_gap 0.45               ;# n-well to p-tap ring (>= 0.13, n-tap to p-tap >= 0.76)
set riser_width 0.26            ;# equal to the via1 pad
set bus_width 0.32
set bus_gap 0.50                ;# between buses, and bus to ring
set output_bus_gap 1.50         ;# da and db to inp and inm, for low lateral coupling
set bus_pitch [expr {$bus_width + $bus_gap}]
set drain_strap 0               ;# 1 puts m1 over the whole drain columns
set drain_mcon_length 0.50      ;# at the riser end of a drain column
set grid_step 0.005

proc grid_snap {value} { return [format %.3f [expr {round($value / $::grid_step) * $::grid_step}]] }

# set the row transform (X = origin_x + mirror_x * x, Y = origin_y + y)
set origin_x 0.0; set origin_y 0.0; set mirror_x 1
proc paint_box {layer x1 y1 x2 y2} {
    set cell_x1 [expr {$::origin_x + $::mirror_x * $x1}]
    set cell_x2 [expr {$::origin_x + $::mirror_x * $x2}]
    set cell_y1 [expr {$::origin_y + $y1}]
    set cell_y2 [expr {$::origin_y + $y2}]
    if {$cell_x1 > $cell_x2} { set swap $cell_x1; set cell_x1 $cell_x2; set cell_x2 $swap }
    if {$cell_y1 > $cell_y2} { set swap $cell_y1; set cell_y1 $cell_y2; set cell_y2 $swap }
    box [grid_snap $cell_x1]um [grid_snap $cell_y1]um [grid_snap $cell_x2]um [grid_snap $cell_y2]um
    paint $layer
}
proc cell_x {x} { return [expr {$::origin_x + $::mirror_x * $x}] }
proc cell_y {y} { return [expr {$::origin_y + $y}] }

# paint in cell coordinates
proc paint_absolute {layer x1 y1 x2 y2} {
    box [grid_snap $x1]um [grid_snap $y1]um [grid_snap $x2]um [grid_snap $y2]um
    paint $layer
}

# Draw a tap ring between the box x1 y1 x2 y2 and that box grown by tap_width.
# With metal set, mcon and m1 also run all round.
proc tap_ring {tap_layer contact_layer x1 y1 x2 y2 {metal 0}} {
    set width $::tap_width
    set outer_x1 [expr {$x1 - $width}]; set outer_y1 [expr {$y1 - $width}]
    set outer_x2 [expr {$x2 + $width}]; set outer_y2 [expr {$y2 + $width}]
    paint_absolute $tap_layer $outer_x1 $outer_y1 $outer_x2 $y1
    paint_absolute $tap_layer $outer_x1 $y2 $outer_x2 $outer_y2
    paint_absolute $tap_layer $outer_x1 $y1 $x1 $y2
    paint_absolute $tap_layer $x2 $y1 $outer_x2 $y2

    # draw contact strips, shortened on the vertical sides
    set left_x1 [expr {$outer_x1 + 0.12}]; set left_x2 [expr {$outer_x1 + 0.29}]
    set right_x1 [expr {$outer_x2 - 0.29}]; set right_x2 [expr {$outer_x2 - 0.12}]
    set bottom_y1 [expr {$outer_y1 + 0.12}]; set bottom_y2 [expr {$outer_y1 + 0.29}]
    set top_y1 [expr {$outer_y2 - 0.29}]; set top_y2 [expr {$outer_y2 - 0.12}]
    paint_absolute $contact_layer [expr {$outer_x1 + 0.20}] $bottom_y1 [expr {$outer_x2 - 0.20}] $bottom_y2
    paint_absolute $contact_layer [expr {$outer_x1 + 0.20}] $top_y1 [expr {$outer_x2 - 0.20}] $top_y2
    paint_absolute $contact_layer $left_x1 [expr {$bottom_y2 + 0.20}] $left_x2 [expr {$top_y1 - 0.20}]
    paint_absolute $contact_layer $right_x1 [expr {$bottom_y2 + 0.20}] $right_x2 [expr {$top_y1 - 0.20}]

    # run li all round
    paint_absolute li $left_x1 $bottom_y1 $right_x2 $bottom_y2
    paint_absolute li $left_x1 $top_y1 $right_x2 $top_y2
    paint_absolute li $left_x1 $bottom_y1 $left_x2 $top_y2
    paint_absolute li $right_x1 $bottom_y1 $right_x2 $top_y2

    # add mcon and m1
    if {$metal} {
        paint_absolute mcon [expr {$outer_x1 + 0.20}] $bottom_y1 [expr {$outer_x2 - 0.20}] $bottom_y2
        paint_absolute mcon [expr {$outer_x1 + 0.20}] $top_y1 [expr {$outer_x2 - 0.20}] $top_y2
        paint_absolute mcon $left_x1 [expr {$bottom_y2 + 0.20}] $left_x2 [expr {$top_y1 - 0.20}]
        paint_absolute mcon $right_x1 [expr {$bottom_y2 + 0.20}] $right_x2 [expr {$top_y1 - 0.20}]
        paint_absolute m1 [expr {$left_x1 - 0.06}] [expr {$bottom_y1 - 0.06}] \
            [expr {$right_x2 + 0.06}] [expr {$bottom_y2 + 0.06}]
        paint_absolute m1 [expr {$left_x1 - 0.06}] [expr {$top_y1 - 0.06}] \
            [expr {$right_x2 + 0.06}] [expr {$top_y2 + 0.06}]
        paint_absolute m1 [expr {$left_x1 - 0.06}] [expr {$bottom_y1 - 0.06}] \
            [expr {$left_x2 + 0.06}] [expr {$top_y2 + 0.06}]
        paint_absolute m1 [expr {$right_x1 - 0.06}] [expr {$bottom_y1 - 0.06}] \
            [expr {$right_x2 + 0.06}] [expr {$top_y2 + 0.06}]
    }
}

# A gate is {device gate_net drain_net side width}, with its poly contact on side (top or
# bottom). A dummy gate has device "dummy", and its gate, source and drain are on the well net.
# Gates are chained in the order given into diffusion islands, with source and drain columns
# alternating. A gate that cannot continue the chain, or has another width, starts a new island,
# and each island starts on its source or its first drain, whichever lets it run further. A
# dummy closes each row end, on the end source column or on its own island.

# count the gates that chain into one island
proc chain_from {gates first left source_net} {
    set count 0
    set width ""
    for {set k $first} {$k < [llength $gates]} {incr k} {
        lassign [lindex $gates $k] device gate_net drain_net side gate_width
        if {$width ne "" && abs($gate_width - $width) > 1e-6} break
        if {$left eq $source_net} {
            set right $drain_net
        } elseif {$left eq $drain_net} {
            set right $source_net
        } else {
            break
        }
        set width $gate_width
        set left $right
        incr count
    }
    return $count
}

# plan a row as {column net width}, {gate spec} and {break} items
proc row_items {gates source_net} {
    set islands {}
    set i 0
    set gate_count [llength $gates]
    while {$i < $gate_count} {
        set first_drain [lindex $gates $i 2]
        set source_run [chain_from $gates $i $source_net $source_net]
        set drain_run [chain_from $gates $i $first_drain $source_net]
        if {$drain_run > $source_run} {
            set start $first_drain; set count $drain_run
        } else {
            set start $source_net; set count $source_run
        }
        lappend islands [list $start [lrange $gates $i [expr {$i + $count - 1}]]]
        incr i $count
    }
    set items {}

    # add the left dummy
    lassign [lindex $islands 0] start island_gates
    set width [lindex $island_gates 0 4]
    lappend items [list column $source_net $width] [list gate [list dummy $source_net $source_net top $width]]
    if {$start ne $source_net} { lappend items [list column $source_net $width] [list break] }

    # add the islands
    set k 0
    foreach island $islands {
        lassign $island left island_gates
        set width [lindex $island_gates 0 4]
        if {$k > 0} { lappend items [list break] }
        lappend items [list column $left $width]
        foreach gate $island_gates {
            set drain_net [lindex $gate 2]
            set right [expr {$left eq $source_net ? $drain_net : $source_net}]
            lappend items [list gate $gate] [list column $right $width]
            set left $right
        }
        incr k
    }

    # add the right dummy
    if {$left ne $source_net} { lappend items [list break] [list column $source_net $width] }
    lappend items [list gate [list dummy $source_net $source_net top $width]] [list column $source_net $width]
    return $items
}

proc row_span {items length} {
    set x 0.0
    foreach item $items {
        switch [lindex $item 0] {
            column { set x [expr {$x + $::column_width}] }
            gate   { set x [expr {$x + $length}] }
            break  { set x [expr {$x + $::break_space}] }
        }
    }
    return $x
}

proc row_max_width {items} {
    set widest 0.0
    foreach item $items {
        if {[lindex $item 0] eq "column"} { set widest [expr {max($widest, [lindex $item 2])}] }
    }
    return $widest
}

# collect risers as {net x y_start direction}, drawn once the buses are placed
set risers {}

# Draw one row in its own n-well and n-tap ring, and return the n-well box in cell coordinates.
# Local x starts at the first column and local y at the bottom of every island. A column whose
# net has no entry in directions gets li only.
proc draw_row {items length source_net directions} {
    set column_width $::column_width
    set span [row_span $items $length]
    set max_width [row_max_width $items]
    set head $::poly_head

    # Size the ring for poly heads on both sides, so that every well is alike.
    set ring_x1 [expr {-$::ring_gap}]
    set ring_x2 [expr {$span + $::ring_gap}]
    set ring_y1 [expr {-$head - $::ring_gap}]
    set ring_y2 [expr {$max_width + $head + $::ring_gap}]
    set ring_li_y1 [expr {$ring_y1 - $::tap_width + 0.12}]
    set ring_li_y2 [expr {$ring_y2 + $::tap_width - 0.12}]

    # place items and paint the islands
    set x 0.0
    set positions {}
    set island_start 0.0
    set island_width ""
    foreach item $items {
        lappend positions $x
        switch [lindex $item 0] {
            column {
                if {$island_width eq ""} { set island_width [lindex $item 2] }
                set x [expr {$x + $column_width}]
            }
            gate { set x [expr {$x + $length}] }
            break {
                paint_box mvpdiff $island_start 0 $x $island_width
                set x [expr {$x + $::break_space}]
                set island_start $x
                set island_width ""
            }
        }
    }
    paint_box mvpdiff $island_start 0 $x $island_width

    # draw gates and columns
    set item_count [llength $items]
    for {set i 0} {$i < $item_count} {incr i} {
        set item [lindex $items $i]
        set x [lindex $positions $i]
        if {[lindex $item 0] eq "gate"} {
            lassign [lindex $item 1] device gate_net drain_net side width
            set x2 [expr {$x + $length}]
            set center_x [grid_snap [expr {$x + $length / 2.0}]]   ;# snapped so that mcon and riser agree
            paint_box mvpfet $x 0 $x2 $width
            if {$side eq "top"} {
                paint_box poly $x $width $x2 [expr {$width + $head}]
                paint_box poly $x [expr {-$::poly_endcap}] $x2 0
                set contact_y1 [expr {$width + $::poly_contact_offset}]
                set contact_y2 [expr {$contact_y1 + $::poly_contact_height}]
                set riser_y [expr {$contact_y1 - 0.06}]
                set direction up
            } else {
                paint_box poly $x [expr {-$head}] $x2 0
                paint_box poly $x $width $x2 [expr {$width + $::poly_endcap}]
                set contact_y2 [expr {-$::poly_contact_offset}]
                set contact_y1 [expr {$contact_y2 - $::poly_contact_height}]
                set riser_y [expr {$contact_y2 + 0.06}]
                set direction down
            }
            paint_box pc [expr {$x + $::poly_contact_inset}] $contact_y1 \
                [expr {$x2 - $::poly_contact_inset}] $contact_y2
            paint_box li [expr {$x + $::poly_contact_inset - 0.08}] $contact_y1 \
                [expr {$x2 - $::poly_contact_inset + 0.08}] $contact_y2
            if {$device eq "dummy"} {
                # tie the dummy gate to its left source column
                paint_box li [expr {$x - $column_width + 0.06}] $contact_y1 \
                    [expr {$x + $::poly_contact_inset}] $contact_y2
            } else {
                paint_box mcon [expr {$center_x - 0.085}] $contact_y1 [expr {$center_x + 0.085}] $contact_y2
                lappend ::risers [list $gate_net [cell_x $center_x] [cell_y $riser_y] $direction]
            }
        } elseif {[lindex $item 0] eq "column"} {
            set net [lindex $item 1]
            set width [lindex $item 2]
            set center_x [expr {$x + $column_width / 2.0}]
            set column_x1 [expr {$center_x - 0.085}]
            set column_x2 [expr {$center_x + 0.085}]
            paint_box mvpdc $column_x1 0.06 $column_x2 [expr {$width - 0.06}]

            # check for an adjacent real gate
            set active 0
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $item_count} {
                    set neighbour [lindex $items $j]
                    if {[lindex $neighbour 0] eq "gate" && [lindex $neighbour 1 0] ne "dummy"} { set active 1 }
                }
            }

            # run sources to the ring li
            if {$net eq $source_net} {
                paint_box li $column_x1 $ring_li_y1 $column_x2 $ring_li_y2
            } else {
                paint_box li $column_x1 -0.02 $column_x2 [expr {$width + 0.02}]
            }

            # contact the column for its riser
            if {$active && [dict exists $directions $net]} {
                set up [expr {[dict get $directions $net] eq "up"}]
                if {$net eq $source_net || $::drain_strap} {
                    set riser_y [expr {$up ? 0.0 : $width}]
                    paint_box mcon $column_x1 0.06 $column_x2 [expr {$width - 0.06}]
                } elseif {$up} {
                    set riser_y [expr {$width - 0.12 - $::drain_mcon_length}]
                    paint_box mcon $column_x1 [expr {$width - 0.06 - $::drain_mcon_length}] \
                        $column_x2 [expr {$width - 0.06}]
                } else {
                    set riser_y [expr {0.12 + $::drain_mcon_length}]
                    paint_box mcon $column_x1 0.06 $column_x2 [expr {0.06 + $::drain_mcon_length}]
                }
                lappend ::risers [list $net [cell_x $center_x] [cell_y $riser_y] [expr {$up ? "up" : "down"}]]
            }
        }
    }

    # draw the n-tap ring and n-well
    set well_x1 [cell_x $ring_x1]; set well_x2 [cell_x $ring_x2]
    if {$well_x1 > $well_x2} { set swap $well_x1; set well_x1 $well_x2; set well_x2 $swap }
    set well_y1 [cell_y $ring_y1]; set well_y2 [cell_y $ring_y2]
    tap_ring mvnsd mvnsc $well_x1 $well_y1 $well_x2 $well_y2
    set margin [expr {$::tap_width + $::nwell_overlap}]
    set well_box [list [expr {$well_x1 - $margin}] [expr {$well_y1 - $margin}] \
        [expr {$well_x2 + $margin}] [expr {$well_y2 + $margin}]]
    paint_absolute nwell {*}$well_box
    return $well_box
}

# measure the n-well of a row
proc row_well_width {items length} {
    return [expr {[row_span $items $length] + 2 * ($::ring_gap + $::tap_width + $::nwell_overlap)}]
}
proc row_margin {} { return [expr {$::ring_gap + $::tap_width + $::nwell_overlap}] }

# split the quad devices into fingers
set outer_finger_width [grid_snap [expr {$outer_width / (2.0 * $outer_fingers)}]]
set inner_finger_width [grid_snap [expr {$inner_width / (2.0 * $inner_fingers)}]]
foreach {finger_width device_width} [list $outer_finger_width $outer_width $inner_finger_width $inner_width] \
        fingers [list $outer_fingers $inner_fingers] {
    if {abs(2 * $fingers * $finger_width - $device_width) > 0.005 * $device_width} {
        puts stderr "quad.tcl: $fingers fingers per well of $finger_width um miss W = $device_width by over 0.5%"
    }
}
if {$quad_length < 2 * $poly_contact_inset + 0.17 || $tail_length < 2 * $poly_contact_inset + 0.17} {
    puts stderr "quad.tcl: L below [expr {2 * $poly_contact_inset + 0.17}] needs another gate contact"
    quit -noprompt
}

# list the active gates of one well
proc well_gates {outer_gate inner_gate} {
    set gate_list {}
    for {set k 0} {$k < $::outer_fingers} {incr k} { lappend gate_list $outer_gate }
    for {set k 0} {$k < $::inner_fingers} {incr k} { lappend gate_list $inner_gate }
    return $gate_list
}

# plan the A and B wells (sources and wells on sa and sb)
set gates_a [well_gates [list MOA inp da top $outer_finger_width] [list MIA inm db bottom $inner_finger_width]]
set gates_b [well_gates [list MOB inm db bottom $outer_finger_width] [list MIB inp da top $inner_finger_width]]
set items_a [row_items $gates_a sa]
set items_b [row_items $gates_b sb]

# snap the tail finger width
set tail_finger_width [expr {$tail_width / (2.0 * $tail_pairs)}]
if {abs([grid_snap $tail_finger_width] - $tail_finger_width) > 1e-6} {
    puts stderr "quad.tcl: tail finger width $tail_finger_width is off the 5 nm grid; using [grid_snap $tail_finger_width]"
}
set tail_finger_width [grid_snap $tail_finger_width]

# order the tail pairs (ABAB, mirrored about the centre when the count is even)
set half {}
if {$tail_pairs % 2 == 0} {
    for {set k 0} {$k < $tail_pairs} {incr k} { lappend half [expr {$k % 2 ? "B" : "A"}] }
    set units [concat $half [lreverse $half]]
} else {
    set units {}
    for {set k 0} {$k < 2 * $tail_pairs} {incr k} { lappend units [expr {$k % 2 ? "B" : "A"}] }
}

# plan the tail row with the MTB drains on sb or the stub sbt
proc tail_items {units mtb_drain_net} {
    set gate_list {}
    foreach unit $units {
        if {$unit eq "A"} {
            set gate [list MTA vbp sa top $::tail_finger_width]
        } else {
            set gate [list MTB vbp $mtb_drain_net top $::tail_finger_width]
        }
        lappend gate_list $gate $gate
    }
    return [row_items $gate_list vdd]
}
set items_tail [tail_items $units sb]

# start an empty cell
# Erase everything first, because a quad.mag found on the search path is loaded otherwise.
drc off
load quad -silent
box -10000um -10000um 10000um 10000um
erase *
erase labels
box 0 0 0 0

# draw the quad row
set quad_span [row_span $items_a $quad_length]
if {abs($quad_span - [row_span $items_b $quad_length]) > 1e-6} { puts stderr "quad.tcl: A and B wells differ" }
set quad_well_width [row_well_width $items_a $quad_length]
set quad_total_width [expr {4 * $quad_well_width + 3 * $well_gap}]
set margin [row_margin]
set origin_y 0.0
set wells {}
# draw A1 and B1, then B2 and A2 mirrored about x = 0
foreach {k items source_net mirrored} [list 0 $items_a sa 0  1 $items_b sb 0  2 $items_b sb 1  3 $items_a sa 1] {
    set left [expr {[grid_snap [expr {-$quad_total_width / 2.0}]] + $k * ($quad_well_width + $well_gap)}]
    if {$mirrored} {
        set origin_x [expr {$left + $margin + $quad_span}]; set mirror_x -1
    } else {
        set origin_x [expr {$left + $margin}]; set mirror_x 1
    }
    lappend wells [draw_row $items $quad_length $source_net [dict create $source_net up da up db down]]
}
set quad_well_y1 [lindex $wells 0 1]
set quad_well_y2 [lindex $wells 0 3]
set quad_ring_y1 [expr {$quad_well_y1 + $nwell_overlap}]
set quad_ring_y2 [expr {$quad_well_y2 - $nwell_overlap}]

# place the buses round the quad row
set bus_y(db)  [expr {$quad_ring_y1 - $bus_gap - $bus_width / 2.0}]
set bus_y(inm) [expr {$bus_y(db) - $bus_width - $output_bus_gap}]
set bus_y(da)  [expr {$quad_ring_y2 + $bus_gap + $bus_width / 2.0}]
set bus_y(inp) [expr {$bus_y(da) + $bus_width + $output_bus_gap}]
set bus_y(sb)  [expr {$bus_y(inp) + $bus_pitch}]
set bus_y(sa)  [expr {$bus_y(sb) + $bus_pitch}]

# draw the tail row
# The tail's sb drains cross the sa bus on their way down, while the A wells' source risers
# cross the sb bus on their way up. If the tail row reaches over the A wells, its sb drains
# land on a stub bus above sa instead, joined to sb by one jumper at x = 0 (between B1 and B2,
# where no quad riser runs, on a vdd column of the tail row).
set tail_span [row_span $items_tail $tail_length]
set a_well_inner [expr {$quad_total_width / 2.0 - $quad_well_width}]
set use_stub [expr {$tail_span / 2.0 + 1.0 > $a_well_inner}]
set bus_alias(sbt) sb
if {$use_stub} {
    set bus_y(sbt) [expr {$bus_y(sa) + $bus_pitch}]
    set top_bus_y $bus_y(sbt)
    set tail_directions [dict create vdd up sa down sbt down]
} else {
    set top_bus_y $bus_y(sa)
    set tail_directions [dict create vdd up sa down sb down]
}
set tail_ring_y1 [expr {max($top_bus_y + $bus_width / 2.0 + $bus_gap, $quad_well_y2 + $well_gap + $nwell_overlap)}]
set origin_y [grid_snap [expr {$tail_ring_y1 + $tap_width + $ring_gap + $poly_head}]]
set origin_x [grid_snap [expr {-$tail_span / 2.0}]]; set mirror_x 1
if {$use_stub} {
    # move the sb drains to the stub
    set items_tail [tail_items $units sbt]
    lappend risers [list sb 0.0 [expr {$bus_y(sbt) + 0.16}] down] [list sbt 0.0 [expr {$bus_y(sb) - 0.16}] up]
}
set tail_well [draw_row $items_tail $tail_length vdd $tail_directions]
set tail_ring_y2 [expr {[lindex $tail_well 3] - $nwell_overlap}]
set bus_y(vdd) [expr {$tail_ring_y2 + $bus_gap + $bus_width / 2.0}]
set bus_y(vbp) [expr {$bus_y(vdd) + $bus_pitch}]

# draw the risers
foreach riser $risers {
    lassign $riser net x y_start direction
    set bus_level $bus_y($net)
    if {$direction eq "up"} {
        set y1 $y_start; set y2 [expr {$bus_level + 0.16}]
    } else {
        set y1 [expr {$bus_level - 0.16}]; set y2 $y_start
    }
    lappend segments [list $net [expr {$x - $riser_width / 2}] $y1 [expr {$x + $riser_width / 2}] $y2]
    paint_absolute m1 [expr {$x - $riser_width / 2}] $y1 [expr {$x + $riser_width / 2}] $y2
    paint_absolute via1 [expr {$x - 0.13}] [expr {$bus_level - 0.13}] [expr {$x + 0.13}] [expr {$bus_level + 0.13}]
    if {![info exists bus_span($net)]} { set bus_span($net) [list $x $x] }
    lassign $bus_span($net) span_x1 span_x2
    set bus_span($net) [list [expr {min($span_x1, $x)}] [expr {max($span_x2, $x)}]]
}

# stop if risers of different nets collide
set segment_count [llength $segments]
for {set i 0} {$i < $segment_count} {incr i} {
    lassign [lindex $segments $i] net1 left1 bottom1 right1 top1
    for {set j [expr {$i + 1}]} {$j < $segment_count} {incr j} {
        lassign [lindex $segments $j] net2 left2 bottom2 right2 top2
        if {[info exists bus_alias($net1)]} { set net1 $bus_alias($net1) }
        if {[info exists bus_alias($net2)]} { set net2 $bus_alias($net2) }
        if {$net1 eq $net2} continue
        if {$left2 < $right1 + 0.14 && $left1 < $right2 + 0.14 && $bottom2 < $top1 + 0.14 && $bottom1 < $top2 + 0.14} {
            puts stderr "quad.tcl: risers of $net1 and $net2 collide near x = $left1; no GDS written"
            quit -noprompt
        }
    }
}

# draw the m2 buses
foreach net [array names bus_span] {
    lassign $bus_span($net) span_x1 span_x2
    paint_absolute m2 [expr {$span_x1 - 0.3}] [expr {$bus_y($net) - $bus_width / 2}] \
        [expr {$span_x2 + 0.3}] [expr {$bus_y($net) + $bus_width / 2}]
}

# draw the p-tap ring on vss
set ptap_x1 [expr {[lindex $wells 0 0] - $ptap_gap}]
set ptap_x2 [expr {[lindex $wells 3 2] + $ptap_gap}]
foreach well [list $tail_well] {
    set ptap_x1 [expr {min($ptap_x1, [lindex $well 0] - $ptap_gap)}]
    set ptap_x2 [expr {max($ptap_x2, [lindex $well 2] + $ptap_gap)}]
}
set ptap_y1 [expr {min($quad_well_y1 - $ptap_gap, $bus_y(inm) - $bus_width / 2.0 - $bus_gap)}]
set ptap_y2 [expr {max([lindex $tail_well 3] + $ptap_gap, $bus_y(vbp) + $bus_width / 2.0 + $bus_gap)}]
tap_ring mvpsd mvpsc $ptap_x1 $ptap_y1 $ptap_x2 $ptap_y2 1

# label the ports in schematic order
proc port_label {index net x y layer} {
    box [grid_snap [expr {$x - 0.1}]]um [grid_snap [expr {$y - 0.1}]]um \
        [grid_snap [expr {$x + 0.1}]]um [grid_snap [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
}
set port_index 0
foreach net {inp inm da db vbp vdd vss} {
    incr port_index
    if {$net eq "vss"} {
        # put vss on the p-tap ring m1
        port_label $port_index $net 0.0 [expr {$ptap_y1 - $tap_width / 2.0}] metal1
    } else {
        # put the rest mid-span on their m2 buses
        lassign $bus_span($net) span_x1 span_x2
        port_label $port_index $net [expr {($span_x1 + $span_x2) / 2.0}] $bus_y($net) metal2
    }
}

# report the outline
set outline_width [grid_snap [expr {$ptap_x2 - $ptap_x1 + 2 * $tap_width}]]
set outline_height [grid_snap [expr {$ptap_y2 - $ptap_y1 + 2 * $tap_width}]]
puts stdout "quad.tcl: p-tap ring outline $outline_width x $outline_height um,\
    tail span [grid_snap $tail_span] um, sb stub $use_stub"

# write the GDS
file mkdir build/layout
gds write build/layout/quad.gds
quit -noprompt
