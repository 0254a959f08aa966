#!/usr/bin/env tclsh
# Writes doc/datasheet.md from its template and doc/results.md, both from a sign-off run.
# Usage: tclsh tools/datasheet.tcl TEMPLATE DATASHEET RESULTS RUN PENDING CONFIG VALUES_CSV ...
# (RUN names the run that wrote each VALUES_CSV; CONFIG and VALUES_CSV come in pairs)

package require csv

namespace eval datasheet {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
}

# CONFIGURATION
# The subset of TOML that the sign-off configurations use: tables, arrays of tables and
# key = value lines. Inline tables and arrays are kept as their text, and an array may run over
# several lines.

# a line without its comment, and the brackets that it opens and does not close, outside strings
proc datasheet::array_line {line} {
    set depth 0
    set quoted 0
    set escaped 0
    set kept ""
    foreach character [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $character eq "\\"} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted} {
            switch -- $character {
                "#" {break}
                "\[" {incr depth}
                "\]" {incr depth -1}
            }
        }
        append kept $character
    }
    return [list [string trim $kept] $depth]
}

proc datasheet::read_toml {path} {
    if {![file readable $path]} {
        error "datasheet: no configuration $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set tables {}
    set current {}
    set kind ""
    set number 0
    set pending ""
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$pending ne ""} {
            lassign [array_line $line] kept opened
            append pending " " $kept
            incr depth $opened
            if {$depth > 0} continue
            set line $pending
            set pending ""
        } elseif {[regexp {^[A-Za-z_0-9]+\s*=\s*\[} $line]} {
            lassign [array_line $line] kept depth
            if {$depth > 0} {
                set pending $kept
                set start $number
                continue
            }
        }
        if {[regexp {^#} $line] || $line eq ""} continue
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]} $line -> name]} {
            if {$kind ne ""} {lappend tables [list $kind $current]}
            set kind $name
            set current {}
            continue
        }
        if {[regexp {^\[([A-Za-z_.]+)\]} $line -> name]} {
            if {$kind ne ""} {lappend tables [list $kind $current]}
            set kind "table:$name"
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_0-9]+)\s*=\s*(.*)$} $line -> key value]} {
            error "datasheet: $path:$number: unparsed line '$line'"
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"} $value -> string]} {
            set value [subst -nocommands -novariables $string]
        } else {
            regsub {\s+#.*$} $value {} value
        }
        if {$kind eq ""} {
            if {$key eq "include"} {
                foreach table [read_toml $value] {lappend tables $table}
            }
            continue
        }
        dict set current $key $value
    }
    if {$pending ne ""} {
        error "datasheet: $path:$start: array not closed"
    }
    if {$kind ne ""} {lappend tables [list $kind $current]}
    return $tables
}

# every [[spec]] row of a configuration and its includes, with what the datasheet needs
proc datasheet::rows {path} {
    set tables [read_toml $path]
    set layout {}
    set schematic {}
    set kind [read_toml_kind $path]
    foreach table $tables {
        lassign $table name fields
        if {$name ne "cell"} continue
        if {[dict exists $fields layout]} {lappend layout [dict get $fields name]} else {lappend schematic [dict get $fields name]}
    }
    set cornerless {}
    foreach table $tables {
        lassign $table name fields
        if {$name eq "bench" && [dict exists $fields no_corners]} {lappend cornerless [dict get $fields name]}
    }
    set rows {}
    foreach table $tables {
        lassign $table name fields
        if {$name ne "spec"} continue
        foreach key {name figure} {
            if {![dict exists $fields $key]} {error "datasheet: a row of $path has no $key"}
        }
        set row [dict get $fields name]
        dict set fields source [source_of [dict get $fields figure] $kind $layout $schematic]
        dict set fields cornerless [expr {[lindex [split [dict get $fields figure] .] 0] in $cornerless}]
        dict set rows $row $fields
    }
    return $rows
}

proc datasheet::read_toml_kind {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    if {[regexp -line {^kind\s*=\s*"([a-z]+)"} $text -> kind]} {return $kind}
    foreach line [split $text \n] {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            return [read_toml_kind $included]
        }
    }
    error "datasheet: no kind in $path"
}

# what made a figure: the model, the logic's own tools, or the transistors of the cells
proc datasheet::source_of {figure kind layout schematic} {
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model {return "model, fitted at the corner"}
        seq_sim {return "RTL in Icarus"}
        seq_flow {return "routed netlist, OpenSTA"}
    }
    if {$bench in $layout} {return "extracted layout"}
    if {$kind eq "analog"} {return "extracted layout"}
    if {[llength $layout] == 0} {return "schematic"}
    return "extracted [join $layout {, }]; schematic [join $schematic {, }]"
}

# VALUES
# row -> list of {corner condition value}; a sample or statistic keeps its words as condition
proc datasheet::read_values {path} {
    variable corners
    if {![file readable $path]} {
        error "datasheet: no values $path"
    }
    set file [open $path r]
    gets $file header
    if {[csv::split $header] ne {row where value unit netlist}} {
        close $file
        error "datasheet: unexpected header in $path: $header"
    }
    set values {}
    set number 1
    while {[gets $file line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            close $file
            error "datasheet: $path:$number: expected five fields, got '$line'"
        }
        lassign $fields row where value unit netlist
        if {$value ne "" && ![string is double -strict $value]} {
            close $file
            error "datasheet: $path:$number: value '$value' is not a number"
        }
        if {[string match "the bounding box of *" $where]} {
            set corner tt
            set condition $where
        } else {
            set corner [string trimright [lindex $where 0] ,]
            set condition [lrange $where 1 end]
            if {$corner ni $corners} {
                close $file
                error "datasheet: $path:$number: unknown corner in '$where'"
            }
        }
        dict lappend values $row [list $corner $condition $value]
    }
    close $file
    return $values
}

# FORMATTING
proc datasheet::number {value} {
    if {$value eq ""} {return "-"}
    if {abs($value) >= 1e4} {return [format %.0f $value]}
    set text [format %.4g $value]
    if {[string match *e* $text]} {set text [format %.3g $value]}
    return $text
}

proc datasheet::condition_text {condition} {
    set parts {}
    foreach word $condition {
        if {[regexp {^iavg=(.*)$} $word -> current]} {
            lappend parts "[number [expr {$current * 1e6}]] uA"
        } elseif {[regexp {^([a-z_]+)=(.*)$} $word -> key value]} {
            lappend parts "$key $value"
        } elseif {[llength $parts] > 0} {
            lset parts end "[lindex $parts end] $word"
        } else {
            lappend parts $word
        }
    }
    return [join $parts ", "]
}

proc datasheet::limit_text {fields} {
    set unit [expr {[dict exists $fields unit] ? " [dict get $fields unit]" : ""}]
    set parts {}
    if {[dict exists $fields min]} {lappend parts ">= [dict get $fields min]$unit"}
    if {[dict exists $fields max]} {lappend parts "<= [dict get $fields max]$unit"}
    if {[llength $parts] == 0} {return "quoted"}
    set text [join $parts ", "]
    if {[dict exists $fields stretch] && [dict get $fields stretch] eq "true"} {append text " (stretch)"}
    return $text
}

# WORST AND TYPICAL
# The worst of a row is its lowest value against a lone minimum and its highest against a
# maximum; a row with both bounds, or none, shows its range.
proc datasheet::worst {fields entries} {
    set measured [lsearch -all -inline -not -index 2 $entries ""]
    if {[llength $measured] == 0} {return ""}
    set low [dict exists $fields min]
    set high [dict exists $fields max]
    if {$low == $high} {return ""}
    set order [expr {$low ? "-increasing" : "-decreasing"}]
    return [lindex [lsort -real $order -index 2 $measured] 0]
}

proc datasheet::typical {entries} {
    set at_tt [lsearch -all -inline -index 0 $entries tt]
    set measured [lsearch -all -inline -not -index 2 $at_tt ""]
    if {[llength $measured] == 0} {return "-"}
    set sorted [lsort -real -index 2 $measured]
    set least [lindex $sorted 0 2]
    set greatest [lindex $sorted end 2]
    if {$least == $greatest} {return [number $least]}
    return "[number $least] to [number $greatest]"
}

proc datasheet::range {entries} {
    set measured [lsearch -all -inline -not -index 2 $entries ""]
    if {[llength $measured] == 0} {return "-"}
    set sorted [lsort -real -index 2 $measured]
    set least [number [lindex $sorted 0 2]]
    set greatest [number [lindex $sorted end 2]]
    return [expr {$least eq $greatest ? $least : "$least to $greatest"}]
}

# one table line for a row: figure, limit, typical, worst with its corner, source, state
proc datasheet::line {name fields entries pending} {
    set about [expr {[dict exists $fields about] ? [dict get $fields about] : $name}]
    set unit [expr {[dict exists $fields unit] ? " [dict get $fields unit]" : ""}]
    if {[llength [lsearch -all -inline -not -index 2 $entries ""]] == 0} {
        set typical "not measured"
        set worst "not measured"
    } else {
        set typical "[typical $entries]$unit"
        set pick [worst $fields $entries]
        if {$pick eq ""} {
            set worst "[range $entries]$unit"
        } else {
            lassign $pick corner condition value
            # a bench with no corners is judged at tt alone, which is no corner of its figure
            if {[dict get $fields cornerless]} {set corner {}}
            set where [join [concat $corner [list [condition_text $condition]]] ", "]
            set where [string trimright $where ", "]
            set worst [expr {$where eq "" ? "[number $value]$unit" : "[number $value]$unit, $where"}]
        }
    }
    set state [expr {$name in $pending ? "open, see signoff/pending" : ""}]
    return "| $about ($name) | [limit_text $fields] | $typical | $worst | [dict get $fields source] | $state |"
}

proc datasheet::table {names rows values pending} {
    set lines [list "| Figure (row) | Limit | tt | Worst, where | From | Note |" "|---|---|---|---|---|---|"]
    foreach name $names {
        if {![dict exists $rows $name]} {
            error "datasheet: the template names row $name, which no configuration has"
        }
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        lappend lines [line $name [dict get $rows $name] $entries $pending]
    }
    return [join $lines \n]
}

# rows of signoff/pending under any configuration's name, by row name
proc datasheet::pending_rows {path} {
    if {![file readable $path]} {
        error "datasheet: no pending list $path"
    }
    set file [open $path r]
    set names {}
    while {[gets $file line] >= 0} {
        if {[regexp {^[A-Za-z_*-]+:spec:([A-Za-z_0-9]+)} $line -> name]} {lappend names $name}
    }
    close $file
    return $names
}

# DATASHEET
# The template is Markdown with two kinds of marks: a line '@rows NAME ...' becomes the table
# of those rows, and '@run@' the run that made the values. Every row must be placed once.
proc datasheet::write {template target run rows values pending} {
    if {![file readable $template]} {
        error "datasheet: no template $template"
    }
    set file [open $template r]
    set text [read $file]
    close $file
    set placed {}
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^@rows\s+(.+)$} $line -> names]} {
            foreach name $names {
                if {$name in $placed} {error "datasheet: row $name is placed twice"}
                lappend placed $name
            }
            lappend lines [table $names $rows $values $pending]
            continue
        }
        lappend lines [string map [list @run@ $run] $line]
    }
    foreach name [dict keys $rows] {
        if {$name ni $placed} {error "datasheet: the template places no table line for row $name"}
    }
    set out [open $target w]
    puts $out "<!-- Generated by `make datasheet` (tools/datasheet.tcl from tools/datasheet.md.in) from the values of $run; do not edit. -->"
    puts $out ""
    puts $out [join $lines \n]
    close $out
}

# RESULTS BY CORNER
# A mismatch row gives either one value a sample ("sample N" ends its condition) or the bounds or
# value of its statistic over the samples ("3sigma of 30 samples"); each group shows its range
# with what it is.
proc datasheet::statistic_text {statistic count} {
    switch -- $statistic {
        3sigma {set text "mean - 3 sigma to mean + 3 sigma"}
        mean - sigma - sigma/mean {set text $statistic}
        default {error "datasheet: unknown statistic '$statistic'"}
    }
    return "$text of $count samples"
}

proc datasheet::corner_texts {entries} {
    set groups [dict create]
    set texts {}
    foreach entry $entries {
        lassign $entry - condition value
        if {[regexp {^(.*?)\s*(\S+) of (\d+) samples$} $condition -> prefix statistic count]} {
            dict lappend groups [list $prefix [statistic_text $statistic $count]] $entry
        } elseif {[regexp {^(.*?)\s*sample \d+$} $condition -> prefix]} {
            dict lappend groups [list $prefix samples] $entry
        } elseif {[string match *sample* $condition]} {
            error "datasheet: unread sample condition '$condition'"
        } else {
            lappend texts [expr {$condition eq "" ? [number $value] : "[number $value] ([condition_text $condition])"}]
        }
    }
    set sampled {}
    dict for {key members} $groups {
        lassign $key prefix what
        if {$what eq "samples"} {set what "[llength $members] samples"}
        set where [expr {$prefix eq "" ? $what : "[condition_text $prefix], $what"}]
        lappend sampled "[range $members] ($where)"
    }
    return [concat $sampled $texts]
}

proc datasheet::write_results {target run rows values} {
    variable corners
    set lines {}
    dict for {name fields} $rows {
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set unit [expr {[dict exists $fields unit] ? [dict get $fields unit] : ""}]
        set line "| $name | $unit |"
        foreach corner $corners {
            append line " [join [corner_texts [lsearch -all -inline -index 0 $entries $corner]] {<br>}] |"
        }
        append line " [dict get $fields source] |"
        lappend lines $line
    }
    set out [open $target w]
    puts $out "<!-- Generated by `make datasheet` (tools/datasheet.tcl) from the values of $run; do not edit. -->"
    puts $out ""
    puts $out "Every value below comes from $run. Mismatch rows show their lowest and highest sample, or the bounds of their statistic over the samples."
    puts $out ""
    puts $out "| Row | Unit | [join $corners { | }] | From |"
    puts $out "|---|---|[string repeat ---| [llength $corners]]---|"
    puts $out [join $lines \n]
    close $out
}

# MAIN
proc datasheet::main {arguments} {
    if {[llength $arguments] < 7 || [llength $arguments] % 2 == 0} {
        error "usage: tclsh tools/datasheet.tcl TEMPLATE DATASHEET RESULTS RUN PENDING CONFIG VALUES_CSV ..."
    }
    set arguments [lassign $arguments template target results run pending_path]
    if {[string trim $run] eq ""} {error "datasheet: RUN must name the sign-off run"}
    set rows {}
    set values {}
    foreach {config csv} $arguments {
        set rows [dict merge $rows [rows $config]]
        set values [dict merge $values [read_values $csv]]
    }
    set pending [pending_rows $pending_path]
    write $template $target $run $rows $values $pending
    write_results $results $run $rows $values
}

if {[info script] eq $::argv0} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
