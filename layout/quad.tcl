# quad.tcl -- Magic layout of the cross-coupled pfet quad transconductor (cell "quad").
#
# Run from the project root (the Makefile does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/quad.tcl
# Writes build/layout/quad.gds.
#
# Floorplan (y up), all of it computed from the sizes below:
#
#   p-tap ring (vss) round the whole cell
#     vbp bus, vdd bus                       (m2)
#     tail n-well (vdd): MTA/MTB finger pairs, ABAB.. mirrored about the centre, a dummy each end
#     sa bus, sb bus, inp bus, da bus        (m2)
#     quad n-wells in a row  A1 B1 | B2 A2   (A wells on sa, B wells on sb; B2, A2 mirror B1, A1)
#     db bus, inm bus                        (m2)
#
# Each quad well holds half of its node's outer and half of its inner device, a dummy each end,
# and an n-tap ring on the well's own source net. Gates on inp and vbp are contacted above their
# row, gates on inm below. Source columns are li straps to their n-tap ring plus m1; drain
# columns are li with m1 only at the end where their riser leaves. m1 risers run vertically to
# the m2 buses: da leaves the quad row only upwards and db only downwards, so the two output
# wires stay on opposite sides of the row, each 1.5 um from its neighbouring gate bus.

# ------------------------------------------------------------------ sizes
# They must agree with xschem/quad.toml (LVS compares W and L within 1%).
set WT   50.0     ;# tail width, each of MTA and MTB (um)
set LT   2.0      ;# tail length
set TP   4        ;# finger pairs per tail device (a pair shares one drain); even -> common centroid
set WO   60.0     ;# outer device width, each of MOA and MOB
set WI   20.0     ;# inner device width, each of MIA and MIB
set LQ   7.0      ;# quad length
set NOF  3        ;# outer fingers per well (each A well holds half of MOA, each B well half of MOB)
set NIF  1        ;# inner fingers per well (likewise for MIA, MIB)
# finger widths: WO/(2 NOF) and WI/(2 NIF); equal widths share one diffusion island

# ------------------------------------------------------------------ drawing constants (um)
set CW   0.29     ;# diffusion column between gates: 0.06 + licon 0.17 + 0.06
set DSP  0.30     ;# MV diffusion spacing where a row is broken (diff/tap.15a)
set PCD  0.235    ;# poly contact edge to diffusion (licon.9 for MV pdiff)
set PCH  0.17     ;# poly contact height
set PHEAD [expr {$PCD + $PCH + 0.08}]   ;# poly head beyond diffusion where contacted
set PEXT 0.13     ;# poly end cap beyond diffusion (poly.8)
set PCIN 0.25     ;# poly contact inset from the gate edges (keeps its li 0.17 from the column li)
set RG   0.30     ;# device core (diffusion, poly heads) to n-tap ring
set TW   0.41     ;# tap ring width: licon 0.17 + 0.12 each side
set NWO  0.33     ;# n-well overlap of MV n-tap (diff/tap.19)
set WG   2.0      ;# HV n-well to n-well spacing (nwell.8)
set PTG  0.45     ;# n-well to p-tap ring (>= 0.13, and n-tap to p-tap >= 0.76)
set M1W  0.26     ;# riser / column m1 width (= via1 pad)
set BW   0.32     ;# m2 bus width
set BG   0.50     ;# gap between buses, and bus to ring
set BGO  1.50     ;# gap from the da and db buses to their neighbour bus (lateral coupling to inp/inm)
set BP   [expr {$BW + $BG}]
set DSTRAP 0      ;# 1: m1 over the whole drain columns; 0: li columns, m1 only at the riser end
set DMC  0.50     ;# length of the mcon strip at a drain column's riser end
set GRID 0.005

# ------------------------------------------------------------------ helpers
proc g {x} { return [format %.3f [expr {round($x / $::GRID) * $::GRID}]] }

# current transform of local row coordinates: X = OX + MX * x, Y = OY + y
set OX 0.0; set OY 0.0; set MX 1
proc P {layer x1 y1 x2 y2} {
    set X1 [expr {$::OX + $::MX * $x1}]
    set X2 [expr {$::OX + $::MX * $x2}]
    set Y1 [expr {$::OY + $y1}]
    set Y2 [expr {$::OY + $y2}]
    if {$X1 > $X2} { set t $X1; set X1 $X2; set X2 $t }
    if {$Y1 > $Y2} { set t $Y1; set Y1 $Y2; set Y2 $t }
    box [g $X1]um [g $Y1]um [g $X2]um [g $Y2]um
    paint $layer
}
proc gx {x} { return [expr {$::OX + $::MX * $x}] }
proc gy {y} { return [expr {$::OY + $y}] }

# absolute painting (no transform)
proc A {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# A tap ring whose tap lies between the inner box (x1 y1 x2 y2) and that box grown by TW.
# tap: mvnsd or mvpsd; con: mvnsc or mvpsc. With metal, mcon and m1 run all round.
proc ring {tap con x1 y1 x2 y2 {metal 0}} {
    set tw $::TW
    set X1 [expr {$x1 - $tw}]; set Y1 [expr {$y1 - $tw}]
    set X2 [expr {$x2 + $tw}]; set Y2 [expr {$y2 + $tw}]
    A $tap $X1 $Y1 $X2 $y1
    A $tap $X1 $y2 $X2 $Y2
    A $tap $X1 $y1 $x1 $y2
    A $tap $x2 $y1 $X2 $y2
    # contact strips: full along the horizontal sides, shortened on the vertical ones
    set c1 [expr {$X1 + 0.12}]; set c2 [expr {$X1 + 0.29}]
    set c3 [expr {$X2 - 0.29}]; set c4 [expr {$X2 - 0.12}]
    set r1 [expr {$Y1 + 0.12}]; set r2 [expr {$Y1 + 0.29}]
    set r3 [expr {$Y2 - 0.29}]; set r4 [expr {$Y2 - 0.12}]
    A $con [expr {$X1 + 0.20}] $r1 [expr {$X2 - 0.20}] $r2
    A $con [expr {$X1 + 0.20}] $r3 [expr {$X2 - 0.20}] $r4
    A $con $c1 [expr {$r2 + 0.20}] $c2 [expr {$r3 - 0.20}]
    A $con $c3 [expr {$r2 + 0.20}] $c4 [expr {$r3 - 0.20}]
    # li all round
    A li $c1 $r1 $c4 $r2
    A li $c1 $r3 $c4 $r4
    A li $c1 $r1 $c2 $r4
    A li $c3 $r1 $c4 $r4
    if {$metal} {
        A mcon [expr {$X1 + 0.20}] $r1 [expr {$X2 - 0.20}] $r2
        A mcon [expr {$X1 + 0.20}] $r3 [expr {$X2 - 0.20}] $r4
        A mcon $c1 [expr {$r2 + 0.20}] $c2 [expr {$r3 - 0.20}]
        A mcon $c3 [expr {$r2 + 0.20}] $c4 [expr {$r3 - 0.20}]
        A m1 [expr {$c1 - 0.06}] [expr {$r1 - 0.06}] [expr {$c4 + 0.06}] [expr {$r2 + 0.06}]
        A m1 [expr {$c1 - 0.06}] [expr {$r3 - 0.06}] [expr {$c4 + 0.06}] [expr {$r4 + 0.06}]
        A m1 [expr {$c1 - 0.06}] [expr {$r1 - 0.06}] [expr {$c2 + 0.06}] [expr {$r4 + 0.06}]
        A m1 [expr {$c3 - 0.06}] [expr {$r1 - 0.06}] [expr {$c4 + 0.06}] [expr {$r4 + 0.06}]
    }
}

# ------------------------------------------------------------------ rows of fingers
# A gate is {dev gnet dnet side w}: side is where its poly contact goes (top or bot), w its width.
# dev "dum" is a dummy: gate, source and drain on the well net snet.
# The active gates, in the order given, are chained into diffusion islands: a source column
# (snet) and a drain column alternate between gates. A gate that cannot continue the chain, or
# has another width, starts a new island (a break); each island starts on its source or on its
# first drain, whichever lets it run further. A dummy closes each row end: it shares the end
# source column, or sits on its own island beside an end drain column.

# number of gates from index i that chain into one island whose first column is net left
proc chain_from {gates i left snet} {
    set n 0
    set w ""
    for {set k $i} {$k < [llength $gates]} {incr k} {
        lassign [lindex $gates $k] dev gnet dnet side gw
        if {$w ne "" && abs($gw - $w) > 1e-6} break
        if {$left eq $snet} {
            set right $dnet
        } elseif {$left eq $dnet} {
            set right $snet
        } else {
            break
        }
        set w $gw
        set left $right
        incr n
    }
    return $n
}

# items: {col net w}, {gate spec}, {brk}
proc row_items {gates snet} {
    set islands {}
    set i 0
    set N [llength $gates]
    while {$i < $N} {
        set d0 [lindex $gates $i 2]
        set nS [chain_from $gates $i $snet $snet]
        set nD [chain_from $gates $i $d0 $snet]
        if {$nD > $nS} { set start $d0; set n $nD } else { set start $snet; set n $nS }
        lappend islands [list $start [lrange $gates $i [expr {$i + $n - 1}]]]
        incr i $n
    }
    set items {}
    # left dummy
    lassign [lindex $islands 0] start gl
    set w [lindex $gl 0 4]
    lappend items [list col $snet $w] [list gate [list dum $snet $snet top $w]]
    if {$start ne $snet} { lappend items [list col $snet $w] [list brk] }
    set k 0
    foreach isl $islands {
        lassign $isl left gl
        set w [lindex $gl 0 4]
        if {$k > 0} { lappend items [list brk] }
        lappend items [list col $left $w]
        foreach gt $gl {
            set dnet [lindex $gt 2]
            set right [expr {$left eq $snet ? $dnet : $snet}]
            lappend items [list gate $gt] [list col $right $w]
            set left $right
        }
        incr k
    }
    # right dummy
    if {$left ne $snet} { lappend items [list brk] [list col $snet $w] }
    lappend items [list gate [list dum $snet $snet top $w]] [list col $snet $w]
    return $items
}

proc row_span {items L} {
    set x 0.0
    foreach it $items {
        switch [lindex $it 0] {
            col  { set x [expr {$x + $::CW}] }
            gate { set x [expr {$x + $L}] }
            brk  { set x [expr {$x + $::DSP}] }
        }
    }
    return $x
}

proc row_wmax {items} {
    set wm 0.0
    foreach it $items {
        if {[lindex $it 0] eq "col"} { set wm [expr {max($wm, [lindex $it 2])}] }
    }
    return $wm
}

# Risers to draw once the buses are placed: {bus X Ystart dir} with dir up or down.
set RISERS {}

# Draw one row in its own n-well with its n-tap ring. Local x runs 0..span from the first column,
# local y from 0 (the bottom of every island) up. coldir maps a column net to its riser direction
# (absent: li only). Returns the n-well box {x1 y1 x2 y2} in cell coordinates.
proc draw_row {items L snet coldir} {
    set cw $::CW
    set span [row_span $items $L]
    set W [row_wmax $items]
    set ph $::PHEAD
    # ring inner box (local), with poly heads assumed on both sides so that every well is alike
    set rx1 [expr {-$::RG}]
    set rx2 [expr {$span + $::RG}]
    set ry1 [expr {-$ph - $::RG}]
    set ry2 [expr {$W + $ph + $::RG}]
    # y range of the ring li strips, where source columns join
    set liy1 [expr {$ry1 - $::TW + 0.12}]
    set liy2 [expr {$ry2 + $::TW - 0.12}]

    # positions, and the diffusion islands
    set x 0.0
    set pos {}
    set isl_start 0.0
    set isl_w ""
    foreach it $items {
        lappend pos $x
        switch [lindex $it 0] {
            col  {
                if {$isl_w eq ""} { set isl_w [lindex $it 2] }
                set x [expr {$x + $cw}]
            }
            gate { set x [expr {$x + $L}] }
            brk  {
                P mvpdiff $isl_start 0 $x $isl_w
                set x [expr {$x + $::DSP}]
                set isl_start $x
                set isl_w ""
            }
        }
    }
    P mvpdiff $isl_start 0 $x $isl_w

    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        set x [lindex $pos $i]
        if {[lindex $it 0] eq "gate"} {
            lassign [lindex $it 1] dev gnet dnet side w
            set x2 [expr {$x + $L}]
            set xc [g [expr {$x + $L / 2.0}]]   ;# on the grid, so that mcon and riser agree
            P mvpfet $x 0 $x2 $w
            if {$side eq "top"} {
                P poly $x $w $x2 [expr {$w + $ph}]
                P poly $x [expr {-$::PEXT}] $x2 0
                set pc1 [expr {$w + $::PCD}]
                set pc2 [expr {$pc1 + $::PCH}]
                set m1y [expr {$pc1 - 0.06}]
                set dir up
            } else {
                P poly $x [expr {-$ph}] $x2 0
                P poly $x $w $x2 [expr {$w + $::PEXT}]
                set pc2 [expr {-$::PCD}]
                set pc1 [expr {$pc2 - $::PCH}]
                set m1y [expr {$pc2 + 0.06}]
                set dir down
            }
            P pc [expr {$x + $::PCIN}] $pc1 [expr {$x2 - $::PCIN}] $pc2
            P li [expr {$x + $::PCIN - 0.08}] $pc1 [expr {$x2 - $::PCIN + 0.08}] $pc2
            if {$dev eq "dum"} {
                # tie the dummy gate by li to the source column on its left (local)
                P li [expr {$x - $cw + 0.06}] $pc1 [expr {$x + $::PCIN}] $pc2
            } else {
                P mcon [expr {$xc - 0.085}] $pc1 [expr {$xc + 0.085}] $pc2
                lappend ::RISERS [list $gnet [gx $xc] [gy $m1y] $dir]
            }
        } elseif {[lindex $it 0] eq "col"} {
            set net [lindex $it 1]
            set w [lindex $it 2]
            set xc [expr {$x + $cw / 2.0}]
            set c1 [expr {$xc - 0.085}]
            set c2 [expr {$xc + 0.085}]
            P mvpdc $c1 0.06 $c2 [expr {$w - 0.06}]
            # is the column next to a real (not dummy) gate?
            set active 0
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $n} {
                    set nb [lindex $items $j]
                    if {[lindex $nb 0] eq "gate" && [lindex $nb 1 0] ne "dum"} { set active 1 }
                }
            }
            if {$net eq $snet} {
                P li $c1 $liy1 $c2 $liy2
            } else {
                P li $c1 -0.02 $c2 [expr {$w + 0.02}]
            }
            if {$active && [dict exists $coldir $net]} {
                set up [expr {[dict get $coldir $net] eq "up"}]
                if {$net eq $snet || $::DSTRAP} {
                    # m1 over the whole column
                    set m1 [expr {$up ? 0.0 : $w}]
                    P mcon $c1 0.06 $c2 [expr {$w - 0.06}]
                } elseif {$up} {
                    # drain: li column, mcon and m1 only at its riser end
                    set m1 [expr {$w - 0.12 - $::DMC}]
                    P mcon $c1 [expr {$w - 0.06 - $::DMC}] $c2 [expr {$w - 0.06}]
                } else {
                    set m1 [expr {0.12 + $::DMC}]
                    P mcon $c1 0.06 $c2 [expr {0.06 + $::DMC}]
                }
                lappend ::RISERS [list $net [gx $xc] [gy $m1] [expr {$up ? "up" : "down"}]]
            }
        }
    }
    # n-tap ring and n-well (ring painted in cell coordinates)
    set X1 [gx $rx1]; set X2 [gx $rx2]
    if {$X1 > $X2} { set t $X1; set X1 $X2; set X2 $t }
    set Y1 [gy $ry1]; set Y2 [gy $ry2]
    ring mvnsd mvnsc $X1 $Y1 $X2 $Y2
    set o [expr {$::TW + $::NWO}]
    set nw [list [expr {$X1 - $o}] [expr {$Y1 - $o}] [expr {$X2 + $o}] [expr {$Y2 + $o}]]
    A nwell {*}$nw
    return $nw
}

# n-well width of a row (for placement)
proc row_wellw {items L} {
    return [expr {[row_span $items $L] + 2 * ($::RG + $::TW + $::NWO)}]
}
proc row_margin {} { return [expr {$::RG + $::TW + $::NWO}] }

# ------------------------------------------------------------------ finger plans
# quad: each of the four wells holds half of its node's outer and half of its inner device
set WOF [g [expr {$WO / (2.0 * $NOF)}]]
set WIF [g [expr {$WI / (2.0 * $NIF)}]]
foreach {wf wd} [list $WOF $WO $WIF $WI] nf [list $NOF $NIF] {
    if {abs(2 * $nf * $wf - $wd) > 0.005 * $wd} {
        puts stderr "quad.tcl: $nf fingers per well of $wf um miss W = $wd by over 0.5%"
    }
}
if {$LQ < 2 * $PCIN + 0.17 || $LT < 2 * $PCIN + 0.17} {
    puts stderr "quad.tcl: L below [expr {2 * $PCIN + 0.17}] needs another gate contact"
    quit -noprompt
}

# the active gates of one well: outer fingers, then inner fingers (row_items adds the dummies)
proc well_gates {ogate igate} {
    set gl {}
    for {set k 0} {$k < $::NOF} {incr k} { lappend gl $ogate }
    for {set k 0} {$k < $::NIF} {incr k} { lappend gl $igate }
    return $gl
}
# A wells: MOA (g inp, d da) outer, MIA (g inm, d db) inner, source and well sa
set gatesA [well_gates [list MOA inp da top $WOF] [list MIA inm db bot $WIF]]
# B wells: MOB (g inm, d db) outer, MIB (g inp, d da) inner, source and well sb
set gatesB [well_gates [list MOB inm db bot $WOF] [list MIB inp da top $WIF]]
set itemsA [row_items $gatesA sa]
set itemsB [row_items $gatesB sb]

# tails: finger pairs, ABAB.. mirrored about the centre when TP is even
set WTF [expr {$WT / (2.0 * $TP)}]
if {abs([g $WTF] - $WTF) > 1e-6} {
    puts stderr "quad.tcl: tail finger width $WTF is off the 5 nm grid; using [g $WTF]"
}
set WTF [g $WTF]
set half {}
if {$TP % 2 == 0} {
    for {set k 0} {$k < $TP} {incr k} { lappend half [expr {$k % 2 ? "B" : "A"}] }
    set units [concat $half [lreverse $half]]
} else {
    set units {}
    for {set k 0} {$k < 2 * $TP} {incr k} { lappend units [expr {$k % 2 ? "B" : "A"}] }
}
# bnet: the bus that MTB's drains run to (sb, or the stub sbt, see below)
proc tail_items {units bnet} {
    set gl {}
    foreach u $units {
        if {$u eq "A"} {
            set gt [list MTA vbp sa top $::WTF]
        } else {
            set gt [list MTB vbp $bnet top $::WTF]
        }
        lappend gl $gt $gt
    }
    return [row_items $gl vdd]
}
set itemsT [tail_items $units sb]

# ------------------------------------------------------------------ start the cell
drc off
load quad -silent
# start from an empty cell even if a quad.mag is found on the search path
box -10000um -10000um 10000um 10000um
erase *
erase labels
box 0 0 0 0

# ------------------------------------------------------------------ quad row, diffusion bottom at y = 0
set spanQ [row_span $itemsA $LQ]
if {abs($spanQ - [row_span $itemsB $LQ]) > 1e-6} { puts stderr "quad.tcl: A and B wells differ" }
set wellQ [row_wellw $itemsA $LQ]
set totQ [expr {4 * $wellQ + 3 * $WG}]
set mg [row_margin]
set OY 0.0
set wells {}
# A1, B1 drawn as planned; B2, A2 their mirror images about x = 0
foreach {k items snet mir} [list 0 $itemsA sa 0  1 $itemsB sb 0  2 $itemsB sb 1  3 $itemsA sa 1] {
    set left [expr {[g [expr {-$totQ / 2.0}]] + $k * ($wellQ + $WG)}]
    if {$mir} {
        set OX [expr {$left + $mg + $spanQ}]; set MX -1
    } else {
        set OX [expr {$left + $mg}]; set MX 1
    }
    lappend wells [draw_row $items $LQ $snet [dict create $snet up da up db down]]
}
set qnw_y1 [lindex $wells 0 1]
set qnw_y2 [lindex $wells 0 3]
set qring_y1 [expr {$qnw_y1 + $NWO}]
set qring_y2 [expr {$qnw_y2 - $NWO}]

# buses round the quad row
set Y(db)  [expr {$qring_y1 - $BG - $BW / 2.0}]
set Y(inm) [expr {$Y(db) - $BW - $BGO}]
set Y(da)  [expr {$qring_y2 + $BG + $BW / 2.0}]
set Y(inp) [expr {$Y(da) + $BW + $BGO}]
set Y(sb)  [expr {$Y(inp) + $BP}]
set Y(sa)  [expr {$Y(sb) + $BP}]

# ------------------------------------------------------------------ tail row
set spanT [row_span $itemsT $LT]
# The tail's sb drains cross the sa bus on their way down to sb, while the A wells' source
# risers cross the sb bus on their way up to sa. If the tail row reaches over the A wells, the
# tail's sb drains land on a stub bus above sa instead, joined to sb by one jumper at x = 0
# (the gap between B1 and B2, where no quad riser runs, and a vdd column of the tail row).
set aInner [expr {$totQ / 2.0 - $wellQ}]
set STUB [expr {$spanT / 2.0 + 1.0 > $aInner}]
set BUSNET(sbt) sb
if {$STUB} {
    set Y(sbt) [expr {$Y(sa) + $BP}]
    set ytop $Y(sbt)
    set tdir [dict create vdd up sa down sbt down]
} else {
    set ytop $Y(sa)
    set tdir [dict create vdd up sa down sb down]
}
set tring_y1 [expr {max($ytop + $BW / 2.0 + $BG, $qnw_y2 + $WG + $NWO)}]
set OY [g [expr {$tring_y1 + $TW + $RG + $PHEAD}]]
set OX [g [expr {-$spanT / 2.0}]]; set MX 1
if {$STUB} {
    # tail items with the sb drains renamed to the stub bus
    set itemsT [tail_items $units sbt]
    lappend RISERS [list sb 0.0 [expr {$Y(sbt) + 0.16}] down] [list sbt 0.0 [expr {$Y(sb) - 0.16}] up]
}
set twell [draw_row $itemsT $LT vdd $tdir]
set tring_y2 [expr {[lindex $twell 3] - $NWO}]
set Y(vdd) [expr {$tring_y2 + $BG + $BW / 2.0}]
set Y(vbp) [expr {$Y(vdd) + $BP}]

# ------------------------------------------------------------------ risers and buses
# riser x ranges per net, and a check that no two risers of different nets come too close
foreach r $RISERS {
    lassign $r net x y0 dir
    set yb $Y($net)
    if {$dir eq "up"} {
        set y1 $y0; set y2 [expr {$yb + 0.16}]
    } else {
        set y1 [expr {$yb - 0.16}]; set y2 $y0
    }
    lappend SEGS [list $net [expr {$x - $M1W / 2}] $y1 [expr {$x + $M1W / 2}] $y2]
    A m1 [expr {$x - $M1W / 2}] $y1 [expr {$x + $M1W / 2}] $y2
    A via1 [expr {$x - 0.13}] [expr {$yb - 0.13}] [expr {$x + 0.13}] [expr {$yb + 0.13}]
    if {![info exists XR($net)]} { set XR($net) [list $x $x] }
    lassign $XR($net) a b
    set XR($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
set nseg [llength $SEGS]
for {set i 0} {$i < $nseg} {incr i} {
    lassign [lindex $SEGS $i] n1 a1 b1 c1 d1
    for {set j [expr {$i + 1}]} {$j < $nseg} {incr j} {
        lassign [lindex $SEGS $j] n2 a2 b2 c2 d2
        if {[info exists BUSNET($n1)]} { set n1 $BUSNET($n1) }
        if {[info exists BUSNET($n2)]} { set n2 $BUSNET($n2) }
        if {$n1 eq $n2} continue
        if {$a2 < $c1 + 0.14 && $a1 < $c2 + 0.14 && $b2 < $d1 + 0.14 && $b1 < $d2 + 0.14} {
            puts stderr "quad.tcl: risers of $n1 and $n2 collide near x = $a1; no GDS written"
            quit -noprompt
        }
    }
}
foreach net [array names XR] {
    lassign $XR($net) a b
    A m2 [expr {$a - 0.3}] [expr {$Y($net) - $BW / 2}] [expr {$b + 0.3}] [expr {$Y($net) + $BW / 2}]
}

# ------------------------------------------------------------------ p-tap guard ring on vss
set px1 [expr {[lindex $wells 0 0] - $PTG}]
set px2 [expr {[lindex $wells 3 2] + $PTG}]
foreach w [list $twell] {
    set px1 [expr {min($px1, [lindex $w 0] - $PTG)}]
    set px2 [expr {max($px2, [lindex $w 2] + $PTG)}]
}
set py1 [expr {min($qnw_y1 - $PTG, $Y(inm) - $BW / 2.0 - $BG)}]
set py2 [expr {max([lindex $twell 3] + $PTG, $Y(vbp) + $BW / 2.0 + $BG)}]
ring mvpsd mvpsc $px1 $py1 $px2 $py2 1

# ------------------------------------------------------------------ ports, in the schematic's order
# on their m2 buses (mid-span), vss on the p-tap ring's m1
proc port_label {i net x y layer} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
    port make $i
}
set i 0
foreach net {inp inm da db vbp vdd vss} {
    incr i
    if {$net eq "vss"} {
        port_label $i $net 0.0 [expr {$py1 - $TW / 2.0}] metal1
    } else {
        lassign $XR($net) a b
        port_label $i $net [expr {($a + $b) / 2.0}] $Y($net) metal2
    }
}

# ------------------------------------------------------------------ write
puts stdout "quad.tcl: p-tap ring outline [g [expr {$px2 - $px1 + 2 * $TW}]] x [g [expr {$py2 - $py1 + 2 * $TW}]] um, tail span [g $spanT] um, sb stub $STUB"
file mkdir build/layout
gds write build/layout/quad.gds
quit -noprompt
