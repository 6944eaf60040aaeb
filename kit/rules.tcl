# ============================================================================
# rules.tcl               SG13G2 rule values used by the generators
# ============================================================================
# Values in um (areas in um2), from "SG13G2 Layout Rules", Rev. 0.4. The
# section of that document is given beside each group.

namespace eval jasrf {
    variable rule
    array set rule {}
}

# ----------------------------------------------------------------------------
# Grid (Section 3.1)
# ----------------------------------------------------------------------------
set jasrf::rule(grid)       0.005

# ----------------------------------------------------------------------------
# NWell (Section 5.1)
# ----------------------------------------------------------------------------
set jasrf::rule(NW.a)       0.62
set jasrf::rule(NW.b)       0.62
set jasrf::rule(NW.d)       0.31
set jasrf::rule(NW.e)       0.24
set jasrf::rule(NW.f)       0.24

# ----------------------------------------------------------------------------
# nBuLay (Section 5.3) and nmosi (Section 6.5)
# ----------------------------------------------------------------------------
set jasrf::rule(NBL.a)      1.00
set jasrf::rule(NBL.e)      1.00
set jasrf::rule(NBL.f)      0.50
set jasrf::rule(nmosi.b)    1.24
set jasrf::rule(nmosi.c)    0.39
set jasrf::rule(nmosi.d)    0.62

# ----------------------------------------------------------------------------
# Activ (Section 5.5)
# ----------------------------------------------------------------------------
set jasrf::rule(Act.a)      0.15
set jasrf::rule(Act.b)      0.21
set jasrf::rule(Act.c)      0.23

# ----------------------------------------------------------------------------
# GatPoly (Section 5.8)
# ----------------------------------------------------------------------------
set jasrf::rule(Gat.a1)     0.13
set jasrf::rule(Gat.b)      0.18
set jasrf::rule(Gat.c)      0.18
set jasrf::rule(Gat.d)      0.07

# ----------------------------------------------------------------------------
# pSD (Section 5.10)
# ----------------------------------------------------------------------------
set jasrf::rule(pSD.c1)     0.03
set jasrf::rule(pSD.d)      0.18
set jasrf::rule(pSD.j)      0.30

# ----------------------------------------------------------------------------
# Cont (Section 5.14)
# ----------------------------------------------------------------------------
set jasrf::rule(Cnt.a)      0.16
set jasrf::rule(Cnt.b)      0.18
set jasrf::rule(Cnt.b1)     0.20
set jasrf::rule(Cnt.c)      0.07
set jasrf::rule(Cnt.d)      0.07
set jasrf::rule(Cnt.e)      0.14
set jasrf::rule(Cnt.f)      0.11

# ----------------------------------------------------------------------------
# Metal1 (Section 5.16) and Metal2 to Metal5 (Section 5.17)
# ----------------------------------------------------------------------------
set jasrf::rule(M1.a)       0.16
set jasrf::rule(M1.b)       0.18
set jasrf::rule(M1.c1)      0.05
set jasrf::rule(M1.e)       0.22
set jasrf::rule(Mn.a)       0.20
set jasrf::rule(Mn.b)       0.21
set jasrf::rule(Mn.c1)      0.05
set jasrf::rule(Mn.e)       0.24

# ----------------------------------------------------------------------------
# Via1 (Section 5.19) and Via2 to Via4 (Section 5.20)
# ----------------------------------------------------------------------------
set jasrf::rule(V1.a)       0.19
set jasrf::rule(V1.b)       0.22
set jasrf::rule(V1.b1)      0.29
set jasrf::rule(V1.c)       0.01
set jasrf::rule(V1.c1)      0.05
set jasrf::rule(Vn.a)       0.19
set jasrf::rule(Vn.b)       0.22
set jasrf::rule(Vn.c)       0.005
set jasrf::rule(Vn.c1)      0.05

# ----------------------------------------------------------------------------
# SalBlock and Rppd, by rule name; the section numbers were not read
# ----------------------------------------------------------------------------
set jasrf::rule(Sal.b)      0.42
set jasrf::rule(Sal.e)      0.20
set jasrf::rule(Rppd.a)     0.50
set jasrf::rule(Rppd.c)     0.20
set jasrf::rule(Rppd.d)     0.18

# ----------------------------------------------------------------------------
# MIM (Section 6.11)
# ----------------------------------------------------------------------------
set jasrf::rule(MIM.a)      1.14
set jasrf::rule(MIM.b)      0.60
set jasrf::rule(MIM.c)      0.60
set jasrf::rule(MIM.d)      0.36

# ----------------------------------------------------------------------------
# Latch-up (Section 7.2.2)
# ----------------------------------------------------------------------------
set jasrf::rule(LU.b)       20.0

proc jasrf::rule {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "jasrf: no rule value named $name"
    }
    return $rule($name)
}

# ----------------------------------------------------------------------------
# Current ratings ("SG13G2 Process Specification", Section 2.15)
# ----------------------------------------------------------------------------
# Largest DC current for 11 years at 105 C, which the project takes as the
# rating at 85 C: electromigration life only grows as the temperature falls.
# A narrow line has a fixed rating up to its width limit, and a wider one a
# rating per um. Cuts are rated each.

proc jasrf::metal_rating {level width} {
    # level 1 is Metal1, 2 to 5 Metal2 to Metal5, 6 TopMetal1, 7 TopMetal2
    if {$level == 1} {
        return [expr {$width <= 0.36 ? 0.36 : 1.0 * $width}]
    }
    if {$level <= 5} {
        return [expr {$width <= 0.3 ? 0.6 : 2.0 * $width}]
    }
    if {$level == 6} {
        return [expr {15.0 * $width}]
    }
    if {$level == 7} {
        return [expr {16.0 * $width}]
    }
    error "jasrf: no metal level $level"
}

# Contact (level 0), Via1 to Via4, TopVia1 (5) and TopVia2 (6), in mA a cut
proc jasrf::cut_rating {level} {
    set ratings {0 0.3 1 0.4 2 0.4 3 0.4 4 0.4 5 1.4 6 10.0}
    if {![dict exists $ratings $level]} {
        error "jasrf: no cut level $level"
    }
    return [dict get $ratings $level]
}

# Cuts in one row along a drawn length, as Magic's squares-grid output rule
# writes them (border, cut size and space in um): the count, and the offset
# of the first cut's edge from the start of the length, with the row centred.
proc jasrf::squares {length border size space} {
    set pitch [expr {$size + $space}]
    set count [expr {int(floor(($length - 2 * $border + $space) / $pitch + 1e-9))}]
    set span [expr {$count * $pitch - $space}]
    return [list $count [snap [expr {($length - $span) / 2.0}]]]
}

# Build log lines of current paths, each a list of path, drawn size, rating
# in mA and, where given, the current it carries; without one a path
# carries the whole design current imean. A path whose rating is below its
# current stops the build in one line that names it.
proc jasrf::path_table {prefix rows imean} {
    set lines {}
    foreach row $rows {
        lassign $row path drawn rating current
        if {$current eq ""} {
            set current $imean
        }
        if {$current > $rating + 1e-9} {
            error [format "%s: the %s (%s) is rated %.2f mA, below its current of %s mA" \
                $prefix $path $drawn $rating $current]
        }
        lappend lines [format "%s: path %s: %s, rating %.2f mA, current %.2f mA, ratio %.2f" \
            $prefix $path $drawn $rating $current [expr {$current / $rating}]]
    }
    return $lines
}
