package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools vdsat.tcl]
source $tool

# CASES
# vdsat_extracted: tia_front as Magic writes it, one device per unit, some with source and drain
# swapped. The least margin is 37.5 mV (X16, M1), then 60 mV (X2, M3). Switches, clamps and
# dummies sit at VDS 0 and must be left out.
# vdsat_schematic: tia_front as xschem writes it. The least margin is 42.5 mV (XM5R).

# a run folder copied from a case, with string map replacements in the dump and in the cells
proc case {name {dump_map {}} {cells_map {}}} {
    set folder [makeDirectory $name-[incr ::case_count]]
    foreach {file map} [list vdsat_show.txt $dump_map cells.spice $cells_map] {
        set in [open [file join $::here cases $name $file]]
        set text [read $in]
        close $in
        set out [open [file join $folder $file] w]
        puts -nonewline $out [string map $map $text]
        close $out
    }
    return $folder
}

proc rewrite {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# least margin to 0.01 mV, its label and device
proc least {folder} {
    lassign [vdsat::measure $folder] margin label path
    list [format %.2f $margin] $label $path
}

# KNOWN ANSWERS
test extracted-known {X16 at 0.3385 V against 0.301 V: 37.5 mV} -body {
    least [case vdsat_extracted]
} -result {37.50 M1 xdut.xfront.x16}

test extracted-selection {every unit of the signal path, swapped or not, and nothing else} -body {
    set selected [vdsat::select [vdsat::read_cells [file join $here cases vdsat_extracted cells.spice]]]
    lsort [lmap device $selected {lindex $device 1}]
} -result [lsort {xdut.xfront.x0 xdut.xfront.x1 xdut.xfront.x2 xdut.xfront.x3 xdut.xfront.x4
    xdut.xfront.x5 xdut.xfront.x7 xdut.xfront.x9 xdut.xfront.x10 xdut.xfront.x11 xdut.xfront.x12
    xdut.xfront.x13 xdut.xfront.x14 xdut.xfront.x15 xdut.xfront.x16 xdut.xgain.xm1 xdut.xgain.xm2
    xdut.xbuf.xm1 xdut.xbuf.xm2 xdut.xbuf.xm3 xdut.xbuf.xm4}]

test schematic-known {XM5R at 0.2925 V against 0.25 V: 42.5 mV} -body {
    least [case vdsat_schematic]
} -result {42.50 M5R xdut.xfront.xm5r}

# ORDER
test least-swapped {X2 and X16 trade values: still 37.5 mV, now from X2} -body {
    least [case vdsat_extracted {0.361 0.3385 0.3385 0.361}]
} -result {37.50 M3 xdut.xfront.x2}

test least-blocks-reversed {the dump's blocks in the other order} -body {
    set folder [case vdsat_extracted]
    set path [file join $folder vdsat_show.txt]
    set in [open $path]
    set blocks [split [string map [list \n\n \x01] [string trim [read $in]]] \x01]
    close $in
    rewrite $path [join [lreverse $blocks] \n\n]\n
    least $folder
} -result {37.50 M1 xdut.xfront.x16}

# SIGNS
test pmos-magnitudes {xbuf.xm3 reading -0.43 V against -0.4 V: 30 mV} -body {
    least [case vdsat_extracted {0.367891 -0.43 0.167891 -0.4}]
} -result {30.00 xbuf.xm3 xdut.xbuf.xm3}

test triode {X7 at 0.112345 V against 0.162345 V: -50 mV} -body {
    least [case vdsat_extracted {0.312345 0.112345}]
} -result {-50.00 M1 xdut.xfront.x7}

# FAILURES
test no-signature {M6R's only unit on the wrong gate net fails} -body {
    vdsat::measure [case vdsat_extracted {} {{X14 vdd vbp xr vdd} {X14 vdd vbn xr vdd}}]
} -returnCodes error -match glob -result {no pmos in tia_front matches M6R (xr vbp vdd)}

test named-device-missing {tia_gain without XM2 fails} -body {
    vdsat::measure [case vdsat_extracted {} {{XM2 gp o1f} {XM9 gp o1f}}]
} -returnCodes error -result {tia_gain has no xm2}

test device-not-in-dump {a selected device that the dump lacks fails} -body {
    vdsat::measure [case vdsat_extracted {n.xdut.xfront.x16.nsg n.xdut.xfront.x61.nsg}]
} -returnCodes error -result {M1 (xdut.xfront.x16) is not in the dump}

test value-unknown {a selected device printed without vdss fails} -body {
    vdsat::measure [case vdsat_extracted {0.162345 ?????????}]
} -returnCodes error -result {M1 (xdut.xfront.x7) has no vdss in the dump, read '?????????'}

test value-missing {a row one value short fails} -body {
    vdsat::measure [case vdsat_extracted {0.162345 {}}]
} -returnCodes error -match glob -result {*has 3 devices and 2 values of vdss}

test line-garbled {a line that is neither a header nor a row fails} -body {
    vdsat::measure [case vdsat_extracted {{ PSP103VA: A simulator} {stopped PSP103VA: A simulator}}]
} -returnCodes error -match glob -result {*cannot read 'stopped PSP103VA*}

test dump-cut {a dump cut after a block's vds row fails} -body {
    set folder [case vdsat_extracted]
    set path [file join $folder vdsat_show.txt]
    set in [open $path]
    set text [read $in]
    close $in
    rewrite $path [string range $text 0 [string first "\n       vdss" $text]]
    vdsat::measure $folder
} -returnCodes error -match glob -result {*block 'Capacitor' has no vdss row}

test dump-empty {an empty dump fails} -body {
    set folder [case vdsat_extracted]
    rewrite [file join $folder vdsat_show.txt] ""
    vdsat::measure $folder
} -returnCodes error -match glob -result {*holds no devices}

test dump-missing {a run without its dump fails} -body {
    set folder [case vdsat_extracted]
    file delete [file join $folder vdsat_show.txt]
    vdsat::measure $folder
} -returnCodes error -match glob -result {no */vdsat_show.txt}

test cells-missing {a run without cells.spice fails} -body {
    set folder [case vdsat_extracted]
    file delete [file join $folder cells.spice]
    vdsat::measure $folder
} -returnCodes error -match glob -result {no */cells.spice}

# COMMAND LINE
test command-figure {the figure alone on standard output} -body {
    exec tclsh $tool [case vdsat_extracted]
} -result {vdsat_margin_mv = 37.5}

test command-failure {a failure exits 1 and prints no figure} -body {
    set folder [case vdsat_extracted]
    file delete [file join $folder vdsat_show.txt]
    set code [catch {exec tclsh $tool $folder 2>@1} output options]
    list $code [lindex [dict get $options -errorcode] end] [string match *vdsat_margin_mv* $output]
} -result {1 1 0}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
