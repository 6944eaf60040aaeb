# ============================================================================
# guardring.tcl           ptap and ntap guard ring from arrayed tiles
# ============================================================================

source [file join [file dirname [info script]] geometry.tcl]

namespace eval jasrf::guardring {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

proc jasrf::guardring::spec {} {
    return {
        kind     {choice {ptap ntap}}
        inner_w  {2.0 1000.0 0.005 um}
        inner_h  {2.0 1000.0 0.005 um}
        width    {0.3 5.0 0.005 um}
        pitch    {0.36 5.0 0.005 um}
        device   {choice {none nmos pmos}}
    }
}

proc jasrf::guardring::defaults {} {
    return {kind ptap inner_w 20.0 inner_h 20.0 width 0.6 pitch 0.36 device nmos}
}

proc jasrf::guardring::check {params} {
    jasrf::check_dict guardring [spec] $params
    set device [dict get $params device]
    set kind [dict get $params kind]
    if {($device eq "nmos" && $kind ne "ptap") || ($device eq "pmos" && $kind ne "ntap")} {
        error "jasrf::guardring: key device is $device, which a $kind ring can't hold (allowed: nmos in ptap, pmos in ntap, none)"
    }
    if {$device ne "none"} {
        foreach key {inner_w inner_h} {
            if {[dict get $params $key] < [device_room]} {
                error "jasrf::guardring: key $key is [dict get $params $key], too small for the test device (allowed [device_room] to 1000.0 um with a device)"
            }
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# Layers of each kind
# ----------------------------------------------------------------------------

proc jasrf::guardring::layers {kind} {
    if {$kind eq "ptap"} {
        return {diff ptap cont ptapc}
    }
    return {diff ntap cont ntapc}
}

# ----------------------------------------------------------------------------
# Tiles
# ----------------------------------------------------------------------------
# A side tile is one contact column wide along the side, so that the contact
# pitch along the ring is the array pitch. A corner tile is a square of the
# ring width. Its contact keeps Cnt.b1 to the first side contact whatever
# the leftover at the ends of a side.

proc jasrf::guardring::tiles {kind width pitch prefix} {
    set diff [dict get [layers $kind] diff]
    set cont [dict get [layers $kind] cont]
    set enclose [jasrf::rule Cnt.c]
    set cut [jasrf::rule Cnt.a]
    set margin [expr {($pitch - $cut) / 2.0}]

    jasrf::unit ${prefix}_h {
        jasrf::rect $diff 0 0 $pitch $width
        jasrf::rect $cont $margin $enclose [expr {$margin + $cut}] [expr {$width - $enclose}]
        jasrf::rect m1 0 0 $pitch $width
    }
    jasrf::unit ${prefix}_v {
        jasrf::rect $diff 0 0 $width $pitch
        jasrf::rect $cont $enclose $margin [expr {$width - $enclose}] [expr {$margin + $cut}]
        jasrf::rect m1 0 0 $width $pitch
    }

    set inset [expr {max($enclose, [jasrf::rule Cnt.b1] - $margin)}]
    jasrf::unit ${prefix}_c {
        jasrf::rect $diff 0 0 $width $width
        if {$width - 2 * $inset >= $cut - 1e-9} {
            jasrf::rect $cont $inset $inset [expr {$width - $inset}] [expr {$width - $inset}]
        }
        jasrf::rect m1 0 0 $width $width
    }
}

# ----------------------------------------------------------------------------
# Ring around an inner box
# ----------------------------------------------------------------------------
# Draws the ring whose inner edge is the box x0 y0 x1 y1 and returns its
# outer box. The caller draws the NWell of an ntap ring.

proc jasrf::guardring::ring {kind x0 y0 x1 y1 width pitch prefix} {
    set x0 [jasrf::snap $x0]
    set y0 [jasrf::snap $y0]
    set x1 [jasrf::snap $x1]
    set y1 [jasrf::snap $y1]
    set diff [dict get [layers $kind] diff]
    tiles $kind $width $pitch $prefix

    # corners
    foreach {cx cy} [list [expr {$x0 - $width}] [expr {$y0 - $width}] $x1 [expr {$y0 - $width}] \
                          [expr {$x0 - $width}] $y1 $x1 $y1] {
        jasrf::place ${prefix}_c $cx $cy 1 1 0 0
    }

    # bottom and top sides
    set length [expr {$x1 - $x0}]
    set count [expr {int(floor($length / $pitch + 1e-6))}]
    set start [jasrf::snap [expr {$x0 + ($length - $count * $pitch) / 2.0}]]
    set stop [expr {$start + $count * $pitch}]
    foreach y [list [expr {$y0 - $width}] $y1] {
        jasrf::place ${prefix}_h $start $y $count 1 $pitch $width
        foreach {a b} [list $x0 $start $stop $x1] {
            if {$b - $a > 1e-6} {
                jasrf::rect $diff $a $y $b [expr {$y + $width}]
                jasrf::rect m1 $a $y $b [expr {$y + $width}]
            }
        }
    }

    # left and right sides
    set length [expr {$y1 - $y0}]
    set count [expr {int(floor($length / $pitch + 1e-6))}]
    set start [jasrf::snap [expr {$y0 + ($length - $count * $pitch) / 2.0}]]
    set stop [expr {$start + $count * $pitch}]
    foreach x [list [expr {$x0 - $width}] $x1] {
        jasrf::place ${prefix}_v $x $start 1 $count $width $pitch
        foreach {a b} [list $y0 $start $stop $y1] {
            if {$b - $a > 1e-6} {
                jasrf::rect $diff $x $a [expr {$x + $width}] $b
                jasrf::rect m1 $x $a [expr {$x + $width}] $b
            }
        }
    }

    return [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
}

# ----------------------------------------------------------------------------
# One side of a ring
# ----------------------------------------------------------------------------
# A substrate tap for a cell that a block's ring surrounds: one vertical
# side of a ring from y0 to y1 with its left edge at x. Returns its box.

proc jasrf::guardring::strip {kind x y0 y1 width pitch prefix} {
    set x [jasrf::snap $x]
    set y0 [jasrf::snap $y0]
    set y1 [jasrf::snap $y1]
    set diff [dict get [layers $kind] diff]
    set length [expr {$y1 - $y0}]
    set count [expr {int(floor($length / $pitch + 1e-6))}]
    if {$count < 1} {
        error "jasrf::guardring: a tap strip of [jasrf::fmt $length] um is shorter than its pitch of $pitch um"
    }
    tiles $kind $width $pitch $prefix
    set start [jasrf::snap [expr {$y0 + ($length - $count * $pitch) / 2.0}]]
    set stop [expr {$start + $count * $pitch}]
    jasrf::place ${prefix}_v $x $start 1 $count $width $pitch
    foreach {a b} [list $y0 $start $stop $y1] {
        if {$b - $a > 1e-6} {
            jasrf::rect $diff $x $a [expr {$x + $width}] $b
            jasrf::rect m1 $x $a [expr {$x + $width}] $b
        }
    }
    return [list $x $y0 [expr {$x + $width}] $y1]
}

# ----------------------------------------------------------------------------
# Test device
# ----------------------------------------------------------------------------
# One finger of 1 um at the given lower left corner, body tied through the
# ring, with its drain, gate and source on Metal1. A ring cell holds one, so
# that LVS sees the ring tie a body, and stays within LU.a and LU.b of the
# ring whatever the ring's size.

# The device sits device_offset from the inner corner. Its gate pad ends
# 1.52 um above its Activ, so device_room leaves at least 2 um beyond it.
proc jasrf::guardring::device_offset {} {
    return 2.0
}

proc jasrf::guardring::device_room {} {
    return 6.0
}

proc jasrf::guardring::device {type x y} {
    set cut [jasrf::rule Cnt.a]
    set gap [jasrf::rule Cnt.f]
    set enclose [jasrf::rule Cnt.c]
    set l [jasrf::rule Gat.a1]
    set w 1.0
    set diff [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    set dx [expr {$cut + $gap + $l + $gap}]
    set gx [expr {$x + $cut + $gap}]
    set end [expr {$enclose - [jasrf::rule M1.c1]}]

    jasrf::rect $diff [expr {$x - $enclose}] $y [expr {$x + $dx + $cut + $enclose}] [expr {$y + $w}]
    foreach cx [list $x [expr {$x + $dx}]] {
        jasrf::rect $cont $cx [expr {$y + $enclose}] [expr {$cx + $cut}] [expr {$y + $w - $enclose}]
        jasrf::rect m1 $cx [expr {$y + $end}] [expr {$cx + $cut}] [expr {$y + $w - $end}]
    }

    # gate contact on a poly pad above the Activ, its Metal1 M1.e clear of
    # the ends of the drain and source Metal1
    set pad [expr {$cut + 2 * [jasrf::rule Cnt.d]}]
    set py0 [expr {$y + $w - $end + [jasrf::rule M1.e] + [jasrf::rule M1.c1] - [jasrf::rule Cnt.d]}]
    set centre [expr {$gx + $l / 2.0}]
    jasrf::rect poly $gx [expr {$y - [jasrf::rule Gat.c]}] [expr {$gx + $l}] $py0
    jasrf::rect poly [expr {$centre - $pad / 2.0}] $py0 [expr {$centre + $pad / 2.0}] [expr {$py0 + $pad}]
    set cy0 [expr {$py0 + [jasrf::rule Cnt.d]}]
    jasrf::rect pc [expr {$centre - $cut / 2.0}] $cy0 [expr {$centre + $cut / 2.0}] [expr {$cy0 + $cut}]

    # Metal1 pad of 0.30 by 0.34 um: M1.d, and no wider than the 0.3 um at
    # which M1.e starts
    set mx0 [expr {$centre - 0.15}]
    set my0 [expr {$cy0 - [jasrf::rule Cnt.d]}]
    set mx1 [expr {$centre + 0.15}]
    set my1 [expr {$my0 + 0.34}]
    jasrf::rect m1 $mx0 $my0 $mx1 $my1

    set ports [dict create]
    dict set ports S [jasrf::port S 3 m1 $x [expr {$y + $end}] [expr {$x + $cut}] [expr {$y + $w - $end}]]
    dict set ports D [jasrf::port D 1 m1 [expr {$x + $dx}] [expr {$y + $end}] [expr {$x + $dx + $cut}] [expr {$y + $w - $end}]]
    dict set ports G [jasrf::port G 2 m1 $mx0 $my0 $mx1 $my1]
    return $ports
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc jasrf::guardring::draw {params} {
    check $params
    dict with params {}
    set prefix [magic::cellname list self]_ring
    lassign [ring $kind 0 0 $inner_w $inner_h $width $pitch $prefix] bx0 by0 bx1 by1
    set net [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
    set ports [dict create]
    if {$device ne "none"} {
        set ports [device $device [device_offset] [device_offset]]
    }
    set index [expr {$device eq "none" ? 1 : 4}]
    dict set ports $net [jasrf::port $net $index m1 0 $by0 $inner_w 0]

    # NWell of an ntap ring, over the ring and all inside it
    if {$kind eq "ntap"} {
        set well [jasrf::rule NW.e]
        lassign [list [expr {$bx0 - $well}] [expr {$by0 - $well}] [expr {$bx1 + $well}] [expr {$by1 + $well}]] bx0 by0 bx1 by1
        jasrf::rect nwell $bx0 $by0 $bx1 $by1
    }
    return [dict create bbox [list $bx0 $by0 $bx1 $by1] ports $ports]
}
