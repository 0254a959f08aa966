#!/usr/bin/env tclsh
# Writes doc/notes/long-eyes.md from a make eye-long run: the model's long eyes at each corner
# (command.log of each corner of the eye_long bench) and the time of the transistors' prbs bench.
# Usage: tclsh model/eye_report.tcl EYE_FOLDER PRBS_SECONDS PRBS_LOG RUN OUTPUT

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set currents {5ua 5 50ua 50}
set limit 70.0
set prbs_run_ns 1500.0  ;# tran length of tb/prbs.spice (tstop)

proc figures {path} {
    if {![file readable $path]} {error "no $path"}
    set file [open $path]
    set text [read $file]
    close $file
    set out [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {error "$path: $key = $value is not a number"}
        dict set out $key $value
    }
    return $out
}

proc main {arguments} {
    global root corners currents limit prbs_run_ns
    if {[llength $arguments] != 5} {
        error "usage: tclsh model/eye_report.tcl EYE_FOLDER PRBS_SECONDS PRBS_LOG RUN OUTPUT"
    }
    lassign $arguments folder prbs_seconds prbs_log run output
    if {![string is double -strict $prbs_seconds] || $prbs_seconds <= 0} {
        error "the prbs bench's time '$prbs_seconds' is not a positive number"
    }

    set by_corner [dict create]
    foreach corner $corners {
        dict set by_corner $corner [figures [file join $folder $corner command.log]]
    }
    set file [open $prbs_log]
    set text [read $file]
    close $file
    if {![regexp -line {^prbs tt iavg=5e-06: (.*)$} $text -> prbs_line]} {
        error "$prbs_log has no figures of the prbs bench at tt, 5 uA"
    }

    set note "# Long PRBS eyes\n\n"
    append note "The figures below are the Verilog-A model's (model/tia.va), not the transistors'. "
    append note "They were written by `make eye-long` at $run, from the eye_long bench of "
    append note "model/eye_long.toml at every corner, and by model/eye_report.tcl from that run.\n\n"
    append note "At each corner the model is fitted to that corner's own transistor runs (ac, noise and "
    append note "wake at 5 and 50 uA, extracted tia_front) by model/fit.tcl, as the model bench does. "
    append note "It then receives PRBS7 (one period of warm-up, then 16 periods, 2032 bits, judged) and "
    append note "one whole PRBS15 period (its last 127 bits as warm-up, then 32767 bits judged) at "
    append note "1.25 Gb/s with 150 ps edges and 10 dB extinction, the light of tb/prbs.spice. The "
    append note "model is awake from the start. Input noise is a trrandom Gaussian current held for "
    append note "100 ps (seed 1 of the header), white with the rms of the fitted 10 kHz to 1 GHz "
    append note "noise. It reaches the model's poles as a flat density, so it also carries noise above "
    append note "1 GHz at that density. The eye is measured by tools/eye.tcl's vertical and "
    append note "horizontal openings over the judged bits. The function row holds eye_pct (the opening "
    append note "against the 56 dBohm swing) to at least [format %g $limit]%. "
    append note "The PRBS7 runs are repeated without noise, which is what the transistors' own prbs bench "
    append note "sees, because ngspice's devices are silent in a transient.\n"

    foreach pattern {prbs7 prbs15} title {"PRBS7, 2032 bits" "PRBS15, 32767 bits"} {
        append note "\n## $title\n\n"
        set quiet [expr {$pattern eq "prbs7"}]
        append note "| corner | iavg (uA) | eye_pct (%) | eye_own_pct (%) | eye_ui | eye_mv | against 70% |"
        append note [expr {$quiet ? " eye_pct without noise (%) |\n|---|---|---|---|---|---|---|---|\n" : "\n|---|---|---|---|---|---|---|\n"}]
        foreach corner $corners {
            set values [dict get $by_corner $corner]
            foreach {tag current} $currents {
                set name ${pattern}_$tag
                foreach key {eye_pct eye_own_pct eye_ui eye_mv} {
                    if {![dict exists $values ${name}_$key]} {error "$corner: no ${name}_$key"}
                    set $key [dict get $values ${name}_$key]
                }
                set verdict [expr {$eye_pct >= $limit ? "pass" : "fail"}]
                append note [format "| %s | %s | %.1f | %.1f | %.3f | %.2f | %s |" \
                    $corner $current $eye_pct $eye_own_pct $eye_ui $eye_mv $verdict]
                if {$quiet} {
                    if {![dict exists $values prbs7_quiet_${tag}_eye_pct]} {error "$corner: no prbs7_quiet_${tag}_eye_pct"}
                    append note [format " %.1f |" [dict get $values prbs7_quiet_${tag}_eye_pct]]
                }
                append note "\n"
            }
        }
    }

    append note "\n## Time per bit\n\n"
    append note "Both are wall-clock times on one core of the machine that ran `make eye-long`, per bit "
    append note "of simulated time (run length over 800 ps). The model's time is its ngspice run alone. "
    append note "The transistors' time is the whole `signoff sim signoff/tia.toml prbs --corner tt "
    append note "--at iavg=5e-6 --samples 0`, which includes the extraction of tia_front and the wake "
    append note "before the data, over its [format %g $prbs_run_ns] ns run.\n\n"
    append note "| run | bits simulated | time per bit (ms) |\n|---|---|---|\n"
    set prbs_bits [expr {$prbs_run_ns / 0.8}]
    append note [format "| transistors, prbs bench, tt, 5 uA | %.0f | %.1f |\n" $prbs_bits [expr {1e3 * $prbs_seconds / $prbs_bits}]]
    set tt [dict get $by_corner tt]
    foreach pattern {prbs7 prbs15} {
        foreach {tag current} $currents {
            foreach key [list ${pattern}_${tag}_us_per_bit ${pattern}_${tag}_simulated_bits] {
                if {![dict exists $tt $key]} {error "tt: no $key"}
            }
            append note [format "| model, %s, tt, %s uA | %d | %.2f |\n" [string toupper $pattern] $current \
                [dict get $tt ${pattern}_${tag}_simulated_bits] [expr {[dict get $tt ${pattern}_${tag}_us_per_bit] / 1e3}]]
        }
    }
    append note "\nThe transistors' prbs run printed: $prbs_line\n"

    # PLOTS
    # the noisy PRBS7 eyes at tt, all 2032 judged bits folded into two UI
    append note "\n## Plots\n\n"
    foreach {tag current} $currents {
        set folded [file join $folder tt prbs7_$tag eye_fold.txt]
        if {![file readable $folded]} {error "no $folded"}
        set png [file join $root doc plots eye_long_tt_$tag.png]
        set pipe [open "|gnuplot" w]
        puts $pipe "set terminal pngcairo size 560,420 noenhanced
set output '$png'
set xlabel 'time (ps)'
set ylabel 'outp - outn (mV)'
set title 'Model, PRBS7 with input noise, 2032 bits, tt, $current uA'
set xrange \[0:1600\]
unset key
plot '$folded' using 1:2 with lines lc rgb '#1f5fa0'"
        close $pipe
        append note "!\[Model eye, PRBS7 with noise, tt, $current uA\](../plots/eye_long_tt_$tag.png)\n\n"
    }

    set file [open $output w]
    puts -nonewline $file $note
    close $file
}

if {[catch {main $argv} message]} {
    puts stderr "eye_report: $message"
    exit 1
}
