#!/usr/bin/env tclsh
# Draws the datasheet's plots with gnuplot from the run folders of a sign-off run.
# Usage: tclsh tools/plots.tcl SPEC_FOLDER OUTPUT_FOLDER   (SPEC_FOLDER is build/signoff/tia/spec)

source [file join [file dirname [info script]] eye.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/plots.tcl SPEC_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv spec output
file mkdir $output
set work [file join $output .work]
file mkdir $work
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc need {path} {
    if {![file readable $path]} {
        puts stderr "plots: no $path"
        exit 1
    }
    return $path
}

proc gnuplot {script} {
    set pipe [open "|gnuplot" w]
    puts $pipe $script
    close $pipe
}

# one PNG: size, file, axis labels and title, then the plot's own settings and plot line
proc png {size path xlabel ylabel title body} {
    gnuplot "set terminal pngcairo size $size noenhanced
set output '$path'
set xlabel '$xlabel'
set ylabel '$ylabel'
set title '$title'
$body"
}

# TRANSIMPEDANCE OVER CORNERS
set lines {}
foreach corner $corners {
    set data [need [file join $spec ac ${corner}_iavg_5e-06 zt.txt]]
    lappend lines "'$data' using 1:2 with lines title '$corner'"
}
png 720,440 [file join $output transimpedance.png] {frequency (Hz)} {transimpedance (dBohm)} \
    {Differential transimpedance, 5 uA, extracted input stage} \
    "set logscale x\nset xrange \[1e7:2e10\]\nset grid\nplot [join $lines {, }]"

# NOISE DENSITY OVER CORNERS
# vlight is 1 uA per volt, so its referred density in V per root hertz times 1e6 is pA
set lines {}
foreach corner $corners {
    set data [need [file join $spec noise ${corner}_iavg_5e-06 noise_density.txt]]
    lappend lines "'$data' using 1:(\$2*1e6) with lines title '$corner'"
}
png 720,440 [file join $output noise_density.png] {frequency (Hz)} {input noise (pA/sqrt(Hz))} \
    {Input-referred noise density, 5 uA, .noise estimate, extracted input stage} \
    "set logscale xy\nset xrange \[1e4:1e9\]\nset grid\nplot [join $lines {, }]"

# EYES AT TYPICAL
foreach iavg {5e-06 5e-05} {
    set folder [file join $spec prbs tt_iavg_$iavg]
    lassign [eye::read_wave [need [file join $folder eye.txt]]] times values
    set parameters [eye::read_parameters [need [file join $folder eye.par]] {iavg tdata ui}]
    set tdata [dict get $parameters tdata]
    set ui [dict get $parameters ui]
    set start [expr {$tdata + 127 * $ui}]
    set traces [file join $work eye_$iavg.txt]
    set file [open $traces w]
    set window -1
    foreach t $times v $values {
        if {$t < $start} continue
        set this [expr {int(($t - $start) / (2 * $ui))}]
        if {$this != $window} {
            puts $file ""
            set window $this
        }
        puts $file [format "%.6g %.6g" [expr {1e12 * ($t - $start - $this * 2 * $ui)}] [expr {1e3 * $v}]]
    }
    close $file
    set micro [expr {round($iavg * 1e6)}]
    png 560,420 [file join $output eye_tt_${micro}ua.png] {time (ps)} {outp - outn (mV)} \
        "PRBS7 eye, 1.25 Gb/s, tt, $micro uA, extracted input stage" \
        "set xrange \[0:1600\]\nunset key\nplot '$traces' using 1:2 with lines lc rgb '#1f5fa0'"
}

# WAKE
set lines {}
foreach corner {tt ss_cold ff_hot} {
    set data [need [file join $spec wake ${corner}_cnt_0 wake.txt]]
    lappend lines "'$data' using (\$1*1e9):(\$2*1e3) with lines title '$corner'"
}
png 720,440 [file join $output wake.png] {time (ns)} {outp - outn (mV)} \
    {Wake from pd falling at 97.1 ns, cnt = 0, 50 uA, extracted input stage} \
    "set xrange \[80:300\]\nset grid\nplot [join $lines {, }]"

file delete -force $work
