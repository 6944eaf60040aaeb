# ============================================================================
# fingers.tcl             rows of mos fingers for matched devices
# ============================================================================

source [file join [file dirname [info script]] guardring.tcl]

namespace eval jasrf::fingers {}

# ----------------------------------------------------------------------------
# Layers and dimensions
# ----------------------------------------------------------------------------

proc jasrf::fingers::layers {type} {
    if {$type eq "nmos"} {
        return {diff ndiff cont ndc}
    }
    return {diff pdiff cont pdc}
}

# One diffusion column and one gate
proc jasrf::fingers::pitch {l} {
    return [jasrf::snap [expr {[jasrf::rule Cnt.a] + 2 * [jasrf::rule Cnt.f] + $l}]]
}

proc jasrf::fingers::column_x {x i l} {
    return [expr {$x + $i * [pitch $l]}]
}

proc jasrf::fingers::column_centre {x i l} {
    return [expr {[column_x $x $i $l] + [jasrf::rule Cnt.a] / 2.0}]
}

proc jasrf::fingers::gate_x {x i l} {
    return [expr {[column_x $x $i $l] + [jasrf::rule Cnt.a] + [jasrf::rule Cnt.f]}]
}

# Metal column half width: a Via1 cut with more than V1.c on either side
proc jasrf::fingers::half {} {
    return 0.13
}

# Metal1 column end from the Activ edge: Cnt.c less the M1.c1 endcap
proc jasrf::fingers::column_end {} {
    return [expr {[jasrf::rule Cnt.c] - [jasrf::rule M1.c1]}]
}

# Poly pad that holds a gate contact: a contact with Cnt.d all round
proc jasrf::fingers::pad {} {
    return [expr {[jasrf::rule Cnt.a] + 2 * [jasrf::rule Cnt.d]}]
}

# Gate bus from the Activ edge: the pad's contact less the M1.c1 endcap,
# and M1.e clear of the column ends.
proc jasrf::fingers::bus_gap {} {
    set gap [expr {[jasrf::rule Gat.c] + [jasrf::rule Cnt.d] - [jasrf::rule M1.c1]}]
    return [expr {max($gap, [jasrf::rule M1.e] - [column_end])}]
}

# A gate bus covers the contact with M1.c1 at both ends, and stays at
# 0.3 um, below the width at which M1.e applies.
proc jasrf::fingers::bus_width {} {
    return 0.3
}

# Lower edge of the top gate bus and upper edge of the bottom one, from the
# row's lower edge y and finger width wf
proc jasrf::fingers::top_bus {y wf} {
    set y0 [expr {$y + $wf + [bus_gap]}]
    return [list $y0 [expr {$y0 + [bus_width]}]]
}

proc jasrf::fingers::bottom_bus {y} {
    set y1 [expr {$y - [bus_gap]}]
    return [list [expr {$y1 - [bus_width]}] $y1]
}

# ----------------------------------------------------------------------------
# Dicts with a pattern
# ----------------------------------------------------------------------------
# The keys of a mirror or a pair. Its pattern is checked by the generator's
# own procedure, the other keys against the spec.

proc jasrf::fingers::spec {} {
    return {
        type        {choice {nmos pmos}}
        wf          {0.5 10.0 0.005 um}
        l           {0.13 20.0 0.005 um}
        dummies     {1 2 1 {}}
        ring_width  {0.3 5.0 0.005 um}
        ring_gap    {0.5 10.0 0.005 um}
        ring_pitch  {0.36 5.0 0.005 um}
    }
}

proc jasrf::fingers::check {generator spec params range checker} {
    if {[catch {dict size $params}]} {
        error "jasrf::$generator: the parameters are not a dict of key and value pairs"
    }
    if {![dict exists $params pattern]} {
        error "jasrf::$generator: key pattern is missing ($range)"
    }
    $checker [dict get $params pattern]
    jasrf::check_dict $generator $spec [dict remove $params pattern]
    return $params
}

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------
# Contacts, Metal1, Via1 and Metal2 over one diffusion column whose left
# edge is x.

proc jasrf::fingers::column {type x y wf} {
    set cut [jasrf::rule Cnt.a]
    set enclose [jasrf::rule Cnt.c]
    set centre [expr {$x + $cut / 2.0}]
    set end [column_end]
    jasrf::rect [dict get [layers $type] cont] $x [expr {$y + $enclose}] [expr {$x + $cut}] [expr {$y + $wf - $enclose}]
    foreach layer {m1 m2} {
        jasrf::rect $layer [expr {$centre - [half]}] [expr {$y + $end}] [expr {$centre + [half]}] [expr {$y + $wf - $end}]
    }
    set via [expr {[jasrf::rule V1.a] / 2.0 + [jasrf::via_border]}]
    jasrf::rect via1 [expr {$centre - $via}] [expr {$y + $end + [jasrf::rule V1.c1]}] \
        [expr {$centre + $via}] [expr {$y + $wf - $end - [jasrf::rule V1.c1]}]
}

# ----------------------------------------------------------------------------
# Unit cell
# ----------------------------------------------------------------------------
# A column and the gate to its right, drawn once and arrayed along the row.

proc jasrf::fingers::unit {name type wf l} {
    set pitch [pitch $l]
    set gate [expr {[jasrf::rule Cnt.a] + [jasrf::rule Cnt.f]}]
    jasrf::unit $name {
        jasrf::rect [dict get [layers $type] diff] 0 0 $pitch $wf
        column $type 0 0 $wf
        jasrf::rect poly $gate [expr {-[jasrf::rule Gat.c]}] [expr {$gate + $l}] [expr {$wf + [jasrf::rule Gat.c]}]
    }
    return $name
}

# ----------------------------------------------------------------------------
# Gate contact
# ----------------------------------------------------------------------------
# Poly pad and contact of the gate whose left edge is gx, on side t above or
# b below a row whose lower Activ edge is y.

proc jasrf::fingers::contact {gx y wf l side} {
    set cut [jasrf::rule Cnt.a]
    set reach [jasrf::rule Gat.c]
    set pad [pad]
    set centre [expr {$gx + $l / 2.0}]
    set width [expr {max($l, $pad)}]
    if {$side eq "t"} {
        set py0 [expr {$y + $wf + $reach}]
    } elseif {$side eq "b"} {
        set py0 [expr {$y - $reach - $pad}]
    } else {
        error "jasrf::fingers: gate side '$side' is neither t nor b"
    }
    jasrf::rect poly [expr {$centre - $width / 2.0}] $py0 [expr {$centre + $width / 2.0}] [expr {$py0 + $pad}]
    set cy0 [expr {$py0 + [jasrf::rule Cnt.d]}]
    if {$l < $pad} {
        jasrf::rect pc [expr {$centre - $cut / 2.0}] $cy0 [expr {$centre + $cut / 2.0}] [expr {$cy0 + $cut}]
    } else {
        jasrf::rect pc [expr {$gx + [jasrf::rule Cnt.d]}] $cy0 [expr {$gx + $l - [jasrf::rule Cnt.d]}] [expr {$cy0 + $cut}]
    }
}

# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------
# Strip ends of a row's columns from the net of each column: the rail's
# strips end at the bottom of its bus, the others at the top of theirs.
proc jasrf::fingers::strips {nets levels rail} {
    set strips {}
    foreach net $nets {
        if {$net eq $rail} {
            lappend strips [lindex [dict get $levels $rail] 0]
        } else {
            lappend strips [lindex [dict get $levels $net] 1]
        }
    }
    return $strips
}

# A row of gates whose lower left Activ corner is x y. sides gives t or b
# for each gate, the side of its contact. strips gives, for each of the
# gates plus one columns, the y at which its Metal2 strip ends, above or
# below the row, or {} for none.

proc jasrf::fingers::row {prefix type wf l sides strips x y} {
    set count [llength $sides]
    if {[llength $strips] != $count + 1} {
        error "jasrf::fingers: $count gates need [expr {$count + 1}] strips, not [llength $strips]"
    }
    set pitch [pitch $l]
    set cut [jasrf::rule Cnt.a]
    set enclose [jasrf::rule Cnt.c]
    set diff [dict get [layers $type] diff]

    # gates and columns
    unit ${prefix}_u $type $wf $l
    jasrf::place ${prefix}_u $x $y $count 1 $pitch $wf
    set last [column_x $x $count $l]
    jasrf::rect $diff [expr {$x - $enclose}] $y $x [expr {$y + $wf}]
    jasrf::rect $diff $last $y [expr {$last + $cut + $enclose}] [expr {$y + $wf}]
    column $type $last $y $wf

    # gate contacts
    for {set i 0} {$i < $count} {incr i} {
        contact [gate_x $x $i $l] $y $wf $l [lindex $sides $i]
    }

    # Metal2 strips
    for {set i 0} {$i <= $count} {incr i} {
        set end [lindex $strips $i]
        if {$end eq ""} {
            continue
        }
        set centre [column_centre $x $i $l]
        set y0 [expr {min($end, $y + [column_end])}]
        set y1 [expr {max($end, $y + $wf - [column_end])}]
        jasrf::rect m2 [expr {$centre - [half]}] $y0 [expr {$centre + [half]}] $y1
    }
}

# ----------------------------------------------------------------------------
# Bus taps
# ----------------------------------------------------------------------------

# Via2 where the strip of column i meets a Metal3 bus from y0 to y1. The
# strip must end at the far edge of the bus, so that it holds the cut with
# its endcap.
proc jasrf::fingers::via2 {centre y0 y1} {
    set via [expr {[jasrf::rule Vn.a] / 2.0 + [jasrf::via_border]}]
    set middle [expr {($y0 + $y1) / 2.0}]
    jasrf::rect via2 [expr {$centre - $via}] [expr {$middle - $via}] [expr {$centre + $via}] [expr {$middle + $via}]
}

# Via2 on the strip of every column whose net is not skip, onto that net's
# Metal3 bus in levels.
proc jasrf::fingers::column_vias {nets levels l skip} {
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        if {$net ne $skip} {
            via2 [column_centre 0 $i $l] {*}[dict get $levels $net]
        }
    }
}

# Metal2 stub from a Metal1 bus up or down to a Metal3 bus, 0.3 um wide
# from x0, with a Via1 cut in the one and a Via2 cut in the other. Each bus
# is given as its lower and upper edge and is 0.3 um high.
proc jasrf::fingers::stub {x0 bus1 bus3} {
    set centre [expr {$x0 + 0.15}]
    set via [expr {[jasrf::rule V1.a] / 2.0 + [jasrf::via_border]}]
    lassign $bus1 a0 a1
    lassign $bus3 b0 b1
    jasrf::rect m2 $x0 [expr {min($a0, $b0)}] [expr {$x0 + 0.3}] [expr {max($a1, $b1)}]
    set middle [expr {($a0 + $a1) / 2.0}]
    jasrf::rect via1 [expr {$centre - $via}] [expr {$middle - $via}] [expr {$centre + $via}] [expr {$middle + $via}]
    via2 $centre $b0 $b1
}

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------
# Around the outline of an nmos: a ptap ring. Around a pmos: an ntap ring in
# the NWell, then a ptap ring outside the NWell. A tie, given as the centre x
# and the lower edge y of a Metal2 rail, joins the ntap ring to that rail by
# a Metal2 tab. Returns the outer box and the rings' boxes.

proc jasrf::fingers::rings {type outline gap width pitch prefix {tie {}}} {
    lassign $outline x0 y0 x1 y1
    set inner [list [expr {$x0 - $gap}] [expr {$y0 - $gap}] [expr {$x1 + $gap}] [expr {$y1 + $gap}]]
    if {$type eq "nmos"} {
        set box [jasrf::guardring::ring ptap {*}$inner $width $pitch ${prefix}_rs]
        return [dict create outer $box sub $box]
    }
    set well [jasrf::guardring::ring ntap {*}$inner $width $pitch ${prefix}_rw]
    set enclose [jasrf::rule NW.e]
    lassign $well wx0 wy0 wx1 wy1
    set nx0 [expr {$wx0 - $enclose}]
    set ny0 [expr {$wy0 - $enclose}]
    set nx1 [expr {$wx1 + $enclose}]
    set ny1 [expr {$wy1 + $enclose}]
    jasrf::rect nwell $nx0 $ny0 $nx1 $ny1
    if {$tie ne ""} {
        lassign $tie middle rail
        jasrf::rect m2 [expr {$middle - 0.3}] $wy0 [expr {$middle + 0.3}] $rail
        jasrf::via_stack 1 2 [expr {$middle - 0.3}] $wy0 [expr {$middle + 0.3}] [expr {$wy0 + $width}]
    }
    set box [jasrf::guardring::ring ptap [expr {$nx0 - $gap}] [expr {$ny0 - $gap}] \
        [expr {$nx1 + $gap}] [expr {$ny1 + $gap}] $width $pitch ${prefix}_rs]
    return [dict create outer $box sub $box well $well]
}
