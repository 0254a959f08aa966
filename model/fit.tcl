#!/usr/bin/env tclsh
# Fit of the Verilog-A model's parameters (model/tia.va) from ngspice wrdata files.
#
#   tclsh model/fit.tcl ac ZT_FILE [RIG_POLE] zt0 (ohm), fp1 and fp2 (Hz) from frequency, zt in dB
#   tclsh model/fit.tcl noise DENSITY_FILE    in_white (A/sqrt(Hz)), in_flicker (A/sqrt(Hz) at 1 Hz)
#                                             from frequency, input-referred density (V of light
#                                             per sqrt(Hz); 1 V of light is 1 uA)
#   tclsh model/fit.tcl wake WAVE_FILE EDGE   tau1 and tau2 (s) from time, differential output;
#                                             pd falls at EDGE seconds
#
# Each prints "name = value" lines and exits 1 on a missing, garbled or unfit file. Sourced, it
# gives the procs fit::ac, fit::noise and fit::wake, which return dicts.

namespace eval fit {
    variable pi [expr {acos(-1)}]
    # equal lags: 1 - (1 + x) exp(-x) reaches 0.1 at x = 0.5318 and 0.9 at x = 3.8897
    variable light_scale 1e-6
}

# READING

# columns of a wrdata file (x and y pairs, one pair per vector): a list of x and the y columns
# asked for (1 for the first vector). x must rise; every field must be a finite number.
proc fit::read_columns {path {vectors 1} {least_rows 10}} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set file [open $path r]
    set x {}
    set columns [lrepeat $vectors {}]
    set number 0
    set last -inf
    while {[gets $file line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 * $vectors} {
            close $file
            error "$path:$number: expected [expr {2 * $vectors}] numbers, got '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]
                    || [string match -nocase *inf* $word]} {
                close $file
                error "$path:$number: not a number: '$word'"
            }
        }
        set value [lindex $words 0]
        if {$value < $last} {
            close $file
            error "$path:$number: the first column runs backwards"
        }
        set last $value
        lappend x $value
        for {set v 0} {$v < $vectors} {incr v} {
            lset columns $v [concat [lindex $columns $v] [list [lindex $words [expr {2 * $v + 1}]]]]
        }
    }
    close $file
    if {[llength $x] < $least_rows} {
        error "$path: [llength $x] rows, at least $least_rows needed"
    }
    return [list $x {*}$columns]
}

# y at x by linear interpolation (x rising)
proc fit::at {xs ys x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "[format %.4g $x] lies outside [format %.4g [lindex $xs 0]] to [format %.4g [lindex $xs end]]"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $xs $i] >= $x} break
    }
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$x1 > $x0 ? $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0) : $y1}]
}

# TRANSIMPEDANCE AND TWO POLES
# |Z(f)| = zt0 / sqrt((1 + (f/fp1)^2) (1 + (f/fp2)^2)), fp1 <= fp2 = r fp1. As tb/measure/
# response.control does, zt100 is read at 100 MHz and the -3 dB point against it. For each ratio r,
# fp1 is set so that the model has that -3 dB point exactly; r is the one with the least rms dB
# error of the shape against zt100 from the sweep's start to 10 dB down. zt0 is read at the sweep's
# start, in the flat band, so zt at 100 MHz is left for the model bench to compare.
# A known pole of the rig outside the model (the photodiode's junction capacitance through its
# series resistance into the model's input resistance) may be given as rig_pole and is then
# divided out, so that the model in the same rig reads as the transistors did.

namespace eval fit {
    variable rig_pole inf
}

proc fit::two_pole_db {f p1 p2} {
    variable rig_pole
    expr {-10.0 * log10((1.0 + ($f / $p1) ** 2) * (1.0 + ($f / $p2) ** 2) * (1.0 + ($f / $rig_pole) ** 2))}
}

# fp1 for ratio r such that the response is 3 dB under its 100 MHz value at f3db
proc fit::pole_for_bandwidth {r f3db} {
    set low [expr {log(100e6 / 1e3)}]
    set high [expr {log($f3db * 1e3)}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set p1 [expr {exp($middle)}]
        set p2 [expr {$r * $p1}]
        set relative [expr {[two_pole_db $f3db $p1 $p2] - [two_pole_db 100e6 $p1 $p2]}]
        # a higher pole gives less fall at f3db
        if {$relative < -3.0} {set low $middle} else {set high $middle}
    }
    return [expr {exp(($low + $high) / 2)}]
}

proc fit::shape_error {r f3db freqs relative} {
    set p1 [pole_for_bandwidth $r $f3db]
    set p2 [expr {$r * $p1}]
    set ref [two_pole_db 100e6 $p1 $p2]
    set sum 0.0
    foreach f $freqs y $relative {
        set sum [expr {$sum + ([two_pole_db $f $p1 $p2] - $ref - $y) ** 2}]
    }
    return [expr {sqrt($sum / [llength $freqs])}]
}

proc fit::ac {path {pole inf}} {
    variable rig_pole
    set rig_pole $pole
    lassign [read_columns $path] freqs db
    if {[lindex $freqs 0] > 100e6 || [lindex $freqs end] <= 100e6} {
        error "$path: the sweep does not span 100 MHz"
    }
    set zt100 [at $freqs $db 100e6]

    # first fall 3 dB under zt100 above 100 MHz, interpolated as response.control does
    set f3db {}
    set previous_f {}
    set previous_y {}
    foreach f $freqs y $db {
        set relative [expr {$y - $zt100}]
        if {$f > 100e6 && $relative < -3.0 && $previous_f ne ""} {
            set f3db [expr {$previous_f + ($f - $previous_f) * (-3.0 - $previous_y) / ($relative - $previous_y)}]
            break
        }
        set previous_f $f
        set previous_y $relative
    }
    if {$f3db eq ""} {
        error "$path: no -3 dB point above 100 MHz"
    }

    # the shape from the start to 10 dB down
    set band {}
    set relative {}
    foreach f $freqs y $db {
        set r [expr {$y - $zt100}]
        if {$f > $f3db && $r < -10.0} break
        lappend band $f
        lappend relative $r
    }

    # ratio on a log grid from 1 to 1000, then golden section about the best
    set best_r 1.0
    set best_e inf
    set steps 60
    for {set k 0} {$k <= $steps} {incr k} {
        set r [expr {10.0 ** (3.0 * $k / $steps)}]
        set e [shape_error $r $f3db $band $relative]
        if {$e < $best_e} {
            set best_e $e
            set best_r $r
        }
    }
    set a [expr {max(0.0, log10($best_r) - 3.0 / $steps)}]
    set b [expr {min(3.0, log10($best_r) + 3.0 / $steps)}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set k 0} {$k < 60} {incr k} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[shape_error [expr {10.0 ** $c}] $f3db $band $relative] < [shape_error [expr {10.0 ** $d}] $f3db $band $relative]} {
            set b $d
        } else {
            set a $c
        }
    }
    set r [expr {10.0 ** (($a + $b) / 2)}]
    if {[shape_error $r $f3db $band $relative] > $best_e} {
        set r $best_r
    }
    set p1 [pole_for_bandwidth $r $f3db]
    set p2 [expr {$r * $p1}]
    # zt0 from the flat band at the sweep's start, so the model's 100 MHz value is a prediction
    set zt0_db [expr {[lindex $db 0] - [two_pole_db [lindex $freqs 0] $p1 $p2]}]
    set rms [shape_error $r $f3db $band $relative]
    set rig_pole inf
    return [dict create zt0 [expr {10.0 ** ($zt0_db / 20.0)}] fp1 $p1 fp2 $p2 \
        zt100_dbohm $zt100 f3db $f3db shape_rms_db $rms]
}

# NOISE
# S(f) = in_white^2 + in_flicker^2 / f (A^2/Hz). in_flicker from the lowest decade, where the
# flicker rules; in_white so that the integral over the file's band, 10 kHz to 1 GHz in the
# benches, equals that of the density (each interval integrated as a power law). Twice, as each
# part reads the other.

proc fit::power_law_integral {f0 s0 f1 s1} {
    if {$s0 <= 0 || $s1 <= 0} {
        return [expr {($s0 + $s1) / 2.0 * ($f1 - $f0)}]
    }
    set a [expr {log($s1 / $s0) / log($f1 / $f0)}]
    if {abs($a + 1.0) < 1e-9} {
        return [expr {$s0 * $f0 * log($f1 / $f0)}]
    }
    return [expr {$s0 * $f0 / ($a + 1.0) * (($f1 / $f0) ** ($a + 1.0) - 1.0)}]
}

proc fit::noise {path {scale {}}} {
    variable light_scale
    if {$scale eq ""} {set scale $light_scale}
    lassign [read_columns $path] freqs density
    set powers {}
    foreach d $density {
        if {$d < 0} {error "$path: negative density $d"}
        lappend powers [expr {($d * $scale) ** 2}]
    }
    set f_low [lindex $freqs 0]
    set f_high [lindex $freqs end]
    if {$f_low <= 0 || $f_high < 100 * $f_low} {
        error "$path: the band [format %.3g $f_low] to [format %.3g $f_high] Hz is less than two decades"
    }
    set total 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set total [expr {$total + [power_law_integral [lindex $freqs $i-1] [lindex $powers $i-1] [lindex $freqs $i] [lindex $powers $i]]}]
    }

    set white2 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        # median of (S - white^2) f over the lowest decade
        set products {}
        foreach f $freqs s $powers {
            if {$f > 10 * $f_low} break
            lappend products [expr {max(0.0, $s - $white2) * $f}]
        }
        set products [lsort -real $products]
        set flicker2 [lindex $products [expr {[llength $products] / 2}]]
        set white2 [expr {($total - $flicker2 * log($f_high / $f_low)) / ($f_high - $f_low)}]
        if {$white2 < 0} {set white2 0.0}
    }
    return [dict create in_white [expr {sqrt($white2)}] in_flicker [expr {sqrt($flicker2)}] \
        in_rms [expr {sqrt($total)}] f_low $f_low f_high $f_high]
}

# WAKE
# Two cascaded lags w1, w2 from pd falling: y(t) = 1 - (a e^(-t/a) - b e^(-t/b)) / (a - b).
# From the differential output: t10, the first time it moves 10% of its final value from where
# it was at the edge, and the settle time of tb/measure/settle.control, the last time outside 10%
# of the final value. The lags' t90/t10 runs from 7.31 (equal) to 21.85 (one lag); a ratio
# outside that range takes the nearer end. The settle time is always met.

proc fit::lag_response {t a b} {
    if {abs($a - $b) < 1e-9 * $a} {
        set x [expr {$t / $a}]
        return [expr {1.0 - (1.0 + $x) * exp(-$x)}]
    }
    return [expr {1.0 - ($a * exp(-$t / $a) - $b * exp(-$t / $b)) / ($a - $b)}]
}

# time at which the lags a, b reach the level (bisection; the response rises)
proc fit::lag_time {level a b} {
    set low 0.0
    set high [expr {50.0 * ($a + $b)}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[lag_response $middle $a $b] < $level} {set low $middle} else {set high $middle}
    }
    return [expr {($low + $high) / 2}]
}

proc fit::lag_ratio {r} {
    expr {[lag_time 0.9 1.0 $r] / [lag_time 0.1 1.0 $r]}
}

proc fit::wake {path edge} {
    lassign [read_columns $path] times values
    if {$edge <= [lindex $times 0] || $edge >= [lindex $times end]} {
        error "$path: the edge at $edge s lies outside the run"
    }
    set final [lindex $values end]
    if {$final == 0} {
        error "$path: the output ends at zero"
    }
    set start [at $times $values $edge]
    set band [expr {0.1 * abs($final)}]
    set t10 {}
    set last_outside {}
    foreach t $times v $values {
        if {$t <= $edge} continue
        if {$t10 eq "" && abs($v - $start) > $band} {
            set t10 [expr {$t - $edge}]
        }
        if {abs($v - $final) > $band} {
            set last_outside [expr {$t - $edge}]
        }
    }
    if {$t10 eq "" || $last_outside eq "" || $last_outside <= 0} {
        error "$path: the output does not move after the edge"
    }
    set settle $last_outside
    # the tail must have settled: the last tenth of the run inside the band
    if {$settle > 0.9 * ([lindex $times end] - $edge)} {
        error "$path: the output has not settled by the end of the run"
    }

    set ratio [expr {$settle / $t10}]
    set equal [lag_ratio 1.0]
    set single [lag_ratio 1e-6]
    if {$ratio <= $equal} {
        set r 1.0
    } elseif {$ratio >= $single} {
        set r 1e-6
    } else {
        # the ratio of times falls as r rises from 0 to 1
        set low 1e-6
        set high 1.0
        for {set k 0} {$k < 100} {incr k} {
            set middle [expr {sqrt($low * $high)}]
            if {[lag_ratio $middle] > $ratio} {set low $middle} else {set high $middle}
        }
        set r [expr {sqrt($low * $high)}]
    }
    set tau1 [expr {$settle / [lag_time 0.9 1.0 $r]}]
    set tau2 [expr {$r * $tau1}]
    return [dict create tau1 $tau1 tau2 $tau2 t10 $t10 settle $settle ratio $ratio]
}

# COMMAND LINE

proc fit::main {arguments} {
    set usage {usage: tclsh model/fit.tcl ac FILE [RIG_POLE] | noise FILE | wake FILE EDGE}
    set kind [lindex $arguments 0]
    switch -- $kind {
        ac {
            if {[llength $arguments] ni {2 3}} {error $usage}
            set result [ac {*}[lrange $arguments 1 end]]
            set names {zt0 fp1 fp2 zt100_dbohm f3db shape_rms_db}
        }
        noise {
            if {[llength $arguments] != 2} {error $usage}
            set result [noise [lindex $arguments 1]]
            set names {in_white in_flicker in_rms}
        }
        wake {
            if {[llength $arguments] != 3 || ![string is double -strict [lindex $arguments 2]]} {error $usage}
            set result [wake [lindex $arguments 1] [lindex $arguments 2]]
            set names {tau1 tau2 t10 settle ratio}
        }
        default {error $usage}
    }
    foreach name $names {
        puts "$name = [format %.8g [dict get $result $name]]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $::argv} message]} {
        puts stderr "fit: $message"
        exit 1
    }
}
