# ============================================================================
# rfgate.tcl              gate network and resistance of the RF nmos
# ============================================================================
# Sheet and contact resistances are the targets of "SG13G2 Process
# Specification", Rev. 1.2: salicided n+ GatPoly (RSNRSIL, Section 2.7),
# Metal1 (RSMET1, Section 2.13) and Metal1 to silicide on n+ GatPoly
# (RCM1NPLY, Section 2.14).

namespace eval jasrf::rfnmos {
    variable poly_sheet     7.0
    variable metal1_sheet   0.110
    variable poly_contact   15.0
}

# ----------------------------------------------------------------------------
# Drawn network
# ----------------------------------------------------------------------------
# One entry a piece, each with its drawn length and width in um, its sheet
# resistance and its resistance in ohm. finger is the poly over the Activ,
# and stub, landing and contact belong to one end of it (the stub runs from
# the Activ edge to the poly bar, the landing from the bar edge to the
# contact). bar is one bar between neighbouring fingers. The gate is driven
# at mid-height of the left strap (port G), and strap runs from there to
# either bus. The taps of bus are the finger centres, measured along the bus
# centreline from the left strap's centreline. far_strap joins the buses at
# the right.

proc jasrf::rfnmos::piece {length width sheet} {
    return [dict create length $length width $width sheet $sheet \
        ohm [expr {$sheet * $length / $width}]]
}

proc jasrf::rfnmos::gate_network {params} {
    check $params
    variable poly_sheet
    variable metal1_sheet
    variable poly_contact
    dict with params {}
    set edges [frame $params]
    dict with edges {}
    set cut [jasrf::rule Cnt.a]
    set pitch [finger_pitch $l]

    # fingers and their ends
    set network [dict create fingers $nf feed "mid-height of the left strap"]
    dict set network finger  [piece $wf $l $poly_sheet]
    dict set network stub    [piece [jasrf::rule Gat.c] $l $poly_sheet]
    dict set network landing [piece [jasrf::rule Cnt.d] $cut $poly_sheet]
    dict set network contact [dict create count 1 ohm $poly_contact]
    dict set network bar     [piece $pitch [jasrf::fingers::pad] $poly_sheet]

    # Metal1 buses and straps
    set left [expr {$xl0 + $gate_bus / 2.0}]
    set right [expr {$xr1 - $gate_bus / 2.0}]
    set height [expr {$yt1 - $yb0 - $gate_bus}]
    set taps {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend taps [expr {$cut + [jasrf::rule Cnt.f] + $l / 2.0 + $i * $pitch - $left}]
    }
    dict set network strap     [piece [expr {$height / 2.0}] $gate_bus $metal1_sheet]
    dict set network bus       [dict merge [piece [expr {$right - $left}] $gate_bus $metal1_sheet] \
                                    [dict create taps $taps]]
    dict set network far_strap [piece $height $gate_bus $metal1_sheet]
    return $network
}

# ----------------------------------------------------------------------------
# Reduction to one series resistance
# ----------------------------------------------------------------------------
# A finger with its capacitance spread evenly and fed at both ends counts a
# twelfth of its end-to-end resistance, fed at one end a third.

proc jasrf::rfnmos::finger_share {ends} {
    if {$ends == 2} {
        return [expr {1.0 / 12}]
    }
    return [expr {1.0 / 3}]
}

# Each segment of a bus counts with the square of the share of the fingers
# that it feeds, as long as the bus is small against a finger, so that all
# fingers draw alike. Top and bottom are alike, so the two buses and the two
# strap halves share the current and far_strap carries none. The bars run
# beside the buses at more than a hundred times their resistance and are
# left out.
proc jasrf::rfnmos::rg_parts {network} {
    set count [dict get $network fingers]
    set end 0.0
    foreach name {stub landing contact} {
        set end [expr {$end + [dict get $network $name ohm]}]
    }
    set fingers [expr {[dict get $network finger ohm] * [finger_share 2] / $count}]

    set bus [dict get $network bus]
    set per_um [expr {[dict get $bus sheet] / [dict get $bus width]}]
    set line 0.0
    set from 0.0
    set fed $count
    foreach x [dict get $bus taps] {
        set share [expr {double($fed) / $count}]
        set line [expr {$line + $per_um * ($x - $from) * $share * $share}]
        set from $x
        incr fed -1
    }

    return [dict create \
        fingers $fingers \
        ends    [expr {$end / 2.0 / $count}] \
        buses   [expr {$line / 2.0}] \
        strap   [expr {[dict get $network strap ohm] / 2.0}]]
}

proc jasrf::rfnmos::rg_ohm {network} {
    set total 0.0
    dict for {name ohm} [rg_parts $network] {
        set total [expr {$total + $ohm}]
    }
    return $total
}

# Build log line
proc jasrf::rfnmos::report {params} {
    set network [gate_network $params]
    set parts [lmap {name ohm} [rg_parts $network] {format "%s %.3f" $name $ohm}]
    set line [format "rg_ohm %.3f (%s; fed at %s)" [rg_ohm $network] [join $parts ", "] \
        [dict get $network feed]]
    return [join [concat [list $line] [path_lines $params]] "\n"]
}
