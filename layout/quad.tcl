# Cross-coupled quad layout

# Set device sizes (um); widths and finger counts agree with xschem/quad.toml
set finger_w 5.0
set quad_length 6.6
set tail_length 2.0

# Contact the diffusion over its middle half only, which halves the drain contacts' coupling
# to the gates beside them, and put m1 on a contact column only at the end it leaves by.
set diffcov 50

# Placement lists, left to right, one diffusion island each. Every finger of the quad is 5 um
# wide like the tails and their reference in the bias cell, since the models bin by finger width.
# A dummy closes each island on its end source column, with its gate on that column.
set well_a {dummy MOA MOA MIA MIA MOA MOA MOA MOA dummy} ;# inner pair set in by one outer pair, so no inner finger meets a dummy
set well_b {dummy MOB MOB MIB MIB MOB MOB MOB MOB dummy} ;# the order of A, so B1 is A1 moved one well along
set wells {A1 B1 B2 A2}                                  ;# B2 and A2 mirror B1 and A1, so sa and sb share the centre
set tail_row {
    dummy MTA MTA MTB MTB MTB MTB MTA MTA MTB MTB
    dummy dummy MTA MTA MTA MTA MTB MTB MTA MTA MTB MTB dummy
} ;# pairs about a dummy pair at the centre; five pairs each share a centre only with equal position sums (25 each)

# Name the nets of each device
array set gate_net {MOA inp MIA inm MOB inm MIB inp MTA vbp MTB vbp}
array set drain_net {MOA da MIA db MOB db MIB da MTA sa MTB sb}
array set source_net {A1 sa A2 sa B1 sb B2 sb tail vdd}

# da, sa and inp leave the quad row upwards and db, sb and inm downwards, in that order from the
# row, so that every matched net is the mirror image of its partner and no riser crosses its
# partner's track. sb is then across the row from inp, as sa is from inm, and the source track
# between each output and its gate line screens one from the other.
array set leaves {da up sa up inp up db down sb down inm down}

# Set spacings (um)
set pad_offset 0.32
set strap_offset 0.7
set ring_offset 0.8
set ring_clear 1.0
set well_overhang 0.415
set well_gap 2.0
set track_half 0.22
set channel_gap 0.6
set ptap_gap 1.0

# Draw the output tracks narrow, and keep the source track between each output and its gate line
# 3 um clear of both. Their coupling to each other and to sa or sb adds lag at 2 MHz, where
# ff_hot has under 0.1 degree to spare. sa and sb are 1 um wide, since each carries its tail's
# current out to two wells and a track of the usual width would drop close to 1 mV on the way.
array set half {da 0.15 db 0.15 sa 0.5 sb 0.5 inp 0.22 inm 0.22}
set source_gap 3.0
set gate_gap 3.0

proc on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc track {net x1 x2} {
    set y $::track_y($net)
    rect m2 [expr {$x1 - 0.3}] [expr {$y - $::half($net)}] [expr {$x2 + 0.3}] [expr {$y + $::half($net)}]
}

proc reach {net x} {
    lappend ::reach($net) $x
}

# Draw one island with the kit generator, gate contacts at both ends
proc device_cell {name l nf} {
    load $name
    set params [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
        [list w $::finger_w l $l nf $nf guard 0 topc 1 botc 1 polycov 50 viagate 50 viasrc 0 viadrn 0 diffcov $::diffcov]]
    sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $params
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Give each column of an island its net: the ends and every odd column are sources, and an
# even column is the drain shared by the two fingers beside it.
proc column_nets {fingers source} {
    set count [llength $fingers]
    set nets [list $source]
    for {set k 1} {$k < $count} {incr k} {
        set left [lindex $fingers [expr {$k - 1}]]
        set right [lindex $fingers $k]
        if {$k % 2 == 1} {
            lappend nets $source
        } elseif {$left eq "dummy" && $right eq "dummy"} {
            lappend nets $source
        } elseif {$left ne $right} {
            puts stderr "quad: $left and $right share a drain column; no GDS written"
            quit -noprompt
        } else {
            lappend nets $::drain_net($left)
        }
    }
    lappend nets $source
    return $nets
}

puts "quad: drawing device cells"
set quad_pitch [expr {$quad_length + 0.29}]
set tail_pitch [expr {$tail_length + 0.29}]
set quad_count [llength $well_a]
set tail_count [llength $tail_row]
device_cell quad_well $quad_length $quad_count
device_cell quad_tail $tail_length $tail_count
load quad_build

# Size the wells, all four alike and the tail's of the same height
set half_w [expr {$finger_w / 2.0}]
set contact_end [expr {($finger_w - 0.12) * $diffcov / 200.0 - 0.05}]
set pad_y [expr {$half_w + $pad_offset}]
set strap_y [expr {$pad_y + $strap_offset}]
set ring_y [expr {$strap_y + $ring_offset}]
set well_y [expr {$ring_y + $well_overhang}]
set quad_ring_x [expr {$quad_count * $quad_pitch / 2.0 + 0.145 + $ring_clear}]
set quad_well_x [expr {$quad_ring_x + $well_overhang}]
set well_step [expr {2.0 * $quad_well_x + $well_gap}]
set tail_ring_x [expr {$tail_count * $tail_pitch / 2.0 + 0.145 + $ring_clear}]

# Put the tails in the quad row between B1 and B2, so that sa can leave upwards and sb downwards
# on tracks mirrored about the tails. With the tails in a row of their own, one source net's
# risers would have to pass the other's track.
set inner_x [expr {$tail_ring_x + $well_overhang + $well_gap + $quad_well_x}]
array set well_x [list A1 [expr {-$inner_x - $well_step}] B1 -$inner_x \
    B2 $inner_x A2 [expr {$inner_x + $well_step}]]
array set well_fingers [list A1 $well_a B1 $well_b B2 [lreverse $well_b] A2 [lreverse $well_a]]

# Stack the tracks from the quad row (y = 0) outwards, the same on both sides
set track_y(da) [expr {$well_y + $channel_gap + $half(da)}]
set track_y(sa) [expr {$track_y(da) + $half(da) + $source_gap + $half(sa)}]
set track_y(inp) [expr {$track_y(sa) + $half(sa) + $gate_gap + $half(inp)}]
foreach {net partner} {da db inp inm sa sb} {
    set track_y($partner) [expr {-$track_y($net)}]
}
set ptap_top [expr {$track_y(inp) + $half(inp) + $ptap_gap}]
set ptap_bottom [expr {-$ptap_top}]

puts "quad: placing the quad wells"
foreach well $wells {
    set x0 $well_x($well)
    set fingers $well_fingers($well)
    set source $source_net($well)
    place quad_well $x0 0
    set nets [column_nets $fingers $source]

    # Run every source column across both straps to the ring, which ties the well to it
    for {set k 0} {$k <= $quad_count} {incr k} {
        set x [expr {$x0 + ($k - $quad_count / 2.0) * $quad_pitch}]
        set net [lindex $nets $k]
        if {$net eq $source} {
            strip $x -$ring_y -$contact_end
            strip $x $contact_end $ring_y
            foreach y [list $contact_end -$contact_end] { mcon $x $y }
            foreach y [list $strap_y -$strap_y] { via1 $x $y }
            foreach y [list $ring_y -$ring_y] { mcon $x $y }
        } elseif {$leaves($net) eq "up"} {
            mcon $x $contact_end
            strip $x $contact_end $track_y($net)
            via1 $x $track_y($net)
            reach $net $x
        } else {
            mcon $x -$contact_end
            strip $x $track_y($net) -$contact_end
            via1 $x $track_y($net)
            reach $net $x
        }
    }

    # Take each gate to its own line, and each dummy gate to the outer source column
    for {set j 0} {$j < $quad_count} {incr j} {
        set x [expr {$x0 + ($j + 0.5 - $quad_count / 2.0) * $quad_pitch}]
        set device [lindex $fingers $j]
        if {$device eq "dummy"} {
            set outer [expr {$j == 0 ? -1 : 1}]
            rect m1 $x [expr {$pad_y - 0.115}] [expr {$x + $outer * $quad_pitch / 2.0}] [expr {$pad_y + 0.115}]
            continue
        }
        set gate $gate_net($device)
        if {$leaves($gate) eq "up"} {
            strip $x $pad_y $track_y($gate)
        } else {
            strip $x $track_y($gate) -$pad_y
        }
        via1 $x $track_y($gate)
        reach $gate $x
    }

    # Join the sources on m2 above and below the island, and draw the well and its ring
    foreach y [list $strap_y -$strap_y] {
        rect m2 [expr {$x0 - $quad_ring_x + 0.5}] [expr {$y - $track_half}] \
            [expr {$x0 + $quad_ring_x - 0.5}] [expr {$y + $track_half}]
    }
    box values [on_grid [expr {$x0 - $quad_ring_x}]]um [on_grid -$ring_y]um \
        [on_grid [expr {$x0 + $quad_ring_x}]]um [on_grid $ring_y]um
    sky130::mvnwell_draw

    # Take the centre source column out to the source track
    set edge [expr {$leaves($source) eq "up" ? $ring_y : -$ring_y}]
    strip $x0 $edge $track_y($source)
    via1 $x0 $track_y($source)
    reach $source $x0
}

puts "quad: placing the tails"
place quad_tail 0 0
set nets [column_nets $tail_row $source_net(tail)]
set vdd_xs {}
for {set k 0} {$k <= $tail_count} {incr k} {
    set x [expr {($k - $tail_count / 2.0) * $tail_pitch}]
    set net [lindex $nets $k]
    if {$net eq $source_net(tail)} {
        # Run the source down to the vdd strap and the ring
        mcon $x -$contact_end
        strip $x -$ring_y -$contact_end
        via1 $x -$strap_y
        mcon $x -$ring_y
        lappend vdd_xs $x
    } else {
        set contact [expr {$leaves($net) eq "up" ? $contact_end : -$contact_end}]
        mcon $x $contact
        strip $x $contact $track_y($net)
        via1 $x $track_y($net)
        reach $net $x
    }
}
set gate_xs {}
for {set j 0} {$j < $tail_count} {incr j} {
    set x [expr {($j + 0.5 - $tail_count / 2.0) * $tail_pitch}]
    if {[lindex $tail_row $j] eq "dummy"} {
        # Tie the dummy gate to the source column on its left at the bottom contact
        rect m1 [expr {$x - $tail_pitch / 2.0}] [expr {-$pad_y - 0.115}] \
            $x [expr {-$pad_y + 0.115}]
        continue
    }
    via1 $x $pad_y
    lappend gate_xs $x
}

# Join the gates on the vbp strap over the top contacts and the sources on the vdd strap
set vbp_x1 [tcl::mathfunc::min {*}$gate_xs]
set vbp_x2 [tcl::mathfunc::max {*}$gate_xs]
rect m2 [expr {$vbp_x1 - 0.3}] [expr {$pad_y - $track_half}] \
    [expr {$vbp_x2 + 0.3}] [expr {$pad_y + $track_half}]
set vdd_x1 [tcl::mathfunc::min {*}$vdd_xs]
set vdd_x2 [tcl::mathfunc::max {*}$vdd_xs]
rect m2 [expr {$vdd_x1 - 0.3}] [expr {-$strap_y - $track_half}] \
    [expr {$vdd_x2 + 0.3}] [expr {-$strap_y + $track_half}]
box values [on_grid -$tail_ring_x]um [on_grid -$ring_y]um \
    [on_grid $tail_ring_x]um [on_grid $ring_y]um
sky130::mvnwell_draw

puts "quad: drawing tracks"

# Give each matched net the same span as its partner
foreach {net partner} {da db inp inm sa sb} {
    set low [tcl::mathfunc::min {*}$reach($net) {*}$reach($partner)]
    set high [tcl::mathfunc::max {*}$reach($net) {*}$reach($partner)]
    set span [expr {max(-$low, $high)}]
    track $net -$span $span
    track $partner -$span $span
}

puts "quad: drawing the vss ring"
set ptap_x [expr {$well_x(A2) + $quad_well_x + $ptap_gap}]
box values [on_grid -$ptap_x]um [on_grid $ptap_bottom]um [on_grid $ptap_x]um [on_grid $ptap_top]um
sky130::mvsubconn_guard_draw

# Widen the ring tap. Magic draws the thick-oxide marker of a lone 0.17 um tap only 0.54 um wide,
# under the 0.6 um of hvi.1.
foreach edge {-0.15 0.085} {
    set inner [expr {$edge + 0.065}]
    rect mvpsd [expr {-$ptap_x - 0.15}] [expr {$ptap_bottom + $edge}] \
        [expr {$ptap_x + 0.15}] [expr {$ptap_bottom + $inner}]
    rect mvpsd [expr {-$ptap_x - 0.15}] [expr {$ptap_top + $edge}] \
        [expr {$ptap_x + 0.15}] [expr {$ptap_top + $inner}]
    rect mvpsd [expr {-$ptap_x + $edge}] [expr {$ptap_bottom - 0.15}] \
        [expr {-$ptap_x + $inner}] [expr {$ptap_top + 0.15}]
    rect mvpsd [expr {$ptap_x + $edge}] [expr {$ptap_bottom - 0.15}] \
        [expr {$ptap_x + $inner}] [expr {$ptap_top + 0.15}]
}

# Put m1 on the bottom side for the vss port, and on the top side so that inp sees what inm does
foreach y [list $ptap_bottom $ptap_top] {
    rect mcon [expr {-$ptap_x + 0.3}] [expr {$y - 0.085}] [expr {$ptap_x - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {-$ptap_x + 0.24}] [expr {$y - 0.2}] [expr {$ptap_x - 0.24}] [expr {$y + 0.2}]
}

puts "quad: labelling ports"
proc port_label {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}
foreach net {inp inm da db} {
    port_label $net m2 0 $track_y($net)
}
port_label vbp m2 0 $pad_y
port_label vdd m2 [expr {$tail_pitch / 2.0}] -$strap_y
port_label vss m1 0 [expr {$ptap_bottom - 0.15}]

puts "quad: flattening and writing GDS"
select top cell
flatten quad
load quad
file mkdir build/layout
gds write build/layout/quad.gds
if {[feedback count] > 0} {
    puts "quad: [feedback count] GDS output problems, removing build/layout/quad.gds"
    file delete build/layout/quad.gds
}
box values 0 0 0 0
select top cell
puts [format "quad: cell is %.2f um by %.2f um" \
    [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
quit -noprompt
