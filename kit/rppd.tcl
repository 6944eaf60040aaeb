# ============================================================================
# rppd.tcl                straight or meandered rppd with its substrate ring
# ============================================================================

source [file join [file dirname [info script]] guardring.tcl]

namespace eval jasrf::rppd {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# l is the straight length of one stripe, as the l of the kit's PCell, and
# segments - 1 is its bend count b. ps is the poly space between stripes.

proc jasrf::rppd::spec {} {
    return {
        w           {0.5 10.0 0.005 um}
        l           {0.5 200.0 0.005 um}
        segments    {1 20 1 {}}
        ps          {0.18 5.0 0.005 um}
        ring        {0 1 1 {}}
        ring_width  {0.3 5.0 0.005 um}
        ring_gap    {0.6 10.0 0.005 um}
        ring_pitch  {0.36 5.0 0.005 um}
    }
}

proc jasrf::rppd::defaults {} {
    return {w 1.0 l 10.0 segments 1 ps 0.18 ring 1 ring_width 0.6 ring_gap 1.0 ring_pitch 0.36}
}

proc jasrf::rppd::check {params} {
    return [jasrf::check_dict rppd [spec] $params]
}

# ----------------------------------------------------------------------------
# Dimensions derived from the rules
# ----------------------------------------------------------------------------

# Contact row from the end of the resistor body: Rppd.c is both the least
# and the most distance to the salicide block, which ends at the body.
proc jasrf::rppd::cont_gap {} {
    return [jasrf::rule Rppd.c]
}

# Poly head beyond the body: contact row and Cnt.d of poly past it
proc jasrf::rppd::head {} {
    return [expr {[cont_gap] + [jasrf::rule Cnt.a] + [jasrf::rule Cnt.d]}]
}

# With three stripes or more, a bend sits beside each head, and the salicide
# block that Magic grows around the bend would come within Sal.e of the head
# contacts. The end stripes then reach past the bend row by the bend's width
# and Sal.b more. The push is counted in the drawn length.
proc jasrf::rppd::push {params} {
    dict with params {}
    if {$segments < 3} {
        return 0.0
    }
    return [jasrf::snap_up [expr {$w + [jasrf::rule Sal.b]}]]
}

# Straight length of all stripes and the bend count, for the PCell's l
proc jasrf::rppd::drawn {params} {
    dict with params {}
    set straight [expr {$segments * $l + 2 * [push $params]}]
    return [dict create straight $straight bends [expr {$segments - 1}] \
        pcell_l [expr {$straight / $segments}]]
}

# ----------------------------------------------------------------------------
# Head: poly, contact row and Metal1 pad below (dir -1) or above (dir 1)
# the body end at y; with axis x the body runs along x and the head lies
# left or right of its end at x
# ----------------------------------------------------------------------------

proc jasrf::rppd::head_at {x y w dir {axis y}} {
    set cut [jasrf::rule Cnt.a]
    set inset [jasrf::rule Cnt.d]
    set cover [jasrf::rule M1.c1]

    # along the body and across it, then turned for a body along x
    set along [expr {$axis eq "x" ? $x : $y}]
    set across [expr {$axis eq "x" ? $y : $x}]
    set far [expr {$along + $dir * [head]}]
    set c0 [expr {$along + $dir * [cont_gap]}]
    set c1 [expr {$c0 + $dir * $cut}]
    set shapes [list \
        poly [list $across [expr {min($along, $far)}] [expr {$across + $w}] [expr {max($along, $far)}]] \
        m1   [list [expr {$across + $inset - $cover}] [expr {min($c0, $c1) - $cover}] \
                   [expr {$across + $w - $inset + $cover}] [expr {max($c0, $c1) + $cover}]]]
    foreach {layer box} $shapes {
        if {$axis eq "x"} {
            lassign $box a0 b0 a1 b1
            set box [list $b0 $a0 $b1 $a1]
        }
        jasrf::rect $layer {*}$box
    }

    # contact row, as a tile of one contact arrayed across the head
    lassign [contacts [expr {$w - 2 * $inset}]] count offset
    set tile [head_tile]
    set start [expr {$across + $inset + $offset}]
    if {$axis eq "x"} {
        jasrf::place $tile [expr {min($c0, $c1)}] $start 1 $count 0 [contact_pitch]
    } else {
        jasrf::place $tile $start [expr {min($c0, $c1)}] $count 1 [contact_pitch] 0
    }
    return $box
}

# The contacts of a head sit where Magic's output rule for the kit's
# contacts (squares-grid 0 160 180: 0.16 um cuts 0.18 um apart, no border)
# would put them in one box across the head. They are drawn as one contact
# tile arrayed across it, which GDS stores as one reference, with the same
# geometry.
proc jasrf::rppd::contact_pitch {} {
    return [expr {[jasrf::rule Cnt.a] + [jasrf::rule Cnt.b]}]
}

proc jasrf::rppd::contacts {length} {
    return [jasrf::squares $length 0 [jasrf::rule Cnt.a] [jasrf::rule Cnt.b]]
}

# One tile a cell, named after the cell that draws the heads
proc jasrf::rppd::head_tile {} {
    set name [magic::cellname list self]_pc
    if {[lsearch -exact [magic::cellname list allcells] $name] < 0} {
        set cut [jasrf::rule Cnt.a]
        jasrf::unit $name {
            jasrf::rect pc 0 0 $cut $cut
        }
    }
    return $name
}

# ----------------------------------------------------------------------------
# Resistor with its ring
# ----------------------------------------------------------------------------
# Stripe k runs upward from y = 0 to l at x = k (w + ps). Bends join stripe
# k to k + 1 above the top for even k and below the bottom for odd k, each
# a bar w high across both stripes and the space between them.

proc jasrf::rppd::draw {params} {
    check $params
    dict with params {}
    set top [magic::cellname list self]
    set pitch [expr {$w + $ps}]
    set push [push $params]
    set last [expr {$segments - 1}]

    # stripes, with the end stripes reaching past the bend rows
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$k * $pitch}]
        set y0 0.0
        set y1 $l
        if {$k == 0} {
            set y0 [expr {-$push}]
        }
        if {$k == $last} {
            if {$last % 2 == 0} {
                set y1 [expr {$l + $push}]
            } else {
                set y0 [expr {-$push}]
            }
        }
        jasrf::rect pres $x $y0 [expr {$x + $w}] $y1
        set ends($k) [list $y0 $y1]
    }

    # bends
    for {set k 0} {$k < $last} {incr k} {
        set x [expr {$k * $pitch}]
        if {$k % 2 == 0} {
            jasrf::rect pres $x $l [expr {$x + $pitch + $w}] [expr {$l + $w}]
        } else {
            jasrf::rect pres $x [expr {-$w}] [expr {$x + $pitch + $w}] 0
        }
    }

    # heads: PLUS below the first stripe, MINUS at the free end of the last
    set ports [dict create]
    set plus [head_at 0 [lindex $ends(0) 0] $w -1]
    set xl [expr {$last * $pitch}]
    if {$last % 2 == 0} {
        set minus [head_at $xl [lindex $ends($last) 1] $w 1]
    } else {
        set minus [head_at $xl [lindex $ends($last) 0] $w -1]
    }
    dict set ports PLUS [jasrf::port PLUS 1 m1 {*}$plus]
    dict set ports MINUS [jasrf::port MINUS 2 m1 {*}$minus]

    # substrate ring around the poly, or with ring 0 one tap strip at
    # ring_gap left of it, for a resistor that a block's ring surrounds
    set bottom [expr {-$push - [head]}]
    set upper [expr {$l + ($segments > 1 ? $w : 0)}]
    if {$last % 2 == 0} {
        set upper [expr {max($upper, $l + $push + [head])}]
    }
    set right [expr {$last * $pitch + $w}]
    if {$ring} {
        set box [jasrf::guardring::ring ptap [expr {-$ring_gap}] [expr {$bottom - $ring_gap}] \
            [expr {$right + $ring_gap}] [expr {$upper + $ring_gap}] $ring_width $ring_pitch ${top}_ring]
        lassign $box rx0 ry0 rx1 ry1
        dict set ports VSS [jasrf::port VSS 3 m1 [expr {$rx0 + $ring_width}] $ry0 \
            [expr {$rx1 - $ring_width}] [expr {$ry0 + $ring_width}]]
    } else {
        set tap [jasrf::guardring::strip ptap [expr {-$ring_gap - $ring_width}] $bottom $upper \
            $ring_width $ring_pitch ${top}_tap]
        dict set ports VSS [jasrf::port VSS 3 m1 {*}$tap]
        set box [list [lindex $tap 0] $bottom $right $upper]
    }

    set size [drawn $params]
    set sizes [dict create w $w l [jasrf::fmt [dict get $size pcell_l]] b [dict get $size bends] ps $ps]
    return [dict create bbox $box ports $ports drawn $sizes]
}
