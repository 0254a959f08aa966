package require tcltest
namespace import tcltest::*

# The benches' own measurements (tb/measure/*.control) on circuits with a known answer.
# ngspice runs them with ideal elements only, so no kit is needed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# the figures "name = value" that a deck prints, and whether ngspice reported an error
proc run_case {name {replacements {}}} {
    global here root
    set file [open [file join $here cases $name]]
    set text [string map [list {$ROOT} $root {*}$replacements] [read $file]]
    close $file
    set deck [makeFile $text $name]
    set folder [file dirname $deck]
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+) *= *(\S+)\s*$} $output] {
        dict set figures $key $value
    }
    set errors [regexp -all -line {^(Error|ERROR)[: ].*} $output]
    return [list $figures $errors $output]
}

proc figure {result name} {
    set figures [lindex $result 0]
    if {![dict exists $figures $name]} {
        error "no $name in:\n[lindex $result 2]"
    }
    return [dict get $figures $name]
}

proc near {value expected tolerance} {expr {abs($value - $expected) <= $tolerance}}

# LOOP GAIN BY DOUBLE INJECTION
# T = g1 R1 / (1 + jf/10 MHz) * g2 (R2 || Rd) / (1 + jf/300 MHz) with a gain of 100 at g1 = 1 mS:
# 180 - atan(fc/10 MHz) - atan(fc/300 MHz) at |T| = 1 is 31.68 degrees, and 22.67 at g1 = 2 mS.

test loop-known {phase margin of a two-stage loop} -body {
    near [figure [run_case loop_known.spice] pm_deg] 31.68 0.1
} -result 1

test loop-double-gain {twice the gain gives the known lower margin} -body {
    near [figure [run_case loop_known.spice {{.param g1=1m} {.param g1=2m}}] pm_deg] 22.67 0.1
} -result 1

test loop-link {a link resistor across the injection point changes nothing} -body {
    set plain [figure [run_case loop_known.spice] pm_deg]
    set linked [figure [run_case loop_known.spice {{iinject 0 driving dc 0 ac 0} "iinject 0 driving dc 0 ac 0\nrlink driven driving 10"}] pm_deg]
    near $linked $plain 0.01
} -result 1

test loop-direction {injecting on the wrong side of the break is not read as the same margin} -body {
    set swapped [run_case loop_known.spice {{set loop_from = driving} {set loop_from = driven} {set loop_to = driven} {set loop_to = driving}}]
    set figures [lindex $swapped 0]
    expr {![dict exists $figures pm_deg] || ![string is double -strict [dict get $figures pm_deg]]
          || abs([dict get $figures pm_deg] - 31.68) > 5}
} -result 1

test loop-missing-node {a node that does not exist fails} -body {
    set result [run_case loop_no_node.spice]
    expr {[lindex $result 1] > 0}
} -result 1

# SETTLING
# Final value 60 mV, band 6 mV, pd falls at 100 ns.

set waves {
    overshoot  {0 0 150n 0 160n 70m 200n 60m 500n 60m}
    from_below {0 0 150n 0 190n 56m 200n 60m 500n 60m}
    low_last   {0 0 150n 0 160n 70m 180n 52m 190n 60m 500n 60m}
    high_last  {0 0 150n 0 160n 50m 180n 68m 190n 60m 500n 60m}
    asleep     {0 0 500n 0}
    inverted   {0 0 150n 0 160n -70m 200n -60m 500n -60m}
}

proc settle {wave} {
    figure [run_case settle_known.spice [list WAVEFORM [dict get $::waves $wave]]] settle_ns
}

test settle-overshoot {leaves the band at 176 ns, from above} -body {
    near [settle overshoot] 76.0 0.2
} -result 1

test settle-from-below {enters the band at 188.6 ns, from below} -body {
    near [settle from_below] 88.57 0.2
} -result 1

test settle-low-last {rings, and the last exit is through the low edge} -body {
    near [settle low_last] 82.5 0.2
} -result 1

test settle-high-last {rings, and the last exit is through the high edge} -body {
    near [settle high_last] 82.5 0.2
} -result 1

test settle-asleep {an output that never woke fails with the whole run} -body {
    near [settle asleep] 400.0 0.2
} -result 1

test settle-inverted {an inverted output fails with the whole run} -body {
    near [settle inverted] 400.0 0.2
} -result 1

test settle-missing-vector {without the output vector the measurement fails} -body {
    set result [run_case settle_no_vector.spice]
    set figures [lindex $result 0]
    list [expr {[lindex $result 1] > 0}] [expr {[dict exists $figures settle_ns] && [string is double -strict [dict get $figures settle_ns]]}]
} -result {1 0}

# START-UP BAND
# Reference 100 uA, band 90 to 110 uA, event at 100 ns, run to 500 ns.

set currents {
    rising     {0 0 100n 0 150n 100u 500n 100u}
    overshoot  {0 0 100n 0 150n 130u 200n 100u 500n 100u}
    dead       {0 0 500n 0}
    inside     {0 100u 500n 100u}
}

proc band {wave {reference 100u} {healthy 1} {found 1}} {
    figure [run_case band_known.spice [list WAVEFORM [dict get $::currents $wave] REFERENCE $reference \
        HEALTHY $healthy FOUND $found]] t_start_ns
}

test band-rising {enters the band at 90 uA, 45 ns after the event} -body {
    near [band rising] 45.0 0.05
} -result 1

test band-overshoot {leaves the band from above at 110 uA, 83.3 ns after the event} -body {
    near [band overshoot] 83.33 0.05
} -result 1

test band-inside {a current already in the band reads 0} -body {
    band inside
} -result 0

test band-dead {a bias that never starts fails with the whole run} -body {
    near [band dead] 400.0 0.05
} -result 1

test band-reference-doubled {a reference twice the final current fails} -body {
    near [band rising 200u] 400.0 0.05
} -result 1

test band-unhealthy {an unverified reference fails the case} -body {
    near [band rising 100u 0] 400.0 0.05
} -result 1

test band-no-event {a case whose event was not found fails} -body {
    near [band rising 100u 1 0] 400.0 0.05
} -result 1

test band-missing-vector {without the current vector the measurement fails} -body {
    set result [run_case band_known.spice {{let current = v(sense)} {} WAVEFORM {0 0 500n 0} REFERENCE 100u HEALTHY 1 FOUND 1}]
    expr {[lindex $result 1] > 0}
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
