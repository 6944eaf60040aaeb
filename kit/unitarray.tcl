# ============================================================================
# unitarray.tcl           pmos unit-source array of the DAC
# ============================================================================

source [file join [file dirname [info script]] fingers.tcl]

namespace eval jasrf::unitarray {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# order holds one string a row, the top row first, and one character a unit:
# 1 to 5 for the groups of 1, 2, 4, 8 and 16 units, d for a spare unit that
# is drawn as a dummy. A ring of dummy units surrounds the rows and columns.

proc jasrf::unitarray::spec {} {
    return {
        wf          {0.5 10.0 0.005 um}
        l           {0.13 20.0 0.005 um}
        rows        {1 8 1 {}}
        columns     {2 16 1 {}}
        ring_width  {0.3 5.0 0.005 um}
        ring_gap    {0.5 10.0 0.005 um}
        ring_pitch  {0.36 5.0 0.005 um}
    }
}

proc jasrf::unitarray::defaults {} {
    return {wf 1.0 l 2.0 rows 4 columns 8 order {53545354 45251545 545d5254 45354535}
            ring_width 0.6 ring_gap 1.0 ring_pitch 0.36}
}

# Order character and group size
proc jasrf::unitarray::groups {} {
    return {1 1 2 2 3 4 4 8 5 16}
}

proc jasrf::unitarray::order_range {} {
    return "allowed: rows strings of columns characters, 1 to 5 for the groups of 1, 2, 4, 8 and 16 units, d for the rest"
}

proc jasrf::unitarray::check {params} {
    if {[catch {dict size $params}]} {
        error "jasrf::unitarray: the parameters are not a dict of key and value pairs"
    }
    if {![dict exists $params order]} {
        error "jasrf::unitarray: key order is missing ([order_range])"
    }
    jasrf::check_dict unitarray [spec] [dict remove $params order]
    set rows [expr {int([dict get $params rows])}]
    set columns [expr {int([dict get $params columns])}]
    if {$rows * $columns < 32} {
        error "jasrf::unitarray: keys rows and columns give $rows by $columns units (allowed rows times columns at least 32)"
    }
    check_order [dict get $params order] $rows $columns
    return $params
}

proc jasrf::unitarray::check_order {order rows columns} {
    set allowed [order_range]
    if {[catch {llength $order} count]} {
        error "jasrf::unitarray: key order is not a list of row strings ($allowed)"
    }
    if {$count != $rows} {
        error "jasrf::unitarray: key order has $count rows, not $rows ($allowed)"
    }
    # shape and characters
    set index 0
    foreach line $order {
        incr index
        if {[string length $line] != $columns} {
            error "jasrf::unitarray: key order row $index '$line' has [string length $line] characters, not $columns ($allowed)"
        }
        if {[regexp {[^12345d]} $line bad]} {
            error "jasrf::unitarray: key order row $index '$line' holds '$bad' ($allowed)"
        }
    }
    # group counts
    set text [join $order ""]
    foreach {character size} [groups] {
        set found [regexp -all $character $text]
        if {$found != $size} {
            error "jasrf::unitarray: key order has $found units of group $size (character $character), not $size ($allowed)"
        }
    }
}

# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------
# Offset of each group's centroid from the centre of the order, x to the
# right and y up, for units pitch_x apart along a row and rows pitch_y
# apart. Returns size, x and y for each group.

proc jasrf::unitarray::centroids {order pitch_x pitch_y} {
    set rows [llength $order]
    set columns [string length [lindex $order 0]]
    set result {}
    foreach {character size} [groups] {
        set sum_x 0.0
        set sum_y 0.0
        for {set i 0} {$i < $rows} {incr i} {
            set line [lindex $order $i]
            for {set c 0} {$c < $columns} {incr c} {
                if {[string index $line $c] eq $character} {
                    set sum_x [expr {$sum_x + ($c - ($columns - 1) / 2.0) * $pitch_x}]
                    set sum_y [expr {$sum_y + (($rows - 1) / 2.0 - $i) * $pitch_y}]
                }
            }
        }
        set offsets {}
        foreach sum [list $sum_x $sum_y] {
            set offset [expr {$sum / $size}]
            if {abs($offset) < 1e-9} {
                set offset 0.0
            }
            lappend offsets [format %.3f $offset]
        }
        lappend result $size {*}$offsets
    }
    return $result
}

# ----------------------------------------------------------------------------
# Levels of a row
# ----------------------------------------------------------------------------
# The row's Activ runs from 0 to wf. The rail lies below it on Metal2, where
# the source strips end, over an ntap strip of its height. Above the row
# lie the gate bus on Metal1 and the channel of five Metal3 tracks, group 1
# lowest. The next row's rail starts 0.3 um above the top track, clear of
# the drain strips that end there.

proc jasrf::unitarray::levels {wf} {
    lassign [jasrf::fingers::top_bus 0 $wf] g0 g1
    set tracks {}
    for {set k 0} {$k < 5} {incr k} {
        set y0 [jasrf::snap [expr {$g1 + 0.3 + 0.6 * $k}]]
        lappend tracks [list $y0 [jasrf::snap [expr {$y0 + 0.3}]]]
    }
    set rail {-1.1 -0.6}
    set pitch [jasrf::snap [expr {[lindex $tracks end 1] + 0.3 - [lindex $rail 0]}]]
    return [dict create rail $rail gate [list $g0 $g1] tracks $tracks pitch $pitch]
}

# Via cut centred on x y
proc jasrf::unitarray::cut {layer x y} {
    set size [expr {[jasrf::rule Vn.a] / 2.0 + [jasrf::via_border]}]
    jasrf::rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# Source column, gate, drain column and gate, both gates contacted on top,
# with the source strip down to the rail. The next unit's source column
# closes the pair, so that the cell repeats at twice the finger pitch, which
# is returned. An ntap strip under the rail, tied to it, runs below every
# row, since the ring alone leaves the middle rows of a large array further
# than LU.a from an NWell tie. Its contacts and vias sit in a tile of 0.5 um
# arrayed along the unit, so that the GDS holds them once whatever l.

proc jasrf::unitarray::unit {name wf l rail} {
    set pitch [jasrf::fingers::pitch $l]
    set half [jasrf::fingers::half]
    set centre [jasrf::fingers::column_centre 0 0 $l]
    set step [expr {2 * $pitch}]
    lassign $rail r0 r1
    set tile 0.5
    set cut [jasrf::rule Cnt.a]
    set via [expr {[jasrf::rule V1.a] / 2.0 + [jasrf::via_border]}]

    # tie tile
    jasrf::unit ${name}_t {
        set middle [expr {($r0 + $r1) / 2.0}]
        jasrf::rect ntap 0 $r0 $tile $r1
        jasrf::rect ntapc [expr {($tile - $cut) / 2.0}] [expr {$middle - $cut / 2.0}] \
            [expr {($tile + $cut) / 2.0}] [expr {$middle + $cut / 2.0}]
        jasrf::rect m1 0 $r0 $tile $r1
        jasrf::rect via1 [expr {$tile / 2.0 - $via}] [expr {$middle - $via}] \
            [expr {$tile / 2.0 + $via}] [expr {$middle + $via}]
    }
    set count [expr {int(floor($step / $tile + 1e-6))}]
    set start [jasrf::snap [expr {($step - $count * $tile) / 2.0}]]

    # finger pair
    jasrf::fingers::unit ${name}_f pmos $wf $l
    jasrf::unit $name {
        jasrf::place ${name}_f 0 0 2 1 $pitch $wf
        for {set i 0} {$i < 2} {incr i} {
            jasrf::fingers::contact [jasrf::fingers::gate_x 0 $i $l] 0 $wf $l t
        }
        jasrf::rect m2 [expr {$centre - $half}] $r0 [expr {$centre + $half}] \
            [expr {$wf - [jasrf::fingers::column_end]}]

        # tie strip
        jasrf::rect ntap 0 $r0 $step $r1
        jasrf::rect m1 0 $r0 $step $r1
        jasrf::place ${name}_t $start 0 $count 1 $tile $tile
    }
    return $step
}

# ----------------------------------------------------------------------------
# Array with its rings
# ----------------------------------------------------------------------------

proc jasrf::unitarray::draw {params} {
    check $params
    dict with params {}
    set rows [expr {int($rows)}]
    set columns [expr {int($columns)}]
    set top [magic::cellname list self]
    set levels [levels $wf]
    set pitch [dict get $levels pitch]
    set tracks [dict get $levels tracks]
    lassign [dict get $levels rail] r0 r1
    lassign [dict get $levels gate] g0 g1
    set half [jasrf::fingers::half]
    set end [jasrf::fingers::column_end]

    # columns and straps
    set units [expr {$columns + 2}]
    set height [expr {$rows + 2}]
    set count [expr {2 * $units}]
    set right [expr {[jasrf::fingers::column_centre 0 $count $l] + $half}]
    set s1 [jasrf::snap [expr {[jasrf::fingers::column_centre 0 0 $l] - $half - 0.3}]]
    set s0 [expr {$s1 - 0.6}]
    set gx1 [expr {$s0 - 0.3}]
    set gx0 [expr {$gx1 - 0.3}]

    # unit row, arrayed up the array
    set step [unit ${top}_unit $wf $l [list $r0 $r1]]
    set edge [jasrf::fingers::column_x 0 $count $l]
    set enclose [jasrf::rule Cnt.c]
    set closing [jasrf::fingers::column_centre 0 $count $l]
    jasrf::unit ${top}_row {
        jasrf::place ${top}_unit 0 0 $units 1 $step $wf
        jasrf::rect pdiff [expr {-$enclose}] 0 0 $wf
        jasrf::rect pdiff $edge 0 [expr {$edge + [jasrf::rule Cnt.a] + $enclose}] $wf
        jasrf::fingers::column pmos $edge 0 $wf
        jasrf::rect m2 [expr {$closing - $half}] $r0 [expr {$closing + $half}] [expr {$wf - $end}]
        jasrf::rect m1 $gx0 $g0 $right $g1
        jasrf::rect m2 $s0 $r0 $right $r1
    }
    jasrf::place ${top}_row 0 0 1 $height $right $pitch

    # unit lines from the bottom up
    set lines [list [string repeat d $units]]
    foreach line [lreverse $order] {
        lappend lines d${line}d
    }
    lappend lines [string repeat d $units]

    # drain strips
    for {set j 0} {$j < $height} {incr j} {
        set y [expr {$j * $pitch}]
        set line [lindex $lines $j]
        for {set k 0} {$k < $units} {incr k} {
            set character [string index $line $k]
            set centre [jasrf::fingers::column_centre 0 [expr {2 * $k + 1}] $l]
            if {$character eq "d"} {
                jasrf::rect m2 [expr {$centre - $half}] [expr {$y + $r0}] [expr {$centre + $half}] [expr {$y + $wf - $end}]
                continue
            }
            lassign [lindex $tracks [expr {$character - 1}]] t0 t1
            jasrf::rect m2 [expr {$centre - $half}] [expr {$y + $end}] [expr {$centre + $half}] [expr {$y + $t1}]
            jasrf::fingers::via2 $centre [expr {$y + $t0}] [expr {$y + $t1}]
        }
    }

    # group tracks of each row
    set left [jasrf::snap [expr {[jasrf::fingers::column_centre 0 3 $l] - 0.3}]]
    set spine [jasrf::snap [expr {$right + 0.3}]]
    for {set j 1} {$j <= $rows} {incr j} {
        set y [expr {$j * $pitch}]
        set line [lindex $lines $j]
        for {set k 0} {$k < 5} {incr k} {
            if {[string first [expr {$k + 1}] $line] < 0} {
                continue
            }
            lassign [lindex $tracks $k] t0 t1
            set x0 [expr {$spine + 0.6 * $k}]
            jasrf::rect m3 $left [expr {$y + $t0}] [expr {$x0 + 0.3}] [expr {$y + $t1}]
            cut via3 [expr {$x0 + 0.15}] [expr {$y + ($t0 + $t1) / 2.0}]
        }
    }

    # gate and source straps
    set ports [dict create]
    set upper [expr {($height - 1) * $pitch}]
    jasrf::rect m1 $gx0 $g0 $gx1 [expr {$upper + $g1}]
    jasrf::rect m2 $s0 $r0 $s1 [expr {$upper + $r1}]
    dict set ports G [jasrf::port G 1 m1 $gx0 $g0 $gx1 [expr {$upper + $g1}]]
    dict set ports S [jasrf::port S 2 m2 $s0 $r0 $s1 [expr {$upper + $r1}]]

    # Every spine spans all channels, which keeps a group of one row above
    # the Metal4 minimum area.
    set y0 [expr {$pitch + [lindex $tracks 0 0]}]
    set y1 [expr {$rows * $pitch + [lindex $tracks end 1]}]
    set index 3
    foreach {character size} [groups] {
        set x0 [expr {$spine + 0.6 * ($character - 1)}]
        jasrf::rect m4 $x0 $y0 [expr {$x0 + 0.3}] $y1
        dict set ports O$size [jasrf::port O$size $index m4 $x0 $y0 [expr {$x0 + 0.3}] $y1]
        incr index
        set far [expr {$x0 + 0.3}]
    }

    # rings and well tie
    set outline [list $gx0 $r0 $far [expr {$upper + $g1}]]
    set tie [list [expr {($s0 + $s1) / 2.0}] $r0]
    set rings [jasrf::fingers::rings pmos $outline $ring_gap $ring_width $ring_pitch $top $tie]
    lassign [dict get $rings sub] rx0 ry0 rx1 ry1
    dict set ports SUB [jasrf::port SUB 8 m1 [expr {$rx0 + $ring_width}] $ry0 \
        [expr {$rx1 - $ring_width}] [expr {$ry0 + $ring_width}]]

    # order and centroids in the log
    set pitch_x [expr {2 * [jasrf::fingers::pitch $l]}]
    puts "$top: order [join $order { }], top row first"
    foreach {size dx dy} [centroids $order $pitch_x $pitch] {
        set noun [expr {$size == 1 ? "unit" : "units"}]
        puts "$top: group $size of $size $noun, centroid offset x $dx um, y $dy um"
    }

    set dummies [expr {$units * $height - 31}]
    set drawn [list type pmos wf $wf l $l nf 2 rows $rows columns $columns order $order dummies $dummies]
    return [dict create bbox [dict get $rings outer] ports $ports drawn $drawn]
}
