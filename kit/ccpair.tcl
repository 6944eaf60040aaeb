# ============================================================================
# ccpair.tcl              common-centroid matched nmos or pmos pair
# ============================================================================

source [file join [file dirname [info script]] fingers.tcl]

namespace eval jasrf::ccpair {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# pattern names the finger pairs from left to right, A for the one device
# and B for the other. Both take as many letters, on one centroid.

proc jasrf::ccpair::spec {} {
    return [jasrf::fingers::spec]
}

proc jasrf::ccpair::defaults {} {
    return {type nmos wf 1.0 l 1.0 pattern ABBA dummies 1 ring_width 0.6 ring_gap 1.0
            ring_pitch 0.36}
}

proc jasrf::ccpair::check {params} {
    return [jasrf::fingers::check ccpair [spec] $params [pattern_range] jasrf::ccpair::letters]
}

proc jasrf::ccpair::pattern_range {} {
    return "allowed: A and B letters, as many A as B on one centroid, at most 40 letters"
}

# Letter count of each device, or a one-line error. The counts are equal
# by the time the centroids are compared, so sums of positions stand in.
proc jasrf::ccpair::letters {pattern} {
    set allowed [pattern_range]
    if {![regexp {^[AB]+$} $pattern] || [string length $pattern] > 40} {
        error "jasrf::ccpair: key pattern is '$pattern' ($allowed)"
    }
    set count_a [regexp -all {A} $pattern]
    set count_b [regexp -all {B} $pattern]
    if {$count_a != $count_b} {
        error "jasrf::ccpair: key pattern is '$pattern', with $count_a A and $count_b B ($allowed)"
    }
    set sum_a 0
    set sum_b 0
    set position 0
    foreach letter [split $pattern ""] {
        if {$letter eq "A"} {
            incr sum_a $position
        } else {
            incr sum_b $position
        }
        incr position
    }
    if {$sum_a != $sum_b} {
        set centre_a [jasrf::fmt [expr {double($sum_a) / $count_a}]]
        set centre_b [jasrf::fmt [expr {double($sum_b) / $count_b}]]
        error "jasrf::ccpair: key pattern is '$pattern', with the A centroid at letter $centre_a and the B centroid at $centre_b ($allowed)"
    }
    return $count_a
}

# ----------------------------------------------------------------------------
# Levels above and below the row
# ----------------------------------------------------------------------------
# The row's Activ runs from 0 to wf. Above it lie the GA bus on Metal1, then
# the DA and DB buses on Metal3. Below it lie the GB bus on Metal1, then the
# S bus on Metal2, where the source strips end.

proc jasrf::ccpair::levels {wf} {
    lassign [jasrf::fingers::top_bus 0 $wf] ga0 ga1
    lassign [jasrf::fingers::bottom_bus 0] gb0 gb1
    set da0 [expr {$ga1 + 0.3}]
    set db0 [expr {$da0 + 0.6}]
    set s1 $gb0
    return [dict create GA [list $ga0 $ga1] GB [list $gb0 $gb1] \
        DA [list $da0 [expr {$da0 + 0.3}]] DB [list $db0 [expr {$db0 + 0.3}]] \
        S [list [expr {$s1 - 0.5}] $s1]]
}

# Left and right edge of the contact of gate i, as fingers::row draws it
proc jasrf::ccpair::contact_span {i l} {
    set gx [jasrf::fingers::gate_x 0 $i $l]
    if {$l < [jasrf::fingers::pad]} {
        set centre [expr {$gx + $l / 2.0}]
        set cut [jasrf::rule Cnt.a]
        return [list [expr {$centre - $cut / 2.0}] [expr {$centre + $cut / 2.0}]]
    }
    return [list [expr {$gx + [jasrf::rule Cnt.d]}] [expr {$gx + $l - [jasrf::rule Cnt.d]}]]
}

# ----------------------------------------------------------------------------
# Pair with its rings
# ----------------------------------------------------------------------------

proc jasrf::ccpair::draw {params} {
    check $params
    dict with params {}
    set top [magic::cellname list self]
    set count_a [letters $pattern]
    set levels [levels $wf]
    set half [jasrf::fingers::half]
    set endcap [jasrf::rule M1.c1]

    # gates and columns: each letter is a finger pair with its drain column
    # between two source columns, and the dummy columns tie to S
    set sides {}
    set nets {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend sides t
        lappend nets S
    }
    foreach letter [split $pattern ""] {
        set side [expr {$letter eq "A" ? "t" : "b"}]
        lappend sides $side $side
        lappend nets S D$letter
    }
    lappend nets S
    for {set k 0} {$k < $dummies} {incr k} {
        lappend sides t
        lappend nets S
    }
    set count [llength $sides]
    set strips [jasrf::fingers::strips $nets $levels S]
    jasrf::fingers::row ${top}_f $type $wf $l $sides $strips 0 0

    # buses: GA and GB span the letters' gate contacts, the others the row
    set left [expr {[jasrf::fingers::column_centre 0 0 $l] - $half}]
    set right [expr {[jasrf::fingers::column_centre 0 $count $l] + $half}]
    set first [expr {[lindex [contact_span $dummies $l] 0] - $endcap}]
    set last [expr {[lindex [contact_span [expr {$count - $dummies - 1}] $l] 1] + $endcap}]
    foreach net {GA GB} {
        lassign [dict get $levels $net] y0 y1
        jasrf::rect m1 $first $y0 $last $y1
    }
    foreach net {DA DB} {
        lassign [dict get $levels $net] y0 y1
        jasrf::rect m3 $left $y0 $right $y1
    }
    lassign [dict get $levels S] s0 s1
    jasrf::rect m2 $left $s0 $right $s1
    jasrf::fingers::column_vias $nets $levels $l S

    # Dummy gates are off: their top contacts sit on a Metal1 piece at the
    # GA bus level, joined to the outer source column's Metal1 raised to it.
    # The piece ends 0.12 um plus l short of the GA bus where l is under the
    # pad width, and 0.42 um short from there on, both past M1.b.
    lassign [dict get $levels GA] ga0 ga1
    set column_top [expr {$wf - [jasrf::fingers::column_end]}]
    set inner_left [expr {[lindex [contact_span [expr {$dummies - 1}] $l] 1] + $endcap}]
    set inner_right [expr {[lindex [contact_span [expr {$count - $dummies}] $l] 0] - $endcap}]
    jasrf::rect m1 $left $ga0 $inner_left $ga1
    jasrf::rect m1 $inner_right $ga0 $right $ga1
    jasrf::rect m1 $left $column_top [expr {$left + 2 * $half}] $ga0
    jasrf::rect m1 [expr {$right - 2 * $half}] $column_top $right $ga0

    set ports [dict create]
    lassign [dict get $levels DA] da0 da1
    lassign [dict get $levels GB] gb0 gb1
    lassign [dict get $levels DB] db0 db1
    dict set ports DA [jasrf::port DA 1 m3 $left $da0 $right $da1]
    dict set ports GA [jasrf::port GA 2 m1 $first $ga0 $last $ga1]
    dict set ports DB [jasrf::port DB 3 m3 $left $db0 $right $db1]
    dict set ports GB [jasrf::port GB 4 m1 $first $gb0 $last $gb1]
    dict set ports S [jasrf::port S 5 m2 $left $s0 $right $s1]

    # rings around the Activ and the buses
    set enclose [jasrf::rule Cnt.c]
    set outline [list [expr {-$enclose}] $s0 \
        [expr {[jasrf::fingers::column_x 0 $count $l] + [jasrf::rule Cnt.a] + $enclose}] \
        [lindex [dict get $levels DB] 1]]
    set middle [jasrf::snap [expr {($left + $right) / 2.0}]]
    set tie [expr {$type eq "pmos" ? [list $middle $s0] : ""}]
    set rings [jasrf::fingers::rings $type $outline $ring_gap $ring_width $ring_pitch $top $tie]
    lassign [dict get $rings sub] rx0 ry0 rx1 ry1
    dict set ports SUB [jasrf::port SUB 6 m1 [expr {$rx0 + $ring_width}] $ry0 \
        [expr {$rx1 - $ring_width}] [expr {$ry0 + $ring_width}]]

    set drawn [list type $type w [jasrf::fmt [expr {2 * $count_a * $wf}]] l $l \
        nf [expr {2 * $count_a}] dummies [expr {2 * $dummies}] pattern $pattern]
    return [dict create bbox [dict get $rings outer] ports $ports drawn $drawn]
}
