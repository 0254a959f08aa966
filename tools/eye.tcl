#!/usr/bin/env tclsh
# Eye of the prbs bench: vertical opening at the best phase against the swing at 56 dBohm and
# against the judged bits' own swing, and horizontal opening at the decision threshold.
# Usage: tclsh tools/eye.tcl RUNDIR   (reads RUNDIR/eye.txt and RUNDIR/eye.par)

source [file join [file dirname [info script]] prbs.tcl]

namespace eval eye {
    variable zt56 [expr {pow(10.0, 56.0 / 20.0)}]
    variable phases 64
}

# SAMPLES AND PARAMETERS

# time and value columns of an ngspice wrdata file, time rising
proc eye::read_wave {path} {
    set file [open $path r]
    set times {}
    set values {}
    set last -inf
    set line_number 0
    while {[gets $file line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} {
            close $file
            error "$path:$line_number: expected time and value, got '$line'"
        }
        lassign $words time value
        if {![string is double -strict $time] || ![string is double -strict $value]
                || [string match -nocase *nan* "$time $value"] || [string match -nocase *inf* "$time $value"]} {
            close $file
            error "$path:$line_number: not a number in '$line'"
        }
        if {$time < $last} {
            close $file
            error "$path:$line_number: time runs backwards"
        }
        set last $time
        lappend times $time
        lappend values $value
    }
    close $file
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    return [list $times $values]
}

# name value pairs; every one of the wanted names must be there, as a number
proc eye::read_parameters {path wanted} {
    set file [open $path r]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
            error "$path: cannot read '$line'"
        }
        dict set found [string tolower [lindex $words 0]] [lindex $words 1]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$path has no $name"
        }
    }
    return $found
}

# linear interpolation at the given times; rising times walk on from the last segment, others
# are found by bisection
proc eye::sample {times values at} {
    set first [lindex $times 0]
    set final [lindex $times end]
    set count [llength $times]
    set out {}
    set low 0
    set previous -inf
    foreach time $at {
        if {$time < $first || $time > $final} {
            error "the waveform ([format %.4g $first] to [format %.4g $final] s) does not cover [format %.4g $time] s"
        }
        if {$time < $previous} {
            set low 0
            set high [expr {$count - 1}]
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
            }
        } else {
            while {$low < $count - 2 && [lindex $times [expr {$low + 1}]] <= $time} {
                incr low
            }
        }
        set previous $time
        set high [expr {$low + 1}]
        set t0 [lindex $times $low]
        set t1 [lindex $times $high]
        set v0 [lindex $values $low]
        set v1 [lindex $values $high]
        lappend out [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
    }
    return $out
}

# VERTICAL OPENING

# {opening phase ones zeros} at the best sampling phase. Data starts at tdata, and bits
# first to last are judged; the phase runs over three UI, which covers the receiver's delay.
# Inverted data gives a negative opening.
proc eye::vertical {times values bits first last tdata ui} {
    variable phases
    set best [list -inf 0 {} {}]
    for {set k 0} {$k < 3 * $phases} {incr k} {
        set phase [expr {$k * $ui / $phases}]
        set at {}
        for {set n $first} {$n <= $last} {incr n} {
            lappend at [expr {$tdata + $n * $ui + $phase}]
        }
        set ones {}
        set zeros {}
        foreach value [sample $times $values $at] bit [lrange $bits $first $last] {
            if {$bit} {lappend ones $value} else {lappend zeros $value}
        }
        set opening [expr {[tcl::mathfunc::min {*}$ones] - [tcl::mathfunc::max {*}$zeros]}]
        if {$opening > [lindex $best 0]} {
            set best [list $opening $phase $ones $zeros]
        }
    }
    return $best
}

# HORIZONTAL OPENING

# 1 - (peak-to-peak spread of the threshold crossings) / UI, crossings folded about their mean phase
proc eye::horizontal {times values threshold start stop tdata ui} {
    set crossings {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 > $start && $t0 < $stop && ($v0 - $threshold) * ($v1 - $threshold) < 0} {
            set t [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend crossings [expr {fmod($t - $tdata, $ui) / $ui}]
        }
        set t0 $t1
        set v0 $v1
    }
    if {[llength $crossings] < 2} {
        error "fewer than two crossings of the threshold"
    }

    # circular mean, so that crossings near a bit boundary fold together
    set x 0.0
    set y 0.0
    set pi [expr {acos(-1)}]
    foreach c $crossings {
        set x [expr {$x + cos(2 * $pi * $c)}]
        set y [expr {$y + sin(2 * $pi * $c)}]
    }
    set centre [expr {atan2($y, $x) / (2 * $pi)}]
    set spread {}
    foreach c $crossings {
        lappend spread [expr {$c - $centre - round($c - $centre)}]
    }
    set width [expr {[tcl::mathfunc::max {*}$spread] - [tcl::mathfunc::min {*}$spread]}]
    return [expr {max(0.0, 1.0 - $width)}]
}

# WHOLE MEASUREMENT

# dict of eye_pct, eye_ui, eye_mv, eye_own_pct and eye_bits for a run folder. The first PRBS7
# period carries the end of the wake and is not judged. Every later bit is judged whose sampling
# phases end by the run's stop time and which the stimulus transmitted.
proc eye::measure {folder} {
    variable zt56
    foreach name {eye.txt eye.par} {
        if {![file readable [file join $folder $name]]} {
            error "no [file join $folder $name]"
        }
    }
    lassign [read_wave [file join $folder eye.txt]] times values
    set parameters [read_parameters [file join $folder eye.par] {iavg tdata ui bits stop}]
    foreach name {iavg tdata ui bits stop} {
        set $name [dict get $parameters $name]
    }
    if {$iavg <= 0 || $ui <= 0} {
        error "iavg and ui must be positive"
    }
    if {[lindex $times end] < $stop - 1e-12} {
        error "the waveform ends at [format %.4g [lindex $times end]] s, before the run's stop at [format %.4g $stop] s"
    }

    set first 127
    set last [expr {min(int($bits) - 1, int(floor(($stop - $tdata) / $ui)) - 3)}]
    if {$last - $first + 1 < 127} {
        error "fewer than one whole PRBS7 period after the first: bits $first to $last"
    }
    set bits [prbs::bits [expr {$last + 1}]]
    lassign [vertical $times $values $bits $first $last $tdata $ui] opening phase ones zeros

    set one_level [expr {[tcl::mathop::+ {*}$ones] / [llength $ones]}]
    set zero_level [expr {[tcl::mathop::+ {*}$zeros] / [llength $zeros]}]
    set threshold [expr {($one_level + $zero_level) / 2.0}]
    set own_swing [expr {$one_level - $zero_level}]
    if {$own_swing == 0} {
        error "the judged ones and zeros have the same mean level"
    }
    set start [expr {$tdata + $first * $ui + $phase - 0.5 * $ui}]
    set end [expr {$tdata + ($last + 1) * $ui + $phase - 0.5 * $ui}]
    set width [horizontal $times $values $threshold $start $end $tdata $ui]

    # one and zero levels are 20/11 and 2/11 of the average at 10 dB extinction
    set swing [expr {$zt56 * $iavg * 18.0 / 11.0}]

    # Excess gain can hide a closed eye from the 56 dBohm swing, so the opening is also taken
    # against the judged bits' own swing. Its magnitude keeps inverted data negative.
    return [dict create eye_pct [expr {100.0 * $opening / $swing}] eye_ui $width eye_mv [expr {1e3 * $opening}] \
        eye_own_pct [expr {100.0 * $opening / abs($own_swing)}] eye_bits [expr {$last - $first + 1}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/eye.tcl RUNDIR"
        exit 2
    }
    if {[catch {eye::measure [lindex $argv 0]} result]} {
        puts stderr "eye: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
