package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tb seq_sim.tcl]

# CASES
# seq_sim_known.log: 3 failures and 2 unknowns among FAIL and UNKNOWN lines of the bench.
# seq_sim_reset_known.log: 0 failures and 5 unknowns from the reset test.
# seq_sim_no_unknowns.log: a run stopped by its watchdog after the failures line.
# seq_sim_garbled.log: failures = 3x.

proc case_path {name} {file join $::here cases $name}

# a copy of the known log with string map replacements
proc edited {map} {
    set file [open [case_path seq_sim_known.log]]
    set text [string map $map [read $file]]
    close $file
    makeFile $text seq_sim_edited.log
}

# KNOWN COUNTS
test known {failures and unknowns of one log, in that order} -body {
    seq_sim::counts [case_path seq_sim_known.log]
} -result {3 2}

test total {both testbenches summed} -body {
    seq_sim::total [list [case_path seq_sim_known.log] [case_path seq_sim_reset_known.log]]
} -result {3 7}

test total-reversed {the reset test's log first} -body {
    seq_sim::total [list [case_path seq_sim_reset_known.log] [case_path seq_sim_known.log]]
} -result {3 7}

test zero {a clean run} -body {
    seq_sim::counts [edited {"failures = 3" "failures = 0" "unknowns = 2" "unknowns = 0"}]
} -result {0 0}

test large {a count of several digits} -body {
    seq_sim::counts [edited {"failures = 3" "failures = 2020"}]
} -result {2020 2}

# MISSING INPUT
test no-unknowns-line {a run that stopped before its last count} -body {
    seq_sim::counts [case_path seq_sim_no_unknowns.log]
} -returnCodes error -match glob -result "*has no 'unknowns = N' line"

test no-failures-line {the failures line removed} -body {
    seq_sim::counts [edited {"failures = 3\n" ""}]
} -returnCodes error -match glob -result "*has no 'failures = N' line"

test no-log {a log that was never written} -body {
    seq_sim::counts [case_path seq_sim_absent.log]
} -returnCodes error -match glob -result "no log *"

test total-one-missing {a good log beside one without its count} -body {
    seq_sim::total [list [case_path seq_sim_known.log] [case_path seq_sim_no_unknowns.log]]
} -returnCodes error -match glob -result "*has no 'unknowns = N' line"

# GARBLED INPUT
test garbled {failures = 3x} -body {
    seq_sim::counts [case_path seq_sim_garbled.log]
} -returnCodes error -match glob -result "*garbled count: 'failures = 3x'"

test negative {a negative count} -body {
    seq_sim::counts [edited {"unknowns = 2" "unknowns = -2"}]
} -returnCodes error -match glob -result "*garbled count: 'unknowns = -2'"

test empty-value {a count line with no number} -body {
    seq_sim::counts [edited {"failures = 3" "failures ="}]
} -returnCodes error -match glob -result "*garbled count: 'failures ='"

test real-value {a count written as a real number} -body {
    seq_sim::counts [edited {"failures = 3" "failures = 3.0"}]
} -returnCodes error -match glob -result "*garbled count: 'failures = 3.0'"

test repeated {two failures lines} -body {
    seq_sim::counts [edited {"failures = 3" "failures = 3\nfailures = 0"}]
} -returnCodes error -match glob -result "*has 2 'failures' lines"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
