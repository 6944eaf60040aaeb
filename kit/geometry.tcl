# ============================================================================
# geometry.tcl            grid, paint, via, label and dict helpers
# ============================================================================

source [file join [file dirname [info script]] rules.tcl]

namespace eval jasrf {}

# ----------------------------------------------------------------------------
# Numbers on the grid
# ----------------------------------------------------------------------------

proc jasrf::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc jasrf::snap_up {value} {
    set grid [rule grid]
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

# A length for a netlist or report, to 1 pm
proc jasrf::fmt {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

proc jasrf::on_grid {value step} {
    set ratio [expr {double($value) / $step}]
    return [expr {abs($ratio - round($ratio)) < 1e-6}]
}

# ----------------------------------------------------------------------------
# Parameter dicts
# ----------------------------------------------------------------------------
# A spec maps each key to {min max step unit}, or to {choice WORDS}. A number
# must lie from min to max and be a whole multiple of step. A step of 1 makes
# an integer key, and a step of 2 an even one. An error is one line that
# names the generator, the key and the allowed range.

proc jasrf::allowed {spec key} {
    lassign [dict get $spec $key] low high step unit
    if {$low eq "choice"} {
        return "allowed: [join $high {, }]"
    }
    set text "allowed $low to $high"
    if {$unit ne ""} {
        append text " $unit"
    }
    if {$step == 2} {
        append text ", even"
    } elseif {$step != 1} {
        append text " on a $step grid"
    }
    return $text
}

proc jasrf::check_dict {generator spec params} {
    if {[catch {dict size $params}]} {
        error "jasrf::$generator: the parameters are not a dict of key and value pairs"
    }
    foreach key [dict keys $params] {
        if {![dict exists $spec $key]} {
            error "jasrf::$generator: unknown key $key (known keys: [lsort [dict keys $spec]])"
        }
    }
    foreach key [dict keys $spec] {
        set range [allowed $spec $key]
        if {![dict exists $params $key]} {
            error "jasrf::$generator: key $key is missing ($range)"
        }
        set value [dict get $params $key]
        lassign [dict get $spec $key] low high step
        if {$low eq "choice"} {
            if {$value ni $high} {
                error "jasrf::$generator: key $key is '$value' ($range)"
            }
            continue
        }
        if {![string is double -strict $value]} {
            error "jasrf::$generator: key $key is '$value', not a number ($range)"
        }
        if {$value < $low || $value > $high} {
            error "jasrf::$generator: key $key is $value, out of range ($range)"
        }
        if {![on_grid $value $step]} {
            error "jasrf::$generator: key $key is $value, off its grid ($range)"
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# Paint
# ----------------------------------------------------------------------------

proc jasrf::box {x0 y0 x1 y1} {
    magic::box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
}

proc jasrf::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "jasrf: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box $x0 $y0 $x1 $y1
    magic::paint $layer
}

# A closed rectangular band of the given width around an inner box.
proc jasrf::band {layer x0 y0 x1 y1 width} {
    rect $layer [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] $y0
    rect $layer [expr {$x0 - $width}] $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]
    rect $layer [expr {$x0 - $width}] $y0 $x0 $y1
    rect $layer $x1 $y0 [expr {$x1 + $width}] $y1
}

# ----------------------------------------------------------------------------
# Via stack
# ----------------------------------------------------------------------------
# Magic draws a via as its cut area plus a border, and writes no cut where
# the drawn area is narrower than the cut and both borders (cifoutput
# squares-grid 5 190 220 of the kit's Magic technology).

proc jasrf::via_border {} {
    return 0.005
}

# Metal from level low to level high over the box, with via cuts inset by the
# endcap enclosure on every side, so that either direction is legal.

proc jasrf::via_stack {low high x0 y0 x1 y1} {
    set inset [rule Mn.c1]
    set least [expr {[rule V1.a] + 2 * [via_border] + 2 * $inset}]
    if {$x1 - $x0 < $least - 1e-9 || $y1 - $y0 < $least - 1e-9} {
        error "jasrf: via stack box $x0 $y0 $x1 $y1 is smaller than $least um"
    }
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc jasrf::port {name index layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic::label $name c $layer
    magic::port make $index
    return [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
# A unit cell is drawn once into its own Magic cell and placed in the parent
# as one array reference, which keeps each GDS file small.

proc jasrf::unit {name body} {
    set parent [magic::cellname list self]
    magic::load $name -silent
    uplevel 1 $body
    magic::save $name
    magic::load $parent -silent
    return $name
}

proc jasrf::place {name x y nx ny pitch_x pitch_y} {
    box $x $y $x $y
    magic::getcell $name child 0 0 parent $x $y
    if {$nx > 1 || $ny > 1} {
        box $x $y [expr {$x + $pitch_x}] [expr {$y + $pitch_y}]
        magic::array $nx $ny
    }
    magic::select clear
}
