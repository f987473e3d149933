# ---------------------------------------------------------------------------
# chopper_in.tcl   Magic layout of the input modulator
# ---------------------------------------------------------------------------
# Run from the project root by layout/blocks.mk. Devices come from the
# kit's generators and are flattened into chopper_in, wires are painted.
# Units are um, the block's axis is x = 0: AP is built on the left, AN on
# the right, each device mirrored across.

drc off
random seed 1
set output build/layout/chopper_in_magic.gds

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
source layout/paint.tcl

# M3 label in the last 1 um of a track at the left (-1) or right (1) edge
proc edge_label {name side y {port 1}} {
    global edge
    set outer [expr {$side * $edge}]
    set inner [expr {$outer - $side}]
    label_net $name m3 [expr {min($outer, $inner)}] [expr {$y - 0.3}] \
        [expr {max($outer, $inner)}] [expr {$y + 0.3}] $port
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
# finger pitch of a 0.45 um sg13_hv gate with one contact column
set pitch 0.83
set width 5

# NMOS row at y = 0, PMOS row (two rows of fingers) at y = 20
set prow 20.0

# Middle channel, one M3 track per net, given as centre and half width.
# MIP and MIN carry the signal current along the block, so they are wide.
array set track {MIP 4.85 MIN 7.35 M 9.7 MB 10.7 CAL 11.7 CALB 12.7}
array set track_half {MIP 1.1 MIN 1.1 M 0.3 MB 0.3 CAL 0.3 CALB 0.3}

# VSS shields in the middle channel, given as centre and half width. The
# upper one keeps M, the nearest clock track, from coupling more into MIN
# than into MIP. The lower one gives MIP the same neighbour, so that the
# two nodes load alike.
set shields {8.9 0.2  3.3 0.2}

# outer channels: the second terminal of every gate, then the BP bus
set bottom_track -5.4
set top_track 29.0
set outer_half 1.0
set bus_track -12.5
set edge 45.0

# VSS risers on M4 at both sides, inside the edge
set vss_riser 44.0

# M2 width of the source/drain stripes, each with a column of via2 cuts at
# its track
set stripe 0.48

# Each transmission gate is one column, its PMOS with the same fingers in
# two rows (twice the NMOS width). Columns: name, fingers, diffusion edge
# nearer the axis, NMOS gate, PMOS gate, inner net, outer net.
set columns {
    7 4  1.0  CAL  CALB MIP RC1
    1 8  6.62 M    MB   MIP AP
    4 8  15.56 MB  M    MIN AP
    5 16 24.5 CALB CAL  MIP BP
    8 4  1.0  CAL  CALB MIN RC2
    2 8  6.62 M    MB   MIN AN
    3 8  15.56 MB  M    MIP AN
    6 16 24.5 CALB CAL  MIN BN
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
load chopper_in_draft

# Modulator gates: 40/0.45 um NMOS, 2 Ron under 300 Ohm at the slow corner.
# They sit nearest the axis after the CAL switches, MN1/MN2 and MN4/MN3 as
# mirror pairs, so AP and AN see the same injection from M and MB.
# Static switches MN5/MN6 (80 um) are outermost, next to the BP and BN pins.
# CAL switches MN7/MN8 (20 um) straddle the axis beside R_cal.
set index 0
foreach {name fingers inner ngate pgate near far} $columns {
    set side [expr {$index < 4 ? -1 : 1}]
    incr index
    set span [expr {$fingers * $pitch + 0.3}]
    set centre [expr {$side * ($inner + $span / 2.0)}]
    place sg13g2::sg13_hv_nmos mn$name $centre 0 0 \
        w $width l 0.45 nf $fingers m 1 guard 0 viagate 0
    place sg13g2::sg13_hv_pmos mp$name $centre $prow 0 \
        w $width l 0.45 nf $fingers m 2 guard 0 viagate 0
    set column($name) [list $side $centre $fingers $ngate $pgate $near $far]
}

# R_cal: both 2/38.8 um rppd in their own rings, mirrored about the axis
# with the RC ends inward, so the pair matches and each is next to its CAL
# switch.
place sg13g2::rppd r1 -22.45 -9.0 90 w 2 l 38.8 bar 0 guard 1
place sg13g2::rppd r2 22.45 -9.0 270 w 2 l 38.8 bar 0 guard 1

# Input capacitors 25.8 x 25.8 um, one each side. The 4.7 um pilot C1 on AP
# and its static twin C2 on AN sit between them, mirrored, so both inputs
# carry the same capacitance.
place sg13g2::cap_cmim c3 -31.5 48.5 0 w 25.8 l 25.8
place sg13g2::cap_cmim c4 31.5 48.5 0 w 25.8 l 25.8
place sg13g2::cap_cmim c1 -5.0 55.0 0 w 4.7 l 4.7
place sg13g2::cap_cmim c2 5.0 55.0 0 w 4.7 l 4.7

# ---------------------------------------------------------------------------
# transmission gate wiring
# ---------------------------------------------------------------------------
# Even source/drain stripes carry MIP or MIN into the middle channel, odd
# stripes carry the outer net to the bottom (NMOS) and top (PMOS) channels.
# Gate fingers join in M1 and leave on M2 straps: NMOS straps on the outer
# side of a column, PMOS straps on the inner side, so the two never share x.
foreach name {7 1 4 5 8 2 3 6} {
    lassign $column($name) side centre fingers ngate pgate near far
    set half [expr {$fingers * $pitch / 2.0}]
    set low [expr {$centre - $half - 0.15}]
    set high [expr {$centre + $half + 0.15}]

    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$centre - $half + $k * $pitch}]
        set x1 [expr {$x - $stripe / 2.0}]
        set x2 [expr {$x + $stripe / 2.0}]
        if {$k % 2 == 0} {
            set y $track($near)
            set cut [expr {$track_half($near) - 0.1}]
            rect m2 $x1 -2.47 $x2 [expr {$prow + 5.43}]
            rect via2 $x1 [expr {$y - $cut}] $x2 [expr {$y + $cut}]
        } else {
            set cut [expr {$outer_half - 0.1}]
            rect m2 $x1 [expr {$bottom_track - $outer_half}] $x2 2.47
            rect via2 $x1 [expr {$bottom_track - $cut}] $x2 [expr {$bottom_track + $cut}]
            rect m2 $x1 [expr {$prow - 5.43}] $x2 [expr {$top_track + $outer_half}]
            rect via2 $x1 [expr {$top_track - $cut}] $x2 [expr {$top_track + $cut}]
        }
    }

    # gate bars over the poly contacts
    set first [expr {$centre - $half + 0.5 * $pitch - 0.205}]
    set last [expr {$centre + $half - 0.5 * $pitch + 0.205}]
    if {$side < 0} {
        set nstrap [expr {$low - 0.6}]
        set pstrap [expr {$high + 0.6}]
    } else {
        set nstrap [expr {$high + 0.6}]
        set pstrap [expr {$low - 0.6}]
    }
    foreach y {-2.72 2.72} {
        rect m1 [expr {min($nstrap - 0.15, $first)}] [expr {$y - 0.1}] \
                [expr {max($nstrap + 0.15, $last)}] [expr {$y + 0.1}]
    }
    foreach {y half_height} [list [expr {$prow - 5.68}] 0.1 $prow 0.34 [expr {$prow + 5.68}] 0.1] {
        rect m1 [expr {min($pstrap - 0.15, $first)}] [expr {$y - $half_height}] \
                [expr {max($pstrap + 0.15, $last)}] [expr {$y + $half_height}]
    }

    # gate straps into the middle channel
    rect m1 [expr {$nstrap - 0.15}] -2.82 [expr {$nstrap + 0.15}] 2.82
    rect via1 [expr {$nstrap - 0.15}] 2.52 [expr {$nstrap + 0.15}] 2.82
    rect m2 [expr {$nstrap - 0.15}] 2.52 [expr {$nstrap + 0.15}] [expr {$track($ngate) + $track_half($ngate)}]
    via via2 $nstrap $track($ngate) 0.15
    rect m1 [expr {$pstrap - 0.15}] [expr {$prow - 5.78}] [expr {$pstrap + 0.15}] [expr {$prow + 5.78}]
    rect via1 [expr {$pstrap - 0.15}] [expr {$prow - 5.78}] [expr {$pstrap + 0.15}] [expr {$prow - 5.48}]
    rect m2 [expr {$pstrap - 0.15}] [expr {$track($pgate) - $track_half($pgate)}] [expr {$pstrap + 0.15}] [expr {$prow - 5.48}]
    via via2 $pstrap $track($pgate) 0.15
}

# middle channel tracks run the full width for the pins at both edges
foreach net {MIP MIN M MB CAL CALB} {
    rect m3 -$edge [expr {$track($net) - $track_half($net)}] $edge [expr {$track($net) + $track_half($net)}]
}

# shields run the full width and reach VSS on the risers
foreach {y half} $shields {
    rect m3 -$edge [expr {$y - $half}] $edge [expr {$y + $half}]
    foreach x [list -$vss_riser $vss_riser] {
        via via3 $x $y $half
    }
}

# outer channel segments, one per outer net
foreach {net x1 x2} {RC1 -4.62 -1.0  AP -22.5 -6.62  BP -38.08 -24.5
                     RC2 1.0 4.62    AN 6.62 22.5    BN 24.5 38.08} {
    rect m3 $x1 [expr {$top_track - $outer_half}] $x2 [expr {$top_track + $outer_half}]
    if {$net == "BP"} {set x1 -$edge}
    if {$net == "BN"} {set x2 $edge}
    rect m3 $x1 [expr {$bottom_track - $outer_half}] $x2 [expr {$bottom_track + $outer_half}]
}

# M4 risers join each outer net's NMOS and PMOS halves. The NMOS half's
# current passes through them, so AP and AN, on the modulator's signal path,
# get 4 um and the others 1.6 um.
foreach {net x half} {RC1 -2.81 0.8  AP -14.56 2.0  BP -27.69 0.8
                      RC2 2.81 0.8   AN 14.56 2.0   BN 27.69 0.8} {
    set y1 [expr {$bottom_track - $outer_half}]
    if {$net == "BP"} {set y1 [expr {$bus_track - 0.5}]}
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$top_track + $outer_half}]
    foreach y [list $bottom_track $top_track] {
        rect via3 [expr {$x - $half}] [expr {$y - 0.8}] [expr {$x + $half}] [expr {$y + 0.8}]
    }
}

# ---------------------------------------------------------------------------
# R_cal terminals
# ---------------------------------------------------------------------------
# RC ends inward at x = +-2.81 under the CAL switches. The BP ends, outward
# at x = +-42.09, lie beyond the MN5 and MN6 columns, so the bus below the
# resistors carries them to the BP riser at x = -27.69. Vias are staggered,
# never stacked.
foreach x {-2.81 2.81 -42.09 42.09} {
    rect via1 [expr {$x - 0.145}] -9.8 [expr {$x + 0.145}] -8.2
    if {abs($x) < 5} {
        rect m2 [expr {$x - 0.3}] -9.8 [expr {$x + 0.3}] -7.0
        rect via2 [expr {$x - 0.3}] -7.6 [expr {$x + 0.3}] -7.0
        rect m3 [expr {$x - 0.3}] -7.6 [expr {$x + 0.3}] [expr {$bottom_track}]
    } else {
        rect m2 [expr {$x - 0.3}] -11.0 [expr {$x + 0.3}] -8.2
        rect via2 [expr {$x - 0.3}] -11.0 [expr {$x + 0.3}] -10.4
        rect m3 [expr {$x - 0.3}] $bus_track [expr {$x + 0.3}] -10.4
    }
}
rect m3 -42.59 [expr {$bus_track - 0.5}] 42.59 [expr {$bus_track + 0.5}]
via via3 -27.69 $bus_track

# ---------------------------------------------------------------------------
# substrate ties and wells
# ---------------------------------------------------------------------------
# One p+ ring around the NMOS row and one n+ ring in the PMOS well, 1 um
# outside the devices. Each rppd keeps the ring its generator draws.
proc ring {type x1 y1 x2 y2 width} {
    rect $type $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $type $x1 [expr {$y2 - $width}] $x2 $y2
    rect $type $x1 $y1 [expr {$x1 + $width}] $y2
    rect $type [expr {$x2 - $width}] $y1 $x2 $y2
}
ring hvpsc -40.3 -4.4 40.3 4.4 0.5
rect nwell -40.92 [expr {$prow - 7.95}] 40.92 [expr {$prow + 7.95}]
ring hvnsc -40.3 [expr {$prow - 7.33}] 40.3 [expr {$prow + 7.33}] 0.5

# R_cal rings to the NMOS ring
rect m1 -22.95 -7.5 -21.95 -4.2
rect m1 21.95 -7.5 22.95 -4.2

# ---------------------------------------------------------------------------
# capacitors
# ---------------------------------------------------------------------------
# AP and AN rise from the top channel to TopMetal1 under the plates' inner edge
foreach x {-20.0 20.0} {
    via via3 $x $top_track
    rect m4 [expr {$x - 0.3}] [expr {$top_track - 0.3}] [expr {$x + 0.3}] 31.3
    rect via4 [expr {$x - 0.3}] 30.7 [expr {$x + 0.3}] 31.3
    rect m5 [expr {$x - 1.0}] 30.7 [expr {$x + 1.0}] 34.0
    rect via5 [expr {$x - 0.6}] 32.4 [expr {$x + 0.6}] 33.6
    rect m6 [expr {$x - 1.2}] 31.8 [expr {$x + 1.2}] 37.0
}

# pilot top plates join the input capacitors' top plates
rect m6 -19.8 55.0 -6.0 57.0
rect m6 6.0 55.0 19.8 57.0

# C2's bottom plate is VSS like C4's, C1's is PIL and leaves at the top edge
rect m5 6.5 52.3 19.0 54.0
rect m5 -6.0 57.5 -4.0 62.0

# VSS from the NMOS ring to the capacitor bottom plates, both sides
foreach side {-1 1} {
    set x [expr {$side * $vss_riser}]
    rect m1 [expr {$side * 40.0}] -0.5 [expr {$x + $side * 0.5}] 0.5
    via via1 $x 0 0.5
    rect m2 [expr {$x - 0.5}] -0.5 [expr {$x + 0.5}] 2.0
    via via2 $x 1.5 0.5
    rect m3 [expr {$x - 0.5}] 1.0 [expr {$x + 0.5}] 3.5
    via via3 $x 3.0 0.5
    rect m4 [expr {$x - 0.5}] 2.5 [expr {$x + 0.5}] 36.0
    via via4 $x 35.5 0.5
}

# ---------------------------------------------------------------------------
# flatten, labels, GDS
# ---------------------------------------------------------------------------
flatten -nolabels chopper_in
load chopper_in
cellname delete chopper_in_draft

# pins in the schematic's order
edge_label BP   -1 $bottom_track
edge_label BN   1  $bottom_track
label_net  AP   m3 -12.2 28.5 -11.4 29.5 1
label_net  AN   m3 11.4 28.5 12.2 29.5 1
edge_label M    -1 $track(M)
edge_label MB   -1 $track(MB)
edge_label CAL  1  $track(CAL)
edge_label CALB 1  $track(CALB)
label_net  PIL  m5 -6.0 61.0 -4.0 62.0 1
label_net  VDD  m1 -40.3 [expr {$prow - 1}] -39.8 [expr {$prow + 1}] 1
label_net  VSS  m1 -40.3 -1.0 -39.8 1.0 1

# inner nets named for probes
edge_label MIP  -1 $track(MIP) 0
edge_label MIN  -1 $track(MIN) 0
label_net  RC1  m3 -4.0 -5.9 -3.0 -4.9
label_net  RC2  m3 3.0 -5.9 4.0 -4.9

gds write $output
quit -noprompt
