# ============================================================================
# mirror.tcl              interdigitated nmos or pmos current mirror
# ============================================================================

source [file join [file dirname [info script]] fingers.tcl]

namespace eval jasrf::mirror {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# pattern names the finger pairs from left to right, I for the input device
# and O for the output. The ratio is the count of O over the count of I.

proc jasrf::mirror::spec {} {
    return [jasrf::fingers::spec]
}

proc jasrf::mirror::defaults {} {
    return {type nmos wf 1.0 l 1.0 pattern IOOI dummies 1 ring_width 0.6 ring_gap 1.0
            ring_pitch 0.36}
}

proc jasrf::mirror::check {params} {
    return [jasrf::fingers::check mirror [spec] $params [pattern_range] jasrf::mirror::ratio]
}

proc jasrf::mirror::pattern_range {} {
    return "allowed: I and O letters, O a whole 1 to 8 times I, at most 40 letters"
}

# Ratio of a pattern, or a one-line error
proc jasrf::mirror::ratio {pattern} {
    set allowed [pattern_range]
    if {![regexp {^[IO]+$} $pattern] || [string length $pattern] > 40} {
        error "jasrf::mirror: key pattern is '$pattern' ($allowed)"
    }
    set inputs [regexp -all {I} $pattern]
    set outputs [regexp -all {O} $pattern]
    if {$inputs == 0 || $outputs % $inputs != 0 || $outputs / $inputs < 1 || $outputs / $inputs > 8} {
        error "jasrf::mirror: key pattern is '$pattern', with $inputs I and $outputs O ($allowed)"
    }
    return [expr {$outputs / $inputs}]
}

# ----------------------------------------------------------------------------
# Levels above and below the row
# ----------------------------------------------------------------------------
# The row's Activ runs from 0 to wf. The gate bus lies above it on Metal1,
# then the input and output buses on Metal3. The rail bus lies below the
# row on Metal2, where the source strips end.

proc jasrf::mirror::levels {wf} {
    lassign [jasrf::fingers::top_bus 0 $wf] g0 g1
    set in0 [expr {$g1 + 0.3}]
    set out0 [expr {$in0 + 0.6}]
    return [dict create gate [list $g0 $g1] in [list $in0 [expr {$in0 + 0.3}]] \
        out [list $out0 [expr {$out0 + 0.3}]] rail {-0.8 -0.3}]
}

# ----------------------------------------------------------------------------
# Mirror with its rings
# ----------------------------------------------------------------------------

proc jasrf::mirror::draw {params} {
    check $params
    dict with params {}
    set top [magic::cellname list self]
    set levels [levels $wf]
    set half [jasrf::fingers::half]

    # gates and columns: dummy columns tie to the rail, and each letter is a
    # finger pair with its drain column between two source columns
    set sides {}
    set nets {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend nets rail
    }
    foreach letter [split $pattern ""] {
        lappend nets rail [expr {$letter eq "I" ? "in" : "out"}]
    }
    lappend nets rail
    for {set k 0} {$k < $dummies} {incr k} {
        lappend nets rail
    }
    set count [expr {[llength $nets] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        lappend sides t
    }
    set strips [jasrf::fingers::strips $nets $levels rail]
    jasrf::fingers::row ${top}_f $type $wf $l $sides $strips 0 0

    # buses: the stub that ties the gate bus to the input bus sits left of
    # the first column's strip
    set left [jasrf::snap [expr {[jasrf::fingers::column_centre 0 0 $l] - $half - [jasrf::rule Mn.b] - 0.3}]]
    set right [expr {[jasrf::fingers::column_centre 0 $count $l] + $half}]
    lassign [dict get $levels gate] g0 g1
    jasrf::rect m1 $left $g0 $right $g1
    foreach net {in out} {
        lassign [dict get $levels $net] y0 y1
        jasrf::rect m3 $left $y0 $right $y1
    }
    lassign [dict get $levels rail] r0 r1
    jasrf::rect m2 $left $r0 $right $r1
    jasrf::fingers::stub $left [dict get $levels gate] [dict get $levels in]
    jasrf::fingers::column_vias $nets $levels $l rail

    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    set ports [dict create]
    lassign [dict get $levels in] i0 i1
    lassign [dict get $levels out] o0 o1
    dict set ports IN [jasrf::port IN 1 m3 $left $i0 $right $i1]
    dict set ports OUT [jasrf::port OUT 2 m3 $left $o0 $right $o1]
    dict set ports $rail [jasrf::port $rail 3 m2 $left $r0 $right $r1]

    # rings
    set outline [list $left $r0 $right $o1]
    set middle [jasrf::snap [expr {($left + $right) / 2.0}]]
    set tie [expr {$type eq "pmos" ? [list $middle $r0] : ""}]
    set rings [jasrf::fingers::rings $type $outline $ring_gap $ring_width $ring_pitch $top $tie]
    lassign [dict get $rings sub] rx0 ry0 rx1 ry1
    dict set ports SUB [jasrf::port SUB 4 m1 [expr {$rx0 + $ring_width}] $ry0 \
        [expr {$rx1 - $ring_width}] [expr {$ry0 + $ring_width}]]

    return [dict create bbox [dict get $rings outer] ports $ports drawn [drawn $params]]
}

# Drawn line of the ports file: ratio, type and the device sizes
proc jasrf::mirror::drawn {params} {
    dict with params {}
    set ratio [ratio $pattern]
    set inputs [regexp -all {I} $pattern]
    return [list ratio $ratio type $type w_in [jasrf::fmt [expr {2 * $inputs * $wf}]] \
        w_out [jasrf::fmt [expr {2 * $inputs * $ratio * $wf}]] l $l wf $wf \
        nf_in [expr {2 * $inputs}] nf_out [expr {2 * $inputs * $ratio}] dummies [expr {2 * $dummies}]]
}
