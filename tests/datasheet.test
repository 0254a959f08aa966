package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools datasheet.tcl]
set cases [file join $here cases datasheet]

# CASES
# tests/cases/datasheet: a configuration that includes its limits, one drawn cell, and values
# whose worst lies neither first nor last. gain (min 56) is worst at 58.25 dBohm (ss_hot, 5 uA),
# current (max 5) at 2.5 uA (ff_hot), model_error has no values and is pending, and failures
# (2) comes from a bench with no corners. offset gives the bounds of its 3 sigma statistic over 30
# samples at tt, and spread three samples at 5 uA and two at 50 uA. The gain row carries an array
# over several lines, with brackets and a hash inside its strings.

proc text_of {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc copy_case {name {values_map {}} {template_map {}} {limits_map {}}} {
    set folder [makeDirectory $name]
    set limits [file join $folder limits.toml]
    set out [open $limits w]
    puts -nonewline $out [string map $limits_map [text_of [file join $::cases limits.toml]]]
    close $out
    set out [open [file join $folder config.toml] w]
    puts -nonewline $out [string map [list LIMITS $limits] [text_of [file join $::cases config.toml]]]
    close $out
    set out [open [file join $folder values.csv] w]
    puts -nonewline $out [string map $values_map [text_of [file join $::cases values.csv]]]
    close $out
    set out [open [file join $folder template.md] w]
    puts -nonewline $out [string map $template_map [text_of [file join $::cases template.md]]]
    close $out
    file copy -force [file join $::cases pending] [file join $folder pending]
    return $folder
}

proc run_case {folder} {
    datasheet::main [list [file join $folder template.md] [file join $folder datasheet.md] \
        [file join $folder results.md] "trial run" [file join $folder pending] \
        [file join $folder config.toml] [file join $folder values.csv]]
    return [text_of [file join $folder datasheet.md]]
}

# the table line of one row
proc row_line {text name} {
    foreach line [split $text \n] {
        if {[string match "*($name) |*" $line]} {return $line}
    }
    return ""
}

# KNOWN ANSWERS
test gain_worst {the lowest value against a minimum, with its corner and current} -body {
    row_line [run_case [copy_case known]] gain
} -match glob -result {| gain at 100 MHz # not a comment (gain) | >= 56 dBohm | 60.5 dBohm | 58.25 dBohm, ss_hot, 5 uA | extracted front; schematic gain |  |}

test current_worst {the highest value against a maximum} -body {
    row_line [run_case [copy_case known_current]] current
} -result {| sleep current (current) | <= 5 uA | 0.02 uA | 2.5 uA, ff_hot | extracted front; schematic gain |  |}

test model_row {a model figure is labelled as such, and unmeasured and pending where it has no values} -body {
    row_line [run_case [copy_case known_model]] model_error
} -result {| model against the transistors (model_error) | <= 1 dB | not measured | not measured | model, fitted at the corner | open, see signoff/pending |}

test cornerless {a bench with no corners shows its worst without a corner} -body {
    row_line [run_case [copy_case known_cornerless]] failures
} -result {| testbench failures (failures) | <= 0 | 2 | 2 | RTL in Icarus |  |}

test run_named {the run is named in the header and in the text} -body {
    set text [run_case [copy_case known_run]]
    list [string match "*from the values of trial run; do not edit*" $text] [string match "*Values from trial run.*" $text]
} -result {1 1}

# MISMATCH IN THE RESULTS TABLE

# the tt cell of one row of results.md
proc results_tt {folder name} {
    run_case $folder
    foreach line [split [text_of [file join $folder results.md]] \n] {
        if {[string match "| $name |*" $line]} {return [string trim [lindex [split $line |] 3]]}
    }
    return ""
}

test statistic_bounds {a 3 sigma statistic shows its bounds and its 30 samples, not two samples} -body {
    results_tt [copy_case statistic] offset
} -result {-43.77 to 40.27 (mean - 3 sigma to mean + 3 sigma of 30 samples)}

test statistic_reversed {the bounds in the other order read the same} -body {
    results_tt [copy_case statistic_reversed {-43.767776976562935 40.26934118739093 40.26934118739093 -43.767776976562935}] offset
} -result {-43.77 to 40.27 (mean - 3 sigma to mean + 3 sigma of 30 samples)}

test statistic_mean {a statistic of one value shows that value} -body {
    results_tt [copy_case statistic_mean {{offset,"tt, 3sigma of 30 samples",-43.767776976562935,mV,schematic} {offset,"tt, mean of 30 samples",-1.75,mV,schematic}
        {offset,"tt, 3sigma of 30 samples",40.26934118739093,mV,schematic} {}}] offset
} -result {-1.75 (mean of 30 samples)}

test sample_groups {samples are counted and ranged at each current} -body {
    results_tt [copy_case samples] spread
} -result {60.05 to 60.41 (5 uA, 3 samples)<br>61.2 to 61.45 (50 uA, 2 samples)}

test sample_unread {a sample condition of another form fails} -body {
    run_case [copy_case sample_unread {{3sigma of 30 samples} {3sigma of thirty samples}}]
} -returnCodes error -match glob -result {*unread sample condition*}

test statistic_unknown {an unknown statistic fails} -body {
    run_case [copy_case statistic_unknown {{3sigma of 30 samples} {4sigma of 30 samples}}]
} -returnCodes error -match glob -result {*unknown statistic '4sigma'}

# BOTH ORDERS
# the same values in reverse order give the same worst
test reversed_order {worst picks do not depend on the order of the values} -body {
    set folder [copy_case reversed]
    set lines [split [string trim [text_of [file join $folder values.csv]]] \n]
    set out [open [file join $folder values.csv] w]
    puts $out [lindex $lines 0]
    puts $out [join [lreverse [lrange $lines 1 end]] \n]
    close $out
    set text [run_case $folder]
    list [string match "*58.25 dBohm, ss_hot, 5 uA*" [row_line $text gain]] \
        [string match "*2.5 uA, ff_hot*" [row_line $text current]]
} -result {1 1}

test worst_twice_lower {a lower value elsewhere moves the worst} -body {
    set text [run_case [copy_case lower {{ff_cold iavg=5e-05,59.0} {ff_cold iavg=5e-05,29.0}}]]
    string match "*| 29 dBohm, ff_cold, 50 uA |*" [row_line $text gain]
} -result 1

# BROKEN INPUTS
test unclosed_array {an array that is never closed fails} -body {
    run_case [copy_case unclosed {} {} {{"attempt 2: 55.8 dBohm",   # a comment ] after an entry
]} {"attempt 2: 55.8 dBohm",}}]
} -returnCodes error -match glob -result {*limits.toml:*: array not closed}

test missing_values {a missing values file fails} -body {
    set folder [copy_case missing]
    file delete [file join $folder values.csv]
    run_case $folder
} -returnCodes error -match glob -result {datasheet: no values *}

test garbled_value {a value that is not a number fails} -body {
    run_case [copy_case garbled {60.5 6O.5}]
} -returnCodes error -match glob -result {*value '6O.5' is not a number}

test unknown_corner {an unknown corner fails} -body {
    run_case [copy_case corner {ff_hot,2.5 nokit_hot,2.5}]
} -returnCodes error -match glob -result {*unknown corner*}

test unknown_row {a template row that no configuration has fails} -body {
    run_case [copy_case unknown_row {} {{@rows model_error} {@rows model_error gian}}]
} -returnCodes error -match glob -result {*names row gian*}

test unplaced_row {a configuration row missing from the template fails} -body {
    run_case [copy_case unplaced {} {{@rows gain current} {@rows gain}}]
} -returnCodes error -match glob -result {*no table line for row current}

test no_run {an empty run name fails} -body {
    set folder [copy_case no_run]
    datasheet::main [list [file join $folder template.md] [file join $folder datasheet.md] \
        [file join $folder results.md] " " [file join $folder pending] \
        [file join $folder config.toml] [file join $folder values.csv]]
} -returnCodes error -match glob -result {*RUN must name*}

cleanupTests
