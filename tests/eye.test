package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools eye.tcl]
source $tool

# SYNTHETIC WAVEFORMS

# NRZ of the two PRBS7 periods: levels +-amplitude/2, linear edges of edge seconds centred
# delay after each bit boundary. Options: low {n drop} lowers the one at bit n, high {n lift}
# raises the zero at bit n, first_one_drop lowers every first one after a rising edge,
# rise_shift and fall_shift move those edges, invert flips the sign.
proc nrz {args} {
    set options [dict merge {amplitude 0.04 delay 200e-12 edge 100e-12 ui 800e-12 tdata 50e-9
        low {} high {} first_one_drop 0 rise_shift 0 fall_shift 0 invert 0} $args]
    dict with options {}
    set bits [prbs::bits 254]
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
    for {set n 1} {$n < 254} {incr n} {
        set now [lindex $bits $n]
        set before [lindex $bits [expr {$n - 1}]]
        lappend shifts [expr {$now == $before ? 0.0 : ($now ? $rise_shift : $fall_shift)}]
    }
    lappend shifts 0.0

    set points [list 0.0 0.0 [expr {$start - $edge / 2.0}] 0.0]
    for {set n 0} {$n < 254} {incr n} {
        set v [expr {$sign * [lindex $level $n]}]
        lappend points [expr {$start + ($n + [lindex $shifts $n]) * $ui + $edge / 2.0}] $v
        lappend points [expr {$start + ($n + 1 + [lindex $shifts [expr {$n + 1}]]) * $ui - $edge / 2.0}] $v
    }
    lappend points [expr {$start + 254 * $ui + 5e-9}] [expr {$sign * [lindex $level end]}]
    return $points
}

proc write_case {points {iavg 50e-6} {tdata 50e-9} {ui 800e-12}} {
    set folder [makeDirectory case[incr ::case_count]]
    set file [open [file join $folder eye.txt] w]
    foreach {t v} $points {puts $file [format "%.9e %.9e" $t $v]}
    close $file
    set file [open [file join $folder eye.par] w]
    puts $file "iavg $iavg\ntdata $tdata\nui $ui"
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

test short-wave {a waveform that stops before the window ends} -body {
    set points [nrz]
    eye::measure [write_case [lrange $points 0 [expr {[llength $points] / 2}]]]
} -returnCodes error -match glob -result {*does not cover*}

test command-fails {the command exits non-zero and prints no figure on bad input} -body {
    set code [catch {exec tclsh $tool [file join $here cases eye_garbled]} output]
    list $code [string match "*eye_pct*" $output]
} -result {1 0}

test command-prints {the command prints the three figures} -body {
    set output [exec tclsh $tool [write_case [nrz amplitude [expr {0.8 * $swing}]]]]
    regexp -all {(?m)^eye_(pct|ui|mv) = \S+$} $output
} -result 3

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
