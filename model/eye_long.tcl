#!/usr/bin/env tclsh
# Run by signoff at each corner (bench eye_long of model/eye_long.toml, make eye-long)

set here [file dirname [file normalize [info script]]]
source [file join $here decks.tcl]
source [file join $decks::root tools eye.tcl]

namespace eval long {
    variable ui 800e-12
    variable t2080 150e-12
    variable tdata 20e-9
    variable noise_step 100e-12   ;# trrandom hold time: flat to 1 GHz within 0.2 dB
    variable patterns {prbs7 prbs15}
}

# bits of a run: one period (or its last 127 bits) ahead as a warm-up, then the judged bits
proc long::bits {pattern} {
    switch -- $pattern {
        prbs7 {
            set period [prbs::bits 127]
            set judged {}
            for {set k 0} {$k < 16} {incr k} {lappend judged {*}$period}
            return [list $period $judged]
        }
        prbs15 {
            set period [prbs::bits15]
            return [list [lrange $period end-126 end] $period]
        }
    }
    error "unknown pattern $pattern"
}

# the light PWL as in tools/stimulus.tcl: the average until tdata, then the bits
proc long::pattern_source {bits} {
    variable ui
    variable t2080
    variable tdata
    set points [prbs::pwl $bits $ui $t2080]
    set half [expr {$t2080 / 1.2}]
    set text "vpattern pattern 0 pwl(0 0.5 [format %.6g [expr {$tdata - $half}]] 0.5"
    append text " [format %.6g [expr {$tdata + $half}]] [lindex $points 1]"
    foreach {t v} [lrange $points 2 end] {
        append text "\n+ [format %.9g [expr {$tdata + $t}]] $v"
    }
    return "$text)\n"
}

# the model's PRBS deck; sigma is the noise source's standard deviation (A)
proc long::deck {header params iavg bits sigma} {
    variable ui
    variable tdata
    variable noise_step
    # three UI past the last bit for the phase search of tools/eye.tcl
    set stop [expr {$tdata + ([llength $bits] + 4) * $ui}]
    set text [decks::head "long PRBS eye of the model, [llength $bits] bits at iavg = $iavg" $header "" $iavg]
    append text [decks::osdi_control]
    append text [decks::model_rig $params "vpd pd_source 0 0"]
    append text [pattern_source $bits]
    append text "blight light 0 v={iavg*1e6*2/11} * (1 + 9 * v(pattern))\n"
    append text "inoise 0 in dc 0 trrandom(2 [format %g $noise_step] 0 [format %.6g $sigma] 0)\n"
    append text ".save v(outp) v(outn)\n"
    append text ".control\ntran 25p [format %.9g $stop] 0 25p\n"
    append text "let difference = v(outp) - v(outn)\nwrdata eye.txt difference\n.endc\n.end\n"
    return $text
}

# eye figures as tools/eye.tcl takes them, over the judged bits
proc long::measure {folder iavg warmup judged} {
    variable ui
    variable tdata
    lassign [eye::read_wave [file join $folder eye.txt]] times values
    set bits [concat $warmup $judged]
    set first [llength $warmup]
    set last [expr {[llength $bits] - 1}]
    lassign [eye::vertical $times $values $bits $first $last $tdata $ui] opening phase ones zeros
    set one_level [expr {[tcl::mathop::+ {*}$ones] / [llength $ones]}]
    set zero_level [expr {[tcl::mathop::+ {*}$zeros] / [llength $zeros]}]
    set own_swing [expr {$one_level - $zero_level}]
    if {$own_swing == 0} {
        error "$folder: the judged ones and zeros have the same mean level"
    }
    set threshold [expr {($one_level + $zero_level) / 2.0}]
    set start [expr {$tdata + $first * $ui + $phase - 0.5 * $ui}]
    set stop [expr {$tdata + ($last + 1) * $ui + $phase - 0.5 * $ui}]
    set width [eye::horizontal $times $values $threshold $start $stop $tdata $ui]
    set swing [expr {$eye::zt56 * $iavg * 18.0 / 11.0}]
    return [dict create eye_pct [expr {100.0 * $opening / $swing}] eye_own_pct [expr {100.0 * $opening / abs($own_swing)}] \
        eye_ui $width eye_mv [expr {1e3 * $opening}] bits [llength $judged]]
}

# the judged bits folded into windows of two UI (ps, mV) for the plot of model/eye_report.tcl
proc long::fold {folder first} {
    variable ui
    variable tdata
    lassign [eye::read_wave [file join $folder eye.txt]] times values
    set start [expr {$tdata + $first * $ui}]
    set out [open [file join $folder eye_fold.txt] w]
    set window -1
    foreach t $times v $values {
        if {$t < $start} continue
        set this [expr {int(($t - $start) / (2 * $ui))}]
        if {$this != $window} {
            puts $out ""
            set window $this
        }
        puts $out [format "%.6g %.6g" [expr {1e12 * ($t - $start - $this * 2 * $ui)}] [expr {1e3 * $v}]]
    }
    close $out
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {error "$name is not set: run this bench from signoff"}
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    if {![file readable $decks::osdi]} {error "no $decks::osdi (make model)"}

    foreach iavg {5e-6 50e-6} {
        set tag [expr {$iavg < 10e-6 ? "5ua" : "50ua"}]
        set fitted [decks::fitted $dir $header $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDDD) $iavg $tag]
        set params [dict get $fitted params]

        # white noise of the same rms from 10 kHz to 1 GHz, held for noise_step: 2 sigma^2 step = S
        set rms [dict get $fitted noise_fit in_rms]
        set density [expr {$rms ** 2 / (1e9 - 1e4)}]
        set sigma [expr {sqrt($density / (2.0 * $long::noise_step))}]
        puts "noise_sigma_na_$tag = [format %.6g [expr {$sigma * 1e9}]]"

        foreach pattern $long::patterns {
            lassign [long::bits $pattern] warmup judged
            set name ${pattern}_$tag
            set begin [clock milliseconds]
            decks::run $dir $name [long::deck $header $params $iavg [concat $warmup $judged] $sigma] {}
            set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
            set figures [long::measure [file join $dir $name] $iavg $warmup $judged]
            foreach key {eye_pct eye_own_pct eye_ui eye_mv bits} {
                puts "${name}_$key = [format %.6g [dict get $figures $key]]"
            }
            # bits of simulated time: the run over 800 ps
            set simulated [expr {round($long::tdata / $long::ui) + [llength $warmup] + [llength $judged] + 4}]
            puts "${name}_simulated_bits = $simulated"
            puts "${name}_us_per_bit = [format %.4g [expr {1e6 * $seconds / $simulated}]]"
            if {$pattern eq "prbs7"} {
                long::fold [file join $dir $name] [llength $warmup]
            }
            file delete [file join $dir $name eye.txt]
        }

        # PRBS7 once more without noise, to set against the transistors' noiseless prbs bench
        lassign [long::bits prbs7] warmup judged
        set name prbs7_quiet_$tag
        decks::run $dir $name [long::deck $header $params $iavg [concat $warmup $judged] 0] {}
        set figures [long::measure [file join $dir $name] $iavg $warmup $judged]
        foreach key {eye_pct eye_own_pct} {
            puts "${name}_$key = [format %.6g [dict get $figures $key]]"
        }
        file delete [file join $dir $name eye.txt]
    }
}

if {[catch main message]} {
    puts stderr "eye_long: $message"
    exit 1
}
