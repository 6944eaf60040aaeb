# ============================================================================
# pa.tcl                  PA block from kit cells, with its ring and pins
# ============================================================================
# Run by make in Magic's batch mode from the project root:
#   magic -dnull -noconsole -rcfile RC blocks/pa/pa.tcl
# Each part is a kit cell, built before by kit/build.tcl into
# build/mag/CELL/, and placed here as a subcell. The block wires them in
# Magic paint, draws a closed ptap ring on VSS around them, labels the pins
# on TopMetal2 at the block edge and writes build/gds/pa.gds (every subcell
# in it), build/lef/pa.lef and build/mag/pa/pa.ports. The floorplan follows
# "jasrf-layout-kit architecture", Section 1.4, and is drawn in the PA
# design document, Section 10.

proc pa_fail {text} {
    puts stderr "pa.tcl: $text"
    exit 1
}

set root [pwd]
if {[catch {source [file join $root kit rfnmos.tcl]} error]} {
    pa_fail "the kit does not load: $error"
}

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
# Cell of each part, by its name in blocks/pa/pa.sch

set parts {
    follower rfnmos_iso_w5_nf26
    stopper  rppd_81
    r_bias   rppd_14k5
    r_dg     rppd_202
    c_dg     cmim_8f
    r_ds     rppd_67
    c_ds     cmim_0p36
    c_b      cmim_27p5
}

# A cell's ports file, as kit/build.tcl writes it: bbox, then one port a line
proc read_ports {cell} {
    global root
    set path [file join $root build mag $cell $cell.ports]
    if {![file exists $path]} {
        pa_fail "no $path; build the cell first"
    }
    set handle [open $path]
    set result [dict create]
    foreach line [split [read $handle] \n] {
        set words [regexp -inline -all {\S+} $line]
        switch -- [lindex $words 0] {
            bbox    { dict set result bbox [lrange $words 1 4] }
            port    { dict set result port [lindex $words 1] [lrange $words 3 6] }
        }
    }
    close $handle
    if {![dict exists $result bbox]} {
        pa_fail "$path has no bbox line"
    }
    return $result
}

# The cell's dict, read as kit/build.tcl reads it
proc read_dict {cell} {
    global root
    set handle [open [file join $root cells $cell.tcl]]
    set lines [lmap line [split [read $handle] \n] {expr {[regexp {^\s*#} $line] ? "" : $line}}]
    close $handle
    return [dict remove [join $lines \n] generator]
}

# Places a cell with its origin at x y; returns its bbox and ports moved there
proc place {cell x y} {
    global root
    magic::addpath [file join $root build mag $cell]
    jasrf::place $cell $x $y 1 1 0 0
    set info [read_ports $cell]
    lassign [dict get $info bbox] x0 y0 x1 y1
    set moved [dict create bbox [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]]
    dict for {name box} [dict get $info port] {
        lassign $box a b c d
        dict set moved $name [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    return $moved
}

proc edge {cell port side} {
    set index [dict get {x0 0 y0 1 x1 2 y1 3} $side]
    return [lindex [dict get $cell $port] $index]
}

# ----------------------------------------------------------------------------
# Via helpers
# ----------------------------------------------------------------------------
# Cut sizes and the enclosures that Magic's output rules and the deck ask
# for: Via1 to Via4 are 0.19 um with 0.005 um of border, TopVia1 0.42 um
# with 0.1 um of Metal5 and 0.42 um of TopMetal1 (TV1.c, TV1.d), TopVia2
# 0.9 um with 0.5 um of both top metals (TV2.c, TV2.d).

proc cut_box {level cx cy} {
    set half [dict get {1 0.1 2 0.1 3 0.1 4 0.1 5 0.31 6 0.95} $level]
    return [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
}

# Metal low to high over the box and one cut of each via level at its
# centre: a contact between wiring levels where no current flows.
proc stack {low high x0 y0 x1 y1} {
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        jasrf::rect m$level $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        jasrf::rect via$level {*}[cut_box $level $cx $cy]
    }
}

# A tile of one cut of each level from low to high, pitch by pitch, arrayed
# nx by ny from x y. GDS stores the array as one reference. Returns the
# cut count a level.
proc field {name low high x y nx ny pitch} {
    set centre [expr {$pitch / 2.0}]
    jasrf::unit $name {
        for {set level $low} {$level < $high} {incr level} {
            jasrf::rect via$level {*}[cut_box $level $centre $centre]
        }
    }
    jasrf::place $name $x $y $nx $ny $pitch $pitch
    return [expr {$nx * $ny}]
}

# Metal low to high over the box and a field of Via(low) to Via(high - 1)
# tiles at the Via1 array pitch (0.48 um) centred in it, for a contact
# between wiring levels in a signal path, where single cuts would add ohms.
proc multi_stack {name low high x0 y0 x1 y1} {
    for {set level $low} {$level <= $high} {incr level} {
        jasrf::rect m$level $x0 $y0 $x1 $y1
    }
    set pitch 0.48
    set nx [expr {max(1, int(floor(($x1 - $x0 - 0.1) / $pitch + 1e-6)))}]
    set ny [expr {max(1, int(floor(($y1 - $y0 - 0.1) / $pitch + 1e-6)))}]
    set fx [expr {($x0 + $x1 - $nx * $pitch) / 2.0}]
    set fy [expr {($y0 + $y1 - $ny * $pitch) / 2.0}]
    return [field $name $low $high $fx $fy $nx $ny $pitch]
}

# A row of such tiles centred on the line y from x0 to x1, and a column of
# them centred on the line x from y0 to y1; each returns its cut count.
proc cut_row {name low high x0 x1 y pitch} {
    set count [expr {int(floor(($x1 - $x0) / $pitch + 1e-6))}]
    set start [expr {($x0 + $x1 - $count * $pitch) / 2.0}]
    return [field $name $low $high $start [expr {$y - $pitch / 2.0}] $count 1 $pitch]
}

proc cut_column {name low high x y0 y1 pitch} {
    set count [expr {int(floor(($y1 - $y0) / $pitch + 1e-6))}]
    set start [expr {($y0 + $y1 - $count * $pitch) / 2.0}]
    return [field $name $low $high [expr {$x - $pitch / 2.0}] $start 1 $count $pitch]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

foreach folder {mag gds lef} {
    file mkdir [file join $root build $folder]
}
set work [file join $root build mag pa]
file delete -force $work
file mkdir $work
cd $work
drc off
snap internal
magic::load pa -silent

# The follower sits low in the block with C_b above its drain bar. The
# stopper and R_Bias lie left of its gate strap, with the gate wire between
# them on Metal2 at the height of both heads; the gate damping network sits
# at the IN pin and the source damping network right of the follower, above
# the OUT strap.
set F  [place rfnmos_iso_w5_nf26 34.0 14.2]
set RS [place rppd_81   21.0 15.3]
set RB [place rppd_14k5 15.0 16.845]
set RG [place rppd_202   4.0 11.5]
set CG [place cmim_8f    8.0  6.5]
set RD [place rppd_67   57.6 13.6]
set CD [place cmim_0p36 64.0 14.6]
set CB [place cmim_27p5 19.0 34.5]

# Inner edge of the block ring, 1 um or more from every part. Each side is
# a whole number of ring tiles (457 and 507 of 0.36 um), so that the ring
# needs no filler pieces at the ends of its sides.
set ring_box {1.4 2.0 165.92 184.52}
set ring_width 2.0
lassign $ring_box rx0 ry0 rx1 ry1

# ----------------------------------------------------------------------------
# Gate: stopper MINUS, R_Bias MINUS and the follower's gate strap
# ----------------------------------------------------------------------------
# One Metal2 wire 1.2 um high at the height of both MINUS heads, a row of
# Via1 along each head, and a Metal2 strip over the gate strap with a column
# of Via1 along it. Every ohm here adds to the stopper.

set gy [expr {([edge $RS MINUS y0] + [edge $RS MINUS y1]) / 2.0}]
set gate_x0 [expr {[edge $RB MINUS x0] + 0.2}]
set strap_x0 [expr {[edge $F G x0] + 0.1}]
set strap_x1 [expr {[edge $F G x1] - 0.1}]
set strap_y0 [expr {[edge $F G y0] + 0.3}]
set strap_y1 [expr {[edge $F G y1] - 0.3}]
jasrf::rect m2 $gate_x0 [expr {$gy - 0.6}] $strap_x1 [expr {$gy + 0.6}]
jasrf::rect m2 $strap_x0 $strap_y0 $strap_x1 $strap_y1
cut_row pa_v1 1 2 [edge $RS MINUS x0] [edge $RS MINUS x1] $gy 0.48
cut_row pa_v1 1 2 $gate_x0 [edge $RB MINUS x1] $gy 0.48
set gate_cuts [cut_column pa_v1 1 2 [expr {($strap_x0 + $strap_x1) / 2.0}] $strap_y0 $strap_y1 0.48]

# ----------------------------------------------------------------------------
# Pins on the left edge: IN, VBIAS, VISO
# ----------------------------------------------------------------------------
# Each pin is a TopMetal2 pad from the block edge inward, over a stack down
# to the wiring level of its net.

set edge_x [expr {$rx0 - $ring_width}]
set pins [dict create]

# IN: a TopMetal2 pad over TopMetal1 with four TopVia2, a TopMetal1 wire to
# the stopper, fields of 21 Via2 to Via4 and 4 TopVia1 down to Metal2 below
# the stopper's PLUS head and a row of Via1 along the head. A stack from the pad down to
# the gate damping resistor's MINUS head.
set in_box [list $edge_x 12.0 7.6 16.0]
jasrf::rect m7 {*}$in_box
jasrf::rect m6 3.6 12.0 7.6 16.0
field pa_tv2 6 7 3.6 12.0 2 2 2.0
dict set pins IN $in_box
lassign [dict get $RS PLUS] hx0 hy0 hx1 hy1
set iy [expr {($hy0 + $hy1) / 2.0}]
jasrf::rect m6 7.6 12.8 $hx1 14.8
foreach level {2 3 4 5} {
    jasrf::rect m$level [expr {$hx0 + 0.2}] 12.9 [expr {$hx1 - 0.2}] 14.7
}
set hx [expr {($hx0 + $hx1) / 2.0}]
field pa_v24 2 5 [expr {$hx - 3.5 * 0.48}] [expr {13.8 - 1.5 * 0.48}] 7 3 0.48
field pa_tv1_in 5 6 [expr {$hx - 2.0 * 0.84}] [expr {13.8 - 0.42}] 4 1 0.84
jasrf::rect m2 [expr {$hx0 + 0.2}] 12.9 [expr {$hx1 - 0.2}] $hy1
cut_row pa_v1 1 2 [expr {$hx0 + 0.2}] [expr {$hx1 - 0.2}] $iy 0.48
set mx [expr {([edge $RG MINUS x0] + [edge $RG MINUS x1]) / 2.0}]
set my [expr {([edge $RG MINUS y0] + [edge $RG MINUS y1]) / 2.0}]
cut_row pa_v1 1 2 [edge $RG MINUS x0] [edge $RG MINUS x1] $my 0.48
multi_stack pa_v24 2 5 [expr {$mx - 0.65}] 12.0 [expr {$mx + 0.65}] 13.3
jasrf::rect via5 {*}[cut_box 5 $mx 12.65]

# VBIAS: Metal2 from R_Bias's PLUS head to the pad above IN
set vy $gy
set vbias_pad [list 3.6 18.0 5.6 20.0]
stack 2 7 {*}$vbias_pad
jasrf::rect m7 $edge_x 18.0 5.6 20.0
dict set pins VBIAS [list $edge_x 18.0 5.6 20.0]
set px [expr {[edge $RB PLUS x0] + 0.3}]
jasrf::rect m2 5.0 [expr {$vy - 0.15}] [expr {$px + 0.15}] [expr {$vy + 0.15}]
jasrf::rect m2 5.0 [expr {$vy - 0.15}] 5.6 18.0
jasrf::rect via1 {*}[cut_box 1 $px $vy]

# VISO: Metal2 from the follower's NWell ring to the pad below IN
set viso_pad [list 3.0 4.0 5.0 6.0]
stack 2 7 {*}$viso_pad
jasrf::rect m7 $edge_x 4.0 5.0 6.0
dict set pins VISO [list $edge_x 4.0 5.0 6.0]
set wy [expr {([edge $F VISO y0] + [edge $F VISO y1]) / 2.0}]
set wx [expr {[edge $F VISO x0] + 0.5}]
jasrf::rect m2 5.0 [expr {$wy - 0.15}] [expr {$wx + 0.15}] [expr {$wy + 0.15}]
jasrf::rect m2 5.0 5.0 5.3 [expr {$wy + 0.15}]
jasrf::rect via1 {*}[cut_box 1 $wx $wy]

# ----------------------------------------------------------------------------
# Gate damping network: RDG from IN to DAMP_G, CDG from DAMP_G to VSS
# ----------------------------------------------------------------------------
# RDG's PLUS head runs down on Metal1 to a stack beside CDG, whose
# TopMetal1 patch joins CDG's top plate.

set px0 [edge $RG PLUS x0]
set px1 [edge $RG PLUS x1]
jasrf::rect m1 $px0 8.3 $px1 [edge $RG PLUS y1]
multi_stack pa_v14 1 5 [expr {$px0 - 0.17}] 8.3 [expr {$px1 + 0.17}] 9.6
jasrf::rect via5 {*}[cut_box 5 [expr {($px0 + $px1) / 2.0}] 8.95]
jasrf::rect m6 [expr {$px0 - 0.17}] 8.0 [edge $CG TOP x0] 10.0

# ----------------------------------------------------------------------------
# Source damping network: RDS from OUT to DAMP_S, CDS from DAMP_S to VSS
# ----------------------------------------------------------------------------

# DAMP_S: RDS's MINUS head on Metal1 to a stack left of CDS
set dy0 [edge $RD MINUS y0]
set dy1 [edge $RD MINUS y1]
jasrf::rect m1 [edge $RD MINUS x1] $dy0 62.3 $dy1
multi_stack pa_v14 1 5 62.0 14.5 63.3 15.8
jasrf::rect via5 {*}[cut_box 5 62.65 15.3]
jasrf::rect m6 61.6 14.6 [expr {[edge $CD TOP x0] + 1.0}] 16.6

# ----------------------------------------------------------------------------
# Follower: drain to C_b and VDD, source to OUT, body to source
# ----------------------------------------------------------------------------
# TopVia1 fields over the Metal5 of both bars, each cut 0.1 um inside the
# bar. The drain's TopMetal1 rises to C_b's top plate, which is VDD; the
# source's TopMetal1 strap runs right to the OUT pin.

# Each cut area (0.62 um with its border) keeps 0.32 um from the bar's edge,
# so that the cut keeps TV1.d from the TopMetal1 that ends there.
set via5_pitch 0.84
set keep [expr {0.32 + 0.62}]
lassign [dict get $F D] dx0 dy0 dx1 dy1
set nx [expr {int(floor(($dx1 - $dx0 - $keep - 0.32) / $via5_pitch)) + 1}]
set ny [expr {int(floor(($dy1 - $dy0 - $keep - 0.32) / $via5_pitch)) + 1}]
set fx [expr {$dx0 + ($dx1 - $dx0 - ($nx - 1) * $via5_pitch - 0.62) / 2.0 - 0.11}]
set fy [expr {$dy0 + ($dy1 - $dy0 - ($ny - 1) * $via5_pitch - 0.62) / 2.0 - 0.11}]
set drain_cuts [field pa_tv1 5 6 $fx $fy $nx $ny $via5_pitch]
jasrf::rect m6 $dx0 $dy0 $dx1 [expr {[lindex [dict get $CB bbox] 1] + 1.0}]

lassign [dict get $F S] sx0 sy0 sx1 sy1
set source_cuts [expr {$nx * $ny}]
set fy [expr {$sy0 + ($sy1 - $sy0 - ($ny - 1) * $via5_pitch - 0.62) / 2.0 - 0.11}]
jasrf::place pa_tv1 $fx $fy $nx $ny $via5_pitch $via5_pitch

# OUT strap and pin: TopMetal1 to the block edge, TopMetal2 pad over a
# TopVia2 field at its end
set out_x1 [expr {$rx1 + $ring_width}]
jasrf::rect m6 $sx0 $sy0 $out_x1 $sy1
# right of the follower the strap widens downward, to TM1.b above the VSS
# stacks, which halves its resistance
set out_wide_x0 [expr {[lindex [dict get $F bbox] 2] + 1.6}]
set out_wide_y0 [expr {$ry0 + 1.7}]
jasrf::rect m6 $out_wide_x0 $out_wide_y0 $out_x1 $sy1
# and TopMetal2 over it from there to the pin, joined by four TopVia2; it
# keeps the 5 um of TM2.bR from the VSS pin, along which it runs
set out_tm2_y0 [expr {$ry0 + 5.0}]
jasrf::rect m7 $out_wide_x0 $out_tm2_y0 $out_x1 $sy1
field pa_tv2 6 7 $out_wide_x0 [expr {$out_tm2_y0 + 0.4}] 2 2 2.0
set out_pad [list [expr {$out_x1 - 4.0}] $sy0 $out_x1 $sy1]
jasrf::rect m7 {*}$out_pad
set out_cuts [field pa_tv2 6 7 [expr {$out_x1 - 4.0}] $sy0 2 2 2.0]
dict set pins OUT $out_pad

# RDS's PLUS head down on Metal2 to a stack in the OUT strap
set px [expr {[edge $RD PLUS x0] + 0.6}]
set py [expr {([edge $RD PLUS y0] + [edge $RD PLUS y1]) / 2.0}]
cut_row pa_v1 1 2 [expr {$px - 0.5}] [expr {$px + 0.5}] $py 0.48
jasrf::rect m2 [expr {$px - 0.65}] 10.2 [expr {$px + 0.65}] [expr {$py + 0.15}]
multi_stack pa_v24 2 5 [expr {$px - 0.65}] 10.2 [expr {$px + 0.65}] 11.5
jasrf::rect via5 {*}[cut_box 5 $px 10.85]

# Body ring to the source bar: two Metal2 straps with Via1 on the ring
lassign [dict get $F B] bx0 by0 bx1 by1
foreach x [list [expr {$sx0 + 2.0}] [expr {$sx1 - 3.0}]] {
    jasrf::via_stack 1 2 $x $by0 [expr {$x + 1.0}] $by1
    jasrf::rect m2 $x $by0 [expr {$x + 1.0}] $sy0
}

# ----------------------------------------------------------------------------
# VDD: C_b's top plate to the top edge
# ----------------------------------------------------------------------------
# A TopMetal1 rim above C_b joins its top plate, and a row of TopVia2 tiles
# lifts it to the TopMetal2 pin along the top edge.

lassign [dict get $CB bbox] cx0 cy0 cx1 cy1
jasrf::rect m6 $cx0 $cy1 $cx1 [expr {$cy1 + 2.0}]
set top_y1 [expr {$ry1 + $ring_width}]
jasrf::rect m7 $edge_x $cy1 $out_x1 $top_y1
set vdd_nx [expr {int(floor(($cx1 - $cx0) / 2.0))}]
set vdd_cuts [field pa_tv2_row 6 7 $cx0 $cy1 $vdd_nx 1 2.0]
dict set pins VDD [list $edge_x $cy1 $out_x1 $top_y1]

# ----------------------------------------------------------------------------
# Block ring, VSS pin and VSS ties
# ----------------------------------------------------------------------------

set outer [jasrf::guardring::ring ptap {*}$ring_box $ring_width 0.36 pa_ring]
lassign $outer ox0 oy0 ox1 oy1

# VSS pin: TopMetal2 along the bottom edge over the ring, on stacks from
# the ring's Metal1
jasrf::rect m7 $ox0 $oy0 $ox1 $ry0
dict set pins VSS [list $ox0 $oy0 $ox1 $ry0]
jasrf::unit pa_vss_tile {
    stack 1 7 0 0 2.0 2.0
}
jasrf::place pa_vss_tile 22.0 $oy0 3 1 20.0 0

# C_b's return: a Metal5 sheet from its bottom plate down to the ring's
# bottom side right of the source damping network, on a close row of the
# same stacks to the VSS pin, so that the loop from VDD through C_b to VSS
# has no narrow piece ("jasrf-layout-kit architecture", Section 1.4)
# The sheet is cut into strips 20 um wide, under the 30 um at which Metal5
# needs slits (Slt.c.M5).
set sheet_x0 84.0
for {set x $sheet_x0} {$x < $cx1 - 1.0} {set x [expr {$x + 22.0}]} {
    jasrf::rect m5 $x $oy0 [expr {min($x + 20.0, $cx1)}] $cy0
}
set vss_nx [expr {int(floor(($cx1 - $sheet_x0 - 2.0) / 4.0)) + 1}]
jasrf::place pa_vss_tile $sheet_x0 $oy0 $vss_nx 1 4.0 0

# The follower's own substrate ring to the block ring, below it
lassign [dict get $F VSS] fx0 fy0 fx1 fy1
foreach x [list [expr {$fx0 + 1.0}] [expr {$fx1 - 2.0}]] {
    jasrf::rect m1 $x $ry0 [expr {$x + 1.0}] $fy0
}

# Tap strips of the resistors: the stopper's and R_Ds's to the follower's
# substrate ring, R_Bias's and R_Dg's to the block ring
lassign [dict get $RS VSS] tx0 ty0 tx1 ty1
jasrf::rect m1 $tx0 13.5 $tx1 $ty1
jasrf::rect m1 $tx0 13.5 $fx0 14.0
lassign [dict get $RD VSS] tx0 ty0 tx1 ty1
jasrf::rect m1 $fx1 [expr {$ty0 + 0.3}] $tx0 [expr {$ty0 + 0.8}]
lassign [dict get $RB VSS] tx0 ty0 tx1 ty1
jasrf::rect m1 $rx0 [expr {$ty0 + 1.0}] $tx0 [expr {$ty0 + 1.5}]
lassign [dict get $RG VSS] tx0 ty0 tx1 ty1
jasrf::rect m1 $rx0 [expr {$ty0 + 0.4}] $tx0 [expr {$ty0 + 0.9}]

# Bottom plates of CDG and CDS: Metal5 down to stacks on the ring's bottom
# side
foreach cap [list $CG $CD] {
    lassign [dict get $cap BOT] bx0 by0 bx1 by1
    set x [expr {$bx0 + 1.0}]
    jasrf::rect m5 $x [expr {$ry0 - 1.8}] [expr {$x + 2.0}] $by1
    multi_stack pa_v14 1 5 $x [expr {$ry0 - 1.8}] [expr {$x + 2.0}] [expr {$ry0 - 0.2}]
}

# C_b's bottom plate: Metal5 to stacks on the ring's left and right sides
foreach {x0 x1} [list [expr {$rx0 - 1.5}] $cx0 $cx1 [expr {$rx1 + 1.5}]] {
    jasrf::rect m5 $x0 60.0 $x1 64.0
}
stack 1 5 [expr {$rx0 - 1.5}] 60.0 [expr {$rx0 - 0.5}] 64.0
stack 1 5 [expr {$rx1 + 0.5}] 60.0 [expr {$rx1 + 1.5}] 64.0

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set index 1
foreach name {IN VBIAS OUT VDD VSS VISO} {
    jasrf::port $name $index m7 {*}[dict get $pins $name]
    incr index
}

magic::select top cell
magic::save pa

# ----------------------------------------------------------------------------
# Views and current paths
# ----------------------------------------------------------------------------

magic::gds write [file join $root build gds pa.gds]
magic::lef write [file join $root build lef pa.lef]

set handle [open [file join $work pa.ports] w]
puts $handle "bbox [lmap value $outer {jasrf::snap $value}]"
foreach name {IN VBIAS OUT VDD VSS VISO} {
    puts $handle "port $name m7 [lmap value [dict get $pins $name] {jasrf::snap $value}]"
}
close $handle

# The block's own current paths, against the follower's design current
set follower [read_dict rfnmos_iso_w5_nf26]
set imean [dict get $follower imean]
set rows [list \
    [list "TopVia1 over the drain bar" "$drain_cuts cuts" [expr {$drain_cuts * [jasrf::cut_rating 5]}]] \
    [list "TopVia1 over the source bar" "$source_cuts cuts" [expr {$source_cuts * [jasrf::cut_rating 5]}]] \
    [list "drain TopMetal1 to C_b's plate" "[jasrf::fmt [expr {$dx1 - $dx0}]] um" \
        [jasrf::metal_rating 6 [expr {$dx1 - $dx0}]]] \
    [list "VDD TopVia2 row" "$vdd_cuts cuts" [expr {$vdd_cuts * [jasrf::cut_rating 6]}]] \
    [list "VDD TopMetal2 pin" "[jasrf::fmt [expr {$top_y1 - $cy1}]] um" \
        [jasrf::metal_rating 7 [expr {$top_y1 - $cy1}]]] \
    [list "source-to-OUT TopMetal1 strap" "[jasrf::fmt [expr {$sy1 - $sy0}]] um" \
        [jasrf::metal_rating 6 [expr {$sy1 - $sy0}]]] \
    [list "OUT TopVia2 field" "$out_cuts cuts" [expr {$out_cuts * [jasrf::cut_rating 6]}]] \
    [list "OUT TopMetal2 pin" "[jasrf::fmt [expr {$sy1 - $sy0}]] um" \
        [jasrf::metal_rating 7 [expr {$sy1 - $sy0}]]]]
if {[catch {jasrf::path_table pa $rows $imean} lines]} {
    pa_fail $lines
}
puts [join $lines \n]
puts "pa: bbox [lmap value $outer {jasrf::snap $value}]"
quit -noprompt
