#!/usr/bin/env tclsh
# Writes the PRBS7 light source for the prbs bench: 13 periods at 1.25 Gb/s, 150 ps edges.
# Usage: tclsh tools/stimulus.tcl OUTPUT

source [file join [file dirname [info script]] prbs.tcl]

set ui 800e-12
set t2080 150e-12
set periods 13

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/stimulus.tcl OUTPUT"
    exit 2
}

set bits {}
for {set p 0} {$p < $periods} {incr p} {
    lappend bits {*}[prbs::bits 127]
}
set points [prbs::pwl $bits $ui $t2080]

# Pattern is 0.5 (the average) until {tdata}, then the pattern, with 0 and 1 as the PWL levels
set file [open [lindex $argv 0] w]
puts $file "* PRBS7 light, [llength $bits] bits at [expr {1e-9 / $ui}] Gb/s; written by tools/stimulus.tcl"
puts $file ".param data_bits=[llength $bits]"
set half [format %.6g [expr {$t2080 / 1.2}]]
puts -nonewline $file "vpattern pattern 0 pwl(0 0.5 {tdata-$half} 0.5 {tdata+$half} [lindex $points 1]"
foreach {t v} [lrange $points 2 end] {
    puts -nonewline $file "\n+ {tdata+[format %.9g $t]} $v"
}
puts $file ")"
close $file
