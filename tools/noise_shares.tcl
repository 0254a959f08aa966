#!/usr/bin/env tclsh
# Input-referred noise shares of a noise run, by device and by group, in nA.
# Usage: tclsh tools/noise_shares.tcl SHARES_FILE [DEVICES]
# SHARES_FILE is ngspice's `print all` of the noise2 plot after a summary run; DEVICES is how
# many of the largest devices to list (default 20).

namespace eval shares {
    # groups by instance path, first match wins
    variable groups {
        {replica}          {xfront.*r xfront.xc1r xfront.xr1r xfront.xr3r xfront.xr7r xfront.xr8r xfront.xm14r}
        {vbn line}         {xbias.xmp7 xbias.xmn10 xbias.xmn11 xbias.xmp7b xbias.xmn10b xbias.xcn* xbias.xmb*}
        {vbg line}         {xbias.xmp8 xbias.xmn12 xbias.xmp9 xbias.xr2 xbias.xmn13 xfront.xr2 xfront.xc2}
        {vbp line}         {xbias.xmn14 xbias.xmn15 xbias.xmp10 xbias.xmp11 xfront.xr7}
        {bias core}        {xbias.*}
        {input stage}      {xfront.*}
        {gain stage}       {xgain.*}
        {followers}        {xbuf.* xload_*}
        {photodiode}       {xphoto*}
    }
}

# device totals in nA: an entry is a component when another entry's name and an underscore
# begin its name
proc shares::read {path} {
    set file [open $path r]
    set values [dict create]
    set total ""
    while {[gets $file line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S.*?)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            close $file
            error "$path: cannot read '$line'"
        }
        if {$name eq "inoise_total"} {
            set total [expr {$value * 1e3}]
        } elseif {[string match inoise_total_* $name]} {
            dict set values $name $value
        }
    }
    close $file
    if {$total eq ""} {
        error "$path has no inoise_total"
    }
    set devices [dict create]
    dict for {name value} $values {
        set parent [regsub {_[^_.]*( [^.]*)?$} $name ""]
        if {$parent ne $name && [dict exists $values $parent]} continue
        regsub {^inoise_total_[a-z]\.} $name "" device
        regsub {^xdut\.} $device "" device
        regsub {\.[^.]+$} $device "" device
        dict set devices $device [expr {$value * 1e3}]
    }
    if {[dict size $devices] == 0} {
        error "$path has no device shares"
    }
    return [list $total $devices]
}

proc shares::group_of {device} {
    variable groups
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $device]} {return $group}
        }
    }
    return other
}

# root-sum-square of the device shares in each group, in nA
proc shares::grouped {devices} {
    set squares [dict create]
    dict for {device value} $devices {
        set group [group_of $device]
        set before [expr {[dict exists $squares $group] ? [dict get $squares $group] : 0.0}]
        dict set squares $group [expr {$before + $value * $value}]
    }
    set groups [dict create]
    dict for {group square} $squares {
        dict set groups $group [expr {sqrt($square)}]
    }
    return $groups
}

proc shares::report {path count} {
    variable groups
    lassign [read $path] total devices
    set sum 0.0
    dict for {device value} $devices {
        set sum [expr {$sum + $value * $value}]
    }
    puts [format "total %.1f nA, devices in squares %.1f nA" $total [expr {sqrt($sum)}]]
    set found [grouped $devices]
    puts "\ngroup, nA"
    foreach {group patterns} [concat $groups {other {}}] {
        if {[dict exists $found $group]} {
            puts [format "  %-14s %7.1f" $group [dict get $found $group]]
        }
    }
    puts "\nlargest devices, nA"
    set sorted [lsort -real -decreasing -stride 2 -index 1 $devices]
    foreach {device value} [lrange $sorted 0 [expr {2 * $count - 1}]] {
        puts [format "  %-20s %7.1f" $device $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tools/noise_shares.tcl SHARES_FILE \[DEVICES\]"
        exit 2
    }
    set count [expr {[llength $argv] == 2 ? [lindex $argv 1] : 20}]
    if {[catch {shares::report [lindex $argv 0] $count} message]} {
        puts stderr "noise_shares: $message"
        exit 1
    }
}
