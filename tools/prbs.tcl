# PRBS7 (x^7 + x^6 + 1) and PRBS15 (x^15 + x^14 + 1) bits and the photodiode's light PWL

namespace eval prbs {}

# one period of 127 bits, from the all-ones seed
proc prbs::bits {{count 127}} {
    set state 0x7f
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend out $bit
    }
    return $out
}

# one period of PRBS15 (x^15 + x^14 + 1), 32767 bits, from the all-ones seed
proc prbs::bits15 {{count 32767}} {
    set state 0x7fff
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 14) ^ ($state >> 13)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7fff}]
        lappend out $bit
    }
    return $out
}

# PWL points (seconds, light 0 to 1) with linear edges centred on each bit boundary.
# A 20 to 80% time of t2080 is a full edge of t2080 / 0.6.
proc prbs::pwl {bits ui t2080} {
    set edge [expr {$t2080 / 0.6}]
    set half [expr {$edge / 2.0}]
    set level [lindex $bits 0]
    set points [list 0 $level]
    for {set n 1} {$n < [llength $bits]} {incr n} {
        set next [lindex $bits $n]
        if {$next != $level} {
            set boundary [expr {$n * $ui}]
            lappend points [expr {$boundary - $half}] $level [expr {$boundary + $half}] $next
            set level $next
        }
    }
    lappend points [expr {[llength $bits] * $ui}] $level
    return $points
}
