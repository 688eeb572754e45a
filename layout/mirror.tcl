# ============================================================================
# mirror.tcl  Magic layout of the mirror bank
# ============================================================================

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

set top mirror

# A stale mirror.mag would be loaded instead of a fresh cell.
file delete -force $top.mag
drc off
units internal
snap internal
load $top
box 0 0 0 0

# Internal units are 5 nm
proc iu {um} { return [expr {int(round($um * 200.0))}] }

set unit_gap     [iu 2.0]
set band_margin  [iu 1.0]
set track_pitch  [iu 0.8]
set track_half   [iu 0.2]
set trunk_pitch  [iu 0.8]
set trunk_half   [iu 0.2]
set stub_half    [iu 0.14]
set stub_reach   [iu 0.19]
set via1_half    [iu 0.13]
set via2_half    [iu 0.14]
set via3_half    [iu 0.16]

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# Pin offsets are read back from the generated cell, so they follow the kit's
# generator rather than a copy of its rules.
proc read_geometry {def diffc} {
    set file [open $def.mag]
    set layer ""
    set diff {}
    set gate_y ""
    set fixed {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq $diffc} { lappend diff [list $x0 $y0 $x1 $y1] }
            if {$layer eq "polycont"} {
                set y [expr {($y0 + $y1) / 2}]
                if {$gate_y eq "" || $y > $gate_y} { set gate_y $y }
            }
        }
        regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> fx0 fy0 fx1 fy1
    }
    close $file
    set diff [lsort -integer -index 0 $diff]
    set left [lindex $diff 0]
    set right [lindex $diff end]
    set source_x [expr {([lindex $left 0] + [lindex $left 2]) / 2}]
    set drain_x [expr {([lindex $right 0] + [lindex $right 2]) / 2}]
    return [list $source_x $drain_x $gate_y $fx0 $fy0 $fx1 $fy1]
}

proc device {type w l} {
    global devices top
    set key "$type $w $l"
    if {[info exists devices($key)]} { return $devices($key) }
    set before [cellname list children $top]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 probe w $w l $l nf 1 m 1
    set def ""
    foreach child [cellname list children $top] {
        if {[lsearch -exact $before $child] < 0} { set def $child }
    }
    select cell probe
    delete
    select clear
    writeall force $def
    set diffc [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set devices($key) [concat [list $def] [read_geometry $def $diffc]]
    return $devices($key)
}

# ----------------------------------------------------------------------------
# Unit, row and strap
# ----------------------------------------------------------------------------

# Each terminal is strapped in metal2 to a metal3 track of its net inside the
# row's band, and every track runs right to one metal4 trunk of that net
# beside the block.

# One unit centred at (x, y). Source is the left diffusion contact, drain
# the right one. A tapped unit carries a body contact on its left ring side.
proc unit {row x y type w l drain gate source body tap} {
    global pins via1_half
    lassign [device $type $w $l] def source_x drain_x gate_y fx0 fy0 fx1 fy1
    box 0 0 0 0
    getcell $def child 0 0 parent $x $y

    set sx [expr {$x + $source_x}]
    set dx [expr {$x + $drain_x}]
    set gy [expr {$y + $gate_y}]
    foreach px [list $sx $dx] {
        rect metal1 [expr {$px - $via1_half}] [expr {$y - [iu 0.16]}] \
            [expr {$px + $via1_half}] [expr {$y + [iu 0.16]}]
        square via1 $px $y $via1_half
    }
    rect metal1 [expr {$x - [iu 0.16]}] [expr {$gy - $via1_half}] \
        [expr {$x + [iu 0.16]}] [expr {$gy + $via1_half}]
    square via1 $x $gy $via1_half
    lappend pins($row) [list $sx $y $source] [list $dx $y $drain] [list $x $gy $gate]

    if {$tap} {
        set bx [expr {$x + $fx0}]
        rect metal1 [expr {$bx - $via1_half}] [expr {$y - [iu 0.36]}] \
            [expr {$bx + $via1_half}] [expr {$y + [iu 0.36]}]
        rect viali [expr {$bx - [iu 0.085]}] [expr {$y - [iu 0.30]}] \
            [expr {$bx + [iu 0.085]}] [expr {$y + [iu 0.30]}]
        square via1 $bx $y $via1_half
        lappend pins($row) [list $bx $y $body]
    }
}

# A row is a list of units {type w l drain gate source body tap}, placed
# left to right with their fixed boxes a gap apart (0 abuts the rings).
proc row {name gap units} {
    global rows
    lappend rows [list $name $gap $units]
}

# Net classes for track and trunk order
# The idle nodes float and drift by tens of millivolts while their path is
# steered off, so they are kept with the logic nets and away from every
# analog node behind the VSS tracks and trunk.
set switching_nets {
    TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B
    SWAP SWAP_B CHOP CHOP_B PIDLE PIDLE_D PIDLE_S NIDLE
}
set bias_nets {
    NBIAS PBIAS NCAS NCAS_REF PCAS PCAS_MID NCAS_FINAL NFINAL_REF
    PCAS_FINAL PFINAL_REF NCT PCT
}

proc net_class {net} {
    global switching_nets bias_nets
    if {[lsearch -exact $switching_nets $net] >= 0} { return 0 }
    if {$net eq "VSS"} { return 1 }
    if {$net eq "VDD"} { return 3 }
    if {[lsearch -exact $bias_nets $net] >= 0} { return 4 }
    return 2
}

proc by_class {a b} {
    set order [expr {[net_class $a] - [net_class $b]}]
    if {$order != 0} { return $order }
    return [string compare $a $b]
}

# Tracks run upwards in class order, so bias tracks lie at the top of a band
# next to the gate contacts. Every band carries both rail tracks, even where
# no unit uses one, because they part the classes.
proc row_nets {units} {
    set nets {VSS VDD}
    foreach unit $units {
        lassign $unit type w l drain gate source body tap
        lappend nets $drain $gate $source
        if {$tap} { lappend nets $body }
    }
    return [lsort -command by_class [lsort -unique $nets]]
}

# Stack the rows upwards from y = 0 and place their units
proc stack {} {
    global rows bands band_margin track_pitch
    set base 0
    set right 0
    foreach entry $rows {
        lassign $entry name gap units
        set half 0
        foreach unit $units {
            lassign $unit type w l
            lassign [device $type $w $l] def sx dx gy fx0 fy0 fx1 fy1
            set half [expr {max($half, -$fy0, $fy1)}]
        }
        set nets [row_nets $units]
        set height [expr {max(2 * ($half + $band_margin), [llength $nets] * $track_pitch)}]
        set y [expr {$base + $height / 2}]

        set x 0
        foreach unit $units {
            lassign $unit type w l drain gate source body tap
            lassign [device $type $w $l] def sx dx gy fx0 fy0 fx1 fy1
            set cx [expr {$x - $fx0}]
            unit $name $cx $y $type $w $l $drain $gate $source $body $tap
            set x [expr {$cx + $fx1 + $gap}]
        }
        set right [expr {max($right, $x)}]

        set tracks {}
        set index 0
        foreach net $nets {
            lappend tracks $net [expr {$y + int(($index - ([llength $nets] - 1) / 2.0) * $track_pitch)}]
            incr index
        }
        set bands($name) $tracks
        set base [expr {$base + $height}]
    }
    return $right
}

# Metal2 stubs from every pin to its track, metal3 tracks out to the trunks.
# A riser inside the array takes the place of a trunk for a local net, so
# its tracks end at the riser or at their last pin.
proc strap {trunk_x} {
    global rows pins bands spans stub_half stub_reach via2_half via3_half track_half
    foreach entry $rows {
        set name [lindex $entry 0]
        array unset first
        array unset last
        foreach pin $pins($name) {
            lassign $pin x y net
            set ty [dict get $bands($name) $net]
            rect metal2 [expr {$x - $stub_half}] [expr {min($y, $ty) - $stub_reach}] \
                [expr {$x + $stub_half}] [expr {max($y, $ty) + $stub_reach}]
            square via2 $x $ty $via2_half
            if {![info exists first($net)] || $x < $first($net)} { set first($net) $x }
            if {![info exists last($net)] || $x > $last($net)} { set last($net) $x }
        }
        set row_left [tcl::mathfunc::min {*}[lmap pin $pins($name) { lindex $pin 0 }]]
        dict for {net ty} $bands($name) {
            if {![info exists first($net)]} {
                set first($net) $row_left
                set last($net) $row_left
            }
            set tx [dict get $trunk_x $net]
            rect metal3 [expr {min($first($net), $tx) - 2 * $track_half}] [expr {$ty - $track_half}] \
                [expr {max($last($net), $tx) + 2 * $track_half}] [expr {$ty + $track_half}]
            square via3 $tx $ty $via3_half
            lappend spans($net) $ty
        }
    }
}

# ----------------------------------------------------------------------------
# Devices of the schematic
# ----------------------------------------------------------------------------

# name          type  w     l   mult  drain       gate        source      body
set netlist {
    MITRIM4P    pfet  1     1   1     TRIM4_B     TRIM4       VDD         VDD
    MITRIM4N    nfet  1     1   1     TRIM4_B     TRIM4       VSS         VSS
    MITRIM3P    pfet  1     1   1     TRIM3_B     TRIM3       VDD         VDD
    MITRIM3N    nfet  1     1   1     TRIM3_B     TRIM3       VSS         VSS
    MITRIM2P    pfet  1     1   1     TRIM2_B     TRIM2       VDD         VDD
    MITRIM2N    nfet  1     1   1     TRIM2_B     TRIM2       VSS         VSS
    MITRIM1P    pfet  1     1   1     TRIM1_B     TRIM1       VDD         VDD
    MITRIM1N    nfet  1     1   1     TRIM1_B     TRIM1       VSS         VSS
    MITRIM0P    pfet  1     1   1     TRIM0_B     TRIM0       VDD         VDD
    MITRIM0N    nfet  1     1   1     TRIM0_B     TRIM0       VSS         VSS
    MISWAPP     pfet  1     1   1     SWAP_B      SWAP        VDD         VDD
    MISWAPN     nfet  1     1   1     SWAP_B      SWAP        VSS         VSS
    MICHOPP     pfet  1     1   1     CHOP_B      CHOP        VDD         VDD
    MICHOPN     nfet  1     1   1     CHOP_B      CHOP        VSS         VSS
    MLN         nfet  12    11  9     LN_DRAIN    NBIAS       VSS         VSS
    MLNC        nfet  2.2   8   9     LN_CAS      NCAS        LN_DRAIN    VSS
    MNCS        pfet  4.8   20  3     NCAS        PBIAS       VDD         VDD
    MNCR        nfet  2.2   8   1     NCAS        NCAS        NCAS_REF    VSS
    MNCU        nfet  12    11  1     NCAS_REF    NCAS_REF    VSS         VSS
    MLP         pfet  4.8   20  26    LP_DRAIN    PBIAS       VDD         VDD
    MLPC        pfet  4     2   1     LP_CAS      PCAS        LP_DRAIN    VDD
    MPCS        nfet  12    11  1     PCAS        NBIAS       VSS         VSS
    MPCA        pfet  20    2   1     PCAS_MID    PCAS_MID    VDD         VDD
    MPCB        pfet  20    2   1     PCAS        PCAS        PCAS_MID    VDD
    MW4         pfet  4.8   20  1     WEIGHT4     PBIAS       VDD         VDD
    MWS         pfet  4.8   20  1     SPLIT       PBIAS       VDD         VDD
    MSP3        pfet  2     5   8     WEIGHT3     PBIAS       SPLIT       VDD
    MSP2        pfet  2     5   4     WEIGHT2     PBIAS       SPLIT       VDD
    MSP1        pfet  2     5   2     WEIGHT1     PBIAS       SPLIT       VDD
    MSP0        pfet  2     5   1     WEIGHT0     PBIAS       SPLIT       VDD
    MSPD        pfet  2     5   1     DUMP        PBIAS       SPLIT       VDD
    MON4        pfet  1.5   2   1     LP_DRAIN    TRIM4_B     WEIGHT4     VDD
    MDU4        pfet  1.5   2   1     DUMP        TRIM4       WEIGHT4     VDD
    MON3        pfet  1.5   2   1     LP_DRAIN    TRIM3_B     WEIGHT3     VDD
    MDU3        pfet  1.5   2   1     DUMP        TRIM3       WEIGHT3     VDD
    MON2        pfet  1.5   2   1     LP_DRAIN    TRIM2_B     WEIGHT2     VDD
    MDU2        pfet  1.5   2   1     DUMP        TRIM2       WEIGHT2     VDD
    MON1        pfet  1.5   2   1     LP_DRAIN    TRIM1_B     WEIGHT1     VDD
    MDU1        pfet  1.5   2   1     DUMP        TRIM1       WEIGHT1     VDD
    MON0        pfet  1.5   2   1     LP_DRAIN    TRIM0_B     WEIGHT0     VDD
    MDU0        pfet  1.5   2   1     DUMP        TRIM0       WEIGHT0     VDD
    MDB         pfet  14.4  20  1     DUMP        PBIAS       VDD         VDD
    MDF         pfet  1.5   2   1     VSS         PCAS        DUMP        VDD
    MLPNN       nfet  1     1   1     LP_CAS      SWAP_B      FINAL_N     VSS
    MLPNP       pfet  1     1   1     LP_CAS      SWAP        FINAL_N     VDD
    MLPS        nfet  1     1   1     LP_CAS      SWAP        NTURN_GATE  VSS
    MLNN        nfet  1     1   1     FINAL_P     SWAP_B      LN_CAS      VSS
    MLNS        nfet  1     1   1     LN_S        SWAP        LN_CAS      VSS
    MNTA        nfet  4.8   20  1     NTURN_A     NTURN_GATE  VSS         VSS
    MNTB        nfet  4.8   20  1     NTURN_B     NTURN_GATE  VSS         VSS
    MNGA        nfet  1     1   1     NTURN_DIN   CHOP_B      NTURN_A     VSS
    MNGB        nfet  1     1   1     NTURN_DIN   CHOP        NTURN_B     VSS
    MNOA        nfet  1     1   1     NTURN_OUT   CHOP        NTURN_A     VSS
    MNOB        nfet  1     1   1     NTURN_OUT   CHOP_B      NTURN_B     VSS
    MNTO        nfet  1     1   1     FINAL_P     SWAP        NTURN_CO    VSS
    MPTA        pfet  4.8   20  9     PTURN_A     PTURN_GATE  VDD         VDD
    MPTB        pfet  4.8   20  9     PTURN_B     PTURN_GATE  VDD         VDD
    MPGAN       nfet  1     1   1     PTURN_A     CHOP_B      PTURN_DIN   VSS
    MPGAP       pfet  1     1   1     PTURN_A     CHOP        PTURN_DIN   VDD
    MPGBN       nfet  1     1   1     PTURN_B     CHOP        PTURN_DIN   VSS
    MPGBP       pfet  1     1   1     PTURN_B     CHOP_B      PTURN_DIN   VDD
    MPOAN       nfet  1     1   1     PTURN_A     CHOP        PTURN_OUT   VSS
    MPOAP       pfet  1     1   1     PTURN_A     CHOP_B      PTURN_OUT   VDD
    MPOBN       nfet  1     1   1     PTURN_B     CHOP_B      PTURN_OUT   VSS
    MPOBP       pfet  1     1   1     PTURN_B     CHOP        PTURN_OUT   VDD
    MPTON       nfet  1     1   1     PTURN_CO    SWAP        FINAL_N     VSS
    MPTOP       pfet  1     1   1     PTURN_CO    SWAP_B      FINAL_N     VDD
    MFP         nfet  9     2   1     ISINK_P     NCAS_FINAL  FINAL_P     VSS
    MFN         pfet  2.2   2   9     ISRC_N      PCAS_FINAL  FINAL_N     FINAL_N
    MFPS        pfet  14.4  20  1     NCAS_FINAL  PBIAS       VDD         VDD
    MFPR        nfet  1     2   1     NCAS_FINAL  NCAS_FINAL  NFINAL_REF  VSS
    MFPT        nfet  0.53  20  1     NFINAL_REF  NFINAL_REF  VSS         VSS
    MFNT        pfet  4.8   20  1     PFINAL_REF  PFINAL_REF  VDD         VDD
    MFNR        pfet  2.2   2   1     PCAS_FINAL  PCAS_FINAL  PFINAL_REF  PFINAL_REF
    MFNS        nfet  12    11  1     PCAS_FINAL  NBIAS       VSS         VSS
    MPCI        pfet  2.2   2   9     PTURN_GATE  PCT         PTURN_DIN   VDD
    MPCC        pfet  2.2   2   9     PTURN_CO    PCT         PTURN_OUT   VDD
    MCTR        pfet  1     20  1     PCT         PCT         VDD         VDD
    MCTS        nfet  12    11  3     PCT         NBIAS       VSS         VSS
    MNCI        nfet  9     2   1     NTURN_GATE  NCT         NTURN_DIN   VSS
    MNCC        nfet  9     2   1     NTURN_CO    NCT         NTURN_OUT   VSS
    MNCTR       nfet  0.5   20  1     NCT         NCT         VSS         VSS
    MNCTS       pfet  4.8   20  18    NCT         PBIAS       VDD         VDD
    MCN         nfet  9     2   1     PTURN_GATE  NCAS_FINAL  LN_S        VSS
    MKN         nfet  12    11  9     KEEP_ND     NBIAS       VSS         VSS
    MKNC        nfet  20    8   1     KEEP_N      NCAS        KEEP_ND     VSS
    MKNS        nfet  1     1   1     LN_S        SWAP_B      KEEP_N      VSS
    MKND        nfet  1     1   1     VDD         SWAP        KEEP_N      VSS
    MKP         pfet  4.8   20  9     KEEP_PD     PBIAS       VDD         VDD
    MKPC        pfet  4     2   1     KEEP_P      PCAS        KEEP_PD     VDD
    MKPS        nfet  1     1   1     KEEP_P      SWAP_B      NTURN_GATE  VSS
    MKPD        nfet  1     1   1     KEEP_P      SWAP        VSS         VSS
    MPIN        nfet  1     1   1     PTURN_CO    SWAP_B      PIDLE       VSS
    MPIP        pfet  1     1   1     PTURN_CO    SWAP        PIDLE       VDD
    MFND        pfet  2.2   2   9     PIDLE_D     PCAS_FINAL  PIDLE       PIDLE
    MPIB        pfet  1     1   1     PIDLE_S     VSS         PIDLE_D     VDD
    MPIA        pfet  1     1   1     VSS         VSS         PIDLE_S     VDD
    MNIN        nfet  1     1   1     NTURN_CO    SWAP_B      NIDLE       VSS
    MFPD        nfet  9     2   1     VDD         NCAS_FINAL  NIDLE       VSS
}

foreach {name type w l mult drain gate source body} $netlist {
    set part($name) [list $type $w $l $drain $gate $source $body]
    set left($name) $mult
}

# Next unit of an instance, counted so that every unit is drawn exactly once
proc take {name {tap 0}} {
    global part left
    if {$left($name) <= 0} { error "more units of $name placed than it has" }
    incr left($name) -1
    return [concat $part($name) $tap]
}

proc dummy {type w l} {
    set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
    return [list $type $w $l $rail $rail $rail $rail 1]
}

# One row of an array: a tapped dummy at each end, then the slot table
proc array_row {name codes slots type w l} {
    set units [list [dummy $type $w $l]]
    foreach slot $slots { lappend units [take [dict get $codes $slot]] }
    lappend units [dummy $type $w $l]
    row $name 0 $units
}

proc plain_row {name names} {
    global unit_gap left
    set units {}
    foreach part_name $names {
        while {$left($part_name) > 0} { lappend units [take $part_name 1] }
    }
    row $name $unit_gap $units
}

# ----------------------------------------------------------------------------
# Common-centroid arrays
# ----------------------------------------------------------------------------

# PMOS 4.8/20: LP base, weight 16, splitter source, turnarounds, keep-alive
# and cascode-bias copies. Point-symmetric pairs about W4 in the centre.
set pmos_codes {
    LP MLP  NS MNCTS  TA MPTA  TB MPTB  KP MKP  CS MNCS  W4 MW4  WS MWS  FT MFNT
}
set pmos_slots {
    {LP  NS  LP  KP  NS  TA  TB  LP  NS  LP  LP}
    {CS  KP  NS  TA  TB  LP  NS  LP  LP  KP  NS}
    {TA  TB  LP  NS  KP  WS  LP  LP  KP  NS  TA}
    {TB  LP  NS  LP  TA  W4  TB  LP  NS  LP  TB}
    {TA  NS  KP  LP  LP  FT  CS  NS  LP  TB  TA}
    {NS  KP  LP  LP  NS  LP  TB  TA  NS  KP  CS}
    {LP  LP  NS  LP  TB  TA  NS  KP  LP  NS  LP}
}

# NMOS 12/11: LN leg, keep-alive copy and the NBIAS-fed replicas
set nmos_codes {
    LN MLN  KN MKN  CT MCTS  CU MNCU  PC MPCS  FS MFNS
}
set nmos_slots {
    {KN  LN  CT  CT  PC  KN  LN  KN}
    {LN  KN  LN  LN  KN  LN  KN  LN}
    {KN  LN  KN  FS  CU  CT  LN  KN}
}

# PMOS 2/5 splitter: weights 8 to 1 and the dump share
set split_codes {
    S3 MSP3  S2 MSP2  S1 MSP1  S0 MSP0  SD MSPD
}
set split_slots {
    {S1  S2  S3  S0  S3  S2  S3  S3}
    {S3  S3  S2  S3  SD  S3  S2  S1}
}

# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------

set rows {}

plain_row switch_n {
    MITRIM4N MITRIM3N MITRIM2N MITRIM1N MITRIM0N MISWAPN MICHOPN
    MLPNN MLPS MLNN MLNS MNGA MNGB MNOA MNOB MNTO
}
plain_row switch_n2 {
    MPGAN MPGBN MPOAN MPOBN MPTON MKNS MKND MKPS MKPD MPIN MNIN
}
plain_row switch_p {
    MITRIM4P MITRIM3P MITRIM2P MITRIM1P MITRIM0P MISWAPP MICHOPP
    MLPNP MPGAP MPGBP MPOAP MPOBP MPTOP MPIP MPIB MPIA
}
plain_row final_p {MFN MFNR MFND}
plain_row turn_cascode_p {MPCI MPCC}
plain_row cascode_n {
    MLNC MNCR MFP MNCI MNCC MCN MFPD MFPR MFPT MNCTR MKNC
}
array_row turn_n {A MNTA B MNTB} {A B} nfet 4.8 20
set index 0
foreach slots $nmos_slots {
    array_row leg_n[incr index] $nmos_codes $slots nfet 12 11
}
plain_row cascode_p {MLPC MKPC MPCA MPCB MDB MFPS MDF MCTR}

# The trim switches sit right under the splitter rows, so each WEIGHT net
# is a short stub. The LSB weight carries only about 46 pA and would charge
# a long net slowly after a trim bit changes.
plain_row trim_p {
    MON3 MDU3 MON2 MDU2 MON1 MDU1 MON0 MDU0 MON4 MDU4
}
set index 0
foreach slots $split_slots {
    array_row split[incr index] $split_codes $slots pfet 2 5
}
set index 0
foreach slots $pmos_slots {
    array_row leg_p[incr index] $pmos_codes $slots pfet 4.8 20
}

foreach name [array names left] {
    if {$left($name) != 0} { error "$left($name) units of $name not placed" }
}

# ----------------------------------------------------------------------------
# Placement and wiring
# ----------------------------------------------------------------------------

set right [stack]

set ports {NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD VSS}
set nets {}
foreach entry $rows {
    foreach net [dict keys $bands([lindex $entry 0])] {
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
}

# Local risers
# WEIGHT0 to WEIGHT3 leave the array on no trunk. Each rises in metal4
# between its switch pair in the trim row, through both splitter rows.
set local_nets {WEIGHT3 WEIGHT2 WEIGHT1 WEIGHT0}
set trunk_x {}
foreach net $local_nets {
    set xs [lmap pin $pins(trim_p) {
        if {[lindex $pin 2] ne $net} { continue }
        lindex $pin 0
    }]
    dict set trunk_x $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
}

# Switching trunks sit next to the rows, so their tracks cross no other
# trunk. Bias trunks sit outermost behind the VDD trunk, so no track crosses
# them.
set trunk_nets [lsort -command by_class [lmap net $nets {
    if {[lsearch -exact $local_nets $net] >= 0} { continue }
    set net
}]]
set x [expr {$right + [iu 3.0]}]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    incr x $trunk_pitch
}

strap $trunk_x

foreach net $nets {
    set tx [dict get $trunk_x $net]
    set low [expr {[tcl::mathfunc::min {*}$spans($net)] - [iu 0.3]}]
    set high [expr {[tcl::mathfunc::max {*}$spans($net)] + [iu 0.3]}]
    rect metal4 [expr {$tx - $trunk_half}] $low [expr {$tx + $trunk_half}] $high
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 0
foreach net $ports {
    set tx [dict get $trunk_x $net]
    set ty [lindex $spans($net) 0]
    box [expr {$tx - $trunk_half}] [expr {$ty - $trunk_half}] \
        [expr {$tx + $trunk_half}] [expr {$ty + $trunk_half}]
    label $net c metal4
    port make [incr index]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write $top.gds
quit -noprompt
