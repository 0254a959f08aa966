package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools antenna.tcl]

# CASES
# clean.lyrdb: a report with no item. violation.lyrdb: Ant.b_Metal3 at the gate of a 0.3/0.13
# nmos and Ant.b_Metal4 at another place.
# antenna/gate_wire.tcl draws that nmos with its gate on a Metal3 wire, in Magic at test time. Its
# cumulative ratio is about 7.7 for each um of wire, so 20 um (about 165) passes and 30 um
# (about 240) fails Ant.b's 200; half or twice that limit would turn one of them around.

set finished "23-Dec-2026 | INFO    | Total DRC Run time: 2.99 seconds\n"
set work [file join $root build tests antenna]

proc report {name {map {}}} {
    string map $map [antenna::read_text [file join $::here cases antenna $name]]
}

# a report written to the work folder, as the deck would leave it
proc written {name text} {
    file mkdir $::work
    set path [file join $::work $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# a cell drawn by gate_wire.tcl, with its gate on a wire of the given length
proc drawn {cell length} {
    set folder [file join $::work $cell]
    file delete -force $folder
    file mkdir $folder
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set ::env(WIRE_LENGTH) $length
    set ::env(CELL) $cell
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' '[file join $::here cases antenna gate_wire.tcl]' > draw.log 2>&1"
    set gds [file join $folder $cell.gds]
    if {![file exists $gds]} {
        error "Magic drew no $gds"
    }
    return $gds
}

proc rules {reasons} {
    lsort -unique [lmap reason $reasons {lindex $reason 0}]
}

# REPORTS
test report-clean {a report with no item} -body {
    antenna::violations [report clean.lyrdb]
} -result {}

test report-known {both items, with their rules and places} -body {
    antenna::violations [report violation.lyrdb]
} -result {{Ant.b_Metal3 {0.34,0.18;0.34,0.48;0.47,0.48;0.47,0.18}} {Ant.b_Metal4 {1.5,2.5;1.5,2.8;1.8,2.8;1.8,2.5}}}

test report-truncated {a report cut short} -body {
    set text [report violation.lyrdb]
    antenna::violations [string range $text 0 [expr {[string first </items> $text] - 1}]]
} -returnCodes error -match glob -result {not a whole*}

test report-no-rule {an item that names no rule} -body {
    antenna::violations [report violation.lyrdb {<category>'Ant.b_Metal4'</category> {}}]
} -returnCodes error -match glob -result {an item without a rule*}

test report-not-xml {some other text} -body {
    antenna::violations "Violated rules are : {'Ant.b_Metal3'}"
} -returnCodes error -match glob -result {not a whole*}

# VERDICT
test verdict-clean {a finished run with exit 0 and an empty report} -body {
    antenna::verdict 0 $finished [list [written clean.lyrdb [report clean.lyrdb]]]
} -result {}

test verdict-violations {every violation is a reason} -body {
    antenna::verdict 1 $finished [list [written violation.lyrdb [report violation.lyrdb]]]
} -result {{Ant.b_Metal3 at (0.34,0.18;0.34,0.48;0.47,0.48;0.47,0.18)} {Ant.b_Metal4 at (1.5,2.5;1.5,2.8;1.8,2.8;1.8,2.5)}}

test verdict-exit-clean-report {a failed exit with an empty report} -body {
    antenna::verdict 1 $finished [list [written clean.lyrdb [report clean.lyrdb]]]
} -result {{the deck exited with 1}}

test verdict-exit-zero-violations {exit 0 over a report with items} -body {
    antenna::verdict 0 $finished [list [written violation.lyrdb [report violation.lyrdb]]]
} -match glob -result {* {the deck exited with 0 over 2 violations}}

test verdict-unfinished {a run that stopped before its last line} -body {
    antenna::verdict 0 "Executing rule Ant.b\n" [list [written clean.lyrdb [report clean.lyrdb]]]
} -result {{the deck did not finish}}

test verdict-no-report {a run that wrote no report} -body {
    antenna::verdict 0 $finished {}
} -result {{the deck wrote no report}}

test verdict-garbled-report {a report cut short} -body {
    antenna::verdict 0 $finished [list [written garbled.lyrdb [string range [report clean.lyrdb] 0 200]]]
} -match glob -result {{garbled.lyrdb: not a whole*}}

# KIT DECK ON DRAWN CELLS
test deck-long-wire {30 um of wire fails Ant.b from Metal3 up} -body {
    set reasons [antenna::check [drawn wire30 30] wire30 [file join $work run30]]
    rules $reasons
} -result {Ant.b_Metal3 Ant.b_Metal4 Ant.b_Metal5 Ant.b_TopMetal1 Ant.b_TopMetal2}

test deck-short-wire {20 um of wire passes} -body {
    antenna::check [drawn wire20 20] wire20 [file join $work run20]
} -result {}

test deck-main-fails {the command's status on the long wire} -body {
    antenna::main [list [file join $work wire30 wire30.gds] wire30 [file join $work main30]]
} -output {*Ant.b_Metal3*} -match glob -result 1

test deck-no-gds {a layout that is not there} -body {
    antenna::check [file join $work nothing.gds] nothing [file join $work run_nothing]
} -match glob -result {*the deck wrote no report*}

test deck-wrong-cell {a top cell the layout does not hold} -body {
    llength [antenna::check [file join $work wire20 wire20.gds] nocell [file join $work run_nocell]]
} -match glob -result {[1-9]*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
