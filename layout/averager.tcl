# ---------------------------------------------------------------------------
# averager.tcl   Magic layout of the two-pole averager
# ---------------------------------------------------------------------------
# Run from the project root by layout/blocks.mk. The block's axis is x = 0
# and every P structure has its N twin mirrored across it. Units are um.

drc off
random seed 1
set gds_file build/layout/averager_magic.gds

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
source layout/paint.tcl

# 0.2 um cut with 0.5 um pads on the metals above and below
proc cut {layer x y} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $layer]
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

# Magic puts contact cuts on a fixed 0.34 um grid anywhere inside a contact
# area, so the contact is painted 0.1 um inside the diffusion and metal.
proc tap_ring {x1 y1 x2 y2} {
    ring psd $x1 $y1 $x2 $y2 0.7
    ring psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.5
    ring m1 $x1 $y1 $x2 $y2 0.7
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
# rhigh segments 1 um wide at a 1.8 um pitch, vertical. R1 and R3 are 30
# segments each, R2 and R4 23 each, with two dummies at each end of a row.
# A segment's length gives its resistor the value of the schematic's bent
# one: 30 x 129.28 um for b = 59 and l = 63.5 um, 23 x 128.75 um for b = 22
# and l = 127.7 um, within 0.1% in the kit's model.
set pitch 1.8
array set segments {R1 64 R2 50}
array set length {R1 129.28 R2 128.75}
array set base {R1 0.0 R2 -137.61}

# y of the head metal's centre at each end of a row
foreach row {R1 R2} {
    set height [expr {$length($row) + 0.86}]
    set head($row,bottom) [expr {$base($row) + 0.19}]
    set head($row,top) [expr {$base($row) + $height - 0.19}]
}

proc segment_x {row index} {
    global segments pitch
    return [expr {($index - ($segments($row) - 1) / 2.0) * $pitch}]
}

# capacitor units of 25.8 um (665.6 um2): C1 and C3 three each, C2 and C4
# four each, in a 4 x 4 array on a 28.5 um pitch with two dummies
set unit 25.8
set unit_pitch 28.5
set columns {-42.75 -14.25 14.25 42.75}
set rows {-158.5 -196.5 -225.0 -263.0}

# Units by row, left to right. Each row is the mirror image of itself with
# P and N exchanged, and each net's units share one centroid in x.
set plan {
    OUTP MN   MP   OUTN
    MP   OUTN OUTP MN
    OUTN OUTP OUTN OUTP
    VSS  MP   MN   VSS
}

# Channels between rows 1 and 2 and between rows 3 and 4, with one M4 bus
# for each net that the two rows hold. A bus lies beside a bus of its own
# half or beside its twin, never beside the other half's other net: MP
# beside OUTN would feed the middle node forward to the inverted output, a
# right-half-plane zero near 2.6 MHz.
array set bus_a {OUTP -174.5 MP -176.5 MN -178.5 OUTN -180.5}
array set bus_b {MP -241.0 OUTP -243.0 OUTN -245.0 MN -247.0}

# M3 risers outside the array, P nets and N nets mirrored. MP and OUTN
# run side by side for some 100 um, as do MN and OUTP, so a VSS shield
# runs between them at x = -63.25 and 63.25.
array set side {MP -62.0 OUTN -64.5 MN 62.0 OUTP 64.5}
set shield_x 63.25
set edge 65.0

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
load averager_draft

# The rhigh rows are placed after the flattening (see the end).
proc resistor_rows {} {
    global length base segments
    foreach row {R1 R2} {
        set height [expr {$length($row) + 0.86}]
        place sg13g2::rhigh [string tolower $row] 0 [expr {$base($row) + $height / 2.0}] 0 \
            w 1 l $length($row) nx $segments($row) res_spacing 0.8 bar 0 guard 0 vias 0
    }
}

set index 0
foreach y $rows {
    foreach x $columns {
        place sg13g2::cap_cmim c$index $x $y 0 w $unit l $unit
        incr index
    }
}

# ---------------------------------------------------------------------------
# resistor chains
# ---------------------------------------------------------------------------
# P and N segments alternate, so a link between two segments of one net
# passes over a head of the other. A low link runs on M2 at the heads; a
# high link rises on M1 and runs on M2 2.2 um further out. P links are
# high on the left and low on the right, N links the reverse, so that the
# halves mirror. The two links that straddle the axis take P high.
proc link {row end net first second} {
    global head
    set direction [expr {$end eq "top" ? 1 : -1}]
    set yh $head($row,$end)
    set xa [segment_x $row $first]
    set xb [segment_x $row $second]
    set middle [expr {($xa + $xb) / 2.0}]
    if {min($xa, $xb) < 0 && max($xa, $xb) > 0} {
        set high [expr {$net eq "P"}]
    } elseif {$middle < 0} {
        set high [expr {$net eq "P"}]
    } else {
        set high [expr {$net eq "N"}]
    }
    set y [expr {$yh + $direction * ($high ? 2.2 : 0.45)}]
    foreach x [list $xa $xb] {
        rect m1 [expr {$x - 0.25}] [expr {min($yh, $y - 0.25)}] [expr {$x + 0.25}] [expr {max($yh, $y + 0.25)}]
        cut via1 $x $y
    }
    rect m2 [expr {min($xa, $xb) - 0.25}] [expr {$y - 0.25}] [expr {max($xa, $xb) + 0.25}] [expr {$y + 0.25}]
}

# chain end up to M3, which leaves outward from the heads
proc terminal {row end index} {
    global head
    set direction [expr {$end eq "top" ? 1 : -1}]
    set yh $head($row,$end)
    set x [segment_x $row $index]
    rect m1 [expr {$x - 0.25}] [expr {min($yh, $yh + $direction * 0.7)}] \
            [expr {$x + 0.25}] [expr {max($yh, $yh + $direction * 0.7)}]
    cut via1 $x [expr {$yh + $direction * 0.45}]
    rect m2 [expr {$x - 0.25}] [expr {min($yh + $direction * 0.45, $yh + $direction * 1.2)}] \
            [expr {$x + 0.25}] [expr {max($yh + $direction * 0.45, $yh + $direction * 1.2)}]
    cut via2 $x [expr {$yh + $direction * 1.2}]
    return [list $x [expr {$yh + $direction * 1.2}]]
}

# Walk a chain: each segment is entered at one end and left at the other.
# Returns the places of its two terminals.
proc chain {row net entry indices} {
    set end $entry
    set first [terminal $row $entry [lindex $indices 0]]
    for {set k 0} {$k < [llength $indices] - 1} {incr k} {
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        link $row $end $net [lindex $indices $k] [lindex $indices [expr {$k + 1}]]
    }
    set end [expr {$end eq "top" ? "bottom" : "top"}]
    set last [terminal $row $end [lindex $indices end]]
    return [list $first $last]
}

proc series {from to step} {
    set list {}
    for {set k $from} {($step > 0 && $k <= $to) || ($step < 0 && $k >= $to)} {incr k $step} {
        lappend list $k
    }
    return $list
}

# R1 from INP at the right to MP at the left, R3 the mirror image
lassign [chain R1 P bottom [series 60 2 -2]] inp_end mp_r1
lassign [chain R1 N bottom [series 3 61 2]] inn_end mn_r1

# R2 from MP at the left to OUTP at the right, R4 the mirror image
lassign [chain R2 P top [series 2 46 2]] mp_r2 outp_end
lassign [chain R2 N top [series 47 3 -2]] mn_r2 outn_end

# ---------------------------------------------------------------------------
# dummies
# ---------------------------------------------------------------------------
# Both heads of each end pair are joined and tied to the ring, so the
# dummies are shorted and carry no signal.
set ring_x 60.0
foreach row {R1 R2} {
    foreach end {top bottom} {
        set yh $head($row,$end)
        set inner [expr {[segment_x $row 1] + 0.48}]
        rect m1 [expr {-$ring_x + 0.3}] [expr {$yh - 0.15}] $inner [expr {$yh + 0.15}]
        rect m1 [expr {-$inner}] [expr {$yh - 0.15}] [expr {$ring_x - 0.3}] [expr {$yh + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# resistor nets
# ---------------------------------------------------------------------------
# between the rows: MP and MN on M4 at y = -4, the inputs on M4 at y = -1.9
proc drop_to_m4 {place y} {
    lassign $place x top
    rect m3 [expr {$x - 0.25}] [expr {min($top, $y) - 0.25}] [expr {$x + 0.25}] [expr {max($top, $y) + 0.25}]
    cut via3 $x $y
}

foreach place [list $mp_r1 $mp_r2 $mn_r1 $mn_r2] {
    drop_to_m4 $place -4.0
}
rect m4 $side(MP) -4.25 [expr {[lindex $mp_r2 0] + 0.25}] -3.75
rect m4 [expr {[lindex $mn_r2 0] - 0.25}] -4.25 $side(MN) -3.75

drop_to_m4 $inp_end -1.9
drop_to_m4 $inn_end -1.9
rect m4 [expr {[lindex $inp_end 0] - 0.25}] -2.15 $edge -1.65
rect m4 -$edge -2.15 [expr {[lindex $inn_end 0] + 0.25}] -1.65

# outputs below R2 on M4 at y = -141
drop_to_m4 $outp_end -141.0
drop_to_m4 $outn_end -141.0
rect m4 [expr {[lindex $outp_end 0] - 0.25}] -141.25 $side(OUTP) -140.75
rect m4 $side(OUTN) -141.25 [expr {[lindex $outn_end 0] + 0.25}] -140.75

# ---------------------------------------------------------------------------
# capacitor top plates
# ---------------------------------------------------------------------------
# Each unit's TopMetal1 leaves into its channel, on the outer side of its
# column from the upper row and the inner side from the lower row, and
# drops through TopVia1 and Via4 onto its net's bus.
set reach [dict create]
set row_index 0
foreach y $rows {
    set column_index 0
    foreach x $columns {
        set net [lindex $plan [expr {$row_index * 4 + $column_index}]]
        incr column_index
        set outward [expr {$x < 0 ? -1 : 1}]

        # dummies: top plate to the unit's own bottom plate below the array
        if {$net eq "VSS"} {
            set low [expr {$y - $unit / 2.0 - 0.6}]
            rect m5 [expr {$x - 1.0}] [expr {$low - 3.0}] [expr {$x + 1.0}] $low
            rect via5 [expr {$x - 0.6}] [expr {$low - 2.4}] [expr {$x + 0.6}] [expr {$low - 1.2}]
            rect m6 [expr {$x - 1.2}] [expr {$low - 3.0}] [expr {$x + 1.2}] [expr {$low + 1.5}]
            continue
        }

        if {$row_index == 0 || $row_index == 2} {
            set stub [expr {$x + $outward * 6.0}]
            set plate [expr {$y - $unit / 2.0 + 1.0}]
        } else {
            set stub [expr {$x - $outward * 6.0}]
            set plate [expr {$y + $unit / 2.0 - 1.0}]
        }
        if {$row_index < 2} {
            set bus_y $bus_a($net)
        } else {
            set bus_y $bus_b($net)
        }
        rect m6 [expr {$stub - 1.2}] [expr {min($plate, $bus_y - 1.2)}] \
                [expr {$stub + 1.2}] [expr {max($plate, $bus_y + 1.2)}]
        rect via5 [expr {$stub - 0.6}] [expr {$bus_y - 0.6}] [expr {$stub + 0.6}] [expr {$bus_y + 0.6}]

        # Via4 beside TopVia1, towards the column's centre
        set toward [expr {$x > $stub ? 1 : -1}]
        set via_x [expr {$stub + $toward * 1.6}]
        rect m5 [expr {min($stub - 1.0, $via_x - 0.5)}] [expr {$bus_y - 1.0}] \
                [expr {max($stub + 1.0, $via_x + 0.5)}] [expr {$bus_y + 1.0}]
        cut via4 $via_x $bus_y
        dict lappend reach "$net $bus_y" $via_x
    }
    incr row_index
}

# buses from each net's riser to its farthest drop
dict for {key xs} $reach {
    lassign $key net y
    set x1 [expr {min($side($net), [tcl::mathfunc::min {*}$xs]) - 0.25}]
    set x2 [expr {max($side($net), [tcl::mathfunc::max {*}$xs]) + 0.25}]
    rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    cut via3 $side($net) $y
}

# risers
foreach {net top} {MP -4.0 MN -4.0 OUTP -141.0 OUTN -141.0} {
    set bottom [expr {min($bus_a($net), $bus_b($net))}]
    rect m3 [expr {$side($net) - 0.3}] [expr {$bottom - 0.3}] [expr {$side($net) + 0.3}] [expr {$top + 0.3}]
    cut via3 $side($net) $top
}

# ---------------------------------------------------------------------------
# substrate tie and bottom plates
# ---------------------------------------------------------------------------
# p+ ring around both resistor rows, the rhigh bodies' VSS
set ring_bottom -142.5
tap_ring -$ring_x $ring_bottom $ring_x 134.8

# ---------------------------------------------------------------------------
# shields
# ---------------------------------------------------------------------------
# M3 between the risers of the two halves, tied to the ring at y = -70
# through M2. M4 between each input line at y = -1.9 and the other half's
# middle line at y = -4, tied to the ring at y = -2.95.
set riser_bottom [expr {min($bus_b(MN), $bus_b(OUTN)) - 0.5}]
set ring_m1 [expr {$ring_x - 0.35}]
foreach sign {-1 1} {
    set x [expr {$sign * $shield_x}]
    rect m3 [expr {$x - 0.25}] $riser_bottom [expr {$x + 0.25}] -3.7
    cut via2 $x -70.0
    rect m2 [expr {min($x, $sign * $ring_m1) - 0.25}] -70.25 [expr {max($x, $sign * $ring_m1) + 0.25}] -69.75
    cut via1 [expr {$sign * $ring_m1}] -70.0

    set xm [expr {$sign * $ring_m1}]
    rect m4 [expr {min($sign * 62.5, $sign * 40.0)}] -3.2 [expr {max($sign * 62.5, $sign * 40.0)}] -2.7
    cut via1 $xm -2.95
    cut via2 $xm -2.95
    cut via3 $xm -2.95
}

# Bottom plates join through Metal5 in the column gaps, which reaches the
# ring through a staggered stack at x = 0.
set array_top [expr {[lindex $rows 0] + $unit_pitch / 2.0 - 0.75}]
set array_bottom [expr {[lindex $rows end] - $unit_pitch / 2.0 + 0.75}]
foreach x {-28.5 0.0 28.5} {
    rect m5 [expr {$x - 0.75}] $array_bottom [expr {$x + 0.75}] $array_top
}
set y [expr {$ring_bottom + 0.35}]
cut via1 0 $y
rect m2 -0.25 [expr {$y - 1.0}] 0.25 $y
cut via2 0 [expr {$y - 0.75}]
rect m3 -0.25 [expr {$y - 1.5}] 0.25 [expr {$y - 0.75}]
cut via3 0 [expr {$y - 1.5}]
rect m4 -0.25 [expr {$y - 2.25}] 0.25 [expr {$y - 1.5}]
cut via4 0 [expr {$y - 2.25}]
rect m5 -0.75 [expr {$y - 2.5}] 0.75 $array_top

# ---------------------------------------------------------------------------
# flatten, labels, GDS
# ---------------------------------------------------------------------------
flatten -nolabels averager
load averager
cellname delete averager_draft

# The rhigh rows stay generator cells in Magic's GDS, because
# layout/resistor_marks.py finds rhigh by its cell name to add the nSD that
# Magic leaves out, and flattens the block after that.
resistor_rows

# pins in the schematic's order
label_net INP  m4 [expr {$edge - 1.0}] -2.15 $edge -1.65 1
label_net INN  m4 -$edge -2.15 [expr {1.0 - $edge}] -1.65 1
label_net OUTP m3 [expr {$side(OUTP) - 0.3}] -150.0 [expr {$side(OUTP) + 0.3}] -149.0 1
label_net OUTN m3 [expr {$side(OUTN) - 0.3}] -150.0 [expr {$side(OUTN) + 0.3}] -149.0 1
label_net VSS  m1 -$ring_x -1.0 [expr {0.7 - $ring_x}] 1.0 1

# inner nets named for probes
label_net MP   m4 [expr {$side(MP) + 0.5}] -4.25 [expr {$side(MP) + 1.5}] -3.75
label_net MN   m4 [expr {$side(MN) - 1.5}] -4.25 [expr {$side(MN) - 0.5}] -3.75

gds write $gds_file
quit -noprompt
