package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools eye.tcl]
source $tool

# SYNTHETIC WAVEFORMS

# NRZ of count PRBS7 bits (two periods unless set): levels +-amplitude/2, linear edges of edge
# seconds centred delay after each bit boundary. Options: low {n drop} lowers the one at bit n,
# high {n lift} raises the zero at bit n, first_one_drop lowers every first one after a rising
# edge, rise_shift and fall_shift move those edges, invert flips the sign.
proc nrz {args} {
    set options [dict merge {amplitude 0.04 delay 200e-12 edge 100e-12 ui 800e-12 tdata 50e-9 count 254
        low {} high {} first_one_drop 0 rise_shift 0 fall_shift 0 invert 0} $args]
    dict with options {}
    set bits [prbs::bits $count]
    set level {}
    set previous 0
    foreach bit $bits n [lsearch -all $bits *] {
        set v [expr {$bit ? $amplitude / 2.0 : -$amplitude / 2.0}]
        if {$bit && !$previous} {set v [expr {$v - $first_one_drop}]}
        if {[llength $low] && $n == [lindex $low 0]} {set v [expr {$v - [lindex $low 1]}]}
        if {[llength $high] && $n == [lindex $high 0]} {set v [expr {$v + [lindex $high 1]}]}
        lappend level $v
        set previous $bit
    }
    set sign [expr {$invert ? -1 : 1}]
    set start [expr {$tdata + $delay}]

    # each boundary's shift, in UI
    set shifts {0.0}
    for {set n 1} {$n < $count} {incr n} {
        set now [lindex $bits $n]
        set before [lindex $bits [expr {$n - 1}]]
        lappend shifts [expr {$now == $before ? 0.0 : ($now ? $rise_shift : $fall_shift)}]
    }
    lappend shifts 0.0

    set points [list 0.0 0.0 [expr {$start - $edge / 2.0}] 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$sign * [lindex $level $n]}]
        lappend points [expr {$start + ($n + [lindex $shifts $n]) * $ui + $edge / 2.0}] $v
        lappend points [expr {$start + ($n + 1 + [lindex $shifts [expr {$n + 1}]]) * $ui - $edge / 2.0}] $v
    }
    lappend points [expr {$start + $count * $ui + 5e-9}] [expr {$sign * [lindex $level end]}]
    return $points
}

# A waveform's points resampled every 20 ps with a tone {amplitude frequency} and a settling tail
# {amplitude tau}, which starts at tdata, added to them.
proc disturb {points args} {
    set options [dict merge {tone {0 1} settling {0 1} tdata 50e-9} $args]
    dict with options {}
    lassign $tone tone_amplitude tone_frequency
    lassign $settling settling_amplitude tau
    set end [lindex $points end-1]
    set times {}
    for {set k 0} {$k * 20e-12 < $end} {incr k} {
        lappend times [expr {$k * 20e-12}]
    }
    foreach {time value} $points {lappend times $time}
    set pi [expr {acos(-1)}]
    set out {}
    set previous -1
    foreach time [lsort -real -unique $times] {
        set value [lindex [eye::sample [dict keys $points] [dict values $points] $time] 0]
        set value [expr {$value + $tone_amplitude * sin(2 * $pi * $tone_frequency * $time)}]
        if {$time >= $tdata} {
            set value [expr {$value + $settling_amplitude * exp(-($time - $tdata) / $tau)}]
        }
        lappend out $time $value
    }
    return $out
}

# A run folder for eye::measure. The stimulus carried bits bits and the run stopped at stop,
# by default the two periods of nrz and the waveform's end.
proc write_case {points {iavg 50e-6} {tdata 50e-9} {ui 800e-12} {bits 254} {stop {}}} {
    if {$stop eq {}} {
        set stop [lindex $points end-1]
    }
    set folder [makeDirectory case[incr ::case_count]]
    set file [open [file join $folder eye.txt] w]
    foreach {t v} $points {puts $file [format "%.9e %.9e" $t $v]}
    close $file
    set file [open [file join $folder eye.par] w]
    puts $file "iavg $iavg\ntdata $tdata\nui $ui\nbits $bits\nstop $stop"
    close $file
    return $folder
}
set case_count 0

# 56 dBohm times 18/11 of 50 uA
set swing [expr {pow(10, 2.8) * 50e-6 * 18.0 / 11.0}]

proc pct {folder} {dict get [eye::measure $folder] eye_pct}
proc near {value expected tolerance} {expr {abs($value - $expected) <= $tolerance}}

# KNOWN ANSWERS

test known-opening {clean NRZ at 80% of the swing} -body {
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}]]]] 80.0 0.2
} -result 1

test known-opening-5ua {the swing scales with iavg} -body {
    near [pct [write_case [nrz amplitude [expr {0.08 * $swing}]] 5e-6]] 80.0 0.2
} -result 1

test inverted {inverted data gives a negative opening} -body {
    expr {[pct [write_case [nrz amplitude [expr {0.8 * $swing}] invert 1]]] < -50}
} -result 1

test first-one-after-rise {ISI on the first one after a rising edge is charged once} -body {
    set drop [expr {0.2 * $swing}]
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}] first_one_drop $drop]]] 60.0 0.2
} -result 1

test horizontal {rising edges late by 0.1 UI and falling early by 0.05 UI} -body {
    set result [eye::measure [write_case [nrz rise_shift 0.1 fall_shift -0.05 edge 50e-12]]]
    near [dict get $result eye_ui] 0.85 0.01
} -result 1

test horizontal-clean {clean edges give a full UI} -body {
    near [dict get [eye::measure [write_case [nrz]]] eye_ui] 1.0 0.01
} -result 1

# WORST VALUES IN BOTH ORDERS

test worst-one-early {a low one at the start of the window} -body {
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}] low [list 133 [expr {0.3 * $swing}]]]]] 50.0 0.2
} -result 1

test worst-one-late {a low one at the end of the window} -body {
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}] low [list 251 [expr {0.3 * $swing}]]]]] 50.0 0.2
} -result 1

test worst-zero-early {a high zero at the start of the window} -body {
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}] high [list 127 [expr {0.25 * $swing}]]]]] 55.0 0.2
} -result 1

test worst-zero-late {a high zero at the end of the window} -body {
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}] high [list 246 [expr {0.25 * $swing}]]]]] 55.0 0.2
} -result 1

test phase-early {short delay: the best phase is early in the search} -body {
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}] delay 20e-12]]] 80.0 0.2
} -result 1

test phase-late {long delay: the best phase is late in the search} -body {
    near [pct [write_case [nrz amplitude [expr {0.8 * $swing}] delay 1.9e-9]]] 80.0 0.2
} -result 1

# BAD INPUT FAILS

test missing-folder {no waveform} -body {
    eye::measure [file join [temporaryDirectory] nothing_here]
} -returnCodes error -match glob -result {no *eye.txt}

test missing-parameter {eye.par without iavg} -body {
    set folder [write_case [nrz]]
    set file [open [file join $folder eye.par] w]
    puts $file "tdata 50e-9\nui 800e-12"
    close $file
    eye::measure $folder
} -returnCodes error -match glob -result {*has no iavg}

test garbled-wave {a word among the numbers} -body {
    eye::measure [file join $here cases eye_garbled]
} -returnCodes error -match glob -result {*not a number*}

test garbled-parameter {a parameter that is no number} -body {
    eye::measure [file join $here cases eye_bad_par]
} -returnCodes error -match glob -result {*cannot read*}

test short-wave {a waveform that stops before the run's stop time} -body {
    set points [nrz]
    set stop [lindex $points end-1]
    eye::measure [write_case [lrange $points 0 [expr {[llength $points] / 2}]] 50e-6 50e-9 800e-12 254 $stop]
} -returnCodes error -match glob -result {*before the run's stop*}

test late-start {a waveform that starts after the first judged bit} -body {
    set points [lrange [nrz] 560 end]
    eye::measure [write_case $points]
} -returnCodes error -match glob -result {*does not cover*}

test missing-bits {eye.par without the stimulus' bit count} -body {
    set folder [write_case [nrz]]
    set file [open [file join $folder eye.par] w]
    puts $file "iavg 50e-6\ntdata 50e-9\nui 800e-12\nstop 260e-9"
    close $file
    eye::measure $folder
} -returnCodes error -match glob -result {*has no bits}

test missing-stop {eye.par without the run's stop time} -body {
    set folder [write_case [nrz]]
    set file [open [file join $folder eye.par] w]
    puts $file "iavg 50e-6\ntdata 50e-9\nui 800e-12\nbits 254"
    close $file
    eye::measure $folder
} -returnCodes error -match glob -result {*has no stop}

test one-period {a stimulus of 200 bits leaves less than a period after the first} -body {
    eye::measure [write_case [nrz count 200] 50e-6 50e-9 800e-12 200]
} -returnCodes error -match glob -result {*fewer than one whole PRBS7 period*}

test short-run {a run that stops 1.5 periods into the data} -body {
    set points [nrz]
    eye::measure [write_case $points 50e-6 50e-9 800e-12 254 [expr {50e-9 + 190 * 800e-12}]]
} -returnCodes error -match glob -result {*fewer than one whole PRBS7 period*}

test command-fails {the command exits non-zero and prints no figure on bad input} -body {
    set code [catch {exec tclsh $tool [file join $here cases eye_garbled]} output]
    list $code [string match "*eye_pct*" $output]
} -result {1 0}

test command-prints {the command prints the five figures} -body {
    set output [exec tclsh $tool [write_case [nrz amplitude [expr {0.8 * $swing}]]]]
    list [regexp -all {(?m)^eye_(pct|ui|mv|own_pct|bits) = \S+$} $output] [regexp {(?m)^eye_bits = 127$} $output]
} -result {5 1}

# LONG RUNS
# 13 periods (1651 bits) from tdata = 50 ns with a 200 ps delay; the waveform ends 5 ns after the
# last bit, so bits 127 to 1650 are judged (1524 bits, twelve periods).

set long_bits 1651

# the first one (or zero) of the stimulus at or after bit n
proc bit_at {n value} {
    expr {$n + [lsearch -exact [lrange [prbs::bits [expr {$n + 127}]] $n end] $value]}
}

proc long_case {args} {
    write_case [nrz count $::long_bits amplitude [expr {0.8 * $::swing}] {*}$args] 50e-6 50e-9 800e-12 $::long_bits
}

test long-clean {clean NRZ over 13 periods: 80%, twelve periods judged} -body {
    set result [eye::measure [long_case]]
    list [near [dict get $result eye_pct] 80.0 0.2] [dict get $result eye_bits]
} -result {1 1524}

test long-worst-one-early {a low one in the second period} -body {
    near [pct [long_case low [list [bit_at 140 1] [expr {0.3 * $swing}]]]] 50.0 0.2
} -result 1

test long-worst-one-late {a low one in the last period} -body {
    near [pct [long_case low [list [bit_at 1600 1] [expr {0.3 * $swing}]]]] 50.0 0.2
} -result 1

test long-worst-zero-early {a high zero in the second period} -body {
    near [pct [long_case high [list [bit_at 140 0] [expr {0.25 * $swing}]]]] 55.0 0.2
} -result 1

test long-worst-zero-late {a high zero in the last period} -body {
    near [pct [long_case high [list [bit_at 1600 0] [expr {0.25 * $swing}]]]] 55.0 0.2
} -result 1

test long-first-period {a bad bit in the first period of a long run is not judged} -body {
    near [pct [long_case low [list [bit_at 60 1] $swing]]] 80.0 0.2
} -result 1

test long-beyond-bits {bits after the stimulus' count are not judged} -body {
    set points [nrz count $long_bits amplitude [expr {0.8 * $swing}] low [list [bit_at 1000 1] $swing]]
    set result [eye::measure [write_case $points 50e-6 50e-9 800e-12 600]]
    list [near [dict get $result eye_pct] 80.0 0.2] [dict get $result eye_bits]
} -result {1 473}

# A stop at 700 UI after tdata leaves bits 127 to 696 whose three sampling UI end by the stop.
test long-beyond-stop {bits whose sampling phases pass the stop time are not judged} -body {
    set points [nrz count $long_bits amplitude [expr {0.8 * $swing}] low [list [bit_at 1000 1] $swing]]
    set result [eye::measure [write_case $points 50e-6 50e-9 800e-12 $long_bits [expr {50e-9 + 700 * 800e-12}]]]
    list [near [dict get $result eye_pct] 80.0 0.2] [dict get $result eye_bits]
} -result {1 571}

# OPENING AGAINST THE OWN SWING
# At the best phase: own swing = mean of the judged ones - mean of the judged zeros. The judged
# period holds 64 ones, 63 zeros and 32 runs of ones. 62.8 dBohm gives 10^(6.8/20) = 2.188 times
# the swing at 56 dBohm.

set excess [expr {pow(10, 6.8 / 20) * $swing}]

proc own {folder} {dict get [eye::measure $folder] eye_own_pct}

test own-clean {clean NRZ: the opening is the whole own swing} -body {
    near [own [write_case [nrz amplitude [expr {0.8 * $swing}]]]] 100.0 0.01
} -result 1

test own-excess-clean {clean NRZ at 62.8 dBohm: eye_pct 218.8, eye_own_pct 100} -body {
    set result [eye::measure [write_case [nrz amplitude $excess]]]
    list [near [dict get $result eye_pct] 218.78 0.05] [near [dict get $result eye_own_pct] 100.0 0.01]
} -result {1 1}

# Every first one 0.2 swing low: opening 0.6, own swing 0.8 - 0.2 * 32 / 64 = 0.7, so 85.71%.
test own-first-one-drop {ISI on the first ones: known closure against the own swing} -body {
    set drop [expr {0.2 * $swing}]
    near [own [write_case [nrz amplitude [expr {0.8 * $swing}] first_one_drop $drop]]] 85.714 0.05
} -result 1

# One one 0.3 swing low: opening 0.5, own swing 0.8 - 0.3 / 64, so 62.87%.
test own-worst-one-early {a low one at the start of the window} -body {
    near [own [write_case [nrz amplitude [expr {0.8 * $swing}] low [list 133 [expr {0.3 * $swing}]]]]] 62.868 0.05
} -result 1

test own-worst-one-late {a low one at the end of the window} -body {
    near [own [write_case [nrz amplitude [expr {0.8 * $swing}] low [list 251 [expr {0.3 * $swing}]]]]] 62.868 0.05
} -result 1

# One zero 0.25 swing high: opening 0.55, own swing 0.8 - 0.25 / 63, so 69.09%.
test own-worst-zero-early {a high zero at the start of the window} -body {
    near [own [write_case [nrz amplitude [expr {0.8 * $swing}] high [list 127 [expr {0.25 * $swing}]]]]] 69.093 0.05
} -result 1

test own-worst-zero-late {a high zero at the end of the window} -body {
    near [own [write_case [nrz amplitude [expr {0.8 * $swing}] high [list 246 [expr {0.25 * $swing}]]]]] 69.093 0.05
} -result 1

# A tone of 0.3 A at 0.382 of the bit rate (the golden ratio, so the judged bits sample every part
# of it) takes about 0.3 A off the worst one and adds it to the worst zero: opening near 0.4 A,
# 87.5% of the 56 dBohm swing and 40% of the own swing.
test own-excess-interference {excess gain hides interference from eye_pct but not from eye_own_pct} -body {
    set points [disturb [nrz amplitude $excess] tone [list [expr {0.3 * $excess}] [expr {1.25e9 * (3 - sqrt(5)) / 2}]]]
    set result [eye::measure [write_case $points]]
    set pct [dict get $result eye_pct]
    set own [dict get $result eye_own_pct]
    list [expr {$pct > 70}] [expr {$own < 70}] [near $pct 87.5 3.0] [near $own 40.0 1.5]
} -result {1 1 1 1}

# A tail of the whole amplitude from tdata with tau 5 ns is exp(-101.6 / 5) = 1.5e-9 of it at the
# first judged bit.
test own-settling-up {a settling tail above the data in the first period is not judged} -body {
    set points [disturb [nrz amplitude [expr {0.8 * $swing}]] settling [list [expr {0.8 * $swing}] 5e-9]]
    set result [eye::measure [write_case $points]]
    list [near [dict get $result eye_pct] 80.0 0.01] [near [dict get $result eye_own_pct] 100.0 0.01]
} -result {1 1}

test own-settling-down {a settling tail below the data in the first period is not judged} -body {
    set points [disturb [nrz amplitude [expr {0.8 * $swing}]] settling [list [expr {-0.8 * $swing}] 5e-9]]
    set result [eye::measure [write_case $points]]
    list [near [dict get $result eye_pct] 80.0 0.01] [near [dict get $result eye_own_pct] 100.0 0.01]
} -result {1 1}

test own-settling-long {a tail that lasts into the judged period closes the eye} -body {
    set points [disturb [nrz amplitude [expr {0.8 * $swing}]] settling [list [expr {0.8 * $swing}] 50e-9]]
    set result [eye::measure [write_case $points]]
    list [expr {[dict get $result eye_pct] < 75}] [expr {[dict get $result eye_own_pct] < 95}]
} -result {1 1}

# Bit 126 is the last one and bit 119 the last zero of the first period.
test own-first-period-bits {a low last one and a high last zero of the first period are not judged} -body {
    set points [nrz amplitude [expr {0.8 * $swing}] low [list 126 $swing] high [list 119 $swing]]
    set result [eye::measure [write_case $points]]
    list [near [dict get $result eye_pct] 80.0 0.01] [near [dict get $result eye_own_pct] 100.0 0.01]
} -result {1 1}

# Inverted data opens no phase, so the best phase and its own swing are arbitrary; the sign holds.
test own-inverted {inverted data gives a negative opening against the own swing} -body {
    expr {[own [write_case [nrz amplitude [expr {0.8 * $swing}] invert 1]]] < -50}
} -result 1

test own-flat {an output with no swing fails} -body {
    eye::measure [write_case {0.0 0.0 1e-6 0.0}]
} -returnCodes error -match glob -result {*same mean level*}

test command-prints-own {the command prints eye_own_pct with the other four} -body {
    set output [exec tclsh $tool [write_case [nrz amplitude [expr {0.8 * $swing}]]]]
    list [regexp -all {(?m)^eye_(pct|ui|mv|own_pct|bits) = \S+$} $output] [regexp {(?m)^eye_own_pct = 100(\.0+)?$} $output]
} -result {5 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
