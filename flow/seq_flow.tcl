#!/usr/bin/env tclsh

namespace eval seqflow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design tia_seq
    variable platform ihp-sg13g2
    variable cores 2
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable derate {early 0.95 late 1.05}
    variable number {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
}

proc seqflow::read_text {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# SLACK

# the one slack of report_worst_slack -max or -min, in ns
proc seqflow::worst_slack {text direction} {
    variable number
    set lines [regexp -all -inline -line "^worst slack $direction +(.*)$" $text]
    if {[llength $lines] != 2} {
        error "expected one 'worst slack $direction' line, found [expr {[llength $lines] / 2}]"
    }
    set value [string trim [lindex $lines 1]]
    if {![regexp $number $value]} {
        error "worst slack $direction reads '$value'"
    }

    # OpenSTA reports a huge slack where no path is constrained.
    if {abs($value) > 1e3} {
        error "worst slack $direction reads $value ns, so no path is timed"
    }
    return $value
}

# every driver annotated from the SPEF, or an error
proc seqflow::check_annotation {text} {
    foreach kind {unannotated {partially unannotated}} {
        if {![regexp -line "^Found (\[0-9\]+) $kind drivers\\.$" $text -> count]} {
            error "no count of $kind drivers"
        }
        if {$count != 0} {
            error "$count $kind drivers, the SPEF does not match the netlist"
        }
    }
}

# the least value of a dict of corner to slack
proc seqflow::worst {slacks} {
    if {[dict size $slacks] == 0} {
        error "no slacks"
    }
    return [tcl::mathfunc::min {*}[dict values $slacks]]
}

# FINAL SDC
# The slack rows hold with the 5% derate, so the final SDC must still carry it.
proc seqflow::check_derate {text} {
    variable number
    variable derate
    dict for {edge least} $derate {
        if {![regexp -line "^set_timing_derate -$edge (\\S+)$" $text -> value] || ![regexp $number $value]} {
            error "no set_timing_derate -$edge in the final SDC"
        }
        if {($edge eq "early" && $value > $least) || ($edge eq "late" && $value < $least)} {
            error "set_timing_derate -$edge $value is weaker than the 5% derate"
        }
    }
}

# METRICS

# every value of a key in a flow metrics file, in the order written
proc seqflow::json_values {text key} {
    variable number
    set quoted [regsub -all {[][{}()*+?.\\^$|]} $key {\\&}]
    set values {}
    foreach {match value} [regexp -all -inline "\"$quoted\"\\s*:\\s*(\[^,\\s\}\]+)" $text] {
        if {![regexp $number $value]} {
            error "$key reads '$value'"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no $key"
    }
    return $values
}

# The flow writes the antenna counts once for every check, so the last is the routed state.
proc seqflow::json_count {text key} {
    set count [lindex [json_values $text $key] end]
    if {![string is entier -strict $count] || $count < 0} {
        error "$key reads $count"
    }
    return $count
}

# net violations of the last check_antennas in the routing log
proc seqflow::log_antenna_nets {text} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $text]
    if {[llength $found] == 0} {
        error "no antenna check in the routing log"
    }
    return [lindex $found end]
}

# FIGURES

# dict of every printed figure; slack_texts is a dict of corner to the STA output
proc seqflow::figures {slack_texts route_json route_log antenna_report final_json} {
    set figures {}
    set setup {}
    set hold {}
    dict for {corner text} $slack_texts {
        check_annotation $text
        dict set setup $corner [worst_slack $text max]
        dict set hold $corner [worst_slack $text min]
    }
    foreach corner {slow fast} {
        if {![dict exists $setup $corner]} {
            error "no STA run at the $corner corner"
        }
        dict set figures setup_${corner}_ns [dict get $setup $corner]
        dict set figures hold_${corner}_ns [dict get $hold $corner]
    }
    dict set figures setup_slack_ns [worst $setup]
    dict set figures hold_slack_ns [worst $hold]

    # Routing and antenna violations. Nets and pins count the same antenna violations, so only
    # nets are added.
    set drc [json_count $route_json detailedroute__route__drc_errors]
    set antenna [json_count $route_json detailedroute__antenna__violating__nets]
    set logged [log_antenna_nets $route_log]
    if {$logged != $antenna} {
        error "the routing log counts $logged antenna nets and its metrics $antenna"
    }
    if {$antenna == 0 && [string trim $antenna_report] ne ""} {
        error "the antenna report lists violations that the counts miss"
    }
    dict set figures drc_errors $drc
    dict set figures antenna_nets $antenna
    dict set figures violations [expr {$drc + $antenna}]

    dict set figures cells [json_count $final_json finish__design__instance__count__stdcell]
    dict set figures area_um2 [lindex [json_values $final_json finish__design__instance__area__stdcell] end]
    dict set figures die_area_um2 [lindex [json_values $final_json finish__design__die__area] end]
    return $figures
}

# FLOW

proc seqflow::folders {work} {
    variable platform
    variable design
    set folders {}
    foreach {variable name} {RESULTS_DIR results LOG_DIR logs REPORTS_DIR reports OBJECTS_DIR objects} {
        dict set folders $variable [file join $work $name $platform $design base]
    }
    return $folders
}

proc seqflow::run_flow {work folders} {
    variable root
    variable cores
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores]
    dict for {variable folder} $folders {
        lappend command $variable=$folder
    }

    set log [file join $work flow.log]
    set here [pwd]
    cd $work
    set failed [catch {exec {*}$command >& $log}]
    cd $here
    if {$failed} {
        error "the flow failed, see $log"
    }
}

# STA output at one corner, with that corner's Liberty alone
proc seqflow::run_sta {work results corner library} {
    variable design
    set script [file join $work sta_$corner.tcl]
    set file [open $script w]
    puts $file [list read_liberty $library]
    puts $file [list read_verilog [file join $results 6_final.v]]
    puts $file [list link_design $design]
    puts $file [list read_sdc [file join $results 6_final.sdc]]
    puts $file [list read_spef [file join $results 6_final.spef]]
    puts $file "report_parasitic_annotation"
    puts $file "report_worst_slack -max -digits 4"
    puts $file "report_worst_slack -min -digits 4"
    close $file

    set log [file join $work sta_$corner.log]
    set failed [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    set file [open $log w]
    puts $file $output
    close $file
    if {$failed} {
        error "sta failed at the $corner corner, see $log"
    }
    return $output
}

proc seqflow::main {} {
    variable root
    variable platform
    variable libraries

    if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the flow"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set base [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set base [file join $root build seq_flow]
    }
    set work [file join $base orfs]
    file delete -force $work
    file mkdir $work
    set folders [folders $work]

    set start [clock seconds]
    run_flow $work $folders
    set seconds [expr {[clock seconds] - $start}]

    set results [dict get $folders RESULTS_DIR]
    set logs [dict get $folders LOG_DIR]
    set reports [dict get $folders REPORTS_DIR]
    check_derate [read_text [file join $results 6_final.sdc]]
    set slack_texts {}
    dict for {corner name} $libraries {
        set library [file join $::env(FLOW_HOME) platforms $platform lib $name]
        dict set slack_texts $corner [run_sta $work $results $corner $library]
    }

    set figures [figures $slack_texts \
        [read_text [file join $logs 5_2_route.json]] \
        [read_text [file join $logs 5_2_route.log]] \
        [read_text [file join $reports drt_antennas.log]] \
        [read_text [file join $logs 6_report.json]]]
    dict set figures flow_seconds $seconds
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {seqflow::main} message]} {
        puts stderr "seq_flow: $message"
        exit 1
    }
}
