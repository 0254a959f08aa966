#!/usr/bin/env tclsh

namespace eval vdsat {
    # SIGNAL PATH
    # tia_front is matched by nets because the extracted units are numbered, not named.
    # A and B halves share their nets, so one row covers both.
    variable signatures {
        M1   nmos {o1 g1 in}
        M1R  nmos {o1r g1r inr}
        M2   nmos {x vbgf in}
        M2R  nmos {xr vbgf inr}
        M3   nmos {y x vss}
        M3R  nmos {yr xr vss}
        M4   nmos {in vbn vss}
        M4R  nmos {inr vbn vss}
        M5   pmos {o1 g5 vdd_load}
        M5R  pmos {o1r g5r vdd_load}
        M6   pmos {x vbp vdd}
        M6R  pmos {xr vbp vdd}
        M7   pmos {y vbp7 vdd}
        M7R  pmos {yr vbp7r vdd}
    }
    variable front {tia_front xdut.xfront}
    variable named {
        tia_gain xdut.xgain {xm1 xm2}
        tia_buf  xdut.xbuf  {xm1 xm2 xm3 xm4}
    }
    variable dump_name vdsat_show.txt
    variable mos_model {^sg13_(lv|hv)_(nmos|pmos)$}
}

proc vdsat::read_text {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# CELLS

# dict of cell name to a list of {instance model nodes}, all in lower case
proc vdsat::read_cells {path} {
    set text [read_text $path]

    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell {}
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $first 0] eq "x"} {
            set end [lsearch -glob $words *=*]
            if {$end < 0} {set end [llength $words]}
            set model [lindex $words [expr {$end - 1}]]
            dict lappend cells $cell [list $first $model [lrange $words 1 [expr {$end - 2}]]]
        }
    }
    return $cells
}

# list of {label path model}: tia_front's MOS by signature, the other leaves' by name
proc vdsat::select {cells} {
    variable signatures
    variable front
    variable named
    variable mos_model

    lassign $front cell prefix
    if {![dict exists $cells $cell]} {
        error "the cells hold no $cell"
    }
    set found [dict create]
    foreach {label type nets} $signatures {
        dict set found $label 0
    }
    set selected {}
    foreach instance [dict get $cells $cell] {
        lassign $instance name model nodes
        if {![regexp $mos_model $model -> flavour type]} continue
        if {[llength $nodes] != 4} {
            error "$cell $name: a MOS needs four nodes, got '$nodes'"
        }
        lassign $nodes drain gate source
        foreach {label wanted nets} $signatures {
            if {$type ne $wanted} continue
            # the extractor may name either diffusion first
            if {[list $drain $gate $source] eq $nets || [list $source $gate $drain] eq $nets} {
                lappend selected [list $label $prefix.$name $model]
                dict incr found $label
            }
        }
    }
    foreach {label type nets} $signatures {
        if {[dict get $found $label] == 0} {
            error "no $type in $cell matches $label ([join $nets { }])"
        }
    }

    foreach {cell prefix names} $named {
        if {![dict exists $cells $cell]} {
            error "the cells hold no $cell"
        }
        foreach name $names {
            set index [lsearch -index 0 -exact [dict get $cells $cell] $name]
            if {$index < 0} {
                error "$cell has no $name"
            }
            set model [lindex [dict get $cells $cell] $index 1]
            if {![regexp $mos_model $model]} {
                error "$cell $name is a $model, not a MOS"
            }
            lappend selected [list [lindex [split $prefix .] end].$name $prefix.$name $model]
        }
    }
    return $selected
}

# SHOW DUMP

# list of {device vds vdss} from `show all : vds vdss`, values as printed
proc vdsat::read_dump {path} {
    set text [read_text $path]

    set entries {}
    set rows {}
    set header ""
    set line_number 0
    foreach line [concat [split $text \n] [list ""]] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key in {device model vds vdss}} {
            if {$header eq ""} {
                error "$path:$line_number: '$key' row outside a block"
            }
            if {[dict exists $rows $key]} {
                error "$path:$line_number: second '$key' row in one block"
            }
            dict set rows $key [lrange $words 1 end]
            continue
        }
        if {$header ne ""} {
            foreach key {device vds vdss} {
                if {![dict exists $rows $key]} {
                    error "$path: block '$header' has no $key row"
                }
            }
            set count [llength [dict get $rows device]]
            dict for {key values} $rows {
                if {[llength $values] != $count} {
                    error "$path: block '$header' has $count devices and [llength $values] values of $key"
                }
            }
            foreach device [dict get $rows device] vds [dict get $rows vds] vdss [dict get $rows vdss] {
                lappend entries [list $device $vds $vdss]
            }
            set header ""
            set rows {}
        }
        if {[llength $words] == 0} continue
        if {![regexp {^\s*([^\s:]+): \S} $line -> header]} {
            error "$path:$line_number: cannot read '[string trim $line]'"
        }
    }
    if {[llength $entries] == 0} {
        error "$path holds no devices"
    }
    return $entries
}

# MARGINS

# list of {label path margin_v}, least first
proc vdsat::margins {entries selected} {
    set margins {}
    foreach device $selected {
        lassign $device label path model
        # The kit's subcircuit holds one PSP device, n followed by the model name. ngspice cuts
        # the names in the dump to 21 characters, so a name must begin the full one and reach
        # past the instance's dot, since a name cut inside the instance could be x1 or x12.
        set full "n.$path.n$model"
        set stem "n.$path."
        set matches {}
        foreach entry $entries {
            set name [lindex $entry 0]
            if {[string length $name] > [string length $stem] && [string first $name $full] == 0} {
                lappend matches $entry
            }
        }
        if {[llength $matches] == 0} {
            error "$label ($path) is not in the dump"
        }
        if {[llength $matches] > 1} {
            error "$label ($path) matches [llength $matches] devices of the dump"
        }
        lassign [lindex $matches 0] name vds vdss
        foreach {parameter value} [list vds $vds vdss $vdss] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$label ($path) has no $parameter in the dump, read '$value'"
            }
        }
        lappend margins [list $label $path [expr {abs($vds) - abs($vdss)}]]
    }
    return [lsort -real -index 2 $margins]
}

# {least_mv label path} and the margins, for a run folder
proc vdsat::measure {folder} {
    variable dump_name
    set selected [select [read_cells [file join $folder cells.spice]]]
    set margins [margins [read_dump [file join $folder $dump_name]] $selected]
    lassign [lindex $margins 0] label path least
    return [list [expr {$least * 1e3}] $label $path $margins]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/vdsat.tcl RUNDIR"
        exit 2
    }
    set folder [lindex $argv 0]
    if {[catch {vdsat::measure $folder} result]} {
        puts stderr "vdsat: $result"
        exit 1
    }
    lassign $result least label path margins

    # every device's margin, least first, kept beside the dump for a look at the worst ones
    set file [open [file join $folder vdsat_margins.txt] w]
    foreach margin $margins {
        puts $file [format "%-9s %-20s %9.2f mV" {*}[lrange $margin 0 1] [expr {[lindex $margin 2] * 1e3}]]
    }
    close $file
    puts [format "vdsat_margin_mv = %.6g" $least]
}
