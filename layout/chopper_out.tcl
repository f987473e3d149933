# ---------------------------------------------------------------------------
# chopper_out.tcl   Magic layout of the output demodulator
# ---------------------------------------------------------------------------
# Run from the project root by layout/blocks.mk. The block's axis is x = 0:
# the gates from INP are on the left, their mirror images from INN on the
# right. Units are um.

drc off
random seed 1
set gds_file build/layout/chopper_out_magic.gds

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
source layout/paint.tcl

# 0.2 um cut with 0.5 um pads on the metals above and below
proc cut {layer x y} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    via $layer $x $y 0.1
}

proc ring {type x1 y1 x2 y2 width} {
    rect $type $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $type $x1 [expr {$y2 - $width}] $x2 $y2
    rect $type $x1 $y1 [expr {$x1 + $width}] $y2
    rect $type [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tap ring 0.7 um wide. Magic puts contact cuts on a fixed 0.34 um grid
# anywhere inside a contact area, so the contact is painted 0.1 um inside
# the diffusion and the metal, which keeps every cut enclosed.
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    ring $diffusion $x1 $y1 $x2 $y2 0.7
    ring $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.5
    ring m1 $x1 $y1 $x2 $y2 0.7
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
# source/drain pitch of a 0.45 um sg13_hv gate
set pitch 0.83

# NMOS row at y = 0, PMOS row above the middle channel
set prow 13.5

# Middle channel: the input and output tracks. The clock tracks are kept
# out of it, below the NMOS row and above the PMOS row, so that the clocks
# reach the outputs only through the gates themselves.
array set track {IN 5.2 OUTP 6.4 OUTN 7.6}
set track_span 8.2

# outer channels and the clock risers at both edges
array set bottom_track {D -5.0 DB -6.2}
array set top_track {D 19.2 DB 20.4}
array set riser {D 11.0 DB 12.2}
set edge 12.6

# Each transmission gate is one column, its NMOS shifted towards the axis
# by half a pitch, so that its two stripes share x with the PMOS's inner
# and middle stripes. Columns: gate, centre, input, output, NMOS gate,
# PMOS gate.
set columns {
    3 -7.0 INP OUTN DB D
    1 -3.0 INP OUTP D  DB
    2  3.0 INN OUTN D  DB
    4  7.0 INN OUTP DB D
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
load chopper_out_draft

# Gates 1 and 2 (D) sit beside the axis, 3 and 4 (DB) outside them, so that
# each output takes one inner and one outer gate: OUTP gates 1 and 4, OUTN
# gates 2 and 3. Every clock then couples into both outputs through the
# same devices in mirror image.
foreach {name centre input output ngate pgate} $columns {
    set side [expr {$centre < 0 ? -1 : 1}]
    set ncentre [expr {$centre - $side * $pitch / 2.0}]
    place sg13g2::sg13_hv_nmos mn$name $ncentre 0 0 \
        w 4 l 0.45 nf 1 m 1 guard 0 viagate 0 topc 0 botc 1
    place sg13g2::sg13_hv_pmos mp$name $centre $prow 0 \
        w 4 l 0.45 nf 2 m 1 guard 0 viagate 0 topc 1 botc 0
}

# ---------------------------------------------------------------------------
# source and drain stripes
# ---------------------------------------------------------------------------
# Inner and outer stripes carry the output, the middle stripe the input.
# NMOS stripes rise into the middle channel, PMOS stripes drop into it.
foreach {name centre input output ngate pgate} $columns {
    set side [expr {$centre < 0 ? -1 : 1}]
    set inner [expr {$centre - $side * $pitch}]
    set outer [expr {$centre + $side * $pitch}]
    set in_track [expr {$track(IN)}]
    set out_track $track($output)

    # NMOS: inner stripe to the output, middle stripe to the input
    foreach {x net_y} [list $inner $out_track $centre $in_track] {
        rect m2 [expr {$x - 0.1}] 1.8 [expr {$x + 0.1}] $net_y
        cut via2 $x $net_y
    }

    # PMOS: all three stripes down to their tracks
    foreach {x net_y} [list $inner $out_track $centre $in_track $outer $out_track] {
        rect m2 [expr {$x - 0.1}] $net_y [expr {$x + 0.1}] [expr {$prow - 1.7}]
        cut via2 $x $net_y
    }
}

# ---------------------------------------------------------------------------
# gates
# ---------------------------------------------------------------------------
foreach {name centre input output ngate pgate} $columns {
    set side [expr {$centre < 0 ? -1 : 1}]
    set ncentre [expr {$centre - $side * $pitch / 2.0}]

    # NMOS gate contact down to its clock track
    rect m1 [expr {$ncentre - 0.205}] -2.95 [expr {$ncentre + 0.205}] -2.045
    cut via1 $ncentre -2.7
    rect m2 [expr {$ncentre - 0.15}] $bottom_track($ngate) [expr {$ncentre + 0.15}] -2.7
    cut via2 $ncentre $bottom_track($ngate)

    # PMOS gate contacts joined, then up to its clock track
    set bar [expr {$prow + 2.14}]
    rect m1 [expr {$centre - 0.62}] $bar [expr {$centre + 0.62}] [expr {$bar + 0.16}]
    rect m1 [expr {$centre - 0.25}] $bar [expr {$centre + 0.25}] [expr {$prow + 2.95}]
    cut via1 $centre [expr {$prow + 2.7}]
    rect m2 [expr {$centre - 0.15}] [expr {$prow + 2.7}] [expr {$centre + 0.15}] $top_track($pgate)
    cut via2 $centre $top_track($pgate)
}

# ---------------------------------------------------------------------------
# tracks and clock risers
# ---------------------------------------------------------------------------
# The output tracks stop short of the risers, so the clocks cross no
# output metal.
foreach net {OUTP OUTN} {
    rect m3 -$track_span [expr {$track($net) - 0.3}] $track_span [expr {$track($net) + 0.3}]
}
rect m3 -$track_span [expr {$track(IN) - 0.3}] -1.6 [expr {$track(IN) + 0.3}]
rect m3 1.6 [expr {$track(IN) - 0.3}] $track_span [expr {$track(IN) + 0.3}]

foreach net {D DB} {
    foreach y [list $bottom_track($net) $top_track($net)] {
        rect m3 -$edge [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    }
    foreach x [list -$riser($net) $riser($net)] {
        rect m4 [expr {$x - 0.3}] [expr {$bottom_track($net) - 0.3}] \
                [expr {$x + 0.3}] [expr {$top_track($net) + 0.3}]
        cut via3 $x $bottom_track($net)
        cut via3 $x $top_track($net)
    }
}

# ---------------------------------------------------------------------------
# substrate ties and well
# ---------------------------------------------------------------------------
# p+ ring around the NMOS row, n+ ring inside the PMOS well
tap_ring hvpsd hvpsc -9.0 -4.3 9.0 3.9
set nring_x 9.8
set nring_low [expr {$prow - 4.0}]
set nring_high [expr {$prow + 4.0}]
rect nwell [expr {-$nring_x - 0.62}] [expr {$nring_low - 0.62}] \
           [expr {$nring_x + 0.62}] [expr {$nring_high + 0.62}]
tap_ring hvnsd hvnsc -$nring_x $nring_low $nring_x $nring_high

# ---------------------------------------------------------------------------
# flatten, labels, GDS
# ---------------------------------------------------------------------------
flatten -nolabels chopper_out
load chopper_out
cellname delete chopper_out_draft

# pins in the schematic's order
label_net INP  m3 -8.2 [expr {$track(IN) - 0.3}] -7.6 [expr {$track(IN) + 0.3}] 1
label_net INN  m3 7.6 [expr {$track(IN) - 0.3}] 8.2 [expr {$track(IN) + 0.3}] 1
label_net OUTP m3 -0.3 [expr {$track(OUTP) - 0.3}] 0.3 [expr {$track(OUTP) + 0.3}] 1
label_net OUTN m3 -0.3 [expr {$track(OUTN) - 0.3}] 0.3 [expr {$track(OUTN) + 0.3}] 1
label_net D    m3 -0.3 [expr {$bottom_track(D) - 0.3}] 0.3 [expr {$bottom_track(D) + 0.3}] 1
label_net DB   m3 -0.3 [expr {$bottom_track(DB) - 0.3}] 0.3 [expr {$bottom_track(DB) + 0.3}] 1
label_net VDD  m1 -0.3 [expr {$nring_high - 0.7}] 0.3 $nring_high 1
label_net VSS  m1 -0.3 -4.3 0.3 -3.6 1

gds write $gds_file
quit -noprompt
