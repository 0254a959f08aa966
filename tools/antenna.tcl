#!/usr/bin/env tclsh

namespace eval antenna {
    variable deck [file join ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    variable finished {Total DRC Run time:}
}

proc antenna::read_text {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# REPORT

# list of {rule place} from a KLayout report database; an empty list is a clean report
proc antenna::violations {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "not a whole KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        error "the report database has no item list"
    }
    set found {}
    if {[info exists items]} {
        foreach item [regexp -all -inline {<item>.*?</item>} $items] {
            if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
                error "an item without a rule: [string range $item 0 80]"
            }
            set place ""
            regexp {<value>polygon: \(([^)]*)\)</value>} $item -> place
            lappend found [list $rule $place]
        }
        if {[llength $found] != [regexp -all {<item>} $items]} {
            error "unreadable items in the report database"
        }
    }
    return $found
}

# empty when the run passed, otherwise the reasons it failed
proc antenna::verdict {status output reports} {
    variable finished
    set reasons {}
    if {[string first $finished $output] < 0} {
        lappend reasons "the deck did not finish"
    }
    if {[llength $reports] == 0} {
        lappend reasons "the deck wrote no report"
    }
    set found {}
    foreach report $reports {
        if {[catch {violations [read_text $report]} result]} {
            lappend reasons "[file tail $report]: $result"
        } else {
            lappend found {*}$result
        }
    }
    foreach violation $found {
        lassign $violation rule place
        lappend reasons "$rule at ($place)"
    }
    if {$status != 0 && [llength $found] == 0} {
        lappend reasons "the deck exited with $status"
    }
    if {$status == 0 && [llength $found] > 0} {
        lappend reasons "the deck exited with 0 over [llength $found] violations"
    }
    return $reasons
}

# RUN

# the kit's antenna rules on one thread; returns the verdict's reasons
proc antenna::check {gds topcell folder} {
    variable deck
    foreach name {PYTHON_EXE PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set script [file join $::env(PDK_ROOT) $deck]
    if {![file readable $script]} {
        error "no antenna deck at $script"
    }
    file delete -force $folder
    file mkdir $folder
    set command [list $::env(PYTHON_EXE) $script --path=$gds --topcell=$topcell --antenna_only \
        --mp=1 --density_thr=1 --run_dir=$folder]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return [list "the deck did not run: $output"]
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set log [open [file join $folder antenna.log] w]
    puts -nonewline $log $output
    close $log
    verdict $status $output [glob -nocomplain -directory $folder *.lyrdb]
}

proc antenna::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: antenna.tcl GDS TOPCELL RUN_FOLDER"
    }
    lassign $arguments gds topcell folder
    set reasons [check $gds $topcell $folder]
    if {[llength $reasons] > 0} {
        foreach reason $reasons {
            puts "antenna $topcell: $reason"
        }
        return 1
    }
    puts "antenna $topcell: no violation"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {antenna::main $::argv} status]} {
        puts stderr "antenna: $status"
        exit 1
    }
    exit $status
}
