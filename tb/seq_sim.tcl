#!/usr/bin/env tclsh

namespace eval seq_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl rtl/tia_seq.sv
    variable benches {seq_tb seq_reset_tb}
}

# the one "name = N" line of a testbench log
proc seq_sim::count {text name source} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "$source has no '$name = N' line"
    }
    if {[llength $lines] > 1} {
        error "$source has [llength $lines] '$name' lines"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
        error "$source has a garbled count: '$line'"
    }
    return $value
}

# {failures unknowns} of one log
proc seq_sim::counts {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    list [count $text failures $path] [count $text unknowns $path]
}

# {failures unknowns} summed over the logs
proc seq_sim::total {paths} {
    set failures 0
    set unknowns 0
    foreach path $paths {
        lassign [counts $path] bench_failures bench_unknowns
        incr failures $bench_failures
        incr unknowns $bench_unknowns
    }
    list $failures $unknowns
}

# Both streams go to the log, so that a warning on stderr does not read as a failure. A
# non-zero exit is an error.
proc seq_sim::run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[lindex $args 0] exited with [lindex $code 2], see $log"
        }
        error "[lindex $args 0] failed: $message"
    }
}

# compile and run each testbench on the RTL of this tree, in folder
proc seq_sim::simulate {folder} {
    variable root
    variable rtl
    variable benches
    file mkdir $folder
    set logs {}
    foreach bench $benches {
        set image [file join $folder $bench.vvp]
        set log [file join $folder $bench.log]
        file delete $image $log
        run [file join $folder $bench.compile.log] iverilog -g2012 -o $image -s $bench \
            [file join $root $rtl] [file join $root tb $bench.sv]
        run $log vvp -n $image
        lappend logs $log
    }
    return $logs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "seq_sim: SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {
        set logs [seq_sim::simulate $env(SIGNOFF_DIR)]
        foreach log $logs {
            lassign [seq_sim::counts $log] failures unknowns
            puts "[file rootname [file tail $log]]: $failures mismatches, $unknowns unknown outputs"
        }
        seq_sim::total $logs
    } result]} {
        puts stderr "seq_sim: $result"
        exit 1
    }
    lassign $result failures unknowns
    puts "failures = $failures"
    puts "unknowns = $unknowns"
}
