# ---------------------------------------------------------------------------
# outlpf.tcl   Magic layout of the output low-pass
# ---------------------------------------------------------------------------
# Run from the project root by layout/blocks.mk. Units are um. The block is
# symmetric about x = 0, with the resistor bank at the bottom and the
# capacitor array above it. Each side's devices mirror onto themselves.

drc off
random seed 1
set output build/layout/outlpf_magic.gds

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
source layout/paint.tcl

# cut of the given half width with square pads on both metals
proc cut {layer x y} {
    set sizes {via1 {0.1 0.25 m1 m2} via2 {0.1 0.25 m2 m3} via3 {0.1 0.25 m3 m4}
               via4 {0.1 0.25 m4 m5} via5 {0.31 0.9 m5 m6} via6 {1.0 1.5 m6 m7}}
    lassign [dict get $sizes $layer] half pad lower upper
    foreach metal [list $lower $upper] {
        via $metal $x $y $pad
    }
    via $layer $x $y $half
}

proc stack {x y layers} {
    foreach layer $layers {
        cut $layer $x $y
    }
}

# kit's p+ guard ring on the centre line of the given box
proc ring {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_guard_draw
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
# R1 and R2 (1/180.5 um) are each four 1/45.125 um segments in series. The
# bars run P N N P P N N P on a 3 um pitch, so both sides share one
# centroid, with a plain poly dummy at each end.
set res_w      1.0
set res_l      45.125
set res_pitch  3.0
set res_order  {P N N P P N N P}
set res_wire   0.4
set terminal   [expr {$res_l / 2.0 + 0.24}]

# C1 and C2 (131.7 x 131.7 um) are each twenty 29.45 x 29.45 um units, as
# large as the generator draws, with 0.006% more area. Five rows of columns
# P N N P P N N P mirror each side about the axis onto itself and give both
# one centroid. A column holds one side only, so that P and N plates meet
# only at the column edges, which are 2 um further apart.
set cap_unit   29.45
set cap_pitch  31.0
set cap_order  {P N N P P N N P}
set cap_rows   5
set cap_gap    2.0
set strap_half 1.5

# metal2 routes above the bank, the guard ring's upper side, then the
# TopMetal2 tracks: OUTN below the array, OUTP above it
set route_low  [expr {$terminal + 4.76}]
set route_high [expr {$terminal + 5.76}]
set ring_high  [expr {$terminal + 6.76}]
set track_n    [expr {$terminal + 8.26}]
set row_y      {}
for {set row 0} {$row < $cap_rows} {incr row} {
    lappend row_y [expr {$track_n + $strap_half + 1.5 + $cap_unit / 2.0 + $row * $cap_pitch}]
}
set track_p    [expr {[lindex $row_y end] + $cap_unit / 2.0 + 1.5 + $strap_half}]

# column centres, the P to N edges widened
set column_x   {}
set x 0.0
foreach side $cap_order {
    if {[llength $column_x]} {
        set x [expr {$x + $cap_pitch + ($side ne $previous ? $cap_gap : 0.0)}]
    }
    lappend column_x $x
    set previous $side
}
set column_x   [lmap x $column_x {expr {$x - [lindex $column_x end] / 2.0}}]

# OUTP rises on metal3 at the right edge, and OUTN gets the same riser on
# the left as a stub, so both outputs carry the same wire.
set sheet_x    [expr {[lindex $column_x end] + $cap_unit / 2.0 + 0.6}]
set riser      [expr {$sheet_x + 4.4}]

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
load outlpf_draft

set index 0
foreach side $res_order {
    set x [expr {($index - 3.5) * $res_pitch}]
    place sg13g2::rppd r$index $x 0 0 w $res_w l $res_l bar 0 guard 0
    lappend bars($side) $x
    incr index
}
foreach x [list [expr {-4.5 * $res_pitch}] [expr {4.5 * $res_pitch}]] {
    rect poly [expr {$x - $res_w / 2.0}] [expr {-$terminal - 0.19}] \
        [expr {$x + $res_w / 2.0}] [expr {$terminal + 0.19}]
}

set index 0
foreach y $row_y {
    foreach x $column_x {
        place sg13g2::cap_cmim c$index $x $y 0 w $cap_unit l $cap_unit
        incr index
    }
}

# ---------------------------------------------------------------------------
# resistor chains
# ---------------------------------------------------------------------------
# Each side's bars b1 < b2 < b3 < b4 join b1-b2 and b3-b4 at the bottom and
# b2-b3 at the top, in metal1. A link that spans another lies further out,
# so no two links cross.
proc link {x1 x2 y} {
    global terminal res_wire
    set half [expr {$res_wire / 2.0}]
    set end [expr {$y < 0 ? -$terminal : $terminal}]
    foreach x [list $x1 $x2] {
        rect m1 [expr {$x - $half}] [expr {min($y, $end) - $half}] \
            [expr {$x + $half}] [expr {max($y, $end) + $half}]
    }
    rect m1 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

lassign $bars(P) p1 p2 p3 p4
lassign $bars(N) n1 n2 n3 n4
set near [expr {$terminal + 1.0}]
set far  [expr {$terminal + 2.5}]
link $p1 $p2 -$far
link $p3 $p4 -$far
link $n1 $n2 -$near
link $n3 $n4 -$near
link $p2 $p3 $near
link $n2 $n3 $far

# chain ends: INP at p1, OUTP at p4, OUTN at n1, INN at n4
proc riser_m1 {x y} {
    global terminal res_wire
    set half [expr {$res_wire / 2.0}]
    rect m1 [expr {$x - $half}] $terminal [expr {$x + $half}] [expr {$y + $half}]
    cut via1 $x $y
}
riser_m1 $p1 $route_low
riser_m1 $n1 $route_low
riser_m1 $n4 $route_high
riser_m1 $p4 $route_low

# ---------------------------------------------------------------------------
# ports and outputs
# ---------------------------------------------------------------------------
set inputs_end [expr {$res_pitch * [llength $res_order] / 2.0 + 8.0}]
rect m2 -$inputs_end [expr {$route_low - 0.25}] $p1 [expr {$route_low + 0.25}]
rect m2 $n4 [expr {$route_high - 0.25}] $inputs_end [expr {$route_high + 0.25}]

# OUTN climbs straight to its track, and its metal3 stub runs out to the left
rect m2 [expr {$n1 - 0.25}] $route_low [expr {$n1 + 0.25}] $track_n
stack $n1 $track_n {via2 via3 via4 via5 via6}
cut via2 $n1 $route_low
cut via2 $p4 $route_low
foreach {from to} [list $n1 -$riser $p4 $riser] {
    rect m3 [expr {min($from, $to) - 0.25}] [expr {$route_low - 0.25}] \
        [expr {max($from, $to) + 0.25}] [expr {$route_low + 0.25}]
    rect m3 [expr {$to - 0.25}] [expr {$route_low - 0.25}] [expr {$to + 0.25}] [expr {$track_p + 0.25}]
}
stack $riser $track_p {via3 via4 via5 via6}

# ---------------------------------------------------------------------------
# capacitor array
# ---------------------------------------------------------------------------
# Every column is one side's. Its TopMetal2 strap runs over the unit
# centres with a TopVia2 on each unit, up to the OUTP track or down to the
# OUTN track.
foreach x $column_x side $cap_order {
    foreach y $row_y {
        cut via6 $x $y
    }
    if {$side eq "P"} {
        set y1 [expr {[lindex $row_y 0] - $strap_half}]
        set y2 [expr {$track_p + $strap_half}]
    } else {
        set y1 [expr {$track_n - $strap_half}]
        set y2 [expr {[lindex $row_y end] + $strap_half}]
    }
    rect m7 [expr {$x - $strap_half}] $y1 [expr {$x + $strap_half}] $y2
    lappend strap($side) $x
}
set p_left [expr {[tcl::mathfunc::min {*}$strap(P)] - $strap_half}]
set n_left [expr {[tcl::mathfunc::min {*}$strap(N)] - $strap_half}]
set n_right [expr {[tcl::mathfunc::max {*}$strap(N)] + $strap_half}]
rect m7 $p_left [expr {$track_p - $strap_half}] [expr {$riser + $strap_half}] [expr {$track_p + $strap_half}]
rect m7 $n_left [expr {$track_n - $strap_half}] $n_right [expr {$track_n + $strap_half}]

# one metal5 sheet under the array joins every bottom plate to VSS
set sheet_low [expr {[lindex $row_y 0] - $cap_unit / 2.0 - 0.6}]
set sheet_high [expr {[lindex $row_y end] + $cap_unit / 2.0 + 0.6}]
rect m5 -$sheet_x $sheet_low $sheet_x $sheet_high

# ---------------------------------------------------------------------------
# substrate tie
# ---------------------------------------------------------------------------
# A p+ ring around the resistor bank holds the resistor bodies at VSS. The
# sheet drops to its upper side at the axis.
set ring_x [expr {($res_pitch * [llength $res_order]) / 2.0 + 5.2}]
set ring_low [expr {-$terminal - 4.7}]
ring -$ring_x $ring_low $ring_x $ring_high
stack 0 $ring_high {via1 via2 via3 via4}
rect m5 -0.9 [expr {$ring_high - 0.9}] 0.9 $sheet_low

# ---------------------------------------------------------------------------
# flatten, labels, GDS
# ---------------------------------------------------------------------------
flatten -nolabels outlpf
load outlpf
cellname delete outlpf_draft

# pins in the schematic's order
label_net INP  m2 -$inputs_end [expr {$route_low - 0.25}] [expr {1.0 - $inputs_end}] [expr {$route_low + 0.25}] 1
label_net INN  m2 [expr {$inputs_end - 1.0}] [expr {$route_high - 0.25}] $inputs_end [expr {$route_high + 0.25}] 1
label_net OUTP m3 [expr {$riser - 0.25}] [expr {$track_n - 0.5}] [expr {$riser + 0.25}] [expr {$track_n + 0.5}] 1
label_net OUTN m3 [expr {-$riser - 0.25}] [expr {$track_n - 0.5}] [expr {-$riser + 0.25}] [expr {$track_n + 0.5}] 1
label_net VSS  m1 -0.2 [expr {$ring_high - 0.2}] 0.2 [expr {$ring_high + 0.2}] 1

gds write $output
quit -noprompt
