package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools noise_shares.tcl]

proc near {value expected tolerance} {expr {abs($value - $expected) <= $tolerance}}

# KNOWN SHARES
# tests/cases/noise_shares_known.txt: total 500 nA; devices 300 (M5A, whose components are
# left out), 400 (M4A), 120 (M5R), 50 (pair M1), 120 (load R1) and 10 nA (photodiode).

test read-total {the total is read in nA} -body {
    near [lindex [shares::read [file join $here cases noise_shares_known.txt]] 0] 500.0 1e-6
} -result 1

test read-devices {device totals, not their components} -body {
    set devices [lindex [shares::read [file join $here cases noise_shares_known.txt]] 1]
    list [dict size $devices] [near [dict get $devices xfront.xm5a] 300.0 1e-6] \
        [near [dict get $devices xgain.xr1] 120.0 1e-6]
} -result {6 1 1}

# input stage sqrt(300^2 + 400^2) = 500, replica 120, gain stage sqrt(50^2 + 120^2) = 130
test groups-known {groups add in squares} -body {
    set groups [shares::grouped [lindex [shares::read [file join $here cases noise_shares_known.txt]] 1]]
    list [near [dict get $groups {input stage}] 500.0 1e-6] [near [dict get $groups replica] 120.0 1e-6] \
        [near [dict get $groups {gain stage}] 130.0 1e-6] [near [dict get $groups photodiode] 10.0 1e-6]
} -result {1 1 1 1}

# FAILURES
test garbled-line {a line that is not name = number fails} -body {
    set path [makeFile "inoise_total = 5e-01\ninoise_total_n.xdut.xfront.xm5a.nsg13_lv_pmos = abc\n" garbled.txt]
    shares::read $path
} -returnCodes error -match glob -result {*cannot read*}

test missing-total {a file without inoise_total fails} -body {
    set path [makeFile "inoise_total_n.xdut.xfront.xm5a.nsg13_lv_pmos = 3e-01\n" nototal.txt]
    shares::read $path
} -returnCodes error -match glob -result {*no inoise_total*}

test no-devices {a file with a total and no device fails} -body {
    set path [makeFile "inoise_total = 5e-01\n" nodevices.txt]
    shares::read $path
} -returnCodes error -match glob -result {*no device shares*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
