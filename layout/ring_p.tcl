# ============================================================================
# ring_p.tcl  Magic layout of ring P
# ============================================================================

set cell ring_p

# A cell left from an earlier run would be painted over, so start from none.
file delete -force $cell.mag
load $cell -silent
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Stage 1 and stage 2 are mirror images, with the latch between them. Each
# row lists name, type, W, L and the left, gate and right nets.
proc stage {k q qd} {
    return [list \
        [list MT$k  p 1    20   VDD     T$k    P$k] \
        [list MG$k  n 1    1    VSS     P$k    T$k] \
        [list MRB$k p 0.42 0.15 R$k     $q     T$k] \
        [list MSA$k n 0.42 1    T$k     $q     S$k] \
        [list MRA$k p 0.42 1    VDD     $qd    R$k] \
        [list MSB$k n 0.42 1    S$k     $qd    ISINK] \
        [list MDP$k p 0.42 4    VDD     T$k    F${k}B] \
        [list MDR$k p 0.42 1    VDD     $qd    F${k}B] \
        [list MDN$k n 0.84 1    F${k}B  P$k    VSS] \
        [list MFP$k p 0.84 0.35 VDD     F${k}B F$k] \
        [list MFN$k n 0.42 4    F$k     F${k}B VSS]]
}

proc mirrored {rows} {
    set out {}
    foreach row [lreverse $rows] {
        lassign $row name type w l left gate right
        lappend out [list $name $type $w $l $right $gate $left]
    }
    return $out
}

set latch {
    {MLPA1 p 0.84 0.35 VDD  F1  U1}
    {MLPB1 p 0.84 0.35 U1   Q   QB}
    {MLNA1 n 0.42 0.35 QB   F1  VSS}
    {MLNB1 n 0.42 0.35 VSS  Q   QB}
    {MCP1  p 0.42 0.35 VDD  QB  QBI}
    {MCN1  n 0.42 0.35 QBI  QB  VSS}
    {MCP2  p 0.42 0.35 VDD  QBI QBD}
    {MCN2  n 0.42 0.35 QBD  QBI VSS}
    {MO1A  n 0.42 0.15 VSS  QBI O1}
    {MO1B  n 0.42 0.15 O1   OUT P1}
    {MO1C  n 0.42 0.15 P1   F2  O1}
    {MO2B  n 0.42 0.15 P2   QBD O2}
    {MO2A  n 0.42 0.15 O2   QI  VSS}
    {MCN4  n 0.42 0.35 VSS  QI  OUT}
    {MCP4  p 0.42 0.35 OUT  QI  VDD}
    {MCN3  n 0.42 0.35 VSS  Q   QI}
    {MCP3  p 0.42 0.35 QI   Q   VDD}
    {MLNB2 n 0.42 0.35 Q    QB  VSS}
    {MLNA2 n 0.42 0.35 VSS  F2  Q}
    {MLPB2 p 0.84 0.35 Q    QB  U2}
    {MLPA2 p 0.84 0.35 U2   F2  VDD}
}

set devices [concat [stage 1 QB QBD] $latch [mirrored [stage 2 Q OUT]]]

# ----------------------------------------------------------------------------
# Channel tracks, from the device row down
# ----------------------------------------------------------------------------

# T1 and T2 take the lowest track, shielded from the latch tracks by the
# capacitors' other plate (VDD). Nets on one track never overlap in x.
set tracks {
    VSS {O1 O2} OUT QI QBI Q QBD QB {U1 U2} {F1 F2} {F1B F2B} {P1 P2}
    {R1 R2} {S1 S2} ISINK VDD {T1 T2}
}
set plate VDD
set ports {ISINK OUT VDD VSS}

# ----------------------------------------------------------------------------
# Placement and wiring
# ----------------------------------------------------------------------------

set jog_y    -2.0
set track_y0 -3.0
set pitch     0.8
set mim_w    22.4
set mim_h    23.86
set gap       3.0

set index 0
foreach net $tracks {
    foreach name $net {
        set track($name) [expr {$track_y0 - $index * $pitch}]
    }
    incr index
}
set channel_bottom [expr {$track_y0 - ($index - 1) * $pitch}]
set mim_y [expr {($track_y0 + $channel_bottom) / 2 - $mim_h / 2}]

# Each terminal drops on metal2 to its net's track, so every column is
# recorded under its net.
proc column {net x y} {
    global columns
    lappend columns($net) [list $x $y]
}

# The offsets below place the generator's gate contact, source and drain pads
# and guard bar about the cell's centre, for nf 1 with the gate contact on top
# only (botc 0) and metal1 on the guard's top bar (viagt 100).
proc place_device {row x} {
    lassign $row name type w l left gate right
    if {$type eq "n"} {
        set bulk VSS
        set half_h [expr {$w / 2.0 + 0.63}]
        set yc -0.155
        set yg [expr {$w / 2.0 + 0.12}]
    } else {
        set bulk VDD
        set half_h [expr {$w / 2.0 + 0.655}]
        set yc -0.18
        set yg [expr {$w / 2.0 + 0.14}]
    }
    set half_w [expr {$l / 2.0 + 0.715}]
    set cx [expr {$x + $half_w}]

    box [grid [expr {$cx - $half_w}]]um [grid [expr {-$half_h}]]um \
        [grid [expr {$cx - $half_w}]]um [grid [expr {-$half_h}]]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name \
        w $w l $l nf 1 m 1 botc 0 viagt 100

    # gate
    via1 $cx $yg
    column $gate $cx $yg

    # source and drain, jogged outward below the guard ring
    set pad [expr {$l / 2.0 + 0.145}]
    foreach side {-1 1} net [list $left $right] {
        set xp [expr {$cx + $side * $pad}]
        set xj [expr {$xp + $side * 0.5}]
        rect metal1 [expr {$xp - 0.115}] $::jog_y [expr {$xp + 0.115}] $yc
        rect metal1 [expr {$xp - $side * 0.115}] [expr {$::jog_y - 0.13}] \
            [expr {$xj + $side * 0.16}] [expr {$::jog_y + 0.13}]
        via1 $xj $::jog_y
        column $net $xj $::jog_y
    }

    # guard ring to the bulk rail, from its top bar
    set xb [expr {$cx - $half_w - 0.5}]
    rect metal1 [expr {$xb - 0.16}] [expr {$half_h - 0.115}] \
        [expr {$cx - $half_w + 0.2}] [expr {$half_h + 0.115}]
    via1 $xb $half_h
    column $bulk $xb $half_h

    return [expr {$cx + $half_w}]
}

set x [expr {$mim_w + $gap + 0.5}]
foreach row $devices {
    set x [expr {[place_device $row $x] + 1.8}]
}
set row_end [expr {$x - 1.8}]

# Columns and tracks
foreach net [array names columns] {
    set xs {}
    foreach point $columns($net) {
        lassign $point xc yc
        rect metal2 [expr {$xc - 0.14}] [expr {$track($net) - 0.19}] [expr {$xc + 0.14}] $yc
        via2 $xc $track($net)
        lappend xs $xc
    }
    set span($net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
}
foreach net $tracks {
    set taken {}
    foreach name $net {
        lassign $span($name) x1 x2
        foreach other $taken {
            if {$x1 < [lindex $other 1] + 0.3 && $x2 > [lindex $other 0] - 0.3} {
                error "nets overlap on the track of $name"
            }
        }
        lappend taken $span($name)
    }
}

# The plate net runs into both capacitors' bottom plates, the rest stop clear
# of the capacitors.
set left_edge  [expr {$mim_w + $gap}]
set right_edge [expr {$row_end + $gap}]
foreach name [array names span] {
    lassign $span($name) x1 x2
    if {$name eq $plate} {
        set x1 [expr {$mim_w - 0.5}]
        set x2 [expr {$right_edge + 0.5}]
    }
    rect metal3 $x1 [expr {$track($name) - 0.2}] $x2 [expr {$track($name) + 0.2}]
}

# ----------------------------------------------------------------------------
# Timing capacitors
# ----------------------------------------------------------------------------

# Both are turned by 90 degrees, so the bottom plate's own metal4 strap lies
# along the lower edge and each timing strap enters the top plate from the
# row side.
proc place_mim {name x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 22
    select cell $name
    rotate 90
    select clear
}

place_mim C1 0 $mim_y
place_mim C2 $right_edge $mim_y

# Timing straps on metal4
set y $track(T1)
lassign $span(T1) x1 x2
via3 [expr {$x1 + 0.2}] $y
rect metal4 [expr {$mim_w - 1.5}] [expr {$y - 0.3}] [expr {$x1 + 0.4}] [expr {$y + 0.3}]

set y $track(T2)
lassign $span(T2) x1 x2
via3 [expr {$x2 - 0.2}] $y
rect metal4 [expr {$x2 - 0.4}] [expr {$y - 0.3}] [expr {$right_edge + 1.5}] [expr {$y + 0.3}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach name $ports {
    set xl [expr {[lindex $span($name) 0] + 0.1}]
    if {$name eq $plate} {
        set xl [expr {$left_edge - 0.5}]
    }
    box [grid $xl]um [grid [expr {$track($name) - 0.15}]]um \
        [grid [expr {$xl + 0.3}]]um [grid [expr {$track($name) + 0.15}]]um
    label $name c metal3
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
save $cell
writeall force
gds write $cell
quit -noprompt
