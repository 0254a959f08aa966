package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools prbs.tcl]
set writer [file join [file dirname $here] tools stimulus.tcl]

# PRBS7 SEQUENCE
test period {127 bits repeat exactly} -body {
    set bits [prbs::bits 254]
    expr {[lrange $bits 0 126] eq [lrange $bits 127 end] && [lrange $bits 0 62] ne [lrange $bits 63 125]}
} -result 1

test balance {64 ones and 63 zeros a period} -body {
    tcl::mathop::+ {*}[prbs::bits 127]
} -result 64

test longest-runs {seven ones and six zeros at most, each once} -body {
    set text [join [concat [prbs::bits 127] [prbs::bits 127]] ""]
    list [regexp -all {1111111} $text] [regexp -all {11111111} $text] [regexp -all {000000} $text] [regexp -all {0000000} $text]
} -result {2 0 2 0}

test recurrence {each bit is the XOR of the bits 6 and 7 places back} -body {
    set bits [prbs::bits 254]
    set wrong 0
    for {set n 7} {$n < 254} {incr n} {
        if {[lindex $bits $n] != ([lindex $bits [expr {$n - 6}]] ^ [lindex $bits [expr {$n - 7}]])} {incr wrong}
    }
    set wrong
} -result 0

# PRBS15 SEQUENCE
test period-15 {32767 bits repeat exactly, and no shorter period divides it} -body {
    set bits [prbs::bits15 65534]
    list [expr {[lrange $bits 0 32766] eq [lrange $bits 32767 end]}] \
        [expr {[lrange $bits 0 4680] eq [lrange $bits 4681 9361]}] [expr {[lrange $bits 0 150] eq [lrange $bits 151 301]}]
} -result {1 0 0}

test balance-15 {16384 ones and 16383 zeros a period} -body {
    tcl::mathop::+ {*}[prbs::bits15]
} -result 16384

test longest-runs-15 {15 ones and 14 zeros at most, each once a period} -body {
    set text [join [concat [prbs::bits15] [prbs::bits15]] ""]
    list [regexp -all {1{15}} $text] [regexp -all {1{16}} $text] [regexp -all {0{14}} $text] [regexp -all {0{15}} $text]
} -result {2 0 2 0}

test recurrence-15 {each bit is the XOR of the bits 14 and 15 places back} -body {
    set bits [prbs::bits15 1000]
    set wrong 0
    for {set n 15} {$n < 1000} {incr n} {
        if {[lindex $bits $n] != ([lindex $bits [expr {$n - 14}]] ^ [lindex $bits [expr {$n - 15}]])} {incr wrong}
    }
    set wrong
} -result 0

# PWL EDGES
test edge-timing {150 ps from 20 to 80% means a 250 ps ramp centred on the boundary} -body {
    set points [prbs::pwl {0 1 1 0} 800e-12 150e-12]
    lmap value [lrange $points 2 9] {format %.4g $value}
} -result {6.75e-10 0 9.25e-10 1 2.275e-09 1 2.525e-09 0}

test edge-20-80 {the 20 and 80% points of a rising edge are 150 ps apart} -body {
    lassign [lrange [prbs::pwl {0 1} 800e-12 150e-12] 2 5] t0 v0 t1 v1
    format %.4g [expr {0.6 * ($t1 - $t0)}]
} -result 1.5e-10

test no-edge {equal neighbours give no ramp} -body {
    llength [prbs::pwl {1 1 1} 800e-12 150e-12]
} -result 4

# WRITTEN FILE
test file-levels {the source starts at the average and spans 0 to 1} -body {
    set path [makeFile {} prbs7.spice]
    exec tclsh $writer $path
    set file [open $path]
    set text [read $file]
    close $file
    set values [regexp -all -inline {\} ([01](?:\.5)?)} $text]
    set levels [lmap {all value} $values {set value}]
    list [string match "*pwl(0 0.5 \{tdata-1.25e-10\} 0.5 *" $text] [lsort -unique $levels] [llength [lsearch -all $levels 0.5]]
} -result {1 {0 0.5 1} 1}

# 13 periods reach 1.3208 us after tdata, past the prbs bench's 1.5 us run from tdata = 260 ns
test file-bits {the file declares its 1651 bits, and every time point is the edge's to 1 fs} -body {
    set path [makeFile {} prbs7.spice]
    exec tclsh $writer $path
    set file [open $path]
    set text [read $file]
    close $file
    set bits {}
    for {set p 0} {$p < 13} {incr p} {lappend bits {*}[prbs::bits 127]}
    set expected [lrange [prbs::pwl $bits 800e-12 150e-12] 2 end]
    set written [regexp -all -inline {\{tdata\+([^\}]+)\} ([01])} $text]
    set worst 0.0
    foreach {all time value} [lrange $written 3 end] {expected_time expected_value} $expected {
        if {$value != $expected_value} {return "level $value at $time"}
        set worst [expr {max($worst, abs($time - $expected_time))}]
    }
    list [regexp -line {^\.param data_bits=1651$} $text] [expr {[llength $written] / 3 - 1 == [llength $expected] / 2}] \
        [expr {$worst < 1e-15}]
} -result {1 1 1}

test file-usage {no output path is an error} -body {
    catch {exec tclsh $writer} message
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
