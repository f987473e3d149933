# ---------------------------------------------------------------------------
# amp.tcl   Magic layout of the amp cell
# ---------------------------------------------------------------------------
drc off
units microns
load amp -silent

# Everything is drawn 1 mm off the origin and moved back before writing,
# because the kit's generators only draw at the origin (see place).
set output build/layout/amp_magic.gds
set origin 1000.0

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global origin
    box values [snap [expr {$x1 + $origin}]] [snap [expr {$y1 + $origin}]] \
        [snap [expr {$x2 + $origin}]] [snap [expr {$y2 + $origin}]]
    paint $layer
}

# one cut with square pads on both metals
proc via {cut x y} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}} $cut]
    if {$cut eq "via5"} {
        set half 0.31
        set pad 0.9
    } else {
        set half 0.1
        set pad 0.25
    }
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y cuts} {
    foreach cut $cuts {
        via $cut $x $y
    }
}

# The generator paints flat into the cell at the origin, so the new device
# is the only paint there and is moved to (x, y) as a selection.
proc place {generator parameters x y} {
    global origin
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    box values -300 -300 300 300
    select area
    box values 0 0 0 0
    move to [snap [expr {$x + $origin}]] [snap [expr {$y + $origin}]]
    select clear
}

# ---------------------------------------------------------------------------
# transistors and their row wiring
# ---------------------------------------------------------------------------
# A device is nf fingers of width w. Even strips are drains and odd strips
# sources, counted from the left. With the gate contacts on top only, the
# generator shifts the diffusion down by 0.095 um.
set strips {}
set gates  {}

proc mos {kind l w nf x y drain source gate} {
    global strips gates
    place sg13_hv_$kind [list w $w l $l nf $nf guard 0 doports 0 topc 1 botc 0] $x $y
    set pitch [expr {$l + 0.38}]
    set bottom [expr {$y - $w / 2.0 - 0.095}]
    set top    [expr {$y + $w / 2.0 - 0.095}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        lappend strips [list [expr {$x + ($k - $nf / 2.0) * $pitch}] $bottom $net]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [list [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] $top $gate]
    }
    return [expr {$nf * $pitch + 0.3}]
}

# place devices left to right from x with a gap between diffusions
proc mos_row {kind l w y x gap devices} {
    foreach device $devices {
        lassign $device nf drain source gate
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        mos $kind $l $w $nf [expr {$x + $width / 2.0}] $y $drain $source $gate
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

set trunk_x   [dict create]
set trunk_low [dict create]
set trunk_top [dict create]

proc trunk_touch {net y} {
    global trunk_low trunk_top
    if {![dict exists $trunk_low $net] || $y < [dict get $trunk_low $net]} {
        dict set trunk_low $net $y
    }
    if {![dict exists $trunk_top $net] || $y > [dict get $trunk_top $net]} {
        dict set trunk_top $net $y
    }
}

# Source and drain tracks run below the row, gate tracks above it. Each
# strip or gate gets a metal2 stub to its own track, and each track runs
# right to its net's trunk. VSS tracks also run left to the guard ring.
proc wire_row {source_tracks gate_tracks} {
    global strips gates trunk_x ring_left
    set bottom 1e9
    set top -1e9
    foreach strip $strips { set bottom [expr {min($bottom, [lindex $strip 1])}] }
    foreach gate $gates { set top [expr {max($top, [lindex $gate 1])}] }
    set reach [dict create]

    set index 0
    foreach net $source_tracks {
        set track($net,sd) [expr {$bottom - 1.0 - $index}]
        incr index
    }
    set index 0
    foreach net $gate_tracks {
        set track($net,g) [expr {$top + 1.2 + $index}]
        incr index
    }

    foreach strip $strips {
        lassign $strip x low net
        set y $track($net,sd)
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$low + 0.2}]
        via via2 $x $y
        dict lappend reach "$net sd" $x
    }
    foreach gate $gates {
        lassign $gate x high net
        set y $track($net,g)
        rect m2 [expr {$x - 0.15}] [expr {$high + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via via2 $x $y
        dict lappend reach "$net g" $x
    }

    dict for {key xs} $reach {
        lassign $key net kind
        set y $track($net,$kind)
        set left  [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {$net eq "VSS"} {
            set left $ring_left
            stack $ring_left $y {via1 via2}
        }
        if {[dict exists $trunk_x $net]} {
            set right [expr {max($right, [dict get $trunk_x $net])}]
            via via3 [dict get $trunk_x $net] $y
            trunk_touch $net $y
        }
        rect m3 [expr {$left - 0.35}] [expr {$y - 0.2}] [expr {$right + 0.35}] [expr {$y + 0.2}]
    }

    set strips {}
    set gates {}
    return [list [expr {$bottom - 1.0 - [llength $source_tracks]}] [expr {$top + 1.2 + [llength $gate_tracks]}]]
}

# The kit draws tap diffusion 0.3 um wide, whose thick-oxide cover is then
# under TGO.f, so every tap line is widened to 0.6 um after it is drawn.
proc widen {diffusion x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $diffusion [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $diffusion [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    }
}

proc ring {diffusion x1 y1 x2 y2} {
    global origin
    box values [snap [expr {$x1 + $origin}]] [snap [expr {$y1 + $origin}]] \
        [snap [expr {$x2 + $origin}]] [snap [expr {$y2 + $origin}]]
    if {$diffusion eq "hvpsd"} {
        sg13g2::hvsubconn_guard_draw
    } else {
        sg13g2::hvnwell_draw
    }
    widen $diffusion $x1 $y1 $x2 $y1
    widen $diffusion $x1 $y2 $x2 $y2
    widen $diffusion $x1 $y1 $x1 $y2
    widen $diffusion $x2 $y1 $x2 $y2
}

# p+ tie strip across the transistor rows, joined to the guard ring
proc tie {y} {
    global ring_left device_right origin
    box values [snap [expr {$ring_left + $origin}]] [snap [expr {$y - 0.08 + $origin}]] \
        [snap [expr {$device_right + $origin}]] [snap [expr {$y + 0.08 + $origin}]]
    sg13g2::hvsubconn_draw
    widen hvpsd $ring_left $y $device_right $y
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
set ring_left    -3.0
set device_right 88.0
set centre       45.0
set channel_left 92.0
set trunk_pitch  2.5

set trunk_nets {VSS IBN TAIL1 TAIL2 SC1 SC2 OUTP OUTN XP XN VC DR INP INN TAPP TAPN CMS VREF VDD FBP FBN}
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$channel_left + 0.5 + $index * $trunk_pitch}]
    incr index
}
set passive_left [expr {$channel_left + [llength $trunk_nets] * $trunk_pitch + 3.0}]

# ---------------------------------------------------------------------------
# output sinks MN1 MN2
# ---------------------------------------------------------------------------
# Mirror units of w 5 um and l 2 um, the same finger as the bias and tails,
# so every mirror ratio is a finger count. Both sinks share one row.
set cursor 0.0
set y [expr {$cursor + 3.0 + 2.5 + 0.095}]
set width [expr {12 * 2.38 + 0.3}]
mos_row nmos 2 5 $y [expr {$centre - $width - 1.0}] 2.0 {
    {12 OUTP VSS IBN}
    {12 OUTN VSS IBN}
}
lassign [wire_row {OUTP OUTN VSS} {IBN}] low cursor
tie [expr {$cursor + 0.8}]
set cursor [expr {$cursor + 1.6}]

# ---------------------------------------------------------------------------
# bias diode, tails MT1 MT2, CMFB tails MTC1 MTC2
# ---------------------------------------------------------------------------
# The diode MB sits in the middle so that both tails and both CMFB tails
# see it from equal distances.
set width [expr {25 * 2.38 + 5 * 0.3 + 4 * 1.5}]
set y [expr {$cursor + 6.0 + 2.5 + 0.095}]
mos_row nmos 2 5 $y [expr {$centre - $width / 2.0}] 1.5 {
    {8 TAIL1 VSS IBN}
    {4 SC1   VSS IBN}
    {1 IBN   VSS IBN}
    {4 SC2   VSS IBN}
    {8 TAIL2 VSS IBN}
}
lassign [wire_row {TAIL1 SC1 IBN SC2 TAIL2 VSS} {IBN}] low cursor
tie [expr {$cursor + 0.8}]
set cursor [expr {$cursor + 1.6}]

# ---------------------------------------------------------------------------
# input pairs XM1 to XM4
# ---------------------------------------------------------------------------
# One common-centroid array: every device is six units of two 20 um fingers,
# two in each of three rows, and every row is mirrored about the centre, so
# each centroid is the array's centre. A dummy unit at each row end gives the
# outer active units the same surroundings as the inner ones.
set units {
    A {XP TAIL1 INP}
    B {XN TAIL1 INN}
    C {XP TAIL2 TAPN}
    D {XN TAIL2 TAPP}
    X {VSS VSS VSS}
}
set unit_pitch 7.0
set orders {XABCDDCBAX XCDABBADCX XABCDDCBAX}
foreach order $orders {
    set y [expr {$cursor + 5.0 + 10.0 + 0.095}]
    set x [expr {$centre - 4.5 * $unit_pitch}]
    foreach letter [split $order ""] {
        lassign [dict get $units $letter] drain source gate
        mos nmos 2.5 20 2 $x $y $drain $source $gate
        set x [expr {$x + $unit_pitch}]
    }
    lassign [wire_row {XP XN TAIL1 TAIL2 VSS} {INP INN TAPN TAPP VSS}] low cursor
    tie [expr {$cursor + 0.8}]
    set cursor [expr {$cursor + 1.6}]
}

# ---------------------------------------------------------------------------
# CMFB pair XMC1 XMC2
# ---------------------------------------------------------------------------
# Both halves side by side at the same height, so that the pair matches and
# the output common mode settles close to VREF.
set y [expr {$cursor + 4.0 + 5.0 + 0.095}]
set width [expr {2 * (2 * 2.38 + 0.3) + 2.0}]
mos_row nmos 2 10 $y [expr {$centre - $width / 2.0}] 2.0 {
    {2 VC SC1 CMS}
    {2 DR SC2 VREF}
}
lassign [wire_row {VC DR SC1 SC2} {CMS VREF}] low cursor

# ---------------------------------------------------------------------------
# loads XML1 XML2, CMFB diodes XMCD XMCR, output devices XMP1 XMP2
# ---------------------------------------------------------------------------
# One well, mirrored about the centre: each load beside its own output
# device, the CMFB diode pair in the middle.
set cursor [expr {$cursor + 4.0}]
set y [expr {$cursor + 8.0 + 10.0 + 0.095}]
set width [expr {8 * 1.38 + 24 * 2.38 + 6 * 0.3 + 5 * 2.0}]
set well_left  [expr {$centre - $width / 2.0 - 2.0}]
set well_right [expr {$centre + $width / 2.0 + 2.0}]
mos_row pmos 1 20 $y [expr {$centre - $width / 2.0}] 2.0 {
    {4 OUTP VDD XP}
}
mos_row pmos 2 20 $y [expr {$centre - $width / 2.0 + 4 * 1.38 + 0.3 + 2.0}] 2.0 {
    {8 XP VDD VC}
    {4 VC VDD VC}
    {4 DR VDD DR}
    {8 XN VDD VC}
}
mos_row pmos 1 20 $y [expr {$centre + $width / 2.0 - 4 * 1.38 - 0.3}] 2.0 {
    {4 OUTN VDD XN}
}

# The well's n+ ring is tied to VDD where the source stubs cross its lower
# side.
set well_low  [expr {$y - 10.0 - 0.095 - 1.5}]
set well_high [expr {$y + 10.0 - 0.095 + 2.0}]
foreach strip $strips {
    lassign $strip x low net
    if {$net eq "VDD"} {
        via via1 $x $well_low
    }
}
lassign [wire_row {OUTP XP VC DR XN OUTN VDD} {XP VC DR XN}] low cursor
ring hvnsd $well_left $well_low $well_right $well_high
rect nwell [expr {$well_left - 1.0}] [expr {$well_low - 1.0}] [expr {$well_right + 1.0}] [expr {$well_high + 1.0}]
set transistor_top [expr {$cursor + 1.0}]

# ---------------------------------------------------------------------------
# passive devices
# ---------------------------------------------------------------------------
# Resistors are vertical bars on a 4 um pitch with their upper terminals on
# one line. A terminal reaches its metal5 track through a metal2 stub and a
# via stack; tracks of shared nets run left to the trunks.
set bar_pitch 4.0
set top_terminal [expr {$transistor_top - 12.0}]

proc bar_x {index} {
    global passive_left bar_pitch
    return [expr {$passive_left + $index * $bar_pitch}]
}

# rppd of length l whose upper terminal is at top_terminal
proc resistor {index w l} {
    global top_terminal
    place rppd [list w $w l $l guard 0 bar 0 doports 0] [bar_x $index] \
        [expr {$top_terminal - $l / 2.0 - 0.24}]
    return [expr {$top_terminal - $l - 0.48}]
}

# poly bar without contacts or salicide block, for equal surroundings
proc dummy_bar {index w l} {
    global top_terminal
    set x [bar_x $index]
    rect poly [expr {$x - $w / 2.0}] [expr {$top_terminal - $l - 0.48}] \
        [expr {$x + $w / 2.0}] $top_terminal
}

proc terminal {x y track} {
    if {$track > $y} {
        rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$track + 0.25}]
    } else {
        rect m2 [expr {$x - 0.15}] [expr {$track - 0.25}] [expr {$x + 0.15}] $y
    }
    stack $x $track {via2 via3 via4}
}

# metal5 track through the given x positions, on to the net's trunk if any
proc track {net y xs} {
    global trunk_x
    set left  [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunk_x $net]} {
        set left [expr {min($left, [dict get $trunk_x $net])}]
        via via4 [dict get $trunk_x $net] $y
        trunk_touch $net $y
    }
    rect m5 [expr {$left - 0.35}] [expr {$y - 0.25}] [expr {$right + 0.35}] [expr {$y + 0.25}]
}

proc upper {index} {
    global top_terminal
    return [expr {$top_terminal + 1.5 + $index * 1.2}]
}

# ---------------------------------------------------------------------------
# feedback divider XRF1 to XRF8, XRG1 XRG2
# ---------------------------------------------------------------------------
# The eight Rf segments are interleaved as P N N P P N N P, so both halves
# share one centroid and see the same poly gradient. Every segment turns at
# alternate ends, so each inner node is one short track. Rg sits apart, at
# its own length, between dummy bars.
set segments {
    1 {RF1 FBP  F1}
    2 {RF5 TAPN F5}
    3 {RF6 F6   F5}
    4 {RF2 F2   F1}
    5 {RF3 F2   F3}
    6 {RF7 F6   F7}
    7 {RF8 FBN  F7}
    8 {RF4 TAPP F3}
}
dummy_bar 0 2 117
dummy_bar 9 2 117
set upper_track {F2 0 F6 1 TAPP 2 TAPN 3 FBP 4 FBN 5 OUTP 6 OUTN 7 SC1 8}
set lower_track {F1 0 F3 1 F5 2 F7 3}
set reach [dict create]
dict for {index segment} $segments {
    lassign $segment name high low
    set bottom [resistor $index 2 117]
    set x [bar_x $index]
    terminal $x $top_terminal [upper [dict get $upper_track $high]]
    terminal $x $bottom [expr {$bottom - 1.5 - [dict get $lower_track $low] * 1.2}]
    dict lappend reach "$high [upper [dict get $upper_track $high]]" $x
    dict lappend reach "$low [expr {$bottom - 1.5 - [dict get $lower_track $low] * 1.2}]" $x
}

set rg_bottom [resistor 10 2 23]
resistor 11 2 23
dummy_bar 12 2 23
set cms_track [expr {$rg_bottom - 1.5}]
terminal [bar_x 10] $top_terminal [upper 2]
terminal [bar_x 11] $top_terminal [upper 3]
terminal [bar_x 10] $rg_bottom $cms_track
terminal [bar_x 11] $rg_bottom $cms_track
dict lappend reach "TAPP [upper 2]" [bar_x 10]
dict lappend reach "TAPN [upper 3]" [bar_x 11]
dict lappend reach "CMS $cms_track" [bar_x 10] [bar_x 11]

# ---------------------------------------------------------------------------
# nulling resistors XRZ1 XRZ2, CMFB degeneration XRS
# ---------------------------------------------------------------------------
# RS is one straight bar, so its extracted length is the drawn one.
set rz_bottom [resistor 13 2 15.5]
resistor 14 2 15.5
set rs_bottom [resistor 15 1 154]
terminal [bar_x 13] $top_terminal [upper 6]
terminal [bar_x 14] $top_terminal [upper 7]
terminal [bar_x 15] $top_terminal [upper 8]
set sc2_track [expr {$rs_bottom - 1.5}]
terminal [bar_x 15] $rs_bottom $sc2_track
dict lappend reach "OUTP [upper 6]" [bar_x 13]
dict lappend reach "OUTN [upper 7]" [bar_x 14]
dict lappend reach "SC1 [upper 8]" [bar_x 15]
dict lappend reach "SC2 $sc2_track" [bar_x 15]

# ---------------------------------------------------------------------------
# Miller capacitors XCC1 XCC2, CMFB capacitor XCS
# ---------------------------------------------------------------------------
# A column right of the resistors. The top plate leaves through a TopMetal1
# tab and a TopVia1 to metal5; the bottom plate runs on in metal5 to its
# trunk.
set cap_x [expr {[bar_x 15] + 6.0 + 17.45}]

proc mim {side y top_net bottom_net} {
    global cap_x
    place cap_cmim [list w $side l $side doports 0] $cap_x $y
    set edge [expr {$cap_x - $side / 2.0}]
    set top_y    [expr {$y + $side / 4.0}]
    set bottom_y [expr {$y - $side / 4.0}]
    rect m6 [expr {$edge - 3.5}] [expr {$top_y - 0.9}] [expr {$edge + 2.0}] [expr {$top_y + 0.9}]
    via via5 [expr {$edge - 2.6}] $top_y
    rect m5 [expr {$edge - 1.0}] [expr {$bottom_y - 0.4}] [expr {$edge + 1.0}] [expr {$bottom_y + 0.4}]
    return [list $top_y $bottom_y [expr {$edge - 2.6}] [expr {$edge - 0.6}]]
}

lassign [mim 33.7 [expr {$top_terminal - 27.0}] ZP XP] zp_y xp_y zp_x xp_x
lassign [mim 33.7 [expr {$top_terminal - 65.0}] ZN XN] zn_y xn_y zn_x xn_x
lassign [mim 28.3 [expr {$top_terminal - 100.2}] SC1 SC2] sc1_y sc2_y sc1_x sc2_x
terminal [bar_x 13] $rz_bottom $zp_y
terminal [bar_x 14] $rz_bottom $zn_y
dict lappend reach "ZP $zp_y" [bar_x 13] $zp_x
dict lappend reach "ZN $zn_y" [bar_x 14] $zn_x
dict lappend reach "XP $xp_y" $xp_x
dict lappend reach "XN $xn_y" $xn_x
dict lappend reach "SC1 $sc1_y" $sc1_x
dict lappend reach "SC2 $sc2_y" $sc2_x

dict for {key xs} $reach {
    lassign $key net y
    track $net $y $xs
}

# ---------------------------------------------------------------------------
# trunks, guard ring, ports
# ---------------------------------------------------------------------------
dict for {net x} $trunk_x {
    if {[dict exists $trunk_low $net]} {
        rect m4 [expr {$x - 0.5}] [expr {[dict get $trunk_low $net] - 0.4}] \
            [expr {$x + 0.5}] [expr {[dict get $trunk_top $net] + 0.4}]
    }
}

# The VSS trunk drops to the lower side of the ring, which every tie strip
# and every VSS track already joins.
set ring_bottom -1.5
set ring_top [expr {max($transistor_top, [upper 8] + 1.5)}]
set ring_right [expr {$cap_x + 20.0}]
rect m4 [expr {[dict get $trunk_x VSS] - 0.5}] $ring_bottom \
    [expr {[dict get $trunk_x VSS] + 0.5}] [dict get $trunk_low VSS]
stack [dict get $trunk_x VSS] $ring_bottom {via1 via2 via3}
ring hvpsd $ring_left $ring_bottom $ring_right $ring_top

foreach port {INP INN OUTP OUTN FBP FBN VREF IBN VDD VSS} {
    set x [dict get $trunk_x $port]
    set y [dict get $trunk_top $port]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    box values [snap [expr {$x - 0.5 + $origin}]] [snap [expr {$y - 0.4 + $origin}]] \
        [snap [expr {$x + 0.5 + $origin}]] [snap [expr {$y + 0.4 + $origin}]]
    label $port c m4
}

# ---------------------------------------------------------------------------
# write
# ---------------------------------------------------------------------------
# The capacitor generator leaves a fixed bounding box on the cell; drop it so
# the boundary is the drawn one.
property FIXED_BBOX ""
box values 0 0 [expr {3 * $origin}] [expr {3 * $origin}]
select area
box values $origin $origin $origin $origin
move to 0 0
select clear
file mkdir [file dirname $output]
gds write $output
quit -noprompt
