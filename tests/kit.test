# ============================================================================
# kit.test                parameter checks and grid helpers of the kit
# ============================================================================
# Runs in plain tclsh: the check procedures use no Magic command.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. kit rfnmos.tcl]
source [file join $here .. kit rppd.tcl]
source [file join $here .. kit cmimarray.tcl]
source [file join $here .. kit mirror.tcl]
source [file join $here .. kit ccpair.tcl]
source [file join $here .. kit unitarray.tcl]
source [file join $here .. kit cascode.tcl]

set failures 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failures $numTests(Failed)
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

test snap-1 {snaps to 5 nm} {
    list [jasrf::snap 0.1324] [jasrf::snap 0.1326] [jasrf::snap -0.0026]
} {0.130 0.135 -0.005}

test snap-2 {snap_up rounds up, past float noise} {
    list [jasrf::snap_up [expr {0.1 * 4.9}]] [jasrf::snap_up 0.4901] [jasrf::snap_up 0.491] [jasrf::snap_up 0.49]
} {0.490 0.495 0.495 0.490}

test grid-1 {on_grid} {
    list [jasrf::on_grid 2.005 0.005] [jasrf::on_grid 2.003 0.005] [jasrf::on_grid 8 2] [jasrf::on_grid 7 2]
} {1 0 1 0}

test rule-1 {an unknown rule is an error} -body {
    jasrf::rule Cnt.zz
} -returnCodes error -result {jasrf: no rule value named Cnt.zz}

# ----------------------------------------------------------------------------
# RF nmos dict
# ----------------------------------------------------------------------------

proc rf {args} {
    return [dict merge [jasrf::rfnmos::defaults] $args]
}

test rf-ok {the defaults pass} {
    expr {[jasrf::rfnmos::check [rf]] eq [rf]}
} 1

test rf-unknown {an unknown key is named} -body {
    jasrf::rfnmos::check [rf fingers 8]
} -returnCodes error -match glob -result {jasrf::rfnmos: unknown key fingers (known keys: *)}

test rf-missing {a missing key is named with its range} -body {
    jasrf::rfnmos::check [dict remove [rf] wf]
} -returnCodes error -result {jasrf::rfnmos: key wf is missing (allowed 0.5 to 10.0 um on a 0.005 grid)}

test rf-negative {a negative width} -body {
    jasrf::rfnmos::check [rf wf -2.0]
} -returnCodes error -result {jasrf::rfnmos: key wf is -2.0, out of range (allowed 0.5 to 10.0 um on a 0.005 grid)}

test rf-offgrid {an off-grid width} -body {
    jasrf::rfnmos::check [rf wf 2.003]
} -returnCodes error -result {jasrf::rfnmos: key wf is 2.003, off its grid (allowed 0.5 to 10.0 um on a 0.005 grid)}

test rf-fingers-0 {no fingers} -body {
    jasrf::rfnmos::check [rf nf 0]
} -returnCodes error -result {jasrf::rfnmos: key nf is 0, out of range (allowed 2 to 120, even)}

test rf-fingers-odd {an odd finger count} -body {
    jasrf::rfnmos::check [rf nf 7]
} -returnCodes error -result {jasrf::rfnmos: key nf is 7, off its grid (allowed 2 to 120, even)}

test rf-text {a word where a number belongs} -body {
    jasrf::rfnmos::check [rf l short]
} -returnCodes error -result {jasrf::rfnmos: key l is 'short', not a number (allowed 0.13 to 1.0 um on a 0.005 grid)}

test rf-not-dict {an odd list is no dict} -body {
    jasrf::rfnmos::check {wf 2.0 nf}
} -returnCodes error -result {jasrf::rfnmos: the parameters are not a dict of key and value pairs}

test rf-edges {each limit itself passes} {
    set results {}
    foreach {key value} {wf 0.5 wf 10.0 nf 2 nf 120 l 0.13 l 1.0 ring_gap 0.5 iso 1} {
        lappend results [catch {jasrf::rfnmos::check [rf $key $value]}]
    }
    set results
} {0 0 0 0 0 0 0 0}

test rf-past-edges {one grid step past each limit fails} {
    set results {}
    foreach {key value} {wf 0.495 wf 10.005 nf 0 nf 122 l 0.125 l 1.005 ring_gap 0.495 iso 2 ring_pitch 0.355} {
        lappend results [catch {jasrf::rfnmos::check [rf $key $value]}]
    }
    set results
} {1 1 1 1 1 1 1 1 1}

test rf-one-line {every error is one line} {
    set lines {}
    foreach bad [list [rf wf -1] [rf bogus 1] [dict remove [rf] nf] [rf nf x] [rf wf 1.001]] {
        catch {jasrf::rfnmos::check $bad} message
        lappend lines [llength [split $message \n]]
    }
    set lines
} {1 1 1 1 1}

# ----------------------------------------------------------------------------
# RF nmos gate resistance
# ----------------------------------------------------------------------------
# Hand calculation for 8 fingers of 2 um, gate_bus 0.5 (rfnmos_w2_nf8), with
# 7.0 ohm/sq poly, 0.110 ohm/sq Metal1 and 15 ohm a contact:
#   fingers  7.0 * 2.0 / 0.13 = 107.692 ohm, a twelfth over 8 fingers: 1.1218
#   ends     stub 7.0 * 0.18 / 0.13 = 9.692, landing 7.0 * 0.07 / 0.16 = 3.063,
#            contact 15.0, so 27.755 ohm; two ends, 8 fingers: 1.7347
#   buses    0.22 ohm/um; the left strap centreline lies at x = -0.52 and the
#            fingers at 0.335 + 0.51 i, so 0.855 um to the first one and
#            0.855 + 0.51 (49 + 36 + 25 + 16 + 9 + 4 + 1) / 64 = 1.9706 um
#            weighted, 0.4335 ohm; two buses: 0.2168
#   strap    bus centrelines 2.9 um apart, 1.45 um from mid-height to each,
#            0.319 ohm; two halves: 0.1595
#   total    3.2327 ohm

test rg-hand {rg_ohm of 8 fingers of 2 um against the hand calculation} {
    set ohm [jasrf::rfnmos::rg_ohm [jasrf::rfnmos::gate_network [rf wf 2.0 nf 8]]]
    expr {abs($ohm - 3.2327) < 1e-3}
} 1

test rg-parts {each part against the hand calculation} {
    set parts [jasrf::rfnmos::rg_parts [jasrf::rfnmos::gate_network [rf wf 2.0 nf 8]]]
    lmap {name ohm} $parts {list $name [format %.4f $ohm]}
} {{fingers 1.1218} {ends 1.7347} {buses 0.2168} {strap 0.1595}}

test rg-taps {the bus taps follow the drawn finger pitch and the strap} {
    set bus [dict get [jasrf::rfnmos::gate_network [rf wf 2.0 nf 8 l 0.2]] bus]
    set taps [dict get $bus taps]
    list [llength $taps] [format %.3f [lindex $taps 0]] [format %.3f [expr {[lindex $taps 1] - [lindex $taps 0]}]]
} {8 0.890 0.580}

test rg-shares {a finger fed at both ends counts a twelfth, at one end a third} {
    list [format %.4f [jasrf::rfnmos::finger_share 2]] [format %.4f [jasrf::rfnmos::finger_share 1]]
} {0.0833 0.3333}

test rg-bad-dict {a bad dict fails with the check's error} -body {
    jasrf::rfnmos::rg_ohm [jasrf::rfnmos::gate_network [rf wf -2.0]]
} -returnCodes error -result {jasrf::rfnmos: key wf is -2.0, out of range (allowed 0.5 to 10.0 um on a 0.005 grid)}

test rg-not-dict {an odd list fails with the check's error} -body {
    jasrf::rfnmos::gate_network {wf 2.0 nf}
} -returnCodes error -result {jasrf::rfnmos: the parameters are not a dict of key and value pairs}

# ----------------------------------------------------------------------------
# Current paths of the RF nmos
# ----------------------------------------------------------------------------
# Ratings of "SG13G2 Process Specification", Section 2.15: Metal1 0.36 mA up
# to 0.36 um and 1 mA/um above, Metal2 to Metal5 0.6 mA up to 0.3 um and
# 2 mA/um above, TopMetal1 15 and TopMetal2 16 mA/um, 0.3 mA a contact and
# 0.4 mA a Via1 to Via4 cut. Hand calculation for the PA follower (wf 5,
# nf 26, bar 4, stack 5) at 17 mA:
#   cuts     (5 - 2 * 0.07 - 0.16) / 0.41 = 11.5, so 12 tiles: 12 contacts,
#            3.6 mA, and 12 cuts of each via, 4.8 mA
#   column   Metal2 to Metal5 of 0.26 um, 4 * 0.6 = 2.4 mA, carrying
#            17 * 2 / 26 = 1.308 mA
#   bar      Metal2 to Metal5 of 4 um, 4 * 8 = 32 mA, carrying 17 mA
# The column binds: 2.4 * 26 / 2 = 31.2 mA. With 120 fingers the column
# would allow 144 mA, and the bar binds at 32 mA.

proc fol {args} {
    return [dict merge [jasrf::rfnmos::defaults] {wf 5.0 nf 26 bar 4.0 stack 5 imean 17.0} $args]
}

test em-ratings {metal and cut ratings on both sides of the width steps} {
    list [jasrf::metal_rating 1 0.26] [jasrf::metal_rating 1 0.5] [jasrf::metal_rating 2 0.26] \
        [jasrf::metal_rating 3 4.0] [jasrf::metal_rating 6 4.0] [jasrf::metal_rating 7 4.0] \
        [jasrf::cut_rating 0] [jasrf::cut_rating 4] [jasrf::cut_rating 5] [jasrf::cut_rating 6]
} {0.36 0.5 0.6 8.0 60.0 64.0 0.3 0.4 1.4 10.0}

test em-bad-level {a level with no rating is an error} -body {
    jasrf::metal_rating 8 1.0
} -returnCodes error -result {jasrf: no metal level 8}

test em-paths {the follower's paths against the hand calculation} {
    lmap row [jasrf::rfnmos::paths [fol]] {
        lassign $row path drawn rating current
        list $drawn [format %.2f $rating] [format %.3f $current]
    }
} {{{12 cuts} 3.60 1.308} {{12 cuts} 4.80 1.308} {{12 cuts} 4.80 1.308} {{12 cuts} 4.80 1.308} {{12 cuts} 4.80 1.308} {{0.26 um} 2.40 1.308} {{4 um} 32.00 17.000}}

test em-stack-2 {without stacking the column is Metal2 alone and the contacts are one box} {
    lmap row [jasrf::rfnmos::paths [fol stack 2 nf 60 imean 7.0]] {
        lassign $row path drawn rating current
        list $drawn [format %.2f $rating]
    }
} {{{14 cuts} 4.20} {{12 cuts} 4.80} {{0.26 um} 0.60} {{4 um} 8.00}}

test em-edge {the column's limit itself passes} {
    catch {jasrf::rfnmos::check [fol imean 31.2]}
} 0

test em-past-column {one step past the column's limit names the column} -body {
    jasrf::rfnmos::check [fol imean 31.3]
} -returnCodes error -result {jasrf::rfnmos: key imean is 31.3 mA, past the rating of the column, Metal2 to Metal5 (allowed up to 31.20 mA with these sizes)}

test em-past-bar {with 120 fingers the bar binds, one step past it} -body {
    jasrf::rfnmos::check [fol nf 120 imean 32.1]
} -returnCodes error -result {jasrf::rfnmos: key imean is 32.1 mA, past the rating of the drain or source bar, Metal2 to Metal5 (allowed up to 32.00 mA with these sizes)}

test em-bar-edge {with 120 fingers the bar's limit itself passes} {
    catch {jasrf::rfnmos::check [fol nf 120 imean 32.0]}
} 0

test em-key-edges {stack and imean: each limit passes, one step past fails} {
    set results {}
    foreach {key value} {stack 2 stack 5 stack 1 stack 6 imean 0.0 imean -0.1 imean 100.1} {
        lappend results [catch {jasrf::check_dict rfnmos [jasrf::rfnmos::spec] [fol $key $value]}]
    }
    set results
} {0 0 1 1 0 1 1}

test em-no-current {imean 0 checks no path} {
    catch {jasrf::rfnmos::check [fol stack 2 imean 0.0]}
} 0

test em-garbled {a word where the current belongs} -body {
    jasrf::rfnmos::check [fol imean lots]
} -returnCodes error -result {jasrf::rfnmos: key imean is 'lots', not a number (allowed 0.0 to 100.0 mA on a 0.1 grid)}

test em-table {a block's paths: the rating itself passes, just below it fails} {
    set rows {{{OUT strap} {4 um} 60.0} {{TopVia2 field} {4 cuts} 40.0}}
    list [llength [jasrf::path_table pa $rows 40.0]] [catch {jasrf::path_table pa $rows 40.1} message] $message
} {2 1 {pa: the TopVia2 field (4 cuts) is rated 40.00 mA, below its current of 40.1 mA}}

test em-table-own-current {a row's own current is judged in place of the design current} {
    set rows {{{column} {0.26 um} 2.4 1.3} {{bar} {4 um} 32.0 17.0}}
    list [jasrf::path_table rfnmos $rows 17.0] [catch {jasrf::path_table rfnmos {{{column} {0.26 um} 2.4 2.5}} 17.0} message] $message
} {{{rfnmos: path column: 0.26 um, rating 2.40 mA, current 1.30 mA, ratio 0.54} {rfnmos: path bar: 4 um, rating 32.00 mA, current 17.00 mA, ratio 0.53}} 1 {rfnmos: the column (0.26 um) is rated 2.40 mA, below its current of 2.5 mA}}

test em-table-order {the first path past its rating is named, in either order} {
    set a {{strap} {1 um} 15.0}
    set b {{via} {1 cut} 10.0}
    catch {jasrf::path_table pa [list $a $b] 12.0} one
    catch {jasrf::path_table pa [list $b $a] 16.0} two
    list $one $two
} {{pa: the via (1 cut) is rated 10.00 mA, below its current of 12.0 mA} {pa: the via (1 cut) is rated 10.00 mA, below its current of 16.0 mA}}

# Cut tiles of the MIM and of the rppd heads, against Magic's output rules
# worked by hand: mimcc squares-grid 360 420 840 puts
# floor((L - 0.72 + 0.84) / 1.26) cuts on a side of L, centred: 12 on 15 um
# (14.28 um from first to last edge, 0.36 um in from each side), 1 on
# 2.3 um, 6 on 7.655 um; contacts squares-grid 0 160 180 put
# floor((L + 0.18) / 0.34) on a head of L = w - 0.14: 11 on w = 4 (3.56 um,
# 0.15 um in), 3 on w = 1 (0.84 um, 0.01 um in).

test tiles-mim {TopVia1 cuts over a MIM unit} {
    list [jasrf::cmimarray::cuts 15.0] [lindex [jasrf::cmimarray::cuts 2.3] 0] [lindex [jasrf::cmimarray::cuts 7.655] 0]
} {{12 0.360} 1 6}

test tiles-head {contacts across an rppd head} {
    list [jasrf::rppd::contacts 3.86] [jasrf::rppd::contacts 0.86]
} {{11 0.150} {3 0.010}}

# ----------------------------------------------------------------------------
# Guard ring dict
# ----------------------------------------------------------------------------

proc ring {args} {
    return [dict merge [jasrf::guardring::defaults] $args]
}

test ring-ok {the defaults pass} {
    expr {[jasrf::guardring::check [ring]] eq [ring]}
} 1

test ring-kind {an unknown kind names the choices} -body {
    jasrf::guardring::check [ring kind nwell]
} -returnCodes error -result {jasrf::guardring: key kind is 'nwell' (allowed: ptap, ntap)}

test ring-device {a pmos in a ptap ring is refused} -body {
    jasrf::guardring::check [ring device pmos]
} -returnCodes error -result {jasrf::guardring: key device is pmos, which a ptap ring can't hold (allowed: nmos in ptap, pmos in ntap, none)}

test ring-pitch {a contact pitch under Cnt.a plus Cnt.b1} -body {
    jasrf::guardring::check [ring pitch 0.355]
} -returnCodes error -result {jasrf::guardring: key pitch is 0.355, out of range (allowed 0.36 to 5.0 um on a 0.005 grid)}

test ring-width {a ring too narrow for a contact} -body {
    jasrf::guardring::check [ring width 0.295]
} -returnCodes error -result {jasrf::guardring: key width is 0.295, out of range (allowed 0.3 to 5.0 um on a 0.005 grid)}

test ring-size {a negative inner size} -body {
    jasrf::guardring::check [ring inner_w -20.0]
} -returnCodes error -result {jasrf::guardring: key inner_w is -20.0, out of range (allowed 2.0 to 1000.0 um on a 0.005 grid)}

test ring-room {a ring too small for its test device} -body {
    jasrf::guardring::check [ring inner_h 5.995]
} -returnCodes error -result {jasrf::guardring: key inner_h is 5.995, too small for the test device (allowed 6.0 to 1000.0 um with a device)}

test ring-room-edge {the smallest ring that holds a device, and a small empty one} {
    list [catch {jasrf::guardring::check [ring inner_w 6.0 inner_h 6.0]}] \
        [catch {jasrf::guardring::check [ring inner_w 2.0 inner_h 2.0 device none]}]
} {0 0}

# ----------------------------------------------------------------------------
# rppd dict and drawn size
# ----------------------------------------------------------------------------

proc res {args} {
    return [dict merge [jasrf::rppd::defaults] $args]
}

test res-ok {the defaults pass} {
    expr {[jasrf::rppd::check [res]] eq [res]}
} 1

test res-narrow {a width under Rppd.a} -body {
    jasrf::rppd::check [res w 0.495]
} -returnCodes error -result {jasrf::rppd: key w is 0.495, out of range (allowed 0.5 to 10.0 um on a 0.005 grid)}

test res-segments {a fraction of a segment} -body {
    jasrf::rppd::check [res segments 2.5]
} -returnCodes error -result {jasrf::rppd: key segments is 2.5, off its grid (allowed 1 to 20)}

test res-space {a poly space under Gat.b} -body {
    jasrf::rppd::check [res ps 0.175]
} -returnCodes error -result {jasrf::rppd: key ps is 0.175, out of range (allowed 0.18 to 5.0 um on a 0.005 grid)}

test res-unknown {a PCell key the generator does not take} -body {
    jasrf::rppd::check [res b 2]
} -returnCodes error -match glob -result {jasrf::rppd: unknown key b (known keys: *)}

test res-missing {a missing length} -body {
    jasrf::rppd::check [dict remove [res] l]
} -returnCodes error -result {jasrf::rppd: key l is missing (allowed 0.5 to 200.0 um on a 0.005 grid)}

test res-text {a value in ohm where a length belongs} -body {
    jasrf::rppd::check [res l 10k]
} -returnCodes error -result {jasrf::rppd: key l is '10k', not a number (allowed 0.5 to 200.0 um on a 0.005 grid)}

test res-past-edges {one grid step past each limit fails, each limit passes} {
    set results {}
    foreach {key value} {w 0.5 w 10.0 l 0.5 l 200.0 segments 1 segments 20 ring_gap 0.6
                         w 0.495 w 10.005 l 0.495 l 200.005 segments 0 segments 21 ring_gap 0.595} {
        lappend results [catch {jasrf::rppd::check [res $key $value]}]
    }
    set results
} {0 0 0 0 0 0 0 1 1 1 1 1 1 1}

test res-push {end stripes reach past the bend rows from three stripes on} {
    lmap segments {1 2 3 4} {jasrf::rppd::push [res w 1.0 segments $segments]}
} {0.0 0.0 1.420 1.420}

test res-drawn {the PCell's l spreads the push over the stripes} {
    set straight {}
    foreach segments {1 2 3} {
        set size [jasrf::rppd::drawn [res w 1.0 l 10.0 segments $segments]]
        lappend straight [dict get $size straight] [dict get $size bends] [format %.4f [dict get $size pcell_l]]
    }
    set straight
} {10.0 0 10.0000 20.0 1 10.0000 32.84 2 10.9467}

# ----------------------------------------------------------------------------
# cap_cmim array dict
# ----------------------------------------------------------------------------

proc cap {args} {
    return [dict merge [jasrf::cmimarray::defaults] $args]
}

test cap-ok {the defaults pass} {
    expr {[jasrf::cmimarray::check [cap]] eq [cap]}
} 1

test cap-unit {a unit too large for a small GDS} -body {
    jasrf::cmimarray::check [cap unit_w 30.005]
} -returnCodes error -result {jasrf::cmimarray: key unit_w is 30.005, out of range (allowed 2.0 to 30.0 um on a 0.005 grid)}

test cap-count {no columns} -body {
    jasrf::cmimarray::check [cap nx 0]
} -returnCodes error -result {jasrf::cmimarray: key nx is 0, out of range (allowed 1 to 30)}

test cap-ring {a ring flag that is no flag} -body {
    jasrf::cmimarray::check [cap ring yes]
} -returnCodes error -result {jasrf::cmimarray: key ring is 'yes', not a number (allowed 0 to 1)}

test cap-past-edges {one step past each limit fails, each limit passes} {
    set results {}
    foreach {key value} {unit_w 2.0 unit_l 30.0 nx 1 ny 30 ring 1
                         unit_w 1.995 unit_l 30.005 nx 0 ny 31 ring 2} {
        lappend results [catch {jasrf::cmimarray::check [cap $key $value]}]
    }
    set results
} {0 0 0 0 0 1 1 1 1 1}

# ----------------------------------------------------------------------------
# Mirror dict
# ----------------------------------------------------------------------------

proc mirror {args} {
    return [dict merge [jasrf::mirror::defaults] $args]
}

test mirror-ok {the defaults pass, with ratio 1} {
    list [expr {[jasrf::mirror::check [mirror]] eq [mirror]}] [jasrf::mirror::ratio IOOI]
} {1 1}

test mirror-ratios {ratios 1 to 8 from the pattern} {
    list [jasrf::mirror::ratio IO] [jasrf::mirror::ratio OOIOO] [jasrf::mirror::ratio OOOOIOOOO] \
        [jasrf::mirror::ratio OOIOOOOIOO]
} {1 4 8 4}

test mirror-ratio-9 {a ratio of 9 is past the range} -body {
    jasrf::mirror::check [mirror pattern OOOOIOOOOO]
} -returnCodes error -result {jasrf::mirror: key pattern is 'OOOOIOOOOO', with 1 I and 9 O (allowed: I and O letters, O a whole 1 to 8 times I, at most 40 letters)}

test mirror-ratio-part {three outputs for two inputs} -body {
    jasrf::mirror::check [mirror pattern OIOIO]
} -returnCodes error -match glob -result {jasrf::mirror: key pattern is 'OIOIO', with 2 I and 3 O (*}

test mirror-no-input {no input pair} -body {
    jasrf::mirror::check [mirror pattern OOOO]
} -returnCodes error -match glob -result {jasrf::mirror: key pattern is 'OOOO', with 0 I and 4 O (*}

test mirror-letters {a letter other than I and O} -body {
    jasrf::mirror::check [mirror pattern IOXI]
} -returnCodes error -match glob -result {jasrf::mirror: key pattern is 'IOXI' (allowed: *}

test mirror-pattern-missing {a missing pattern names its range} -body {
    jasrf::mirror::check [dict remove [mirror] pattern]
} -returnCodes error -match glob -result {jasrf::mirror: key pattern is missing (allowed: *}

test mirror-type {an unknown device type names the choices} -body {
    jasrf::mirror::check [mirror type npn]
} -returnCodes error -result {jasrf::mirror: key type is 'npn' (allowed: nmos, pmos)}

test mirror-unknown {an unknown key is named} -body {
    jasrf::mirror::check [mirror ratio 4]
} -returnCodes error -match glob -result {jasrf::mirror: unknown key ratio (known keys: *)}

test mirror-not-dict {an odd list is no dict} -body {
    jasrf::mirror::check {type nmos wf}
} -returnCodes error -result {jasrf::mirror: the parameters are not a dict of key and value pairs}

test mirror-past-edges {one step past each limit fails, each limit passes} {
    set results {}
    foreach {key value} {wf 0.5 l 20.0 dummies 2 ring_gap 0.5
                         wf 0.495 l 20.005 dummies 3 ring_gap 0.495} {
        lappend results [catch {jasrf::mirror::check [mirror $key $value]}]
    }
    set results
} {0 0 0 0 1 1 1 1}

# ----------------------------------------------------------------------------
# Cascode mirror dict
# ----------------------------------------------------------------------------

proc cascode {args} {
    return [dict merge [jasrf::cascode::defaults] $args]
}

test cascode-ok {the defaults pass, with ratio 1} {
    list [expr {[jasrf::cascode::check [cascode]] eq [cascode]}] [jasrf::cascode::ratio IOOI]
} {1 1}

test cascode-pmos {the generator draws nmos only} -body {
    jasrf::cascode::check [cascode type pmos]
} -returnCodes error -result {jasrf::cascode: key type is 'pmos' (allowed: nmos)}

test cascode-pattern {a pattern error names this generator} -body {
    jasrf::cascode::check [cascode pattern OOOO]
} -returnCodes error -match glob -result {jasrf::cascode: key pattern is 'OOOO', with 0 I and 4 O (*}

test cascode-resistor-missing {a missing resistor length names its range} -body {
    jasrf::cascode::check [dict remove [cascode] resistor_l]
} -returnCodes error -result {jasrf::cascode: key resistor_l is missing (allowed 1.0 to 200.0 um on a 0.005 grid)}

test cascode-past-edges {one step past each limit fails, each limit passes} {
    set results {}
    foreach {key value} {resistor_w 0.5 resistor_l 200.0 resistor_gap 1.0 l 0.13
                         resistor_w 0.495 resistor_l 200.005 resistor_gap 0.995 l 0.125} {
        lappend results [catch {jasrf::cascode::check [cascode $key $value]}]
    }
    set results
} {0 0 0 0 1 1 1 1}

# ----------------------------------------------------------------------------
# Common-centroid pair dict
# ----------------------------------------------------------------------------

proc pair {args} {
    return [dict merge [jasrf::ccpair::defaults] $args]
}

test pair-ok {the defaults pass} {
    expr {[jasrf::ccpair::check [pair]] eq [pair]}
} 1

test pair-patterns {patterns on one centroid pass} {
    lmap pattern {ABBA BAAB ABBAABBA AABBBBAA ABABBABA} {
        catch {jasrf::ccpair::check [pair pattern $pattern]}
    }
} {0 0 0 0 0}

test pair-letters {a letter other than A and B} -body {
    jasrf::ccpair::check [pair pattern ABCA]
} -returnCodes error -result {jasrf::ccpair: key pattern is 'ABCA' (allowed: A and B letters, as many A as B on one centroid, at most 40 letters)}

test pair-lower {lower-case letters} -body {
    jasrf::ccpair::check [pair pattern abba]
} -returnCodes error -result {jasrf::ccpair: key pattern is 'abba' (allowed: A and B letters, as many A as B on one centroid, at most 40 letters)}

test pair-counts {more B than A} -body {
    jasrf::ccpair::check [pair pattern ABBAB]
} -returnCodes error -result {jasrf::ccpair: key pattern is 'ABBAB', with 2 A and 3 B (allowed: A and B letters, as many A as B on one centroid, at most 40 letters)}

test pair-centroid {equal counts on centroids apart} -body {
    jasrf::ccpair::check [pair pattern AABB]
} -returnCodes error -result {jasrf::ccpair: key pattern is 'AABB', with the A centroid at letter 0.5 and the B centroid at 2.5 (allowed: A and B letters, as many A as B on one centroid, at most 40 letters)}

test pair-long {a pattern past 40 letters} -body {
    jasrf::ccpair::check [pair pattern [string repeat ABBA 10]AB]
} -returnCodes error -match glob -result {jasrf::ccpair: key pattern is 'ABBAABBA*AB' (allowed: *at most 40 letters)}

test pair-missing {a missing pattern is named with its range} -body {
    jasrf::ccpair::check [dict remove [pair] pattern]
} -returnCodes error -result {jasrf::ccpair: key pattern is missing (allowed: A and B letters, as many A as B on one centroid, at most 40 letters)}

test pair-dummies {three dummies an end} -body {
    jasrf::ccpair::check [pair dummies 3]
} -returnCodes error -result {jasrf::ccpair: key dummies is 3, out of range (allowed 1 to 2)}

test pair-length {a length past 20 um} -body {
    jasrf::ccpair::check [pair l 20.005]
} -returnCodes error -result {jasrf::ccpair: key l is 20.005, out of range (allowed 0.13 to 20.0 um on a 0.005 grid)}

test pair-type {a device type the row can't draw} -body {
    jasrf::ccpair::check [pair type npn]
} -returnCodes error -result {jasrf::ccpair: key type is 'npn' (allowed: nmos, pmos)}

test pair-not-dict {an odd list is no dict} -body {
    jasrf::ccpair::check {type nmos pattern}
} -returnCodes error -result {jasrf::ccpair: the parameters are not a dict of key and value pairs}

test pair-past-edges {one grid step past each limit fails, each limit passes} {
    set results {}
    foreach {key value} {wf 0.5 wf 10.0 l 0.13 l 20.0 dummies 1 dummies 2 ring_gap 0.5 ring_pitch 0.36
                         wf 0.495 wf 10.005 l 0.125 l 20.005 dummies 0 dummies 3 ring_gap 0.495 ring_pitch 0.355} {
        lappend results [catch {jasrf::ccpair::check [pair $key $value]}]
    }
    set results
} {0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1}

test pair-one-line {every error is one line} {
    set lines {}
    foreach bad [list [pair pattern ABCA] [pair pattern ABBAB] [pair pattern AABB] [pair l 0] [pair color red]] {
        catch {jasrf::ccpair::check $bad} message
        lappend lines [llength [split $message \n]]
    }
    set lines
} {1 1 1 1 1}

# ----------------------------------------------------------------------------
# Unit-source array dict and centroids
# ----------------------------------------------------------------------------

proc units {args} {
    return [dict merge [jasrf::unitarray::defaults] $args]
}

set order_range {allowed: rows strings of columns characters, 1 to 5 for the groups of 1, 2, 4, 8 and 16 units, d for the rest}

# The 31 units in order, then spares, cut into rows
proc fill {rows columns} {
    set text 1[string repeat 2 2][string repeat 3 4][string repeat 4 8][string repeat 5 16]
    append text [string repeat d [expr {$rows * $columns - 31}]]
    set order {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend order [string range $text [expr {$i * $columns}] [expr {($i + 1) * $columns - 1}]]
    }
    return $order
}

test units-ok {the defaults pass} {
    expr {[jasrf::unitarray::check [units]] eq [units]}
} 1

test units-count {a unit moved from group 16 to group 8} -body {
    jasrf::unitarray::check [units order {43545354 45251545 545d5254 45354535}]
} -returnCodes error -result "jasrf::unitarray: key order has 9 units of group 8 (character 4), not 8 ($order_range)"

test units-count-spare {a spare where group 1 belongs} -body {
    jasrf::unitarray::check [units order {53545354 4525d545 545d5254 45354535}]
} -returnCodes error -result "jasrf::unitarray: key order has 0 units of group 1 (character 1), not 1 ($order_range)"

test units-rows {one row too few} -body {
    jasrf::unitarray::check [units order {53545354 45251545 545d5254}]
} -returnCodes error -result "jasrf::unitarray: key order has 3 rows, not 4 ($order_range)"

test units-length {a row one unit short} -body {
    jasrf::unitarray::check [units order {53545354 4525154 545d5254 45354535}]
} -returnCodes error -result "jasrf::unitarray: key order row 2 '4525154' has 7 characters, not 8 ($order_range)"

test units-character {a character that names no group} -body {
    jasrf::unitarray::check [units order {53545354 45251545 545x5254 45354535}]
} -returnCodes error -result "jasrf::unitarray: key order row 3 '545x5254' holds 'x' ($order_range)"

test units-group-6 {a group past 16} -body {
    jasrf::unitarray::check [units order {53545354 45251545 54565254 45354535}]
} -returnCodes error -result "jasrf::unitarray: key order row 3 '54565254' holds '6' ($order_range)"

test units-not-list {an order that is no list} -body {
    jasrf::unitarray::check [units order "\{53545354 45251545"]
} -returnCodes error -result "jasrf::unitarray: key order is not a list of row strings ($order_range)"

test units-missing {no order} -body {
    jasrf::unitarray::check [dict remove [units] order]
} -returnCodes error -result "jasrf::unitarray: key order is missing ($order_range)"

test units-rows-range {nine rows} -body {
    jasrf::unitarray::check [units rows 9]
} -returnCodes error -result {jasrf::unitarray: key rows is 9, out of range (allowed 1 to 8)}

test units-columns-range {seventeen columns} -body {
    jasrf::unitarray::check [units columns 17]
} -returnCodes error -result {jasrf::unitarray: key columns is 17, out of range (allowed 2 to 16)}

test units-l-range {a length past 20 um} -body {
    jasrf::unitarray::check [units l 20.005]
} -returnCodes error -result {jasrf::unitarray: key l is 20.005, out of range (allowed 0.13 to 20.0 um on a 0.005 grid)}

test units-too-few {too few places for 31 units} -body {
    jasrf::unitarray::check [units rows 3 order [fill 3 8]]
} -returnCodes error -result {jasrf::unitarray: keys rows and columns give 3 by 8 units (allowed rows times columns at least 32)}

test units-unknown {a type key, which the array does not take} -body {
    jasrf::unitarray::check [units type nmos]
} -returnCodes error -match glob -result {jasrf::unitarray: unknown key type (known keys: *)}

test units-edges {each limit itself passes, one step past fails} {
    set results {}
    foreach {rows columns} {2 16 8 16 8 4 4 8} {
        lappend results [catch {jasrf::unitarray::check [units rows $rows columns $columns order [fill $rows $columns]]}]
    }
    foreach {key value} {wf 0.5 wf 10.0 l 0.13 l 20.0 ring_gap 0.5
                         wf 0.495 wf 10.005 l 0.125 ring_gap 0.495 ring_pitch 0.355 ring_width 0.295} {
        lappend results [catch {jasrf::unitarray::check [units $key $value]}]
    }
    set results
} {0 0 0 0 0 0 0 0 0 1 1 1 1 1 1}

test units-one-line {every error is one line} {
    set lines {}
    foreach bad [list [units order {1 2}] [units order {53545354 45251545 545x5254 45354535}] \
                     [units rows 0] [units rows 3 order [fill 3 8]] [dict remove [units] order]] {
        catch {jasrf::unitarray::check $bad} message
        lappend lines [llength [split $message \n]]
    }
    set lines
} {1 1 1 1 1}

test units-centroids {the cell's order: every group centred but group 1, half a unit off} {
    jasrf::unitarray::centroids [dict get [units] order] 4.76 5.9
} {1 2.380 2.950 2 0.000 0.000 4 0.000 0.000 8 0.000 0.000 16 0.000 0.000}

test units-centroids-offset {a group bunched at one end} {
    jasrf::unitarray::centroids [fill 4 8] 1.0 1.0
} {1 -3.500 1.500 2 -2.000 1.500 4 1.000 1.500 8 0.000 0.625 16 0.000 -0.875}

cleanupTests
exit [expr {$failures > 0}]
