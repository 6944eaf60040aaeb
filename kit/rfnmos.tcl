# ============================================================================
# rfnmos.tcl              multi-finger RF nmos with its substrate ring
# ============================================================================

source [file join [file dirname [info script]] fingers.tcl]
source [file join [file dirname [info script]] rfgate.tcl]

namespace eval jasrf::rfnmos {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

proc jasrf::rfnmos::spec {} {
    return {
        wf          {0.5 10.0 0.005 um}
        nf          {2 120 2 {}}
        l           {0.13 1.0 0.005 um}
        gate_bus    {0.26 2.0 0.005 um}
        bar         {0.5 10.0 0.005 um}
        ring_width  {0.3 5.0 0.005 um}
        ring_gap    {0.5 10.0 0.005 um}
        ring_pitch  {0.36 5.0 0.005 um}
        iso         {0 1 1 {}}
        well_width  {1.5 5.0 0.005 um}
        stack       {2 5 1 {}}
        imean       {0.0 100.0 0.1 mA}
    }
}

proc jasrf::rfnmos::defaults {} {
    return {wf 5.0 nf 20 l 0.13 gate_bus 0.5 bar 1.0 ring_width 0.6 ring_gap 1.0
            ring_pitch 0.36 iso 0 well_width 2.0 stack 2 imean 0.0}
}

# With a design current imean, a dict whose current passes the rating of
# any current path (paths) is refused in one line that names the path.
proc jasrf::rfnmos::check {params} {
    jasrf::check_dict rfnmos [spec] $params
    if {[dict get $params imean] > 0} {
        set worst ""
        foreach row [paths $params] {
            lassign $row path drawn rating current
            set allowed [expr {[dict get $params imean] * $rating / $current}]
            if {$worst eq "" || $allowed < [lindex $worst 1]} {
                set worst [list $path $allowed]
            }
        }
        lassign $worst path allowed
        if {[dict get $params imean] > $allowed + 1e-9} {
            error [format "jasrf::rfnmos: key imean is %s mA, past the rating of the %s (allowed up to %.2f mA with these sizes)" \
                [dict get $params imean] $path $allowed]
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# Finger pair
# ----------------------------------------------------------------------------
# Source column, gate, drain column, gate. The next pair's source column
# closes the last gate, and the parent draws the last source column. Drain
# columns rise on Metal2 to the drain bar above the top gate bus, source
# columns fall to the source bar below the bottom one.

proc jasrf::rfnmos::pair {name p} {
    dict with p {}
    set cut [jasrf::rule Cnt.a]
    set gap [jasrf::rule Cnt.f]
    set half [finger_pitch $l]

    if {$stack > 2} {
        cut_tile ${name}_cut $stack
    }
    jasrf::unit $name {
        jasrf::rect ndiff 0 0 [expr {2 * $half}] $wf
        foreach x [list 0 $half] {
            column $x $wf $stack ${name}_cut
        }
        foreach x [list [expr {$cut + $gap}] [expr {$half + $cut + $gap}]] {
            jasrf::rect poly $x [expr {-[poly_reach]}] [expr {$x + $l}] [expr {$wf + [poly_reach]}]
            set centre [expr {$x + $l / 2.0}]
            foreach y [list [expr {$wf + [jasrf::rule Gat.c] + [jasrf::rule Cnt.d]}] \
                            [expr {-[jasrf::rule Gat.c] - [jasrf::rule Cnt.d] - $cut}]] {
                jasrf::rect pc [expr {$centre - $cut / 2.0}] $y [expr {$centre + $cut / 2.0}] [expr {$y + $cut}]
            }
        }
        foreach y [list [expr {$wf + [jasrf::rule Gat.c]}] [expr {-[poly_reach]}]] {
            jasrf::rect poly 0 $y [expr {2 * $half}] [expr {$y + [jasrf::fingers::pad]}]
        }
        foreach y [list [expr {$wf + [jasrf::fingers::bus_gap]}] [expr {-[jasrf::fingers::bus_gap] - $gate_bus}]] {
            jasrf::rect m1 0 $y [expr {2 * $half}] [expr {$y + $gate_bus}]
        }

        # Metal2 columns
        set top [expr {$wf + [bar_gap $gate_bus]}]
        set bottom [expr {-[bar_gap $gate_bus]}]
        jasrf::rect m2 [expr {$cut / 2.0 - [jasrf::fingers::half]}] $bottom \
            [expr {$cut / 2.0 + [jasrf::fingers::half]}] [expr {$wf - [jasrf::fingers::column_end]}]
        jasrf::rect m2 [expr {$half + $cut / 2.0 - [jasrf::fingers::half]}] [jasrf::fingers::column_end] \
            [expr {$half + $cut / 2.0 + [jasrf::fingers::half]}] $top
        stack_column [expr {$cut / 2.0}] $bottom [expr {$wf - [jasrf::fingers::column_end]}] $wf $stack
        stack_column [expr {$half + $cut / 2.0}] [jasrf::fingers::column_end] $top $wf $stack
    }
    return [expr {2 * $half}]
}

# Metal3 up to Metal(stack) over a column's Metal2 from y0 to y1, centred at
# x. The cut tiles of the column join every level over the Activ, so the
# current that the contacts collect along the finger climbs to every level
# of the column, which carries it to the bar.
proc jasrf::rfnmos::stack_column {x y0 y1 wf stack} {
    set half [jasrf::fingers::half]
    for {set level 3} {$level <= $stack} {incr level} {
        jasrf::rect m$level [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
}

# One source or drain column: contacts, Metal1 and Via1, left edge at x.
# With stack 2 the contacts and the Via1 are each one long box, in which
# Magic writes every cut on its own. With a higher stack the column is an
# array of cut tiles (cut_tile), which GDS stores as one reference.
proc jasrf::rfnmos::column {x wf {stack 2} {tile ""}} {
    set cut [jasrf::rule Cnt.a]
    set enclose [jasrf::rule Cnt.c]
    set centre [expr {$x + $cut / 2.0}]
    set half [jasrf::fingers::half]
    set end [jasrf::fingers::column_end]
    jasrf::rect m1 [expr {$centre - $half}] $end [expr {$centre + $half}] [expr {$wf - $end}]
    if {$stack > 2} {
        set count [tile_count $wf]
        set y0 [expr {($wf - ($count - 1) * [tile_pitch] - $cut) / 2.0}]
        jasrf::place $tile $centre $y0 1 $count 0 [tile_pitch]
        return
    }
    jasrf::rect ndc $x $enclose [expr {$x + $cut}] [expr {$wf - $enclose}]
    set via [expr {[jasrf::rule V1.a] / 2.0 + [jasrf::via_border]}]
    jasrf::rect via1 [expr {$centre - $via}] [expr {$end + [jasrf::rule V1.c1]}] \
        [expr {$centre + $via}] [expr {$wf - $end - [jasrf::rule V1.c1]}]
}

# Cut tile of a stacked column: one contact and above it one cut of each of
# Via1 to Via(stack - 1), origin at the column centre and the contact's
# lower edge. Tiles repeat at the Via1 pitch (V1.a + V1.b), which also
# keeps Cnt.b between contacts.
proc jasrf::rfnmos::tile_pitch {} {
    return [jasrf::snap [expr {[jasrf::rule V1.a] + [jasrf::rule V1.b]}]]
}

proc jasrf::rfnmos::tile_count {wf} {
    set room [expr {$wf - 2 * [jasrf::rule Cnt.c] - [jasrf::rule Cnt.a]}]
    return [expr {int(floor($room / [tile_pitch] + 1e-6)) + 1}]
}

proc jasrf::rfnmos::cut_tile {name stack} {
    set cut [jasrf::rule Cnt.a]
    set via [expr {[jasrf::rule V1.a] / 2.0 + [jasrf::via_border]}]
    set middle [expr {$cut / 2.0}]
    jasrf::unit $name {
        jasrf::rect ndc [expr {-$cut / 2.0}] 0 [expr {$cut / 2.0}] $cut
        for {set level 1} {$level < $stack} {incr level} {
            jasrf::rect via$level [expr {-$via}] [expr {$middle - $via}] $via [expr {$middle + $via}]
        }
    }
}

# ----------------------------------------------------------------------------
# Dimensions derived from the rules
# ----------------------------------------------------------------------------
# Column, poly bar and gate bus sizes are those of the finger rows.

proc jasrf::rfnmos::finger_pitch {l} {
    return [expr {[jasrf::rule Cnt.a] + 2 * [jasrf::rule Cnt.f] + $l}]
}

proc jasrf::rfnmos::poly_reach {} {
    return [expr {[jasrf::rule Gat.c] + [jasrf::fingers::pad]}]
}

# Drain and source bars sit 0.3 um beyond the gate bus, so that they do not
# overlap it and add gate to drain capacitance.
proc jasrf::rfnmos::bar_gap {gate_bus} {
    return [expr {[jasrf::fingers::bus_gap] + $gate_bus + 0.3}]
}

# Gate buses and side straps: the straps keep M1.e from the outer source
# columns, and the buses lie bus_gap beyond the Activ.
proc jasrf::rfnmos::frame {params} {
    dict with params {}
    set cut [jasrf::rule Cnt.a]
    set half [jasrf::fingers::half]
    set centre [expr {$nf * [finger_pitch $l] + $cut / 2.0}]
    set xl1 [expr {$cut / 2.0 - $half - [jasrf::rule M1.e]}]
    set xr0 [expr {$centre + $half + [jasrf::rule M1.e]}]
    return [dict create \
        xl0 [expr {$xl1 - $gate_bus}]   xl1 $xl1 \
        xr0 $xr0                         xr1 [expr {$xr0 + $gate_bus}] \
        yb0 [expr {-[jasrf::fingers::bus_gap] - $gate_bus}] \
        yt1 [expr {$wf + [jasrf::fingers::bus_gap] + $gate_bus}]]
}

# ----------------------------------------------------------------------------
# Device with its ring
# ----------------------------------------------------------------------------

proc jasrf::rfnmos::draw {params} {
    check $params
    dict with params {}
    set top [magic::cellname list self]
    set cut [jasrf::rule Cnt.a]
    set enclose [jasrf::rule Cnt.c]
    set half [jasrf::fingers::half]

    # finger pairs
    set pitch [pair ${top}_fp $params]
    set pairs [expr {$nf / 2}]
    jasrf::place ${top}_fp 0 0 $pairs 1 $pitch 0
    set right [expr {$pairs * $pitch}]

    # last source column and the Activ ends
    jasrf::rect ndiff [expr {-$enclose}] 0 0 $wf
    jasrf::rect ndiff $right 0 [expr {$right + $cut + $enclose}] $wf
    column $right $wf $stack ${top}_fp_cut
    set centre [expr {$right + $cut / 2.0}]
    set bottom [expr {-[bar_gap $gate_bus]}]
    jasrf::rect m2 [expr {$centre - $half}] $bottom [expr {$centre + $half}] [expr {$wf - [jasrf::fingers::column_end]}]
    stack_column $centre $bottom [expr {$wf - [jasrf::fingers::column_end]}] $wf $stack

    # gate buses joined by side straps
    set edges [frame $params]
    dict with edges {}
    jasrf::rect m1 $xl0 $yb0 $xr1 [expr {$yb0 + $gate_bus}]
    jasrf::rect m1 $xl0 [expr {$yt1 - $gate_bus}] $xr1 $yt1
    jasrf::rect m1 $xl0 $yb0 $xl1 $yt1
    jasrf::rect m1 $xr0 $yb0 $xr1 $yt1

    # drain and source bars
    set dy0 [expr {$wf + [bar_gap $gate_bus]}]
    set sy1 [expr {-[bar_gap $gate_bus]}]
    set bx0 [expr {$cut / 2.0 - $half}]
    set bx1 [expr {$centre + $half}]
    for {set level 2} {$level <= $stack} {incr level} {
        jasrf::rect m$level $bx0 $dy0 $bx1 [expr {$dy0 + $bar}]
        jasrf::rect m$level $bx0 [expr {$sy1 - $bar}] $bx1 $sy1
    }

    set ports [dict create]
    dict set ports D [jasrf::port D 1 m2 $bx0 $dy0 $bx1 [expr {$dy0 + $bar}]]
    dict set ports G [jasrf::port G 2 m1 $xl0 $yb0 $xl1 $yt1]
    dict set ports S [jasrf::port S 3 m2 $bx0 [expr {$sy1 - $bar}] $bx1 $sy1]

    # rings
    set outline [list $xl0 [expr {$sy1 - $bar}] $xr1 [expr {$dy0 + $bar}]]
    if {$iso} {
        set outline [isolation $outline $params $top ports]
        set index 6
    } else {
        set index 4
    }
    lassign $outline x0 y0 x1 y1
    set box [jasrf::guardring::ring ptap [expr {$x0 - $ring_gap}] [expr {$y0 - $ring_gap}] \
        [expr {$x1 + $ring_gap}] [expr {$y1 + $ring_gap}] $ring_width $ring_pitch ${top}_rs]
    lassign $box rx0 ry0 rx1 ry1
    dict set ports VSS [jasrf::port VSS $index m1 [expr {$rx0 + $ring_width}] $ry0 \
        [expr {$rx1 - $ring_width}] [expr {$ry0 + $ring_width}]]

    set rg [format %.3f [rg_ohm [gate_network $params]]]
    return [dict create bbox $box ports $ports drawn [list rg_ohm $rg]]
}

# ----------------------------------------------------------------------------
# Isolated p-well
# ----------------------------------------------------------------------------
# Body ring (B) in the isolated p-well, then the NWell ring with its ntap
# (VISO) over the edge of the nBuLay. Returns the outline that the
# substrate ring keeps its gap to.

proc jasrf::rfnmos::isolation {outline params top portsname} {
    upvar 1 $portsname ports
    dict with params {}
    lassign $outline x0 y0 x1 y1

    # body ring
    set box [jasrf::guardring::ring ptap [expr {$x0 - $ring_gap}] [expr {$y0 - $ring_gap}] \
        [expr {$x1 + $ring_gap}] [expr {$y1 + $ring_gap}] $ring_width $ring_pitch ${top}_rb]
    lassign $box bx0 by0 bx1 by1
    dict set ports B [jasrf::port B 4 m1 [expr {$bx0 + $ring_width}] $by0 \
        [expr {$bx1 - $ring_width}] [expr {$by0 + $ring_width}]]

    # NWell ring with its ntap, nmosi.c from the body ring
    set space [jasrf::snap_up [expr {[jasrf::rule nmosi.c] + 0.11}]]
    set wx0 [expr {$bx0 - $space}]
    set wy0 [expr {$by0 - $space}]
    set wx1 [expr {$bx1 + $space}]
    set wy1 [expr {$by1 + $space}]
    set enclose [jasrf::rule NW.e]
    set tap [expr {$well_width - 2 * $enclose}]
    jasrf::guardring::ring ntap [expr {$wx0 - $enclose}] [expr {$wy0 - $enclose}] \
        [expr {$wx1 + $enclose}] [expr {$wy1 + $enclose}] $tap $ring_pitch ${top}_rw
    jasrf::band nwell $wx0 $wy0 $wx1 $wy1 $well_width
    set ox0 [expr {$wx0 - $well_width}]
    set oy0 [expr {$wy0 - $well_width}]
    set ox1 [expr {$wx1 + $well_width}]
    set oy1 [expr {$wy1 + $well_width}]
    dict set ports VISO [jasrf::port VISO 5 m1 $wx0 [expr {$oy0 + $enclose}] $wx1 [expr {$wy0 - $enclose}]]

    # nBuLay up to 0.3 um inside the outer NWell edge, so that NWell and
    # nBuLay overlap by more than nmosi.d all round
    set edge 0.3
    jasrf::rect dnwell [expr {$ox0 + $edge}] [expr {$oy0 + $edge}] [expr {$ox1 - $edge}] [expr {$oy1 - $edge}]

    # the substrate ring keeps NBL.f from the nBuLay
    set keep [expr {[jasrf::rule NBL.f] - $edge}]
    return [list [expr {$ox0 - $keep}] [expr {$oy0 - $keep}] [expr {$ox1 + $keep}] [expr {$oy1 + $keep}]]
}

# ----------------------------------------------------------------------------
# Current paths
# ----------------------------------------------------------------------------
# Each path of the drain or source current with its drawn size and rating
# at 85 C (kit/rules.tcl), and, where the dict gives the design's mean
# current imean, the current that the path carries and its ratio. The dict
# must have passed check_dict. Each column serves two fingers, so it
# carries imean 2 / nf. A bar carries the whole of imean at the end where
# it is fed. Beyond the Activ only Metal2 to Metal(stack) reach the bar, so
# the column is rated on those.

proc jasrf::rfnmos::paths {params} {
    dict with params {}
    set enclose [jasrf::rule Cnt.c]
    set end [jasrf::fingers::column_end]
    set width [expr {2 * [jasrf::fingers::half]}]
    set column [expr {$imean * 2.0 / $nf}]

    if {$stack > 2} {
        set contacts [tile_count $wf]
        set vias $contacts
    } else {
        set contacts [lindex [jasrf::squares [expr {$wf - 2 * $enclose}] 0 [jasrf::rule Cnt.a] 0.18] 0]
        set vias [lindex [jasrf::squares [expr {$wf - 2 * $end - 2 * [jasrf::rule V1.c1]}] \
            [jasrf::via_border] [jasrf::rule V1.a] [jasrf::rule V1.b]] 0]
    }
    set rows [list [list "contacts of one column" "$contacts cuts" \
        [expr {$contacts * [jasrf::cut_rating 0]}] $column]]
    for {set level 1} {$level < $stack} {incr level} {
        lappend rows [list "Via$level of one column" "$vias cuts" \
            [expr {$vias * [jasrf::cut_rating $level]}] $column]
    }
    lappend rows [list "column, Metal2 to Metal$stack" "[jasrf::fmt $width] um" \
        [stack_rating $width $stack] $column]
    lappend rows [list "drain or source bar, Metal2 to Metal$stack" "[jasrf::fmt $bar] um" \
        [stack_rating $bar $stack] $imean]
    return $rows
}

# A line of the given width on each of Metal2 to Metal(stack)
proc jasrf::rfnmos::stack_rating {width stack} {
    set rating 0.0
    for {set level 2} {$level <= $stack} {incr level} {
        set rating [expr {$rating + [jasrf::metal_rating $level $width]}]
    }
    return $rating
}

# One line a path for the build log, in the form of jasrf::path_table
proc jasrf::rfnmos::path_lines {params} {
    if {[dict get $params imean] > 0} {
        return [jasrf::path_table rfnmos [paths $params] [dict get $params imean]]
    }
    return [lmap row [paths $params] {
        lassign $row path drawn rating
        format "path %s: %s, rating %.2f mA (no design current, imean 0)" $path $drawn $rating
    }]
}

