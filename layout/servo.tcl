# ---------------------------------------------------------------------------
# servo.tcl   Magic layout of the bridge common-mode servo
# ---------------------------------------------------------------------------
# Run from the project root by layout/blocks.mk. Units are um.

drc off
random seed 1
set output build/layout/servo_magic.gds

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
source layout/paint.tcl

set strips {}
set gates {}
set trunk_low [dict create]
set trunk_high [dict create]

proc reach {net y} {
    global trunk_low trunk_high
    if {![dict exists $trunk_low $net] || $y < [dict get $trunk_low $net]} {
        dict set trunk_low $net $y
    }
    if {![dict exists $trunk_high $net] || $y > [dict get $trunk_high $net]} {
        dict set trunk_high $net $y
    }
}

# One device centred at (x, y), gate contacts on top only. Source/drain
# strips alternate from the left, drain first, and each gate finger has its own
# contact bar. The NMOS diffusion sits 0.095 um low in its cell.
proc mos {kind name nf l w x y drain source gate} {
    global strips gates
    place sg13g2::sg13_hv_$kind $name $x $y 0 \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0
    set pitch [expr {$l + 0.38}]
    set bottom [expr {$y - $w / 2.0 - ($kind eq "nmos" ? 0.095 : 0.0)}]
    set top [expr {$bottom + $w}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        lappend strips [list [expr {$x + ($k - $nf / 2.0) * $pitch}] $bottom $top $net]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [list [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] $top $gate]
    }
    return [expr {$nf * $pitch + 0.3}]
}

# devices left to right from x, each {name nf l w drain source gate}
proc mos_row {kind y x gap devices} {
    foreach device $devices {
        lassign $device name nf l w drain source gate
        set span [expr {$nf * ($l + 0.38) + 0.3}]
        mos $kind $name $nf $l $w [expr {$x + $span / 2.0}] $y $drain $source $gate
        set x [expr {$x + $span + $gap}]
    }
}

# Source/drain tracks run below the row and gate tracks above it, on M3,
# one per net. Every strip and gate has an M2 stub to its track, and each
# track runs right to its net's trunk. Supply tracks also run left onto
# the ring. Returns the lowest and highest track.
proc wire_row {source_tracks gate_tracks supply ring_x} {
    global strips gates trunk_x
    set bottom 1e9
    set top -1e9
    foreach strip $strips {
        set bottom [expr {min($bottom, [lindex $strip 1])}]
        set top [expr {max($top, [lindex $strip 2])}]
    }
    set index 0
    foreach net $source_tracks {
        set track($net,sd) [expr {$bottom - 1.0 - $index}]
        incr index
    }
    set index 0
    foreach net $gate_tracks {
        set track($net,g) [expr {$top + 1.3 + $index}]
        incr index
    }

    set ends [dict create]
    foreach strip $strips {
        lassign $strip x low high net
        set y $track($net,sd)
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$low + 0.3}]
        via via2 $x $y 0.15
        dict lappend ends "$net sd" $x
    }
    foreach gate $gates {
        lassign $gate x high net
        set y $track($net,g)
        rect m2 [expr {$x - 0.15}] [expr {$high + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via via2 $x $y 0.15
        dict lappend ends "$net g" $x
    }

    dict for {key xs} $ends {
        lassign $key net kind
        set y $track($net,$kind)
        set left [tcl::mathfunc::min {*}$xs]
        set right [dict get $trunk_x $net]
        if {$net eq $supply} {
            set left $ring_x
            via via1 $ring_x $y 0.15
            rect m2 [expr {$ring_x - 0.2}] [expr {$y - 0.2}] [expr {$ring_x + 0.2}] [expr {$y + 0.2}]
            via via2 $ring_x $y 0.15
        }
        rect m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.3}] [expr {$y + 0.2}]
        via via3 $right $y 0.15
        reach $net $y
    }

    set strips {}
    set gates {}
    return [list [expr {$bottom - [llength $source_tracks]}] [expr {$top + 0.3 + [llength $gate_tracks]}]]
}

# Tie ring of width tie: diffusion, a contact band 0.15 um inside it and
# Metal1 over all. Magic places the cuts on a fixed grid with no border, so
# the diffusion and Metal1 must enclose the band.
proc ring {diffusion contact x1 y1 x2 y2} {
    global tie
    set inset 0.15
    foreach {layer grow} [list $diffusion 0 $contact [expr {-$inset}] m1 0] {
        set a1 [expr {$x1 - $grow}]
        set b1 [expr {$y1 - $grow}]
        set a2 [expr {$x2 + $grow}]
        set b2 [expr {$y2 + $grow}]
        set band [expr {$tie + 2 * $grow}]
        rect $layer $a1 $b1 $a2 [expr {$b1 + $band}]
        rect $layer $a1 [expr {$b2 - $band}] $a2 $b2
        rect $layer $a1 $b1 [expr {$a1 + $band}] $b2
        rect $layer [expr {$a2 - $band}] $b1 $a2 $b2
    }
}

# tie strip across a ring, between two rows
proc tie_strip {diffusion contact y} {
    global ring_left ring_right tie
    set half [expr {$tie / 2.0}]
    rect $diffusion $ring_left [expr {$y - $half}] $ring_right [expr {$y + $half}]
    rect $contact [expr {$ring_left + 0.15}] [expr {$y - $half + 0.15}] \
        [expr {$ring_right - 0.15}] [expr {$y + $half - 0.15}]
    rect m1 $ring_left [expr {$y - $half}] $ring_right [expr {$y + $half}]
}

# centre of a row whose lowest source/drain track lies 1 um above the cursor
proc row_centre {kind cursor tracks w} {
    set bottom [expr {$cursor + 1.0 + $tracks}]
    return [expr {$bottom + $w / 2.0 + ($kind eq "nmos" ? 0.095 : 0.0)}]
}

# stacked cuts with 0.4 um pads on the metals between them
proc stack {x y cuts} {
    foreach cut $cuts {
        via $cut $x $y 0.15
    }
    foreach cut [lrange $cuts 0 end-1] {
        set metal [dict get {via1 m2 via2 m3 via3 m4} $cut]
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Metal5 track from x to a net's trunk
proc track5 {net y x} {
    global trunk_x
    set trunk [dict get $trunk_x $net]
    rect m5 [expr {min($x, $trunk - 0.3)}] [expr {$y - 0.25}] \
        [expr {max($x, $trunk + 0.3)}] [expr {$y + 0.25}]
    via via4 $trunk $y 0.2
    reach $net $y
}

# Terminals of a vertical resistor bar whose lower terminal is at (x, y).
# Each reaches its Metal5 track through an M2 stub and a via stack.
proc bar_wiring {x y l low high low_track} {
    set top [expr {$y + $l + 0.48}]
    set high_track [expr {$top + 1.5}]
    rect m2 [expr {$x - 0.15}] [expr {$low_track - 0.2}] [expr {$x + 0.15}] $y
    stack $x $low_track {via2 via3 via4}
    rect m2 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$high_track + 0.2}]
    stack $x $high_track {via2 via3 via4}
    track5 $low $low_track $x
    track5 $high $high_track $x
}

proc bar {generator name x y w l guard} {
    place sg13g2::$generator $name $x [expr {$y + $l / 2.0 + 0.24}] 0 \
        w $w l $l bar 0 guard $guard
}

# guard ring of a bar at x, lower terminal at y, down to a VSS Metal5 track
proc ring_to_vss {x y vss_track} {
    rect m1 [expr {$x - 1.44}] [expr {$vss_track - 0.3}] [expr {$x - 0.98}] [expr {$y - 0.5}]
    stack [expr {$x - 1.21}] $vss_track {via1 via2 via3 via4}
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
set ring_left  0.0
set ring_right 43.0
set tie        0.8
set supply_x   0.4
set trunk_nets {VSS ISERVO TAIL PTOP SG XL XO XZ INP INN VREF BRT BRB VDD}
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$ring_right + 3.0 + 1.5 * $index}]
    incr index
}
set passive_left [expr {[dict get $trunk_x VDD] + 4.5}]

load servo_draft

# ---------------------------------------------------------------------------
# NMOS mirror M1 M2 M3 M13
# ---------------------------------------------------------------------------
# 4/4 units in one row, the ISERVO diode M1 in the middle between the tail
# M2 and the top-source reference M3, dummy units at both ends.
set y [row_centre nmos $tie 5 4]
mos_row nmos $y 4.0 1.5 {
    {dn1 1 4 4 VSS    VSS VSS}
    {m13 1 4 4 SG     VSS ISERVO}
    {m2  1 4 4 TAIL   VSS ISERVO}
    {m1  1 4 4 ISERVO VSS ISERVO}
    {m3  1 4 4 PTOP   VSS ISERVO}
    {dn2 1 4 4 VSS    VSS VSS}
}
lassign [wire_row {SG TAIL ISERVO PTOP VSS} {ISERVO VSS} VSS $supply_x] low high
set cursor [expr {$high + 1.2}]
tie_strip hvpsd hvpsc $cursor
set cursor [expr {$cursor + $tie / 2.0}]

# ---------------------------------------------------------------------------
# error amplifier pair M6 M7 M8
# ---------------------------------------------------------------------------
# M8 is split into one unit at each end of the row with the sense halves M6
# and M7 between them, so the INP/INN side and the VREF side share one
# centroid. Dummies close both ends.
set y [row_centre nmos $cursor 4 4]
mos_row nmos $y 8.0 1.5 {
    {dn3 1 2 4 VSS VSS  VSS}
    {m8a 1 2 4 XO  TAIL VREF}
    {m6  1 2 4 XL  TAIL INP}
    {m7  1 2 4 XL  TAIL INN}
    {m8b 1 2 4 XO  TAIL VREF}
    {dn4 1 2 4 VSS VSS  VSS}
}
lassign [wire_row {XO XL TAIL VSS} {VREF INP INN VSS} VSS $supply_x] low high
set cursor [expr {$high + 1.2}]
tie_strip hvpsd hvpsc $cursor
set cursor [expr {$cursor + $tie / 2.0}]

# ---------------------------------------------------------------------------
# bottom sink M11 and follower M12
# ---------------------------------------------------------------------------
set y [row_centre nmos $cursor 4 10]
mos_row nmos $y 12.0 3.0 {
    {m11 1 1 10 BRB VSS SG}
    {m12 1 1 4  VDD SG  XO}
}
lassign [wire_row {BRB VDD SG VSS} {SG XO} VSS $supply_x] low high
set nmos_top [expr {$high + 1.2}]
ring hvpsd hvpsc $ring_left 0.0 $ring_right $nmos_top

# ---------------------------------------------------------------------------
# top source M4 M5
# ---------------------------------------------------------------------------
# The diode M4 sits between the two five-finger halves of M5.
set well_bottom [expr {$nmos_top + 2.0}]
set y [row_centre pmos [expr {$well_bottom + $tie}] 3 4]
mos_row pmos $y 2.0 1.5 {
    {dp1 1 2 4 VDD  VDD VDD}
    {m5a 5 2 4 BRT  VDD PTOP}
    {m4  1 2 4 PTOP VDD PTOP}
    {m5b 5 2 4 BRT  VDD PTOP}
    {dp2 1 2 4 VDD  VDD VDD}
}
lassign [wire_row {BRT PTOP VDD} {PTOP VDD} VDD $supply_x] low high
set cursor [expr {$high + 1.2}]
tie_strip hvnsd hvnsc $cursor
set cursor [expr {$cursor + $tie / 2.0}]

# ---------------------------------------------------------------------------
# amplifier load M9 M10
# ---------------------------------------------------------------------------
set y [row_centre pmos $cursor 3 4]
mos_row pmos $y 8.0 1.5 {
    {dp3 1 4 4 VDD VDD VDD}
    {m9  1 4 4 XL  VDD XL}
    {m10 1 4 4 XO  VDD XL}
    {dp4 1 4 4 VDD VDD VDD}
}
lassign [wire_row {XL XO VDD} {XL VDD} VDD $supply_x] low high
set well_top [expr {$high + 1.2}]
ring hvnsd hvnsc $ring_left $well_bottom $ring_right $well_top
rect nwell [expr {$ring_left - 0.62}] [expr {$well_bottom - 0.62}] \
    [expr {$ring_right + 0.62}] [expr {$well_top + 0.62}]

# ---------------------------------------------------------------------------
# Miller capacitor C1
# ---------------------------------------------------------------------------
# Square plate above the wells, held by its lower right corner. The top
# plate (BRB) leaves through a TopMetal1 tab and TopVia1, the bottom plate
# (XZ, to the nulling resistor) through a Metal5 tab, both on the right.
set miller_side 63.0
set miller_right $ring_right
set miller_bottom [expr {$well_top + 4.0}]
place sg13g2::cap_cmim c1 [expr {$miller_right - $miller_side / 2.0}] \
    [expr {$miller_bottom + $miller_side / 2.0}] 0 \
    w $miller_side l $miller_side lmax 80 wmax 80
set top_y [expr {$miller_bottom + 4.0}]
set bottom_y [expr {$miller_bottom + 10.0}]
rect m6 [expr {$miller_right - 2.0}] [expr {$top_y - 0.9}] [expr {$miller_right + 3.5}] [expr {$top_y + 0.9}]
rect m5 [expr {$miller_right + 1.7}] [expr {$top_y - 0.9}] [expr {$miller_right + 3.5}] [expr {$top_y + 0.9}]
via via5 [expr {$miller_right + 2.6}] $top_y 0.31
rect m5 $miller_right [expr {$bottom_y - 0.4}] [expr {$miller_right + 1.0}] [expr {$bottom_y + 0.4}]
track5 BRB $top_y [expr {$miller_right + 1.7}]
track5 XZ $bottom_y [expr {$miller_right + 1.0}]

# ---------------------------------------------------------------------------
# divider R1 R2, nulling resistor R3
# ---------------------------------------------------------------------------
# Straight bars right of the trunks, lower terminals on one line. The rhigh
# bars R1 and R2 are placed after the flattening (see the end), R3 (rppd)
# has its own guard ring.
set bar_bottom 2.0
set r1_x $passive_left
set r2_x [expr {$r1_x + 3.0}]
set r3_x [expr {$r2_x + 6.0}]
bar_wiring $r1_x $bar_bottom 95.18 VREF VDD -0.5
bar_wiring $r2_x $bar_bottom 137.5 VSS VREF -1.5
bar_wiring $r3_x $bar_bottom 38.7 XZ XO -2.5
bar rppd r3 $r3_x $bar_bottom 1 38.7 1
ring_to_vss $r3_x $bar_bottom -1.5
track5 VSS -1.5 [expr {$r3_x - 1.21}]

# ---------------------------------------------------------------------------
# VREF capacitor C2
# ---------------------------------------------------------------------------
set vref_side 36.0
set vref_left [expr {$r3_x + 4.5}]
set vref_bottom 0.0
place sg13g2::cap_cmim c2 [expr {$vref_left + $vref_side / 2.0}] \
    [expr {$vref_bottom + $vref_side / 2.0}] 0 \
    w $vref_side l $vref_side lmax 80 wmax 80
set top_y [expr {$vref_bottom + 8.0}]
set bottom_y [expr {$vref_bottom + 3.0}]
rect m6 [expr {$vref_left - 3.5}] [expr {$top_y - 0.9}] [expr {$vref_left + 2.0}] [expr {$top_y + 0.9}]
rect m5 [expr {$vref_left - 3.5}] [expr {$top_y - 0.9}] [expr {$vref_left - 1.7}] [expr {$top_y + 0.9}]
via via5 [expr {$vref_left - 2.6}] $top_y 0.31
rect m5 [expr {$vref_left - 1.0}] [expr {$bottom_y - 0.4}] $vref_left [expr {$bottom_y + 0.4}]
track5 VREF $top_y [expr {$vref_left - 3.5}]
track5 VSS $bottom_y [expr {$vref_left - 1.0}]

# ---------------------------------------------------------------------------
# trunks
# ---------------------------------------------------------------------------
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    rect m4 [expr {$x - 0.3}] [expr {[dict get $trunk_low $net] - 0.3}] \
        [expr {$x + 0.3}] [expr {[dict get $trunk_high $net] + 1.0}]
}

# ---------------------------------------------------------------------------
# flatten, labels, GDS
# ---------------------------------------------------------------------------
flatten -nolabels servo
load servo
cellname delete servo_draft

# The rhigh bars stay generator cells in Magic's GDS, because
# layout/resistor_marks.py finds rhigh by its cell name to add the nSD that
# Magic leaves out, and flattens the block after that. They have no guard
# ring, which would share their pSD.
bar rhigh r1 $r1_x $bar_bottom 1 95.18 0
bar rhigh r2 $r2_x $bar_bottom 1 137.5 0

# pins in the schematic's order at the trunks' upper ends, then inner nets
foreach {net port} {INP 1 INN 1 BRT 1 BRB 1 VREF 1 ISERVO 1 VDD 1 VSS 1
                    TAIL 0 PTOP 0 XL 0 XO 0 SG 0 XZ 0} {
    set x [dict get $trunk_x $net]
    set y [expr {[dict get $trunk_high $net] + 1.0}]
    label_net $net m4 [expr {$x - 0.3}] [expr {$y - 0.6}] [expr {$x + 0.3}] $y $port
}

gds write $output
quit -noprompt
