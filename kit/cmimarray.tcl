# ============================================================================
# cmimarray.tcl           cap_cmim array from one arrayed unit
# ============================================================================

source [file join [file dirname [info script]] guardring.tcl]

namespace eval jasrf::cmimarray {}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# unit_w and unit_l are the MIM of one unit, nx and ny the columns and rows.
# Magic writes each TopVia1 cut of the unit on its own, so the GDS grows with
# the unit. A 2 by 2 array of 30 um units with a ring wrote 39 KB, and the
# unit stops there.

proc jasrf::cmimarray::spec {} {
    return {
        unit_w      {2.0 30.0 0.005 um}
        unit_l      {2.0 30.0 0.005 um}
        nx          {1 30 1 {}}
        ny          {1 30 1 {}}
        ring        {0 1 1 {}}
        ring_width  {0.3 5.0 0.005 um}
        ring_gap    {0.6 10.0 0.005 um}
        ring_pitch  {0.36 5.0 0.005 um}
    }
}

proc jasrf::cmimarray::defaults {} {
    return {unit_w 20.0 unit_l 20.0 nx 2 ny 2 ring 0 ring_width 0.6 ring_gap 1.0 ring_pitch 0.36}
}

proc jasrf::cmimarray::check {params} {
    return [jasrf::check_dict cmimarray [spec] $params]
}

# ----------------------------------------------------------------------------
# Unit spacing
# ----------------------------------------------------------------------------

# Metal5 enclosure of MIM. Units sit twice this apart, which is more than
# MIM.b, so that their Metal5 plates abut into one sheet.
proc jasrf::cmimarray::enclosure {} {
    return [jasrf::rule MIM.c]
}

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# Metal5 plate, MIM, and a TopMetal1 plate over the whole pitch, so that
# neighbours join on both plates. The bottom plate is the only Metal5 and
# the top plate the only TopMetal1 in the cell.
#
# The TopVia1 cuts over the MIM are a tile of one cut arrayed over it,
# placed where Magic's output rule for the kit's mimcc (squares-grid 360
# 420 840: a 0.36 um border, 0.42 um cuts 0.84 um apart) would put them in
# one large box. The geometry is the same, but GDS stores the cuts as one
# array reference in place of one shape a cut.

proc jasrf::cmimarray::cut_border {} { return 0.36 }
proc jasrf::cmimarray::cut_size {} { return 0.42 }
proc jasrf::cmimarray::cut_pitch {} { return 1.26 }

# Cuts along one side of a MIM of the given length, and the offset of the
# first cut's lower edge from the MIM's edge
proc jasrf::cmimarray::cuts {length} {
    return [jasrf::squares $length [cut_border] [cut_size] [expr {[cut_pitch] - [cut_size]}]]
}

proc jasrf::cmimarray::unit {name w l} {
    set edge [enclosure]
    set pitch_x [expr {$w + 2 * $edge}]
    set pitch_y [expr {$l + 2 * $edge}]
    set side [expr {2 * [cut_border] + [cut_size]}]
    jasrf::unit ${name}_cut {
        jasrf::rect mimcc 0 0 $side $side
    }
    lassign [cuts $w] nx ox
    lassign [cuts $l] ny oy
    jasrf::unit $name {
        jasrf::rect m5 0 0 $pitch_x $pitch_y
        jasrf::rect mimcap $edge $edge [expr {$edge + $w}] [expr {$edge + $l}]
        jasrf::place ${name}_cut [expr {$edge + $ox - [cut_border]}] [expr {$edge + $oy - [cut_border]}] \
            $nx $ny [cut_pitch] [cut_pitch]
        jasrf::rect m6 0 0 $pitch_x $pitch_y
    }
    return [list $pitch_x $pitch_y]
}

# ----------------------------------------------------------------------------
# Array with its optional ring
# ----------------------------------------------------------------------------

proc jasrf::cmimarray::draw {params} {
    check $params
    dict with params {}
    set top [magic::cellname list self]
    lassign [unit ${top}_unit $unit_w $unit_l] pitch_x pitch_y
    jasrf::place ${top}_unit 0 0 $nx $ny $pitch_x $pitch_y
    set x1 [expr {$nx * $pitch_x}]
    set y1 [expr {$ny * $pitch_y}]
    set edge [enclosure]

    # TOP on the TopMetal1 rim above the top row, BOT on the Metal5 rim below
    # the bottom row
    set ports [dict create]
    dict set ports TOP [jasrf::port TOP 1 m6 0 [expr {$y1 - $edge}] $x1 $y1]
    dict set ports BOT [jasrf::port BOT 2 m5 0 0 $x1 $edge]

    set box [list 0 0 $x1 $y1]
    if {$ring} {
        set box [jasrf::guardring::ring ptap [expr {-$ring_gap}] [expr {-$ring_gap}] \
            [expr {$x1 + $ring_gap}] [expr {$y1 + $ring_gap}] $ring_width $ring_pitch ${top}_ring]
        lassign $box rx0 ry0 rx1 ry1
        dict set ports VSS [jasrf::port VSS 3 m1 [expr {$rx0 + $ring_width}] $ry0 \
            [expr {$rx1 - $ring_width}] [expr {$ry0 + $ring_width}]]
    }
    set sizes [dict create w $unit_w l $unit_l units [expr {$nx * $ny}]]
    return [dict create bbox $box ports $ports drawn $sizes]
}
