# Dual-output cascode mirrors layout

# Set finger sizes (um); fingers times nf in xschem/mirrors.toml give each device's W
set nbottom_w 17.0
set nbottom_l 8.5
set ncascode_w 15.0
set ncascode_l 2.0
set flip_w 12.75
set flip_l 8.5
set pcascode_w 12.5
set pcascode_l 2.0

# Contact the diffusion over its middle half only, which halves the contacts' coupling to the
# gates beside them, and put m1 on a contact column only from the end it leaves by.
set diffcov 50

# Name the nets of each device
array set gate_net {
    MDA da MDB db MSA da MSB db MFA da MFB db
    MDAC vbnm MDBC vbnm MSAC vbnx MSBC vbnm MFAC vbnm MFBC vbnm
    MPFA fa MPXA fa MPFB fb MPXB fb
    MPFAC vbpm MPXAC vbpm MPFBC vbpf MPXBC vbpx
}
array set drain_net {
    MDA nda MDB ndb MSA nsa MSB nsb MFA nfa MFB nfb
    MDAC da MDBC db MSAC xp MSBC xn MFAC fa MFBC fb
    MPFA pfa MPXA pxa MPFB pfb MPXB pxb
    MPFAC fa MPXAC xn MPFBC fb MPXBC xp
}
array set source_net {
    MDAC nda MDBC ndb MSAC nsa MSBC nsb MFAC nfa MFBC nfb
    MPFAC pfa MPXAC pxa MPFBC pfb MPXBC pxb
}

# The cell is a mirror image about the nfet bottom row. Every net of the da side (da, nda, nfa, nsb,
# fa, pfa, pxa, xn) is drawn below the row, and its partner on the db side the same distance
# above it, so that each pair has mirror-image tracks of equal length and no riser crosses its
# partner's track. xn belongs to the da side, since MPXA, the flipped copy of da, sources it.
set halves {lower upper}
array set sign {lower -1 upper 1}

# Placement lists, left to right; every row ends in dummies. Each bottom finger is an island of
# its own, so that a device's two fingers can sit apart and still see the same diffusion.
set nbottom_row {
    dummy MSA MFB MDA MDB MFA MSB MSB MFA MDB MDA MFB MSA dummy
} ;# every device's two fingers mirrored about the centre, so all six share one centroid
array set flip_row {
    lower {dummy MPXA MPFA MPFA MPXA dummy}
    upper {dummy MPXB MPFB MPFB MPXB dummy}
} ;# diode and copy of each flip pair in ABBA, so the two share one centroid
array set ncascode_row {
    lower {dummy MFAC MDAC MSBC dummy}
    upper {dummy MFBC MDBC MSAC dummy}
} ;# islands of four at the diffusion gap with a dummy island at each end, since a dummy on a source column would load that node
array set pcascode_row {
    lower {MPFAC MPXAC}
    upper {MPFBC MPXBC}
} ;# a well each, tied to its source, with a dummy on each end source column; fa's cascode on fa's side

# Set the x of each pfet cascode well (um)
set pcascode_x {-16.0 16.0}

# Order the tracks from the row outwards
array set inner_tracks {lower {da nda nfa nsb} upper {db ndb nfb nsa}}
array set outer_tracks {lower {xn fa} upper {xp fb}}
array set flip_tracks {lower {pfa pxa} upper {pfb pxb}}
array set gate_riser_x {fa 0.0 fb 0.0} ;# between the two cascode wells

# Set spacings (um)
set finger_gap 0.5
set ring_clear 1.0
set track_pitch 0.9
set inner_pitch 1.5
set track_half 0.22
set strap_gap 0.6
set well_overhang 0.415
set well_gap 0.6
set connector_x {vbnm -70.0 vdd 72.0}
array set pad_offset {nfet 0.275 pfet 0.32}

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

proc local {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.19}]
    via2 $x $y1
    via2 $x $y2
}

proc strap {y xs} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$low - 0.3}] [expr {$y - $::track_half}] [expr {$high + 0.3}] [expr {$y + $::track_half}]
}

proc reach {net x} {
    lappend ::reach($net) $x
}

# Draw one island with the kit generator, gate contacts at both ends
proc device_cell {name kind w l nf} {
    load $name
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 1 polycov 50 viagate 50 viasrc 0 viadrn 0 diffcov $::diffcov]]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc column_x {x0 l nf k} {
    expr {$x0 + ($k - $nf / 2.0) * ($l + 0.29)}
}

proc finger_x {x0 l nf j} {
    expr {$x0 + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

proc contact_d {w} {
    on_grid [expr {($w - 0.12) * $::diffcov / 200.0 - 0.05}]
}

# Leave a contact column from its end at y1 on m1
proc leave {x y1 y2} {
    mcon $x $y1
    strip $x $y1 $y2
}

proc pad_d {kind w} {
    expr {$w / 2.0 + $::pad_offset($kind)}
}

# Give y at distance d from the row on side s
proc at {s d} {
    expr {$s * $d}
}

puts "mirrors: drawing device cells"
set cascode_fingers 4
set pcascode_fingers 10
device_cell mirrors_nbottom nfet $nbottom_w $nbottom_l 1
device_cell mirrors_ncascode nfet $ncascode_w $ncascode_l $cascode_fingers
device_cell mirrors_ncascode_dummy nfet $ncascode_w $ncascode_l 1
device_cell mirrors_flip pfet $flip_w $flip_l 1
device_cell mirrors_pcascode pfet $pcascode_w $pcascode_l $pcascode_fingers
load mirrors_build

# Stack strips, tracks, rows and rings outwards from the row, as distances from its centre
set bottom_pitch [expr {$nbottom_l + 0.58 + $finger_gap}]
set nbottom_pad [pad_d nfet $nbottom_w]
set tap_d [expr {$nbottom_pad + 0.165 + $ring_clear}]
set d [expr {$tap_d + 0.085 + $strap_gap}]
foreach half $halves {
    set k 0
    foreach net $inner_tracks($half) {
        set track_d($net) [expr {$d + $track_half + $k * $inner_pitch}]
        incr k
    }
}
set drain_strap_d [expr {$track_d(nsb) + $track_pitch}]
set source_strap_d [expr {$drain_strap_d + $track_pitch}]
set ncascode_inner [expr {$source_strap_d + $track_half + $strap_gap}]
set ncascode_d [expr {$ncascode_inner + $ncascode_w / 2.0}]
set ncascode_pad [expr {$ncascode_d + [pad_d nfet $ncascode_w]}]
set vss_ring_d [expr {$ncascode_pad + 0.165 + $ring_clear}]
set d [expr {$vss_ring_d + 0.085 + $strap_gap}]
foreach half $halves {
    set k 0
    foreach net $outer_tracks($half) {
        set track_d($net) [expr {$d + $track_half + $k * $track_pitch}]
        incr k
    }
}
set pcascode_ring_inner [expr {$track_d(fa) + $track_half + $strap_gap + $well_overhang + $well_gap}]
set pcascode_pad_inner [expr {$pcascode_ring_inner + $ring_clear + 0.165}]
set pcascode_d [expr {$pcascode_pad_inner + [pad_d pfet $pcascode_w]}]
set pcascode_pad_outer [expr {$pcascode_d + [pad_d pfet $pcascode_w]}]
set pcascode_ring_outer [expr {$pcascode_pad_outer + 0.165 + $ring_clear}]
set d [expr {$pcascode_ring_outer + $well_overhang + $strap_gap}]
foreach half $halves {
    set k 0
    foreach net $flip_tracks($half) {
        set track_d($net) [expr {$d + $track_half + $k * $track_pitch}]
        incr k
    }
}
set flip_ring_inner [expr {$track_d(pxa) + $track_half + $strap_gap + $well_overhang + 2.0 * $well_gap}]
set flip_pad_inner [expr {$flip_ring_inner + $ring_clear + 0.165}]
set flip_d [expr {$flip_pad_inner + [pad_d pfet $flip_w]}]
set flip_pad_outer [expr {$flip_d + [pad_d pfet $flip_w]}]
set flip_ring_outer [expr {$flip_pad_outer + 0.165 + $ring_clear}]

puts "mirrors: placing nfet bottoms"
set count [llength $nbottom_row]
set contact [expr {$nbottom_l / 2.0 + 0.145}]
set contact_end [contact_d $nbottom_w]
for {set i 0} {$i < $count} {incr i} {
    set device [lindex $nbottom_row $i]
    set x [expr {($i - ($count - 1) / 2.0) * $bottom_pitch}]
    place mirrors_nbottom $x 0

    # Put the drain on the outer side, so that the two halves of the row are mirror images
    set outer [expr {$i < $count / 2 ? -1 : 1}]
    set drain_x [expr {$x + $outer * $contact}]
    set source_x [expr {$x - $outer * $contact}]

    # Tie sources to both tap strips, and dummies whole
    foreach s {-1 1} {
        leave $source_x [at $s $contact_end] [at $s $tap_d]
        mcon $source_x [at $s $tap_d]
    }
    if {$device eq "dummy"} {
        foreach s {-1 1} {
            local $drain_x [at $s $contact_end] [at $s $tap_d]
            local $x [at $s $nbottom_pad] [at $s $tap_d]
        }
        continue
    }

    # Take the drain and the gate to the side of their tracks
    set drain $drain_net($device)
    set s [expr {$drain in $inner_tracks(lower) ? -1 : 1}]
    leave $drain_x [at $s $contact_end] [at $s $track_d($drain)]
    via1 $drain_x [at $s $track_d($drain)]
    reach $drain $drain_x
    set gate $gate_net($device)
    set s [expr {$gate in $inner_tracks(lower) ? -1 : 1}]
    strip $x [at $s $nbottom_pad] [at $s $track_d($gate)]
    via1 $x [at $s $track_d($gate)]
    reach $gate $x
}

# Draw the tap strips, which keep every bottom finger within 15 um of a tap
set row_half [expr {($count - 1) / 2.0 * $bottom_pitch + $nbottom_l / 2.0 + 0.29}]
set vss_ring_x [expr {$row_half + $ring_clear}]
foreach s {-1 1} {
    set y [at $s $tap_d]
    rect li [expr {-$vss_ring_x}] [expr {$y - 0.085}] $vss_ring_x [expr {$y + 0.085}]
    rect mvpsd [expr {-$vss_ring_x + 0.6}] [expr {$y - 0.085}] [expr {$vss_ring_x - 0.6}] [expr {$y + 0.085}]
    rect mvpsc [expr {-$vss_ring_x + 0.9}] [expr {$y - 0.085}] [expr {$vss_ring_x - 0.9}] [expr {$y + 0.085}]
}

# Run the cascode sources and the row side drains to their tracks on metal3 risers, clear of
# the metal1 risers that leave the bottom row.
puts "mirrors: placing nfet cascodes"
set contact_end [contact_d $ncascode_w]
set nf $cascode_fingers
set island_w [expr {$nf * ($ncascode_l + 0.29) + 0.29}]
set dummy_w [expr {$ncascode_l + 0.58}]
foreach half $halves {
    set s $sign($half)
    array unset gate_lines
    set row $ncascode_row($half)
    set x [expr {-(([llength $row] - 2) * $island_w + 2 * $dummy_w + ([llength $row] - 1) * $finger_gap) / 2.0}]
    foreach device $row {
        if {$device eq "dummy"} {
            # Tie the whole dummy to the vss ring
            set x0 [expr {$x + $dummy_w / 2.0}]
            place mirrors_ncascode_dummy $x0 [at $s $ncascode_d]
            foreach column_x [list [expr {$x0 - $ncascode_l / 2.0 - 0.145}] [expr {$x0 + $ncascode_l / 2.0 + 0.145}]] {
                local $column_x [at $s [expr {$ncascode_d - $contact_end}]] [at $s $vss_ring_d]
            }
            local $x0 [at $s $ncascode_pad] [at $s $vss_ring_d]
            set x [expr {$x + $dummy_w + $finger_gap}]
            continue
        }
        set x0 [expr {$x + $island_w / 2.0}]
        set x [expr {$x + $island_w + $finger_gap}]
        place mirrors_ncascode $x0 [at $s $ncascode_d]
        set source $source_net($device)
        set drain $drain_net($device)
        set inward [expr {$drain in $inner_tracks($half)}]
        set source_xs {}
        set drain_xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            set column [column_x $x0 $ncascode_l $nf $k]
            if {$k % 2 == 0} {
                leave $column [at $s [expr {$ncascode_d - $contact_end}]] [at $s $source_strap_d]
                via1 $column [at $s $source_strap_d]
                lappend source_xs $column
            } elseif {$inward} {
                leave $column [at $s [expr {$ncascode_d - $contact_end}]] [at $s $drain_strap_d]
                via1 $column [at $s $drain_strap_d]
                lappend drain_xs $column
            } else {
                leave $column [at $s [expr {$ncascode_d + $contact_end}]] [at $s $track_d($drain)]
                via1 $column [at $s $track_d($drain)]
                reach $drain $column
            }
        }
        strap [at $s $source_strap_d] $source_xs
        set riser_x [finger_x $x0 $ncascode_l $nf 1]
        riser $riser_x [at $s $source_strap_d] [at $s $track_d($source)]
        reach $source $riser_x
        if {$inward} {
            strap [at $s $drain_strap_d] $drain_xs
            set riser_x [finger_x $x0 $ncascode_l $nf 2]
            riser $riser_x [at $s $drain_strap_d] [at $s $track_d($drain)]
            reach $drain $riser_x
        }
        for {set j 0} {$j < $nf} {incr j} {
            set finger [finger_x $x0 $ncascode_l $nf $j]
            via1 $finger [at $s $ncascode_pad]
            lappend gate_lines($gate_net($device)) $finger
        }
    }
    foreach gate [array names gate_lines] {
        strap [at $s $ncascode_pad] $gate_lines($gate)
        set gate_x($half,$gate) $gate_lines($gate)
    }
}

puts "mirrors: drawing the vss ring"
box values [on_grid -$vss_ring_x]um [on_grid -$vss_ring_d]um [on_grid $vss_ring_x]um [on_grid $vss_ring_d]um
sky130::mvsubconn_guard_draw

# Widen the ring tap. Magic draws the thick-oxide marker of a lone 0.17 um tap only 0.54 um wide,
# under the 0.6 um of hvi.1.
foreach edge {-0.15 0.085} {
    set inner [expr {$edge + 0.065}]
    foreach s {-1 1} {
        set y [at $s $vss_ring_d]
        rect mvpsd [expr {-$vss_ring_x - 0.15}] [expr {$y + $edge}] [expr {$vss_ring_x + 0.15}] [expr {$y + $inner}]
        set x [at $s $vss_ring_x]
        rect mvpsd [expr {$x + $edge}] [expr {-$vss_ring_d - 0.15}] [expr {$x + $inner}] [expr {$vss_ring_d + 0.15}]
    }
}

# Put m1 on the two sides that no riser crosses
foreach s {-1 1} {
    set x [at $s $vss_ring_x]
    rect mcon [expr {$x - 0.085}] [expr {-$vss_ring_d + 0.3}] [expr {$x + 0.085}] [expr {$vss_ring_d - 0.3}]
    rect m1 [expr {$x - 0.2}] [expr {-$vss_ring_d + 0.24}] [expr {$x + 0.2}] [expr {$vss_ring_d - 0.24}]
}

puts "mirrors: placing pfet cascodes"
set contact_end [contact_d $pcascode_w]
set nf $pcascode_fingers
set ring_half [expr {$nf * ($pcascode_l + 0.29) / 2.0 + 0.145 + $ring_clear}]
foreach half $halves {
    set s $sign($half)
    array unset gate_lines
    foreach device $pcascode_row($half) x0 $pcascode_x {
        place mirrors_pcascode $x0 [at $s $pcascode_d]
        set source $source_net($device)
        set drain $drain_net($device)
        for {set k 0} {$k <= $nf} {incr k} {
            set x [column_x $x0 $pcascode_l $nf $k]
            if {$k % 2 == 1 || $k == 0 || $k == $nf} {
                # Tie the source to its well on the outer ring side on the way out
                leave $x [at $s [expr {$pcascode_d + $contact_end}]] [at $s $track_d($source)]
                mcon $x [at $s $pcascode_ring_outer]
                via1 $x [at $s $track_d($source)]
                reach $source $x
            } else {
                leave $x [at $s [expr {$pcascode_d - $contact_end}]] [at $s $track_d($drain)]
                via1 $x [at $s $track_d($drain)]
                reach $drain $x
            }
        }
        for {set j 0} {$j < $nf} {incr j} {
            set x [finger_x $x0 $pcascode_l $nf $j]
            if {$j == 0 || $j == $nf - 1} {
                # Tie the dummy gate to the outer column at the outer contact
                set outer [expr {$j == 0 ? -1 : 1}]
                set y [at $s $pcascode_pad_outer]
                rect m1 $x [expr {$y - 0.115}] [expr {$x + $outer * ($pcascode_l + 0.29) / 2.0}] [expr {$y + 0.115}]
            } else {
                via1 $x [at $s $pcascode_pad_inner]
                lappend gate_lines($gate_net($device)) $x
            }
        }
        set y1 [at $s $pcascode_ring_inner]
        set y2 [at $s $pcascode_ring_outer]
        box values [on_grid [expr {$x0 - $ring_half}]]um [on_grid [expr {min($y1, $y2)}]]um \
            [on_grid [expr {$x0 + $ring_half}]]um [on_grid [expr {max($y1, $y2)}]]um
        sky130::mvnwell_draw
    }
    foreach gate [array names gate_lines] {
        strap [at $s $pcascode_pad_inner] $gate_lines($gate)
        set gate_x($half,$gate) $gate_lines($gate)
    }
}

puts "mirrors: placing pfet flip bottoms"
set contact_end [contact_d $flip_w]
set contact [expr {$flip_l / 2.0 + 0.145}]
foreach half $halves {
    set s $sign($half)
    set row $flip_row($half)
    set count [llength $row]
    set gate_xs {}
    for {set i 0} {$i < $count} {incr i} {
        set device [lindex $row $i]
        set x [expr {($i - ($count - 1) / 2.0) * $bottom_pitch}]
        place mirrors_flip $x [at $s $flip_d]
        set outer [expr {$i < $count / 2 ? -1 : 1}]
        set drain_x [expr {$x + $outer * $contact}]
        set source_x [expr {$x - $outer * $contact}]

        # Tie sources, and dummies whole, to the outer side of the vdd ring
        leave $source_x [at $s [expr {$flip_d + $contact_end}]] [at $s $flip_ring_outer]
        mcon $source_x [at $s $flip_ring_outer]
        if {$device eq "dummy"} {
            local $drain_x [at $s [expr {$flip_d + $contact_end}]] [at $s $flip_ring_outer]
            local $x [at $s $flip_pad_outer] [at $s $flip_ring_outer]
            continue
        }
        set drain $drain_net($device)
        leave $drain_x [at $s [expr {$flip_d - $contact_end}]] [at $s $track_d($drain)]
        via1 $drain_x [at $s $track_d($drain)]
        reach $drain $drain_x
        via1 $x [at $s $flip_pad_inner]
        lappend gate_xs $x
    }

    # Join the gates and take them to their track on a metal3 riser
    set gate $gate_net([lindex $row 1])
    strap [at $s $flip_pad_inner] $gate_xs
    riser $gate_riser_x($gate) [at $s $flip_pad_inner] [at $s $track_d($gate)]
    reach $gate $gate_riser_x($gate)

    # Draw the vdd well and put m1 on the outer side of its ring
    set row_half [expr {($count - 1) / 2.0 * $bottom_pitch + $flip_l / 2.0 + 0.29}]
    set flip_ring_x [expr {$row_half + $ring_clear}]
    set y1 [at $s $flip_ring_inner]
    set y2 [at $s $flip_ring_outer]
    box values [on_grid -$flip_ring_x]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid $flip_ring_x]um [on_grid [expr {max($y1, $y2)}]]um
    sky130::mvnwell_draw
    rect mcon [expr {-$flip_ring_x + 0.3}] [expr {$y2 - 0.085}] [expr {$flip_ring_x - 0.3}] [expr {$y2 + 0.085}]
    rect m1 [expr {-$flip_ring_x + 0.24}] [expr {$y2 - 0.2}] [dict get $connector_x vdd] [expr {$y2 + 0.2}]
}

puts "mirrors: drawing tracks"

# Give the row side tracks one span, so that da, db and the bottom drains are all alike
set span 0.0
foreach net [concat $inner_tracks(lower) $inner_tracks(upper)] {
    foreach x $reach($net) { set span [expr {max($span, abs($x))}] }
}
foreach half $halves {
    set s $sign($half)
    foreach net $inner_tracks($half) {
        strap [at $s $track_d($net)] [list -$span $span]
    }
    foreach net [concat $outer_tracks($half) $flip_tracks($half)] {
        strap [at $s $track_d($net)] $reach($net)
    }
}

puts "mirrors: joining vbnm and vdd"

# Join the two vbnm straps outside the vss ring, on the side away from vbnx
set x [dict get $connector_x vbnm]
foreach half $halves {
    set s $sign($half)
    set y [at $s $ncascode_pad]
    strap $y [concat $gate_x($half,vbnm) $x]
    via2 $x $y
}
riser $x [at -1 $ncascode_pad] [at 1 $ncascode_pad]

# Join the two vdd rings on the other side
set x [dict get $connector_x vdd]
foreach s {-1 1} {
    set y [at $s $flip_ring_outer]
    via1 $x $y
}
rect m2 [expr {$x - 0.19}] [at -1 $flip_ring_outer] [expr {$x + 0.19}] [at 1 $flip_ring_outer]

puts "mirrors: labelling ports"
proc port_label {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}
foreach net {da db} {
    port_label $net m2 0 [at [expr {$net eq "da" ? -1 : 1}] $track_d($net)]
}
foreach {net s} {xn -1 xp 1} {
    port_label $net m2 [expr {([tcl::mathfunc::min {*}$reach($net)] + [tcl::mathfunc::max {*}$reach($net)]) / 2.0}] \
        [at $s $track_d($net)]
}

# Put each gate line's label between its first two vias
proc between {xs} {
    expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}
}
port_label vbnm m2 [between $gate_x(lower,vbnm)] [at -1 $ncascode_pad]
port_label vbnx m2 [between $gate_x(upper,vbnx)] [at 1 $ncascode_pad]
port_label vbpm m2 [between $gate_x(lower,vbpm)] [at -1 $pcascode_pad_inner]
port_label vbpf m2 [between $gate_x(upper,vbpf)] [at 1 $pcascode_pad_inner]
port_label vbpx m2 [between $gate_x(upper,vbpx)] [at 1 $pcascode_pad_inner]
port_label vdd m1 0 [expr {[at -1 $flip_ring_outer] - 0.15}]
port_label vss m1 [expr {-$vss_ring_x + 0.15}] 0

puts "mirrors: flattening and writing GDS"
select top cell
flatten mirrors
load mirrors
file mkdir build/layout
gds write build/layout/mirrors.gds

# Drop the GDS if Magic could not write every layer
if {[feedback count] > 0} {
    puts "mirrors: [feedback count] GDS output problems, removing build/layout/mirrors.gds"
    file delete build/layout/mirrors.gds
}
box values 0 0 0 0
select top cell
puts [format "mirrors: cell is %.2f um by %.2f um" \
    [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
quit -noprompt
