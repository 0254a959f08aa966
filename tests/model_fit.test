package require tcltest
namespace import tcltest::*

# The model's fit (model/fit.tcl) on circuits with a known answer, and the model
# (build/model/tia.osdi, from make model) giving back a known parameter set. ngspice runs
# ideal elements and the model only, so no kit is needed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]

set work [file join $root build tests model_fit]
file delete -force $work
file mkdir $work

# runs a case deck in a folder of its own (replacements: string map pairs); returns the folder
proc run_case {name folder {replacements {}}} {
    global here root work
    set file [open [file join $here cases $name]]
    set text [string map [list {$ROOT} $root {*}$replacements] [read $file]]
    close $file
    set dir [file join $work $folder]
    file mkdir $dir
    set file [open [file join $dir run.sp] w]
    puts -nonewline $file $text
    close $file
    if {[catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "$name: ngspice failed: $message"
    }
    set file [open [file join $dir run.log]]
    set log [read $file]
    close $file
    if {[regexp -line {^(Error|ERROR)[: ].*} $log line]} {
        error "$name: $line"
    }
    return $dir
}

proc relative {value expected} {expr {abs($value / $expected - 1.0)}}

# the fit against an expected answer: gain within 0.5%, each pole within 2%
proc matches {result zt0 fp1 fp2} {
    expr {[relative [dict get $result zt0] $zt0] < 0.005
          && [relative [dict get $result fp1] $fp1] < 0.02
          && [relative [dict get $result fp2] $fp2] < 0.02}
}

# the command line's exit status and output
proc fit_command {args} {
    global root
    set status [catch {exec tclsh [file join $root model fit.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# TWO-POLE RC NETWORK
# 1000 ohm, 1 GHz and 3 GHz (tests/cases/two_pole_rc.spice)

set nominal [fit::ac [file join [run_case two_pole_rc.spice nominal] zt.txt]]

test rc-known {gain and both poles of the network, tightly} -body {
    matches $nominal 1000 1e9 3e9
} -result 1

test rc-gain-exact {zt0 within 0.1% and the poles within 0.5%} -body {
    expr {[relative [dict get $nominal zt0] 1000] < 0.001
          && [relative [dict get $nominal fp1] 1e9] < 0.005
          && [relative [dict get $nominal fp2] 3e9] < 0.005}
} -result 1

test rc-wrong-pole-answer {the fit of the network against a second pole twice as high fails} -body {
    matches $nominal 1000 1e9 6e9
} -result 0

test rc-wrong-gain-answer {the fit of the network against twice the gain fails} -body {
    matches $nominal 2000 1e9 3e9
} -result 0

test rc-pole-doubled {a network with its first pole doubled does not pass for the known one} -body {
    set doubled [fit::ac [file join [run_case two_pole_rc.spice pole_doubled {{fp1=1e9} {fp1=2e9}}] zt.txt]]
    list [matches $doubled 1000 1e9 3e9] [matches $doubled 1000 2e9 3e9]
} -result {0 1}

test rc-gain-doubled {a network with twice the gain (same poles) does not pass for the known one} -body {
    set doubled [fit::ac [file join [run_case two_pole_rc.spice gain_doubled {{r1=1000} {r1=2000}}] zt.txt]]
    list [matches $doubled 1000 1e9 3e9] [matches $doubled 2000 1e9 3e9]
} -result {0 1}

test rc-rig-pole {a known third pole of the rig is divided out} -body {
    # the network with a 4 GHz pole ahead of it reads as the two-pole one once 4 GHz is given
    set three [run_case two_pole_rc.spice rig_pole [list "vn outn 0 0" "vn outn 0 0\nebuf3 n3 0 outp 0 1\nr3 n3 out3 100\nc3 out3 0 {1 / (6.283185307179586 * 4e9 * 100)}" {wrdata zt.txt zt_db} {let zt_db = db((v(out3) - v(outn)) / 1e-6)
wrdata zt.txt zt_db}]]
    matches [fit::ac [file join $three zt.txt] 4e9] 1000 1e9 3e9
} -result 1

# BAD INPUT

test fit-missing {a missing file fails the fit} -body {
    lindex [fit_command ac [file join $work no_such_file.txt]] 0
} -result 1

test fit-garbled {a garbled line fails the fit} -body {
    set path [file join $work garbled.txt]
    set file [open [file join $work nominal zt.txt]]
    set lines [split [string trim [read $file]] \n]
    close $file
    lset lines 50 " 1.2e+08  6.0e+01x"
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    lindex [fit_command ac $path] 0
} -result 1

test fit-truncated {a file cut short of 100 MHz fails the fit} -body {
    set path [file join $work truncated.txt]
    set file [open [file join $work nominal zt.txt]]
    set lines [split [string trim [read $file]] \n]
    close $file
    set file [open $path w]
    puts $file [join [lrange $lines 0 80] \n]
    close $file
    lindex [fit_command ac $path] 0
} -result 1

test fit-empty {an empty noise file fails, and so does a wake file without the edge in it} -body {
    set path [file join $work empty.txt]
    close [open $path w]
    list [lindex [fit_command noise $path] 0] [lindex [fit_command wake [file join $work nominal zt.txt] 1] 0]
} -result {1 1}

test fit-command {the command line prints the fitted figures} -body {
    lassign [fit_command ac [file join $work nominal zt.txt]] status output
    list $status [regexp -line {^zt0 = (1000(\.\d*)?|999\.\d*)$} $output]
} -result {0 1}

# THE MODEL WITH KNOWN PARAMETERS
# zt0 2000 ohm, poles 0.8 and 2.5 GHz, 20 pA/sqrt(Hz) white, 50 nA/sqrt(Hz) at 1 Hz of flicker,
# two lags of 40 ns (tests/cases/model_known.spice)

set model_dir [run_case model_known.spice model]

test model-ac {the model gives back its zt0 and poles} -body {
    matches [fit::ac [file join $model_dir zt.txt]] 2000 0.8e9 2.5e9
} -result 1

test model-zt100 {the model's zt at 100 MHz is that of its equations} -body {
    set zt100 [dict get [fit::ac [file join $model_dir zt.txt]] zt100_dbohm]
    set expected [expr {20 * log10(2000) - 10 * log10((1 + (0.1 / 0.8) ** 2) * (1 + (0.1 / 2.5) ** 2))}]
    expr {abs($zt100 - $expected) < 0.01}
} -result 1

test model-noise {the model's input-referred density gives back its white and flicker noise} -body {
    set noise [fit::noise [file join $model_dir inoise.txt]]
    expr {[relative [dict get $noise in_white] 20e-12] < 0.02
          && [relative [dict get $noise in_flicker] 50e-9] < 0.02}
} -result 1

test model-wake {the model's wake gives back its two equal lags} -body {
    set wake [fit::wake [file join $model_dir wake.txt] 100.05e-9]
    expr {[relative [dict get $wake tau1] 40e-9] < 0.02 && [relative [dict get $wake tau2] 40e-9] < 0.02}
} -result 1

cleanupTests
file delete -force $work
