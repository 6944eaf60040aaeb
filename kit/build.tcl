# ============================================================================
# build.tcl               one cell from its dict to GDS, mag and LEF
# ============================================================================
# Run by make in Magic's batch mode from the project root:
#   magic -dnull -noconsole -rcfile RC kit/build.tcl CELL
# The cell's dict is cells/CELL.tcl; its key generator names the file in
# kit/. Magic works in build/mag/CELL/, so that cells build in parallel.

proc jasrf_fail {text} {
    puts stderr $text
    exit 1
}

if {[llength $argv] < 1} {
    jasrf_fail "build.tcl: usage: magic ... kit/build.tcl CELL"
}
set cell [lindex $argv end]
set root [pwd]
set dictfile [file join $root cells $cell.tcl]
if {![file exists $dictfile]} {
    jasrf_fail "build.tcl: no dict cells/$cell.tcl"
}

# ----------------------------------------------------------------------------
# Dict
# ----------------------------------------------------------------------------

set handle [open $dictfile]
set text [read $handle]
close $handle
set lines {}
foreach line [split $text \n] {
    if {![regexp {^\s*#} $line]} {
        lappend lines $line
    }
}
set params [join $lines \n]
if {[catch {dict size $params}] || ![dict exists $params generator]} {
    jasrf_fail "build.tcl: cells/$cell.tcl is not a dict with a generator key"
}
set generator [dict get $params generator]
set params [dict remove $params generator]
set source [file join $root kit $generator.tcl]
if {![file exists $source]} {
    jasrf_fail "build.tcl: cells/$cell.tcl names generator $generator, which has no kit/$generator.tcl"
}
source $source

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

foreach folder {mag gds lef} {
    file mkdir [file join $root build $folder]
}
set work [file join $root build mag $cell]
file delete -force $work
file mkdir $work
cd $work

drc off
snap internal
random seed 1
magic::load $cell -silent
if {[catch {jasrf::${generator}::draw $params} result]} {
    jasrf_fail "$cell: $result"
}
magic::select top cell
magic::save $cell

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

magic::gds write [file join $root build gds $cell.gds]
magic::lef write [file join $root build lef $cell.lef]

set handle [open [file join $work $cell.ports] w]
puts $handle "bbox [lmap value [dict get $result bbox] {jasrf::snap $value}]"
dict for {name where} [dict get $result ports] {
    puts $handle "port $name $where"
}
if {[dict exists $result drawn]} {
    puts $handle "drawn [dict get $result drawn]"
}
close $handle
puts "$cell: bbox [lmap value [dict get $result bbox] {jasrf::snap $value}]"
if {[info commands jasrf::${generator}::report] ne ""} {
    puts "$cell: [jasrf::${generator}::report $params]"
}
quit -noprompt
