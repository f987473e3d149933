# ---------------------------------------------------------------------------
# bias.tcl   Magic layout of the bias mirror
# ---------------------------------------------------------------------------
# Run from the project root by layout/blocks.mk. Units are um.

drc off
random seed 1
set output build/layout/bias_magic.gds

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

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
set ring_left  0.0
set ring_right 58.0
set tie        0.8
set trunk_nets {VSS IBIAS PGATE IAMP ISERVO IPRE VDD}
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$ring_right + 3.0 + 1.5 * $index}]
    incr index
}

load bias_draft

# ---------------------------------------------------------------------------
# NMOS mirror M1 M2
# ---------------------------------------------------------------------------
# The IBIAS diode and its copy are one 4/4 unit each, side by side between
# dummy units tied to VSS.
set nmos_y 7.5
mos_row nmos $nmos_y 18.0 1.5 {
    {dn1 1 4 4 VSS   VSS VSS}
    {m1  1 4 4 IBIAS VSS IBIAS}
    {m2  1 4 4 PGATE VSS IBIAS}
    {dn2 1 4 4 VSS   VSS VSS}
}
lassign [wire_row {IBIAS PGATE VSS} {IBIAS VSS} VSS [expr {$ring_left + $tie / 2.0}]] low high
ring hvpsd hvpsc $ring_left 0.0 $ring_right [expr {$high + 1.2}]
set nmos_top [expr {$high + 1.2}]

# ---------------------------------------------------------------------------
# PMOS mirror M3 to M6
# ---------------------------------------------------------------------------
# Each 8/4 device is two 4/4 units placed in mirror order about the diode M3,
# D M4 M5 M6 M3 M3 M6 M5 M4 D, so that every output shares the diode's
# centroid. The end units are dummies tied to VDD.
set well_bottom [expr {$nmos_top + 2.0}]
set pmos_y [expr {$well_bottom + 8.0}]
mos_row pmos $pmos_y 1.5 0.9 {
    {dp1 1 4 4 VDD    VDD VDD}
    {m4a 1 4 4 IAMP   VDD PGATE}
    {m5a 1 4 4 ISERVO VDD PGATE}
    {m6a 1 4 4 IPRE   VDD PGATE}
    {m3a 1 4 4 PGATE  VDD PGATE}
    {m3b 1 4 4 PGATE  VDD PGATE}
    {m6b 1 4 4 IPRE   VDD PGATE}
    {m5b 1 4 4 ISERVO VDD PGATE}
    {m4b 1 4 4 IAMP   VDD PGATE}
    {dp2 1 4 4 VDD    VDD VDD}
}
lassign [wire_row {IAMP ISERVO IPRE PGATE VDD} {PGATE VDD} VDD [expr {$ring_left + $tie / 2.0}]] low high
set well_top [expr {$high + 1.2}]
ring hvnsd hvnsc $ring_left $well_bottom $ring_right $well_top
rect nwell [expr {$ring_left - 0.62}] [expr {$well_bottom - 0.62}] \
    [expr {$ring_right + 0.62}] [expr {$well_top + 0.62}]

# ---------------------------------------------------------------------------
# decoupling capacitor CB
# ---------------------------------------------------------------------------
# 37 um square right of the trunks. The top plate leaves through a TopMetal1
# tab and TopVia1, the bottom plate through a Metal5 tab, both on the left.
set cap_side 37.0
set cap_left [expr {[dict get $trunk_x VDD] + 6.0}]
set cap_bottom 0.0
place sg13g2::cap_cmim cb [expr {$cap_left + $cap_side / 2.0}] \
    [expr {$cap_bottom + $cap_side / 2.0}] 0 w $cap_side l $cap_side lmax 80 wmax 80
set top_y [expr {$cap_bottom + 8.0}]
set bottom_y [expr {$cap_bottom + 3.0}]
rect m6 [expr {$cap_left - 3.5}] [expr {$top_y - 0.9}] [expr {$cap_left + 2.0}] [expr {$top_y + 0.9}]
rect m5 [expr {$cap_left - 3.5}] [expr {$top_y - 0.9}] [expr {$cap_left - 1.7}] [expr {$top_y + 0.9}]
via via5 [expr {$cap_left - 2.6}] $top_y 0.31
rect m5 [expr {$cap_left - 1.0}] [expr {$bottom_y - 0.4}] $cap_left [expr {$bottom_y + 0.4}]

foreach {net y from} [list IBIAS $top_y [expr {$cap_left - 3.5}] VSS $bottom_y [expr {$cap_left - 1.0}]] {
    set x [dict get $trunk_x $net]
    rect m5 [expr {$x - 0.3}] [expr {$y - 0.25}] $from [expr {$y + 0.25}]
    via via4 $x $y 0.2
    reach $net $y
}

# ---------------------------------------------------------------------------
# trunks
# ---------------------------------------------------------------------------
set trunk_top [expr {$well_top + 2.0}]
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    rect m4 [expr {$x - 0.3}] [expr {[dict get $trunk_low $net] - 0.3}] [expr {$x + 0.3}] $trunk_top
}

# ---------------------------------------------------------------------------
# flatten, labels, GDS
# ---------------------------------------------------------------------------
flatten -nolabels bias
load bias
cellname delete bias_draft

# pins in the schematic's order at the trunks' upper ends, then the inner net
foreach {net port} {IBIAS 1 IAMP 1 ISERVO 1 IPRE 1 VDD 1 VSS 1 PGATE 0} {
    set x [dict get $trunk_x $net]
    label_net $net m4 [expr {$x - 0.3}] [expr {$trunk_top - 1.0}] [expr {$x + 0.3}] $trunk_top $port
}

gds write $output
quit -noprompt
