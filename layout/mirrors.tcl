# Dual-output cascode mirrors layout

# Set finger sizes (um); fingers times nf in xschem/mirrors.toml give each device's W
set nbottom_w 17.0
set nbottom_l 8.5
set ncascode_w 15.0
set ncascode_l 2.0
set flip_w 12.75
set flip_l 8.5
set flip_dummy_l 0.5
set pcascode_w 12.5
set pcascode_l 2.0
set switch_w 5.0
set switch_l 0.5

# Contact the diffusion over its middle half only, which halves the contacts' coupling to the
# gates beside them, and put m1 on a drain column only from the end it leaves by.
set diffcov 50

# Name the nets of each device
array set gate_net {
    MDA da MDB db MSA da MSB db MFA da MFB db
    MDAC vbnm MDBC vbnm MSAC vbnm MSBC vbnm MFAC vbnm MFBC vbnm
    MPFA fa MPXA fa MPFB fb MPXB fb
    MPFAC vbpm MPXAC vbpm MPFBC vbpm MPXBC vbpm
    MRUNN run MDUMPN steer
}
array set drain_net {
    MDA nda MDB ndb MSA nsa MSB nsb MFA nfa MFB nfb
    MDAC da MDBC db MSAC xpi MSBC xn MFAC fa MFBC fb
    MPFA pfa MPXA pxa MPFB pfb MPXB pxb
    MPFAC fa MPXAC xn MPFBC fb MPXBC xpi
    MRUNN xp MDUMPN dump
}
array set source_net {
    MDA vss MDB vss MSA vss MSB vss MFA vss MFB vss
    MDAC nda MDBC ndb MSAC nsa MSBC nsb MFAC nfa MFBC nfb
    MPFA vdd MPXA vdd MPFB vdd MPXB vdd
    MPFAC pfa MPXAC pxa MPFBC pfb MPXBC pxb
    MRUNN xpi MDUMPN xpi
}

# The cell is a mirror image about the nfet bottom row. Every net of the da side (da, nda, nfa, nsb,
# fa, pfa, pxa, xn) is drawn below the row, and its partner on the db side the same distance
# above it, so that each pair has mirror-image tracks of equal length and no riser crosses its
# partner's track. xn belongs to the da side, since MPXA, the flipped copy of da, sources it, and
# its partner above is xpi, the inner node of the xp copy. The switches that pass xpi to xp or
# dump have no partner below.
set halves {lower upper}
array set sign {lower -1 upper 1}

# Placement lists, left to right, one diffusion island each. A column list gives each contact
# column's role between its fingers: s for the source, d for the drain of the fingers beside it.
set nbottom_row {
    dummy MSA MSA MFB MFB MDA MDA MDB MDB MFA MFA MSB MSB dummy
} ;# each device's two fingers share a drain; the order cancels a linear gradient in xp and in xn, and the row's mirror swaps each da device with its db partner
set nbottom_columns {s s d s d s d s d s d s d s s} ;# dummies whole on vss at both ends
array set flip_row {
    lower {MPXA MPFA MPFA MPXA}
    upper {MPXB MPFB MPFB MPXB}
} ;# diode and copy of each flip pair in ABBA, so the two share one centroid
set flip_columns {d s d s d} ;# the copy's drains end the island, each closed by a short dummy shorted to that drain
array set ncascode_row {
    lower {dummy MFAC MDAC MSBC dummy}
    upper {dummy MFBC MDBC MSAC dummy}
} ;# islands of four at the diffusion gap with a dummy island at each end, since a dummy on a source column would load that node
array set pcascode_row {
    lower {MPFAC MPXAC}
    upper {MPFBC MPXBC}
} ;# a well each, tied to its source, with a dummy on each end source column; fa's cascode on fa's side
set nswitch_row {MRUNN MDUMPN}
set nswitch_columns {d s d} ;# xpi on the shared source, so run and dump mirror each other about it

# Set the x of each pfet cascode well and of the switches (um)
set pcascode_x {-16.0 16.0}
set switch_x 38.0 ;# right of the xp copy's cascode well, at the end of the xpi track

# Order the tracks from the row outwards
array set inner_tracks {lower {da nda nfa nsb} upper {db ndb nfb nsa}}
array set outer_tracks {lower {xn fa} upper {xpi fb}}
array set flip_tracks {lower {pfa pxa} upper {pfb pxb}}
array set partner {xn xpi fa fb pfa pfb pxa pxb}
array set gate_riser_x {fa 0.0 fb 0.0} ;# between the two cascode wells

# Set spacings (um)
set ring_clear 1.0
set track_pitch 0.9
set inner_pitch 1.5
set track_half 0.22
set strap_gap 0.6
set well_overhang 0.415
set well_gap 0.6
set bus_half 2.4
set ring_metal 2.0
set source_strap 0.4
set track_gap 1.6
set connector_x {vbnm -66.5 vbpm -69.0 vdd 67.0} ;# vdd clear of the bottom row, whose gates it would load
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

# Fill a metal overlap with cuts; Magic writes a large contact area as an array of cuts
proc via1_area {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {min($x1, $x2) + 0.06}] [expr {min($y1, $y2) + 0.06}] \
        [expr {max($x1, $x2) - 0.06}] [expr {max($y1, $y2) - 0.06}]
}

proc via2_area {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
}

# Contact a vertical or horizontal li line 0.17 um wide to m1 along its length
proc mcon_line {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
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

# Draw one island with the kit generator; each finger gets its own gate contacts, on m1
# unless the fingers are too close for that
proc device_cell {name kind w l nf {polycov 50}} {
    load $name
    set viagate [expr {$l < 1.0 ? 0 : $polycov}]
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 1 polycov $polycov viagate $viagate viasrc 0 viadrn 0 \
        diffcov $::diffcov]]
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

# Give the net of each contact column of an island, checking that every finger has one source
# and one drain column, and that the fingers beside a column agree on its net
proc column_nets {row columns supply} {
    if {[llength $columns] != [llength $row] + 1} {
        error "mirrors: [llength $columns] columns for [llength $row] fingers"
    }
    set nets {}
    for {set k 0} {$k < [llength $columns]} {incr k} {
        set role [lindex $columns $k]
        set found {}
        foreach j [list [expr {$k - 1}] $k] {
            set device [lindex $row $j]
            if {$j < 0 || $device eq "" || $device eq "dummy"} { continue }
            lappend found [expr {$role eq "s" ? $::source_net($device) : $::drain_net($device)}]
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            error "mirrors: column $k of {$row} is on [join $found { and }]"
        }
        lappend nets $found
    }

    # Give a column that only a dummy touches the net across that dummy, or the supply
    for {set k 0} {$k < [llength $nets]} {incr k} {
        if {[lindex $nets $k] ne ""} { continue }
        set across [lindex $nets [expr {$k == 0 ? 1 : $k - 1}]]
        lset nets $k [expr {[lindex $columns $k] eq "d" ? $across : $supply}]
    }
    for {set j 0} {$j < [llength $row]} {incr j} {
        if {[lindex $row $j] ne "dummy" && [lsort [lrange $columns $j [expr {$j + 1}]]] ne {d s}} {
            error "mirrors: finger $j of {$row} lacks a source or a drain column"
        }
    }
    return $nets
}

puts "mirrors: drawing device cells"
set cascode_fingers 4
set pcascode_fingers 10
device_cell mirrors_nbottom nfet $nbottom_w $nbottom_l [llength $nbottom_row] 20
device_cell mirrors_ncascode nfet $ncascode_w $ncascode_l $cascode_fingers
device_cell mirrors_ncascode_dummy nfet $ncascode_w $ncascode_l 1
device_cell mirrors_flip pfet $flip_w $flip_l [llength $flip_row(lower)]
device_cell mirrors_flip_dummy pfet $flip_w $flip_dummy_l 1
device_cell mirrors_pcascode pfet $pcascode_w $pcascode_l $pcascode_fingers
device_cell mirrors_nswitch nfet $switch_w $switch_l [llength $nswitch_row]
load mirrors_build

# Stack buses, tracks, rows and rings outwards from the row, as distances from its centre
set nbottom_pad [pad_d nfet $nbottom_w]
set tap_d [expr {$nbottom_pad + 0.165 + $ring_clear}]
set bus_inner [expr {$tap_d - 0.3}]
set bus_outer [expr {$bus_inner + 2.0 * $bus_half}]
set d [expr {$bus_outer + $track_gap}]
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
set d [expr {$vss_ring_d + $ring_metal - 0.3 + $strap_gap}]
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
set nf [llength $nbottom_row]
set nets [column_nets $nbottom_row $nbottom_columns vss]
set contact_end [contact_d $nbottom_w]
place mirrors_nbottom 0 0
for {set k 0} {$k <= $nf} {incr k} {
    set x [column_x 0 $nbottom_l $nf $k]
    set net [lindex $nets $k]

    # Run each source column on m1 from bus to bus, contacted along its whole contact. The m1
    # is kept to the column's width over the fingers, since more would load da and db.
    if {$net eq "vss"} {
        rect m1 [expr {$x - $source_strap / 2.0}] -$bus_outer [expr {$x + $source_strap / 2.0}] $bus_outer
        mcon_line [expr {$x - 0.085}] -$contact_end [expr {$x + 0.085}] $contact_end
        foreach s {-1 1} {
            mcon $x [at $s $tap_d]
            via1_area [expr {$x - 1.0}] [at $s $bus_inner] [expr {$x + 1.0}] [at $s $bus_outer]
        }
        continue
    }

    # Take each drain to the side of its track
    set s [expr {$net in $inner_tracks(lower) ? -1 : 1}]
    leave $x [at $s $contact_end] [at $s $track_d($net)]
    via1 $x [at $s $track_d($net)]
    reach $net $x
}
for {set j 0} {$j < $nf} {incr j} {
    set device [lindex $nbottom_row $j]
    set x [finger_x 0 $nbottom_l $nf $j]
    if {$device eq "dummy"} {
        foreach s {-1 1} {
            local $x [at $s $nbottom_pad] [at $s $tap_d]
        }
        continue
    }
    set gate $gate_net($device)
    set s [expr {$gate in $inner_tracks(lower) ? -1 : 1}]
    strip $x [at $s $nbottom_pad] [at $s $track_d($gate)]
    via1 $x [at $s $track_d($gate)]
    reach $gate $x
}

# Draw the tap strips and the source buses over them on m2, above the metal1 risers that cross them
set row_half [expr {[column_x 0 $nbottom_l $nf $nf] + 0.145}]
set vss_ring_x [expr {$row_half + $ring_clear}]
set ring_outer_x [expr {$vss_ring_x + $ring_metal - 0.3}]
foreach s {-1 1} {
    set y [at $s $tap_d]
    rect li [expr {-$vss_ring_x}] [expr {$y - 0.085}] $vss_ring_x [expr {$y + 0.085}]
    rect mvpsd [expr {-$vss_ring_x + 0.6}] [expr {$y - 0.085}] [expr {$vss_ring_x - 0.6}] [expr {$y + 0.085}]
    rect mvpsc [expr {-$vss_ring_x + 0.9}] [expr {$y - 0.085}] [expr {$vss_ring_x - 0.9}] [expr {$y + 0.085}]
    set y1 [at $s $bus_inner]
    set y2 [at $s $bus_outer]
    rect m2 -$ring_outer_x $y1 $ring_outer_x $y2
}

# Run the cascode sources and the row side drains to their tracks on metal3 risers, clear of
# the metal1 risers that leave the bottom row.
puts "mirrors: placing nfet cascodes"
set contact_end [contact_d $ncascode_w]
set nf $cascode_fingers
set island_w [expr {$nf * ($ncascode_l + 0.29) + 0.29}]
set dummy_w [expr {$ncascode_l + 0.58}]
set finger_gap 0.5
set ring_crossings {}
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
                lappend ring_crossings $column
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

# The switches sit inside the vss ring under the xpi track. xpi leaves their shared source to its
# track, and xp and dump cross the ring on m1 to a pad each above the cascode wells' inner edge.
puts "mirrors: placing switches"
set nswitch_d [expr {$vss_ring_d - $ring_clear - 0.165 - [pad_d nfet $switch_w]}]
set switch_pad_d [expr {$pcascode_ring_inner + $ring_clear}]
set switch_end [contact_d $switch_w]
set nf_n [llength $nswitch_row]
set nnets [column_nets $nswitch_row $nswitch_columns xpi]
place mirrors_nswitch $switch_x $nswitch_d
for {set k 0} {$k <= $nf_n} {incr k} {
    set x [column_x $switch_x $switch_l $nf_n $k]
    set net [lindex $nnets $k]
    lappend ring_crossings $x
    if {$net eq "xpi"} {
        leave $x [expr {$nswitch_d + $switch_end}] $track_d(xpi)
        via1 $x $track_d(xpi)
        reach xpi $x
    } else {
        set y [expr {$switch_pad_d + ($net eq "dump" ? $track_pitch : 0.0)}]
        leave $x [expr {$nswitch_d + $switch_end}] $y
        via1 $x $y
        set switch_pad($net) [list $x $y]
    }
}

# Join each device's gates on li and bring them to m1 over one of their fingers for the label
proc join_gates {row x0 l y side finger_of} {
    set nf [llength $row]
    set j 0
    while {$j < $nf} {
        set device [lindex $row $j]
        set last $j
        while {$last + 1 < $nf && [lindex $row [expr {$last + 1}]] eq $device} { incr last }
        set x1 [finger_x $x0 $l $nf $j]
        set x2 [finger_x $x0 $l $nf $last]
        rect li [expr {$x1 - 0.2}] [expr {$y - 0.085}] [expr {$x2 + 0.2}] [expr {$y + 0.085}]
        set x [finger_x $x0 $l $nf [dict get $finger_of $device]]
        mcon $x $y
        strip $x $y [expr {$y + $side * 0.6}]
        set ::switch_gate($::gate_net($device)) [list $x [expr {$y + $side * 0.5}]]
        set j [expr {$last + 1}]
    }
}
join_gates $nswitch_row $switch_x $switch_l [expr {$nswitch_d - [pad_d nfet $switch_w]}] -1 {MRUNN 0 MDUMPN 1}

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

# Put m1 on the sides and m2 on the top and bottom, which drains cross on m1
set ring_outer_d [expr {$vss_ring_d + $ring_metal - 0.3}]
foreach s {-1 1} {
    set x [at $s $vss_ring_x]
    mcon_line [expr {$x - 0.085}] [expr {-$vss_ring_d + 0.3}] [expr {$x + 0.085}] [expr {$vss_ring_d - 0.3}]
    rect m1 [at $s [expr {$vss_ring_x - 0.3}]] -$ring_outer_d [at $s $ring_outer_x] $ring_outer_d
    set y [at $s $vss_ring_d]
    rect m2 -$ring_outer_x [at $s [expr {$vss_ring_d - 0.3}]] $ring_outer_x [at $s $ring_outer_d]
    foreach side {-1 1} {
        via1_area [at $side [expr {$vss_ring_x - 0.3}]] [at $s [expr {$vss_ring_d - 0.3}]] \
            [at $side $ring_outer_x] [at $s $ring_outer_d]
        via1_area [at $side [expr {$vss_ring_x - 0.3}]] [at $s $bus_inner] \
            [at $side $ring_outer_x] [at $s $bus_outer]
    }

    # Stitch the top and bottom taps to their m2 between the drains that cross them
    for {set x [expr {-$vss_ring_x + 3.0}]} {$x < $vss_ring_x - 2.5} {set x [expr {$x + 2.5}]} {
        set clear 1
        foreach crossing $ring_crossings {
            if {abs($x - $crossing) < 1.0} { set clear 0 }
        }
        if {$clear} {
            mcon $x $y
            via1 $x $y
        }
    }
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
set nf [llength $flip_row(lower)]
set end_x [column_x 0 $flip_l $nf $nf]
set dummy_x [expr {$end_x + $flip_dummy_l / 2.0 + 0.145}]
set outer_x [expr {$end_x + $flip_dummy_l + 0.29}]
set flip_ring_x [expr {$outer_x + 0.145 + $ring_clear}]
set vdd_x [dict get $connector_x vdd]
foreach half $halves {
    set s $sign($half)
    set row $flip_row($half)
    set nets [column_nets $row $flip_columns vdd]
    place mirrors_flip 0 [at $s $flip_d]

    # Run sources on m1 to the outer side of the vdd ring, and drains inwards to their tracks
    for {set k 0} {$k <= $nf} {incr k} {
        set x [column_x 0 $flip_l $nf $k]
        set net [lindex $nets $k]
        if {$net eq "vdd"} {
            set width [expr {$source_strap / 2.0}]
            rect m1 [expr {$x - $width}] [at $s [expr {$flip_d - $contact_end}]] \
                [expr {$x + $width}] [at $s $flip_ring_outer]
            rect m1 [expr {$x - 1.0}] [at $s [expr {$flip_pad_outer + 0.3}]] [expr {$x + 1.0}] [at $s $flip_ring_outer]
            mcon_line [expr {$x - 0.085}] [at $s [expr {$flip_d - $contact_end}]] \
                [expr {$x + 0.085}] [at $s [expr {$flip_d + $contact_end}]]
            continue
        }
        leave $x [at $s [expr {$flip_d - $contact_end}]] [at $s $track_d($net)]
        via1 $x [at $s $track_d($net)]
        reach $net $x
    }

    # Close each end with a dummy shorted to the end drain: a short gate adds little load to
    # that node, and a dummy with its gate off would be a device that LVS keeps.
    set net [lindex $nets end]
    foreach e {-1 1} {
        place mirrors_flip_dummy [expr {$e * $dummy_x}] [at $s $flip_d]
        set x [expr {$e * $outer_x}]
        leave $x [at $s [expr {$flip_d - $contact_end}]] [at $s $track_d($net)]
        via1 $x [at $s $track_d($net)]
        reach $net $x
        set y [at $s $flip_pad_inner]
        rect li [expr {$e * $dummy_x}] [expr {$y - 0.085}] [expr {$x + $e * 0.085}] [expr {$y + 0.085}]
        local $x $y [at $s [expr {$flip_d - $contact_end}]]
    }

    set gate_xs {}
    for {set j 0} {$j < $nf} {incr j} {
        set x [finger_x 0 $flip_l $nf $j]
        via1 $x [at $s $flip_pad_inner]
        lappend gate_xs $x
    }

    # Join the gates and take them to their track on a metal3 riser
    set gate $gate_net([lindex $row 0])
    strap [at $s $flip_pad_inner] $gate_xs
    riser $gate_riser_x($gate) [at $s $flip_pad_inner] [at $s $track_d($gate)]
    reach $gate $gate_riser_x($gate)

    # Draw the vdd well and a bus on m1 and m2 over the outer side of its ring
    set y1 [at $s $flip_ring_inner]
    set y2 [at $s $flip_ring_outer]
    box values [on_grid -$flip_ring_x]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid $flip_ring_x]um [on_grid [expr {max($y1, $y2)}]]um
    sky130::mvnwell_draw
    mcon_line [expr {-$flip_ring_x + 0.3}] [expr {$y2 - 0.085}] [expr {$flip_ring_x - 0.3}] [expr {$y2 + 0.085}]
    set y1 [at $s [expr {$flip_ring_outer - 0.3}]]
    set y2 [at $s [expr {$flip_ring_outer + $ring_metal - 0.3}]]
    set bus_end [expr {$vdd_x + 1.5}]
    rect m1 [expr {-$flip_ring_x - 0.3}] $y1 $bus_end $y2
    rect m2 [expr {-$flip_ring_x - 0.3}] $y1 $bus_end $y2
    for {set x [expr {-$flip_ring_x + 1.0}]} {$x < $bus_end - 1.0} {set x [expr {$x + 6.0}]} {
        if {abs($x) > 2.0} {
            via1_area [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
        }
    }
    set vdd_bus_d [expr {$flip_ring_outer + $ring_metal / 2.0 - 0.3}]
}

puts "mirrors: drawing tracks"

# Give the row side tracks one span, so that da, db and the bottom drains are all alike, and
# each pair of partner tracks beyond the ring the span of the two
set span 0.0
foreach net [concat $inner_tracks(lower) $inner_tracks(upper)] {
    foreach x $reach($net) { set span [expr {max($span, abs($x))}] }
}
foreach {net other} [array get partner] {
    set reach($net) [concat $reach($net) $reach($other)]
    set reach($other) $reach($net)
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

puts "mirrors: joining vbnm, vbpm and vdd"

# Join the two vbnm straps and the two vbpm straps outside the vss ring on the left
foreach {gate pad} [list vbnm $ncascode_pad vbpm $pcascode_pad_inner] {
    set x [dict get $connector_x $gate]
    foreach half $halves {
        set y [at $sign($half) $pad]
        strap $y [concat $gate_x($half,$gate) $x]
        via2 $x $y
    }
    riser $x -$pad $pad
}

# Join the two vdd buses on m3
set x [dict get $connector_x vdd]
foreach s {-1 1} {
    set y1 [at $s [expr {$flip_ring_outer - 0.3}]]
    set y2 [at $s [expr {$flip_ring_outer + $ring_metal - 0.3}]]
    via2_area [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2
}
rect m3 [expr {$x - 1.5}] [at -1 [expr {$flip_ring_outer - 0.3}]] [expr {$x + 1.5}] [at 1 [expr {$flip_ring_outer - 0.3}]]

puts "mirrors: labelling ports"
proc port_label {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}
foreach net {da db} {
    port_label $net m2 0 [at [expr {$net eq "da" ? -1 : 1}] $track_d($net)]
}
port_label xn m2 [expr {([tcl::mathfunc::min {*}$reach(xn)] + [tcl::mathfunc::max {*}$reach(xn)]) / 2.0}] \
    [at -1 $track_d(xn)]
port_label xpi m2 [expr {([tcl::mathfunc::min {*}$reach(xpi)] + [tcl::mathfunc::max {*}$reach(xpi)]) / 2.0}] \
    $track_d(xpi)
foreach net {xp dump} {
    port_label $net m2 {*}$switch_pad($net)
}
foreach net {run steer} {
    port_label $net m1 {*}$switch_gate($net)
}

# Put each gate line's label between its first two vias
proc between {xs} {
    expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}
}
port_label vbnm m2 [between $gate_x(lower,vbnm)] [at -1 $ncascode_pad]
port_label vbpm m2 [between $gate_x(lower,vbpm)] [at -1 $pcascode_pad_inner]
foreach s {-1 1} {
    port_label vdd m2 0 [at $s $vdd_bus_d]
    port_label vss m1 [at $s [expr {$vss_ring_x + $ring_metal / 2.0 - 0.3}]] 0
}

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
