# ============================================================================
# cascode.tcl             nmos cascode mirror biased by an rppd
# ============================================================================

source [file join [file dirname [info script]] mirror.tcl]
source [file join [file dirname [info script]] rppd.tcl]
source [file join [file dirname [info script]] ccpair.tcl]

namespace eval jasrf::cascode {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# pattern names the stacks from left to right as the mirror does, I for the
# input and O for the output. Each letter is four gates, a lower finger, two
# cascode fingers around the drain column and a lower finger, so the lower
# and the cascode devices have the same size. The rppd of resistor_w by
# resistor_l runs from IN, which biases the cascode gates, to G, the gates
# of the lower devices.

proc jasrf::cascode::spec {} {
    set spec [jasrf::fingers::spec]
    dict set spec type {choice {nmos}}
    dict set spec resistor_w {0.5 10.0 0.005 um}
    dict set spec resistor_l {1.0 200.0 0.005 um}
    dict set spec resistor_gap {1.0 10.0 0.005 um}
    return $spec
}

proc jasrf::cascode::defaults {} {
    return {type nmos wf 1.0 l 2.0 pattern IOOI dummies 1 resistor_w 0.5 resistor_l 60.0
            resistor_gap 1.0 ring_width 0.6 ring_gap 1.0 ring_pitch 0.36}
}

proc jasrf::cascode::check {params} {
    return [jasrf::fingers::check cascode [spec] $params [jasrf::mirror::pattern_range] jasrf::cascode::ratio]
}

# The mirror's ratio, with its error in this generator's name
proc jasrf::cascode::ratio {pattern} {
    if {[catch {jasrf::mirror::ratio $pattern} result]} {
        error [string map {jasrf::mirror: jasrf::cascode:} $result]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Levels above and below the row
# ----------------------------------------------------------------------------
# The row's Activ runs from 0 to wf. Above it lie the cascode gate bus (IN)
# on Metal1 and the X1, X2, OUT and G buses on Metal3, G on top next to the
# resistor. Below it lie the lower gate bus (G) on Metal1 and the rail on
# Metal2.

proc jasrf::cascode::levels {wf} {
    lassign [jasrf::fingers::top_bus 0 $wf] t0 t1
    lassign [jasrf::fingers::bottom_bus 0] b0 b1
    set levels [dict create top [list $t0 $t1] bottom [list $b0 $b1] rail [list [expr {$b0 - 0.5}] $b0]]
    set y [expr {$t1 + 0.3}]
    foreach net {X1 X2 OUT G} {
        dict set levels $net [list $y [expr {$y + 0.3}]]
        set y [expr {$y + 0.6}]
    }
    return $levels
}

# ----------------------------------------------------------------------------
# Horizontal rppd
# ----------------------------------------------------------------------------
# Body from x0 to x1 at y. Returns the Metal1 pads of the left and right heads.

proc jasrf::cascode::resistor {x0 x1 y w} {
    jasrf::rect pres $x0 $y $x1 [expr {$y + $w}]
    return [list [jasrf::rppd::head_at $x0 $y $w -1 x] [jasrf::rppd::head_at $x1 $y $w 1 x]]
}

# ----------------------------------------------------------------------------
# Mirror with its resistor and ring
# ----------------------------------------------------------------------------

proc jasrf::cascode::draw {params} {
    check $params
    dict with params {}
    set top [magic::cellname list self]
    set levels [levels $wf]
    set half [jasrf::fingers::half]
    set endcap [jasrf::rule M1.c1]

    # gates and columns: each letter is rail, X, drain, X with the lower
    # gates contacted below and the cascode gates above; dummies are lower
    # gates with both columns on the rail
    set sides {}
    set nets {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend sides b
        lappend nets rail
    }
    foreach letter [split $pattern ""] {
        set x [expr {$letter eq "I" ? "X1" : "X2"}]
        set drain [expr {$letter eq "I" ? "G" : "OUT"}]
        lappend sides b t t b
        lappend nets rail $x $drain $x
    }
    lappend nets rail
    for {set k 0} {$k < $dummies} {incr k} {
        lappend sides b
        lappend nets rail
    }
    set count [llength $sides]
    set strips [jasrf::fingers::strips $nets $levels rail]
    jasrf::fingers::row ${top}_f nmos $wf $l $sides $strips 0 0

    # buses: the stub that ties G on Metal3 to the lower gate bus sits left
    # of the first column's strip, so the rail starts right of it
    set inner [expr {[jasrf::fingers::column_centre 0 0 $l] - $half}]
    set left [jasrf::snap [expr {$inner - [jasrf::rule Mn.b] - 0.3}]]
    set right [expr {[jasrf::fingers::column_centre 0 $count $l] + $half}]
    set cascodes [lsearch -all $sides t]
    set first [expr {[lindex [jasrf::ccpair::contact_span [lindex $cascodes 0] $l] 0] - $endcap}]
    set last [expr {[lindex [jasrf::ccpair::contact_span [lindex $cascodes end] $l] 1] + $endcap}]
    set lowest [expr {[lindex [jasrf::ccpair::contact_span [expr {$count - 1}] $l] 1] + $endcap}]
    lassign [dict get $levels top] t0 t1
    lassign [dict get $levels bottom] b0 b1
    lassign [dict get $levels rail] r0 r1
    jasrf::rect m1 $first $t0 $last $t1
    jasrf::rect m1 $left $b0 $lowest $b1
    jasrf::rect m2 $inner $r0 $right $r1
    foreach net {X1 X2 OUT} {
        lassign [dict get $levels $net] y0 y1
        jasrf::rect m3 $inner $y0 $right $y1
    }
    jasrf::fingers::stub $left [dict get $levels bottom] [dict get $levels G]
    jasrf::fingers::column_vias $nets $levels $l rail

    # resistor above the G bus: its left pad sits over the start of the
    # cascode gate bus, and a Metal1 strap joins the two
    lassign [dict get $levels G] g0 g1
    set ry [expr {$g1 + $resistor_gap}]
    set rx0 [expr {$first + $endcap + [jasrf::rule Cnt.a] + [jasrf::rppd::cont_gap]}]
    set rx1 [expr {$rx0 + $resistor_l}]
    lassign [resistor $rx0 $rx1 $ry $resistor_w] pad_in pad_g
    lassign $pad_in px0 py0 px1 py1
    jasrf::rect m1 $px0 $t0 $px1 $py1

    # the right pad reaches down to G on Metal3 through a via stack, and
    # the G bus runs out to it. The stack is 0.55 um high because its lone
    # Metal2 must hold the 0.144 um2 of M2.d.
    lassign $pad_g qx0 qy0 qx1 qy1
    set stack [expr {[jasrf::rule V1.a] + 2 * [jasrf::via_border] + 2 * [jasrf::rule Mn.c1]}]
    set sx1 [expr {$qx0 + $stack}]
    set sy0 [expr {$qy1 - 0.55}]
    jasrf::via_stack 1 3 $qx0 $sy0 $sx1 $qy1
    jasrf::rect m3 $qx0 $g0 $sx1 $sy0
    set end [expr {max($right, $sx1)}]
    jasrf::rect m3 $left $g0 $end $g1

    set ports [dict create]
    lassign [dict get $levels OUT] o0 o1
    dict set ports IN [jasrf::port IN 1 m1 $first $t0 $last $t1]
    dict set ports OUT [jasrf::port OUT 2 m3 $inner $o0 $right $o1]
    dict set ports VSS [jasrf::port VSS 3 m2 $inner $r0 $right $r1]

    # ring around the row, the buses and the resistor
    set heads [jasrf::rppd::head]
    set outline [list [expr {min($left, $rx0 - $heads)}] $r0 [expr {max($end, $rx1 + $heads)}] \
        [expr {$ry + $resistor_w}]]
    set rings [jasrf::fingers::rings nmos $outline $ring_gap $ring_width $ring_pitch $top]
    lassign [dict get $rings sub] rx0 ry0 rx1 ry1
    dict set ports SUB [jasrf::port SUB 4 m1 [expr {$rx0 + $ring_width}] $ry0 \
        [expr {$rx1 - $ring_width}] [expr {$ry0 + $ring_width}]]

    set drawn [concat [jasrf::mirror::drawn $params] [list resistor_w $resistor_w resistor_l $resistor_l]]
    return [dict create bbox [dict get $rings outer] ports $ports drawn $drawn]
}
