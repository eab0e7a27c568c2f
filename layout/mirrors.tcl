# Dual-output cascode mirrors layout

# Set device sizes (total width and length in um, fingers per device)
set nbottom_w 34.0
set nbottom_l 8.5
set nbottom_fingers 2
set ncascode_w 60.0
set ncascode_l 2.0
set ncascode_fingers 4
set pbottom_w 17.0
set pbottom_l 8.5
set pbottom_fingers 2
set pcascode_w 50.0
set pcascode_l 2.0
set pcascode_fingers 4

# Set spacings (um)
set finger_gap 0.5
set ring_clear 1.0
set track_pitch 0.9
set track_half 0.22
set well_space 2.5
set well_overhang 0.415

# Name the nets of each device
array set gate_net {MDA da MDB db MSA da MSB db MFA da MFB db MPFB fb MPXB fb MPFA fa MPXA fa}
array set drain_net {
    MDA nda MDB ndb MSA nsa MSB nsb MFA nfa MFB nfb
    MDAC da MDBC db MSAC xp MSBC xn MFAC fa MFBC fb
    MPFB pfb MPXB pxb MPFA pfa MPXA pxa
    MPFBC fb MPXBC xp MPFAC fa MPXAC xn
}
array set source_net {
    MDAC nda MDBC ndb MSAC nsa MSBC nsb MFAC nfa MFBC nfb
    MPFBC pfb MPXBC pxb MPFAC pfa MPXAC pxa
}
# Order the rows from the left
set nbottom_order {MSA MFB MDA MDB MFA MSB}
set ncascode_order {MSAC MFBC MDAC MDBC MFAC MSBC}
set pbottom_order {MPXB MPFB MPFA MPXA}
set pcascode_order {MPXBC MPFBC MPFAC MPXAC}

# Match the kit generator's geometry
set contact_offset 0.145
set pad_offset(nfet) 0.275
set pad_offset(pfet) 0.32

proc on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc on_centre {value} {
    expr {round($value * 100.0) / 100.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc contact_x {l nf k} {
    expr {($k - $nf / 2.0) * ($l + 0.29)}
}

proc finger_x {l nf j} {
    expr {($j + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

proc half_width {l nf} {
    expr {$nf * ($l + 0.29) / 2.0 + $::contact_offset}
}

proc half_height {kind w} {
    expr {$w / 2.0 + $::pad_offset($kind) + 0.165}
}

proc pad_y {kind w} {
    expr {$w / 2.0 + $::pad_offset($kind)}
}

proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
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
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc riser {x y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.19}] [expr {$x + 0.2}] [expr {$high + 0.19}]
    via2 $x $y1
    via2 $x $y2
}

proc strap {y xs} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$low - 0.3}] [expr {$y - $::track_half}] [expr {$high + 0.3}] [expr {$y + $::track_half}]
}

proc reach {track x} {
    lappend ::reach($track) $x
}

# Mirror every second block so that the devices share one centroid
proc centroid_order {devices fingers} {
    set order {}
    for {set block 0} {$block < $fingers} {incr block} {
        if {$block % 2 == 0} {
            lappend order {*}$devices
        } else {
            lappend order {*}[lreverse $devices]
        }
    }
    return $order
}

# Draw one device cell with the kit generator. Gate contacts are drawn at both ends to keep the
# device centred on its origin, and only one end is wired.
proc device_cell {name kind w l nf} {
    load $name
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 1 polycov 50 viagate 50]]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um
}

puts "mirrors: drawing device cells"
set nbottom_finger_w [expr {$nbottom_w / $nbottom_fingers}]
set ncascode_finger_w [expr {$ncascode_w / $ncascode_fingers}]
set pbottom_finger_w [expr {$pbottom_w / $pbottom_fingers}]
set pcascode_finger_w [expr {$pcascode_w / $pcascode_fingers}]
device_cell mirrors_nbottom nfet $nbottom_finger_w $nbottom_l 1
device_cell mirrors_ncascode nfet $ncascode_finger_w $ncascode_l $ncascode_fingers
device_cell mirrors_pbottom pfet $pbottom_finger_w $pbottom_l 1
device_cell mirrors_pcascode pfet $pcascode_finger_w $pcascode_l $pcascode_fingers
load mirrors_build

# Size the rows
set nbottom_row [concat dummy [centroid_order $nbottom_order $nbottom_fingers] dummy]
set nbottom_count [llength $nbottom_row]
set nbottom_pitch [expr {$nbottom_l + 0.58 + $finger_gap}]
set nbottom_half [expr {($nbottom_count * $nbottom_pitch - $finger_gap) / 2.0}]
set ncascode_half_width [half_width $ncascode_l $ncascode_fingers]
set ncascode_slot [expr {max(2.0 * $nbottom_half / 6.0, 2.0 * $ncascode_half_width + 2.0)}]
set nfet_half [expr {max($nbottom_half, 2.5 * $ncascode_slot + $ncascode_half_width)}]
set pbottom_row [concat dummy [centroid_order $pbottom_order $pbottom_fingers] dummy]
set pbottom_count [llength $pbottom_row]
set pbottom_pitch [expr {$pbottom_l + 0.58 + $finger_gap}]
set pbottom_half [expr {($pbottom_count * $pbottom_pitch - $finger_gap) / 2.0}]
set pcascode_half_width [half_width $pcascode_l $pcascode_fingers]
set pcascode_ring_half_width [expr {$pcascode_half_width + $ring_clear}]
set pcascode_slot [expr {max(2.0 * $pbottom_half / 4.0, \
    2.0 * ($pcascode_ring_half_width + $well_overhang) + $well_space)}]

# Stack rings, rows and track channels from the vss ring up
set nbottom_half_height [half_height nfet $nbottom_finger_w]
set ncascode_half_height [half_height nfet $ncascode_finger_w]
set pbottom_half_height [half_height pfet $pbottom_finger_w]
set pcascode_half_height [half_height pfet $pcascode_finger_w]

set y 0.0
set vss_ring_bottom $y
set nbottom_y [on_centre [expr {$y + $ring_clear + $nbottom_half_height}]]
set tap_y [expr {$nbottom_y + $nbottom_half_height + $ring_clear}]
set y $tap_y
foreach track {nsa nfb nda ndb nfa nsb da db} {
    set y [expr {$y + $track_pitch}]
    set track_y($track) $y
}
set ncascode_source_y [expr {$y + $track_pitch}]
set ncascode_drain_y [expr {$ncascode_source_y + $track_pitch}]
set ncascode_y [on_centre [expr {$ncascode_drain_y + $track_pitch + $ncascode_half_height}]]
set vss_ring_top [expr {$ncascode_y + $ncascode_half_height + $ring_clear}]
set y $vss_ring_top
foreach track {xp fb fa xn} {
    set y [expr {$y + $track_pitch}]
    set track_y($track) $y
}
set pcascode_drain_y [expr {$y + $track_pitch}]
set pcascode_ring_bottom [expr {$pcascode_drain_y + $track_pitch}]
set pcascode_y [on_centre [expr {$pcascode_ring_bottom + $ring_clear + $pcascode_half_height}]]
set pcascode_ring_top [expr {$pcascode_y + $pcascode_half_height + $ring_clear}]
set pcascode_source_y [expr {$pcascode_ring_top + $track_pitch}]
set y $pcascode_source_y
foreach track {pxb pfb pfa pxa fb_gate fa_gate} {
    set y [expr {$y + $track_pitch}]
    set track_y($track) $y
}
set vdd_ring_bottom [expr {max($y + $track_pitch, \
    $pcascode_ring_top + 2.0 * $well_overhang + $well_space)}]
set pbottom_y [on_centre [expr {$vdd_ring_bottom + $ring_clear + $pbottom_half_height}]]
set vdd_ring_top [expr {$pbottom_y + $pbottom_half_height + $ring_clear}]

puts "mirrors: placing nfet bottoms"
set nbottom_contact [expr {$nbottom_l / 2.0 + $contact_offset}]
set nbottom_pad [pad_y nfet $nbottom_finger_w]
for {set index 0} {$index < $nbottom_count} {incr index} {
    set device [lindex $nbottom_row $index]
    set x [on_centre [expr {($index - ($nbottom_count - 1) / 2.0) * $nbottom_pitch}]]
    place mirrors_nbottom $x $nbottom_y
    set side [expr {$index < $nbottom_count / 2 ? -1 : 1}]
    set drain_x [expr {$x + $side * $nbottom_contact}]
    set source_x [expr {$x - $side * $nbottom_contact}]
    if {$device eq "dummy"} {
        # Tie gate, drain and source to vss
        strip $drain_x $vss_ring_bottom [expr {$nbottom_y - $nbottom_finger_w / 2.0}]
        strip $source_x $vss_ring_bottom [expr {$nbottom_y - $nbottom_finger_w / 2.0}]
        rect m1 $x [expr {$nbottom_y - $nbottom_pad - 0.115}] $source_x [expr {$nbottom_y - $nbottom_pad + 0.115}]
        continue
    }
    strip $source_x $vss_ring_bottom [expr {$nbottom_y - $nbottom_finger_w / 2.0}]
    set drain $drain_net($device)
    strip $drain_x [expr {$nbottom_y + $nbottom_finger_w / 2.0}] $track_y($drain)
    via1 $drain_x $track_y($drain)
    reach $drain $drain_x
    set gate $gate_net($device)
    rect m1 [expr {$x - 0.15}] [expr {$nbottom_y + $nbottom_pad - 0.115}] [expr {$x + 0.15}] $track_y($gate)
    via1 $x $track_y($gate)
    reach $gate $x
}

# Run the cascode sources, and the pfet cascode drains, to their tracks on metal3 risers to keep
# them clear of the metal1 stubs that rise from the bottom rows.
puts "mirrors: placing nfet cascodes"
set ncascode_gate_y [expr {$ncascode_y + [pad_y nfet $ncascode_finger_w]}]
set gate_xs {}
for {set index 0} {$index < 6} {incr index} {
    set device [lindex $ncascode_order $index]
    set x [on_centre [expr {($index - 2.5) * $ncascode_slot}]]
    place mirrors_ncascode $x $ncascode_y
    set bottom [expr {$ncascode_y - $ncascode_finger_w / 2.0}]
    set top [expr {$ncascode_y + $ncascode_finger_w / 2.0}]
    set drain $drain_net($device)
    set source $source_net($device)
    set source_riser [expr {$x - ($ncascode_l + 0.29) / 2.0}]
    set drain_riser [expr {$x + ($ncascode_l + 0.29) / 2.0}]
    set source_xs [list $source_riser]
    set drain_xs [list $drain_riser]
    for {set k 0} {$k <= $ncascode_fingers} {incr k} {
        set contact [expr {$x + [contact_x $ncascode_l $ncascode_fingers $k]}]
        if {$k % 2 == 0} {
            strip $contact $ncascode_source_y $bottom
            via1 $contact $ncascode_source_y
            lappend source_xs $contact
        } elseif {$drain in {da db}} {
            strip $contact $ncascode_drain_y $bottom
            via1 $contact $ncascode_drain_y
            lappend drain_xs $contact
        } else {
            strip $contact $top $track_y($drain)
            via1 $contact $track_y($drain)
            reach $drain $contact
        }
    }
    for {set j 0} {$j < $ncascode_fingers} {incr j} {
        set finger [expr {$x + [finger_x $ncascode_l $ncascode_fingers $j]}]
        via1 $finger $ncascode_gate_y
        lappend gate_xs $finger
    }
    strap $ncascode_source_y $source_xs
    riser $source_riser $ncascode_source_y $track_y($source)
    reach $source $source_riser
    if {$drain in {da db}} {
        strap $ncascode_drain_y $drain_xs
        riser $drain_riser $ncascode_drain_y $track_y($drain)
        reach $drain $drain_riser
    }
}
strap $ncascode_gate_y $gate_xs
set vbnm_x [tcl::mathfunc::min {*}$gate_xs]

puts "mirrors: drawing the vss guard ring"
set vss_ring_x [expr {$nfet_half + $ring_clear}]
box values [on_grid -$vss_ring_x]um [on_grid $vss_ring_bottom]um [on_grid $vss_ring_x]um [on_grid $vss_ring_top]um
sky130::mvsubconn_guard_draw

# Widen the ring tap. Magic draws the thick-oxide marker of a lone 0.17 um tap only 0.54 um wide,
# under the 0.6 um of hvi.1.
foreach edge {-0.15 0.085} {
    set inner [expr {$edge + 0.065}]
    rect mvpsd [expr {-$vss_ring_x - 0.15}] [expr {$vss_ring_bottom + $edge}] \
        [expr {$vss_ring_x + 0.15}] [expr {$vss_ring_bottom + $inner}]
    rect mvpsd [expr {-$vss_ring_x - 0.15}] [expr {$vss_ring_top + $edge}] \
        [expr {$vss_ring_x + 0.15}] [expr {$vss_ring_top + $inner}]
    rect mvpsd [expr {-$vss_ring_x + $edge}] [expr {$vss_ring_bottom - 0.15}] \
        [expr {-$vss_ring_x + $inner}] [expr {$vss_ring_top + 0.15}]
    rect mvpsd [expr {$vss_ring_x + $edge}] [expr {$vss_ring_bottom - 0.15}] \
        [expr {$vss_ring_x + $inner}] [expr {$vss_ring_top + 0.15}]
}

# Tie the bottom side to the vss rail
rect mcon [expr {-$vss_ring_x + 0.3}] [expr {$vss_ring_bottom - 0.085}] \
    [expr {$vss_ring_x - 0.3}] [expr {$vss_ring_bottom + 0.085}]
rect m1 [expr {-$vss_ring_x + 0.24}] [expr {$vss_ring_bottom - 0.2}] \
    [expr {$vss_ring_x - 0.24}] [expr {$vss_ring_bottom + 0.2}]

# Add a tap strip between the rows to keep every nfet within 15 um of a tap
rect li [expr {-$vss_ring_x}] [expr {$tap_y - 0.085}] $vss_ring_x [expr {$tap_y + 0.085}]
rect mvpsd [expr {-$vss_ring_x + 0.6}] [expr {$tap_y - 0.085}] [expr {$vss_ring_x - 0.6}] [expr {$tap_y + 0.085}]
rect mvpsc [expr {-$vss_ring_x + 0.9}] [expr {$tap_y - 0.085}] [expr {$vss_ring_x - 0.9}] [expr {$tap_y + 0.085}]

puts "mirrors: placing pfet cascodes"
set pcascode_gate_y [expr {$pcascode_y + [pad_y pfet $pcascode_finger_w]}]
set gate_xs {}
for {set index 0} {$index < 4} {incr index} {
    set device [lindex $pcascode_order $index]
    set x [on_centre [expr {($index - 1.5) * $pcascode_slot}]]
    place mirrors_pcascode $x $pcascode_y
    set bottom [expr {$pcascode_y - $pcascode_finger_w / 2.0}]
    set top [expr {$pcascode_y + $pcascode_finger_w / 2.0}]
    set drain $drain_net($device)
    set source $source_net($device)
    set source_riser [expr {$x - ($pcascode_l + 0.29) / 2.0}]
    set drain_riser [expr {$x + ($pcascode_l + 0.29) / 2.0}]
    set source_xs [list $source_riser]
    set drain_xs [list $drain_riser]
    for {set k 0} {$k <= $pcascode_fingers} {incr k} {
        set contact [expr {$x + [contact_x $pcascode_l $pcascode_fingers $k]}]
        if {$k % 2 == 0} {
            strip $contact $top $pcascode_source_y
            via1 $contact $pcascode_source_y
            mcon $contact $pcascode_ring_top
            lappend source_xs $contact
        } else {
            strip $contact $pcascode_drain_y $bottom
            via1 $contact $pcascode_drain_y
            lappend drain_xs $contact
        }
    }
    for {set j 0} {$j < $pcascode_fingers} {incr j} {
        set finger [expr {$x + [finger_x $pcascode_l $pcascode_fingers $j]}]
        via1 $finger $pcascode_gate_y
        lappend gate_xs $finger
    }

    # Draw its own well and ring, tied to the source by the mcons above
    box values [on_grid [expr {$x - $pcascode_ring_half_width}]]um [on_grid $pcascode_ring_bottom]um \
        [on_grid [expr {$x + $pcascode_ring_half_width}]]um [on_grid $pcascode_ring_top]um
    sky130::mvnwell_draw

    strap $pcascode_source_y $source_xs
    riser $source_riser $pcascode_source_y $track_y($source)
    reach $source $source_riser
    strap $pcascode_drain_y $drain_xs
    riser $drain_riser $pcascode_drain_y $track_y($drain)
    reach $drain $drain_riser
    if {$drain in {fa fb}} {
        riser $drain_riser $pcascode_drain_y $track_y(${drain}_gate)
        reach ${drain}_gate $drain_riser
    }
}
strap $pcascode_gate_y $gate_xs
set vbpm_x [tcl::mathfunc::min {*}$gate_xs]

puts "mirrors: placing pfet bottoms"
set pbottom_contact [expr {$pbottom_l / 2.0 + $contact_offset}]
set pbottom_pad [pad_y pfet $pbottom_finger_w]
for {set index 0} {$index < $pbottom_count} {incr index} {
    set device [lindex $pbottom_row $index]
    set x [on_centre [expr {($index - ($pbottom_count - 1) / 2.0) * $pbottom_pitch}]]
    place mirrors_pbottom $x $pbottom_y
    set side [expr {$index < $pbottom_count / 2 ? -1 : 1}]
    set drain_x [expr {$x + $side * $pbottom_contact}]
    set source_x [expr {$x - $side * $pbottom_contact}]
    if {$device eq "dummy"} {
        # Tie gate, drain and source to vdd
        strip $drain_x [expr {$pbottom_y + $pbottom_finger_w / 2.0}] $vdd_ring_top
        strip $source_x [expr {$pbottom_y + $pbottom_finger_w / 2.0}] $vdd_ring_top
        rect m1 $x [expr {$pbottom_y + $pbottom_pad - 0.115}] $source_x [expr {$pbottom_y + $pbottom_pad + 0.115}]
        continue
    }
    strip $source_x [expr {$pbottom_y + $pbottom_finger_w / 2.0}] $vdd_ring_top
    set drain $drain_net($device)
    strip $drain_x [expr {$pbottom_y - $pbottom_finger_w / 2.0}] $track_y($drain)
    via1 $drain_x $track_y($drain)
    reach $drain $drain_x
    set gate $gate_net($device)_gate
    rect m1 [expr {$x - 0.15}] [expr {$pbottom_y - $pbottom_pad + 0.115}] [expr {$x + 0.15}] $track_y($gate)
    via1 $x $track_y($gate)
    reach $gate $x
}

puts "mirrors: drawing the vdd well and ring"
set vdd_ring_x [expr {$pbottom_half + $ring_clear}]
box values [on_grid -$vdd_ring_x]um [on_grid $vdd_ring_bottom]um [on_grid $vdd_ring_x]um [on_grid $vdd_ring_top]um
sky130::mvnwell_draw

# Tie the top side to the vdd rail
rect mcon [expr {-$vdd_ring_x + 0.3}] [expr {$vdd_ring_top - 0.085}] \
    [expr {$vdd_ring_x - 0.3}] [expr {$vdd_ring_top + 0.085}]
rect m1 [expr {-$vdd_ring_x + 0.24}] [expr {$vdd_ring_top - 0.2}] \
    [expr {$vdd_ring_x - 0.24}] [expr {$vdd_ring_top + 0.2}]

puts "mirrors: drawing tracks"
foreach track [array names track_y] {
    strap $track_y($track) $reach($track)
}

puts "mirrors: labelling ports"

# Label the ports beside their vias
proc port_label {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}
foreach port {da db xp xn} {
    port_label $port m2 [expr {[tcl::mathfunc::min {*}$reach($port)] - 0.25}] $track_y($port)
}
port_label vbnm m2 [expr {$vbnm_x - 0.25}] $ncascode_gate_y
port_label vbpm m2 [expr {$vbpm_x - 0.25}] $pcascode_gate_y
port_label vdd m1 0 [expr {$vdd_ring_top + 0.15}]
port_label vss m1 0 [expr {$vss_ring_bottom - 0.15}]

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
