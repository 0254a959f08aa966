package require tcltest
namespace import tcltest::*

# The benches' own measurements (tb/measure/*.control) on circuits with a known answer.
# ngspice runs them with ideal elements only, so no kit is needed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# the figures "name = value" that a deck prints, and whether ngspice reported an error
proc run_case {name {replacements {}}} {
    global here root
    set file [open [file join $here cases $name]]
    set text [string map [list {$ROOT} $root {*}$replacements] [read $file]]
    close $file
    set deck [makeFile $text $name]
    set folder [file dirname $deck]
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+) *= *(\S+)\s*$} $output] {
        dict set figures $key $value
    }
    set errors [regexp -all -line {^(Error|ERROR)[: ].*} $output]
    return [list $figures $errors $output]
}

proc figure {result name} {
    set figures [lindex $result 0]
    if {![dict exists $figures $name]} {
        error "no $name in:\n[lindex $result 2]"
    }
    return [dict get $figures $name]
}

proc near {value expected tolerance} {expr {abs($value - $expected) <= $tolerance}}

# every value printed under a name, in order, for decks that measure more than once
proc figures {result name} {
    set values {}
    foreach {all value} [regexp -all -inline -line "^$name *= *(\\S+)\\s*\$" [lindex $result 2]] {
        lappend values $value
    }
    return $values
}

proc number {value} {string is double -strict $value}

# exactly one value, near the expected one
proc one_near {values expected tolerance} {
    expr {[llength $values] == 1 && [near [lindex $values 0] $expected $tolerance]}
}

# LOOP GAIN BY DOUBLE INJECTION
# T = g1 R1 / (1 + jf/10 MHz) * g2 (R2 || Rd) / (1 + jf/300 MHz) with a gain of 100 at g1 = 1 mS:
# 180 - atan(fc/10 MHz) - atan(fc/300 MHz) at |T| = 1 is 31.68 degrees, and 22.67 at g1 = 2 mS.

test loop-known {phase margin of a two-stage loop} -body {
    near [figure [run_case loop_known.spice] pm_deg] 31.68 0.1
} -result 1

test loop-double-gain {twice the gain gives the known lower margin} -body {
    near [figure [run_case loop_known.spice {{.param g1=1m} {.param g1=2m}}] pm_deg] 22.67 0.1
} -result 1

test loop-link {a link resistor across the injection point changes nothing} -body {
    set plain [figure [run_case loop_known.spice] pm_deg]
    set linked [figure [run_case loop_known.spice {{iinject 0 driving dc 0 ac 0} "iinject 0 driving dc 0 ac 0\nrlink driven driving 10"}] pm_deg]
    near $linked $plain 0.01
} -result 1

test loop-direction {injecting on the wrong side of the break is not read as the same margin} -body {
    set swapped [run_case loop_known.spice {{set loop_from = driving} {set loop_from = driven} {set loop_to = driven} {set loop_to = driving}}]
    set figures [lindex $swapped 0]
    expr {![dict exists $figures pm_deg] || ![string is double -strict [dict get $figures pm_deg]]
          || abs([dict get $figures pm_deg] - 31.68) > 5}
} -result 1

test loop-missing-node {a node that does not exist fails} -body {
    set result [run_case loop_no_node.spice]
    expr {[lindex $result 1] > 0}
} -result 1

# SETTLING
# Final value 60 mV, band 6 mV, pd falls at 100 ns.

set waves {
    overshoot  {0 0 150n 0 160n 70m 200n 60m 500n 60m}
    from_below {0 0 150n 0 190n 56m 200n 60m 500n 60m}
    low_last   {0 0 150n 0 160n 70m 180n 52m 190n 60m 500n 60m}
    high_last  {0 0 150n 0 160n 50m 180n 68m 190n 60m 500n 60m}
    asleep     {0 0 500n 0}
    inverted   {0 0 150n 0 160n -70m 200n -60m 500n -60m}
}

proc settle {wave} {
    figure [run_case settle_known.spice [list WAVEFORM [dict get $::waves $wave]]] settle_ns
}

test settle-overshoot {leaves the band at 176 ns, from above} -body {
    near [settle overshoot] 76.0 0.2
} -result 1

test settle-from-below {enters the band at 188.6 ns, from below} -body {
    near [settle from_below] 88.57 0.2
} -result 1

test settle-low-last {rings, and the last exit is through the low edge} -body {
    near [settle low_last] 82.5 0.2
} -result 1

test settle-high-last {rings, and the last exit is through the high edge} -body {
    near [settle high_last] 82.5 0.2
} -result 1

test settle-asleep {an output that never woke fails with the whole run} -body {
    near [settle asleep] 400.0 0.2
} -result 1

test settle-inverted {an inverted output fails with the whole run} -body {
    near [settle inverted] 400.0 0.2
} -result 1

test settle-missing-vector {without the output vector the measurement fails} -body {
    set result [run_case settle_no_vector.spice]
    set figures [lindex $result 0]
    list [expr {[lindex $result 1] > 0}] [expr {[dict exists $figures settle_ns] && [string is double -strict [dict get $figures settle_ns]]}]
} -result {1 0}

# START-UP BAND
# Reference 100 uA, band 90 to 110 uA, event at 100 ns, run to 500 ns.

set currents {
    rising     {0 0 100n 0 150n 100u 500n 100u}
    overshoot  {0 0 100n 0 150n 130u 200n 100u 500n 100u}
    dead       {0 0 500n 0}
    inside     {0 100u 500n 100u}
}

proc band {wave {reference 100u} {healthy 1} {found 1}} {
    figure [run_case band_known.spice [list WAVEFORM [dict get $::currents $wave] REFERENCE $reference \
        HEALTHY $healthy FOUND $found]] t_start_ns
}

test band-rising {enters the band at 90 uA, 45 ns after the event} -body {
    near [band rising] 45.0 0.05
} -result 1

test band-overshoot {leaves the band from above at 110 uA, 83.3 ns after the event} -body {
    near [band overshoot] 83.33 0.05
} -result 1

test band-inside {a current already in the band reads 0} -body {
    band inside
} -result 0

test band-dead {a bias that never starts fails with the whole run} -body {
    near [band dead] 400.0 0.05
} -result 1

test band-reference-doubled {a reference twice the final current fails} -body {
    near [band rising 200u] 400.0 0.05
} -result 1

test band-unhealthy {an unverified reference fails the case} -body {
    near [band rising 100u 0] 400.0 0.05
} -result 1

test band-no-event {a case whose event was not found fails} -body {
    near [band rising 100u 1 0] 400.0 0.05
} -result 1

test band-missing-vector {without the current vector the measurement fails} -body {
    set result [run_case band_known.spice {{let current = v(sense)} {} WAVEFORM {0 0 500n 0} REFERENCE 100u HEALTHY 1 FOUND 1}]
    expr {[lindex $result 1] > 0}
} -result 1

# TRANSIMPEDANCE, BANDWIDTH, PEAKING AND POLARITY
# The light drives 1 uA/V into a 1 kohm front resistor, so zt is 60 dBohm times the shape's own
# response. The shape is one pole, two poles, tanks in series or a notch.

set two_pi [expr {2 * acos(-1)}]

set shapes {
    one_pole {cfront front 0 {1/(two_pi*fp*rt)}
ebuffer shaped 0 front 0 1}
    two_pole {ebuffer drive 0 front 0 1
rseries drive middle {sqrt(1/(two_pi*f0)**2/cshunt/cshunt)/q}
lseries middle shaped {1/(two_pi*f0)**2/cshunt}
cload shaped 0 {cshunt}}
    tanks {.param r1=1k r2=500
gchain 0 chain light 0 1e-6
rchain chain first 1k
rfirst first second {r1}
lfirst first second {r1/(2*two_pi*300e6)}
cfirst first second {2/(r1*two_pi*300e6)}
rsecond second 0 {r2}
lsecond second 0 {r2/(2*two_pi*3e9)}
csecond second 0 {2/(r2*two_pi*3e9)}
ebuffer shaped 0 chain 0 1}
    low_tank {gchain 0 chain light 0 1e-6
rchain chain first 1k
rfirst first 0 3k
lfirst first 0 {3k/(2*two_pi*50e6)}
cfirst first 0 {2/(3k*two_pi*50e6)}
ebuffer shaped 0 chain 0 1}
    notch {gnotch 0 notch light 0 1e-6
rnotch notch 0 1k
cpole notch 0 {1/(two_pi*2e9*1k)}
rtrap notch trap_middle 200
ltrap trap_middle trap_bottom 200n
ctrap trap_bottom 0 {1/((two_pi*400e6)**2*200n)}
ebuffer shaped 0 notch 0 1}
}

proc response {shape {replacements {}}} {
    set text [string map $replacements [dict get $::shapes $shape]]
    run_case response_known.spice [list SHAPE $text {*}$replacements]
}

proc cabs {re im} {expr {hypot($re, $im)}}

# impedance of a shape as {re im}
proc impedance {shape f {r1 1000.0} {r2 500.0}} {
    switch $shape {
        tanks {
            # 1 kohm + r1 / (1 + j2(f/300M - 300M/f)) + r2 / (1 + j2(f/3G - 3G/f))
            set re 1000.0
            set im 0.0
            foreach r [list $r1 $r2] f0 {300e6 3e9} {
                set x [expr {2.0 * ($f / $f0 - $f0 / $f)}]
                set re [expr {$re + $r / (1 + $x * $x)}]
                set im [expr {$im - $r * $x / (1 + $x * $x)}]
            }
            return [list $re $im]
        }
        low_tank {
            # 1 kohm + 3 kohm / (1 + j2(f/50M - 50M/f))
            set x [expr {2.0 * ($f / 50e6 - 50e6 / $f)}]
            return [list [expr {1000.0 + 3000.0 / (1 + $x * $x)}] [expr {-3000.0 * $x / (1 + $x * $x)}]]
        }
        notch {
            # 1 / (1/1k + jf/(2G 1k) + 1/(200 + j(2 pi f 200n - 1/(2 pi f Ct)))) with the trap at 400 MHz
            set w [expr {$::two_pi * $f}]
            set ct [expr {1.0 / (pow($::two_pi * 400e6, 2) * 200e-9)}]
            set x [expr {$w * 200e-9 - 1.0 / ($w * $ct)}]
            set gre [expr {1e-3 + 200.0 / (200.0 * 200.0 + $x * $x)}]
            set gim [expr {$f / 2e9 * 1e-3 - $x / (200.0 * 200.0 + $x * $x)}]
            set m [expr {$gre * $gre + $gim * $gim}]
            return [list [expr {$gre / $m}] [expr {-$gim / $m}]]
        }
    }
}

# peaking and first -3 dB fall of a shape against 100 MHz, on 2000 points a decade
proc known_response {shape args} {
    set reference [cabs {*}[impedance $shape 100e6 {*}$args]]
    set peak 0.0
    set f3db {}
    set previous 100e6
    for {set k 1} {$k <= 4000} {incr k} {
        set f [expr {100e6 * pow(10, $k / 2000.0)}]
        set relative [expr {20 * log10([cabs {*}[impedance $shape $f {*}$args]] / $reference)}]
        set peak [expr {max($peak, $relative)}]
        if {$f3db eq {} && $relative < -3} {
            set low $previous
            set high $f
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {($low + $high) / 2}]
                if {20 * log10([cabs {*}[impedance $shape $middle {*}$args]] / $reference) < -3} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set f3db $low
        }
        set previous $f
    }
    return [list $peak $f3db]
}

# One pole at fp = 1 GHz: zt100 = 60 - 10 log(1 + 0.1^2) dBohm,
# f3db = fp sqrt(10^0.3 (1 + 0.1^2) - 1), no peaking, polarity cos(atan 0.1).
test ac-one-pole {one pole: zt at 100 MHz, -3 dB point, no peaking} -body {
    set result [response one_pole]
    list [near [figure $result zt100_dbohm] [expr {60 - 10 * log10(1.01)}] 0.01] \
        [near [figure $result bw_mhz] [expr {1e3 * sqrt(pow(10, 0.3) * 1.01 - 1)}] 0.5] \
        [near [figure $result peaking_db] 0 1e-6] \
        [near [figure $result polarity] [expr {cos(atan(0.1))}] 1e-4]
} -result {1 1 1 1}

test ac-one-pole-later {a pole at 2 GHz moves the -3 dB point with it} -body {
    near [figure [response one_pole {{fp=1e9} {fp=2e9}}] bw_mhz] [expr {2e3 * sqrt(pow(10, 0.3) * 1.0025 - 1)}] 1.0
} -result 1

test ac-scaling {a 2 kohm front resistor reads 6.02 dB more} -body {
    set result [response one_pole {{rt=1k} {rt=2k}}]
    near [figure $result zt100_dbohm] [expr {20 * log10(2000) - 10 * log10(1.01)}] 0.01
} -result 1

# Two poles, f0 = 1 GHz and Q = 1, x = f/f0: |H|^2 = 1 / ((1 - x^2)^2 + x^2 / Q^2).
# Peak at x^2 = 1 - 1/(2Q^2), so peaking = 10 log(|H|max^2 / |H(0.1)|^2). The -3 dB point is the
# root u = x^2 of (1 - u)^2 + u / Q^2 = 10^0.3 / |H(0.1)|^2.
test ac-two-pole {two poles with Q 1: peaking and -3 dB point} -body {
    set h100 [expr {1.0 / (pow(1 - 0.01, 2) + 0.01)}]
    set u 0.5
    set hmax [expr {1.0 / (pow(1 - $u, 2) + $u)}]
    set c [expr {pow(10, 0.3) / $h100}]
    set solution [expr {(1 + sqrt(1 - 4 * (1 - $c))) / 2}]
    set result [response two_pole]
    list [near [figure $result zt100_dbohm] [expr {60 + 10 * log10($h100)}] 0.01] \
        [near [figure $result peaking_db] [expr {10 * log10($hmax / $h100)}] 0.01] \
        [near [figure $result bw_mhz] [expr {1e3 * sqrt($solution)}] 1.0]
} -result {1 1 1}

test ac-inverted {outp and outn swapped: polarity near -1, the same magnitude figures} -body {
    set result [response one_pole {{sign=1} {sign=-1}}]
    list [near [figure $result polarity] [expr {-cos(atan(0.1))}] 1e-4] \
        [near [figure $result zt100_dbohm] [expr {60 - 10 * log10(1.01)}] 0.01] \
        [near [figure $result bw_mhz] [expr {1e3 * sqrt(pow(10, 0.3) * 1.01 - 1)}] 0.5]
} -result {1 1 1}

# 1 kohm in series with two tanks, Q 2, at 300 MHz (r1) and 3 GHz (r2). The closed forms of this
# and the next shapes are in the impedance procedure.
test ac-peak-early {the higher peak comes first} -body {
    lassign [known_response tanks 1000.0 500.0] peak
    set result [response tanks]
    list [near [figure $result peaking_db] $peak 0.02] [expr {$peak > 3.0}]
} -result {1 1}

test ac-peak-late {the higher peak comes last} -body {
    lassign [known_response tanks 500.0 1000.0] peak
    set result [response tanks {{r1=1k r2=500} {r1=500 r2=1k}}]
    list [near [figure $result peaking_db] $peak 0.02] [expr {$peak > 3.0}]
} -result {1 1}

test ac-peak-below-window {a resonance at 50 MHz is below the window and reads no peaking} -body {
    lassign [known_response low_tank] peak f3db
    set result [response low_tank]
    list [near [figure $result peaking_db] 0 1e-6] [near [figure $result bw_mhz] [expr {$f3db / 1e6}] 1.0]
} -result {1 1}

# 1 kohm with a pole at 2 GHz, shunted by a series trap (200 ohm, 200 nH) tuned to 400 MHz
test ac-first-fall {a notch at 400 MHz gives the first -3 dB point, not the pole at 2 GHz} -body {
    lassign [known_response notch] peak f3db
    set result [response notch]
    list [near [figure $result bw_mhz] [expr {$f3db / 1e6}] 1.0] [expr {$f3db < 400e6}]
} -result {1 1}

test ac-no-crossing {a pole at 100 GHz leaves no -3 dB point in the sweep, so bw_mhz is missing} -body {
    set result [response one_pole {{fp=1e9} {fp=100e9}}]
    list [figures $result bw_mhz] [number [figure $result zt100_dbohm]] \
        [string match "*no -3 dB point*" [lindex $result 2]]
} -result {{} 1 1}

test ac-stale {the second of two runs has no crossing and must not print the first one's} -body {
    set result [run_case response_stale.spice]
    set values [figures $result bw_mhz]
    list [llength $values] [near [lindex $values 0] [expr {1e3 * sqrt(pow(10, 0.3) * 1.01 - 1)}] 0.5] \
        [llength [figures $result zt100_dbohm]]
} -result {1 1 2}

test ac-narrow-sweep {a sweep that starts above 100 MHz prints no figure} -body {
    set result [response one_pole {{ac dec 100 10e6 20e9} {ac dec 100 200e6 20e9}}]
    list [figures $result zt100_dbohm] [figures $result bw_mhz] [figures $result polarity]
} -result {{} {} {}}

test ac-no-output {without outp and outn the measurement fails} -body {
    set result [run_case response_no_output.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result zt100_dbohm] [figures $result bw_mhz]
} -result {1 {} {}}

# INPUT STAGE ALONE
# 1 uA/V of light into rt with one pole at fp, seen at o1. With 1 kohm and 1 GHz, zt is
# 60 - 10 log(1.01) dBohm and f3db = fp sqrt(10^0.3 (1 + 0.1^2) - 1).

proc front {{values {rt=1k fp=1e9}} {replacements {}}} {
    run_case front_known.spice [list {rt=1k fp=1e9} $values {*}$replacements]
}

proc pole_mhz {fp} {
    expr {$fp / 1e6 * sqrt(pow(10, 0.3) * (1 + pow(100e6 / $fp, 2)) - 1)}
}

test front-one-pole {one pole at 1 GHz: zt at 100 MHz and the -3 dB point} -body {
    set result [front]
    list [one_near [figures $result front_zt_dbohm] [expr {60 - 10 * log10(1.01)}] 0.01] \
        [one_near [figures $result front_bw_mhz] [pole_mhz 1e9] 0.5]
} -result {1 1}

test front-pole-doubled {a pole at 2 GHz reads its own point and not the 1 GHz one} -body {
    set bw [figure [front {rt=1k fp=2e9}] front_bw_mhz]
    list [near $bw [pole_mhz 2e9] 1.0] [near $bw [pole_mhz 1e9] 0.5]
} -result {1 0}

test front-pole-halved {a pole at 500 MHz reads its own point} -body {
    near [figure [front {rt=1k fp=5e8}] front_bw_mhz] [pole_mhz 5e8] 0.5
} -result 1

test front-gain-doubled {2 kohm reads 6.02 dB more at the same -3 dB point} -body {
    set result [front {rt=2k fp=1e9}]
    list [near [figure $result front_zt_dbohm] [expr {20 * log10(2000) - 10 * log10(1.01)}] 0.01] \
        [near [figure $result front_bw_mhz] [pole_mhz 1e9] 0.5]
} -result {1 1}

test front-no-crossing {a pole at 100 GHz leaves no -3 dB point, so front_bw_mhz is missing} -body {
    set result [front {rt=1k fp=100e9}]
    list [figures $result front_bw_mhz] [number [figure $result front_zt_dbohm]] \
        [string match "*no -3 dB point*" [lindex $result 2]]
} -result {{} 1 1}

test front-narrow-sweep {a sweep that starts above 100 MHz prints no figure} -body {
    set result [front {rt=1k fp=1e9} {{ac dec 100 10e6 20e9} {ac dec 100 200e6 20e9}}]
    list [figures $result front_zt_dbohm] [figures $result front_bw_mhz]
} -result {{} {}}

test front-missing-vector {without o1 the measurement fails} -body {
    set result [run_case front_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result front_zt_dbohm] [figures $result front_bw_mhz]
} -result {1 {} {}}

# HEADROOM SEARCH
# Two poles, 1 kohm, f0 = 1 GHz, Q 0.6 (-3 dB at 830 MHz) from vdd = 1.2 V, changed while vdd lies
# in a window whose edges sit half a millivolt off the search's grid. A drop holds within 1 dB of
# zt, 10% of the -3 dB point and 0.5 dB of peaking. Steps of 25 mV run to the first that fails, then
# bisection finds the last held drop to 1 mV; 200 mV is the top.

proc headroom {{below 0} {above 0} {gain 1} {pole 1} {bump 0} {replacements {}}} {
    run_case headroom_known.spice [list {changed_below=0 changed_above=0 gain=1 pole=1 bump=0} \
        "changed_below=$below changed_above=$above gain=$gain pole=$pole bump=$bump" {*}$replacements]
}

proc margin {args} {figures [headroom {*}$args] margin_mv}

set low_zt [expr {pow(10, -1.5 / 20)}]

test headroom-unchanged {a response that never changes holds to the top, 200 mV} -body {
    set result [headroom]
    list [one_near [figures $result margin_mv] 200 0] [string match "*at least 200 mV*" [lindex $result 2]]
} -result {1 1}

test headroom-zt-step {zt 1.5 dB lower from a 60 mV drop: 59 mV} -body {
    set result [headroom 0 1.1405 $low_zt]
    list [one_near [figures $result margin_mv] 59 0] [string match "*bracket 50 to 75 mV*" [lindex $result 2]]
} -result {1 1}

test headroom-zt-step-other {the same change from a 73 mV drop: 72 mV} -body {
    one_near [margin 0 1.1275 $low_zt] 72 0
} -result 1

test headroom-zt-small {zt 0.5 dB lower is within the band} -body {
    one_near [margin 0 1.1405 [expr {pow(10, -0.5 / 20)}]] 200 0
} -result 1

test headroom-bw-step {the pole 15% lower from a 40 mV drop: 39 mV} -body {
    one_near [margin 0 1.1605 1 0.85] 39 0
} -result 1

test headroom-bw-small {the pole 5% lower is within the band} -body {
    one_near [margin 0 1.1605 1 0.95] 200 0
} -result 1

# A bump of 0.15 at 300 MHz peaks 0.89 dB and moves the -3 dB point 2.4%; 0.05 peaks 0.11 dB.
test headroom-peaking-step {a bump of 0.15 from a 70 mV drop: 69 mV} -body {
    one_near [margin 0 1.1305 1 1 0.15] 69 0
} -result 1

test headroom-peaking-small {a bump of 0.05 is within the band} -body {
    one_near [margin 0 1.1305 1 1 0.05] 200 0
} -result 1

test headroom-recovery {a change from 40 to 60 mV only still ends the margin at 39 mV} -body {
    one_near [margin 1.1395 1.1605 $low_zt] 39 0
} -result 1

test headroom-late-change {a change from 90 to 110 mV only gives 89 mV} -body {
    one_near [margin 1.0895 1.1105 $low_zt] 89 0
} -result 1

test headroom-step-unmeasured {no -3 dB point from 70 to 100 mV: those drops are not held, 69 mV} -body {
    one_near [margin 1.0995 1.1305 1 100] 69 0
} -result 1

test headroom-reference-unmeasured {no -3 dB point at the reference: no margin_mv} -body {
    set result [headroom 1.19 1.3 1 100]
    list [figures $result margin_mv] [string match "*reference step has no measured response*" [lindex $result 2]]
} -result {{} 1}

test headroom-too-few-sweeps {a deck with fewer sweeps than the search needs prints no margin_mv} -body {
    set result [headroom 0 1.1405 $low_zt 1 0 {{set hr_steps = 14} {set hr_steps = 6}}]
    list [figures $result margin_mv] [string match "*did not end*" [lindex $result 2]]
} -result {{} 1}

# The search takes the response to change once between two 25 mV steps. A change from 30 to 35 mV
# only lies between the held steps at 25 and 50 mV and is not seen.
test headroom-narrow-change {a change narrower than a step between two held steps is not seen} -body {
    one_near [margin 1.1655 1.1705 $low_zt] 200 0
} -result 1

# READY AFTER SETTLING
# pd falls at 100 ns; ready crosses 0.6 V halfway up a 1 ns edge. The output settles 76 ns after pd.

set settled {0 0 150n 0 160n 70m 200n 60m 500n 60m}

proc ready {wave} {
    run_case ready_known.spice [list DIFFERENCE $::settled READY $wave]
}

test ready-late {ready at 200.5 ns: 100.5 ns, 24.5 ns after the settle} -body {
    set result [ready {0 0 200n 0 201n 1.2}]
    list [near [figure $result ready_ns] 100.5 0.05] [near [figure $result ready_margin_ns] 24.5 0.25]
} -result {1 1}

test ready-early {ready at 150.5 ns: 50.5 ns, 25.5 ns before the settle} -body {
    set result [ready {0 0 150n 0 151n 1.2}]
    list [near [figure $result ready_ns] 50.5 0.05] [near [figure $result ready_margin_ns] -25.5 0.25]
} -result {1 1}

test ready-fall-first {high from the start, low at 150 ns, up at 200 ns: the rise counts} -body {
    near [figure [ready {0 1.2 150n 1.2 151n 0 200n 0 201n 1.2}] ready_ns] 100.5 0.05
} -result 1

test ready-glitch {a glitch at 120 ns is the first rise} -body {
    near [figure [ready {0 0 120n 0 121n 1.2 122n 1.2 123n 0 200n 0 201n 1.2}] ready_ns] 20.5 0.05
} -result 1

test ready-never {a ready that never rises prints neither figure} -body {
    set result [ready {0 0 500n 0}]
    list [figures $result ready_ns] [figures $result ready_margin_ns] [string match "*ready never rose*" [lindex $result 2]]
} -result {{} {} 1}

test ready-missing-vector {without the ready vector the measurement fails} -body {
    set result [run_case ready_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result ready_ns] [figures $result ready_margin_ns]
} -result {1 {} {}}

# SUPPLY CURRENT AND POWER
# Averages from 200 to 300 ns.

proc supply {supply load {replacements {}}} {
    run_case supply_known.spice [list SUPPLY $supply LOAD $load {*}$replacements]
}

# 1.2 V / 400 kohm = 3 uA drawn, 3.6 uW.
test supply-drawn {a resistor draws 3 uA: ipd_ua is +3} -body {
    set result [supply 1.2 {rload vdd 0 400k}]
    list [near [figure $result ipd_ua] 3.0 0.001] [near [figure $result power_mw] 3.6e-3 1e-6]
} -result {1 1}

# 5 uA pushed into vdd against the 3 uA drawn: -2 uA and -2.4 uW.
test supply-reversed {a source pushing 5 uA into vdd reads -2 uA} -body {
    set result [supply 1.2 "rload vdd 0 400k\nireverse 0 vdd 5u"]
    list [near [figure $result ipd_ua] -2.0 0.001] [near [figure $result power_mw] -2.4e-3 1e-6]
} -result {1 1}

# A 1 mA burst from 100 to 150 ns lies before the window.
test supply-burst-before {a burst before the window does not count} -body {
    set result [supply 1.2 "rload vdd 0 400k\niburst vdd 0 pulse(0 1m 100n 1n 1n 50n 1)"]
    list [near [figure $result ipd_ua] 3.0 0.001] [near [figure $result power_mw] 3.6e-3 1e-6]
} -result {1 1}

# 10 uA from 250 ns on, 1 ns edge centred on 250 ns: 5 uA over the window, 8 uA in all.
test supply-burst-inside {a burst in the second half of the window counts half} -body {
    near [figure [supply 1.2 "rload vdd 0 400k\niburst vdd 0 pulse(0 10u 249.5n 1n 1n 1)"] ipd_ua] 8.0 0.005
} -result 1

# Pulsed load, 2 mA for 4 ns of every 10 ns with 1 ns edges: 1 mA on average, 1.2 mW at 1.2 V.
test supply-pulsed-load {a pulsed load averages to 1 mA and 1.2 mW} -body {
    set result [supply 1.2 {iload vdd 0 pulse(0 2m 0 1n 1n 4n 10n)}]
    list [near [figure $result power_mw] 1.2 0.002] [near [figure $result ipd_ua] 1000.0 2.0]
} -result {1 1}

# 1 kohm on a supply pulsed between 1.0 and 1.4 V (1 ns edges, 4 ns flat, 10 ns period): the mean of
# v^2 is (2 (1 + 1.4 + 1.96) / 3 + 4 1.96 + 4 1) / 10 = 1.474667 V^2, so 1.474667 mW, where the
# product of the mean voltage and the mean current would give 1.44 mW.
test supply-pulsed-supply {the power is the mean of v i, not the product of the means} -body {
    near [figure [supply {pulse(1.0 1.4 0 1n 1n 4n 10n)} {rload vdd 0 1k}] power_mw] 1.474667 0.002
} -result 1

test supply-window-outside {a window past the end of the run prints neither figure} -body {
    set result [supply 1.2 {rload vdd 0 400k} {{let window_stop = 300e-9} {let window_stop = 400e-9}}]
    list [figures $result ipd_ua] [figures $result power_mw]
} -result {{} {}}

test supply-no-source {without the source vdd both measurements fail} -body {
    set result [run_case supply_no_source.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result ipd_ua] [figures $result power_mw]
} -result {1 {} {}}

# CLOCK-STOP GATE OF THE SLEEP BENCH
# 400 kohm on 1.2 V draws 3 uA. pd rises at 420 ns; the clock's pulses rise at 1 + 8k ns and fall
# at 5 + 8k ns, so with 50 pulses it is last high until 397.1 ns, 22.9 ns before pd, and with 51
# until 405.1 ns, inside the two periods (16 ns) before pd.

proc clock_stop {ready pulses {replacements {}}} {
    run_case clock_stop_known.spice [list READY $ready CLOCK "pulse(0 1.2 1n 100p 100p 3.9n 8n $pulses)" {*}$replacements]
}

set ready_up {0 0 100n 0 101n 1.2}

test clock-stop-planned {ready high and the clock stopped after 48 pulses: 3 uA} -body {
    one_near [figures [clock_stop $ready_up 48] ipd_ua] 3.0 0.001
} -result 1

test clock-stop-margin {the clock last high 22.9 ns before pd passes} -body {
    one_near [figures [clock_stop $ready_up 50] ipd_ua] 3.0 0.001
} -result 1

test clock-stop-late {the clock last high 14.9 ns before pd fails} -body {
    set result [clock_stop $ready_up 51]
    list [figures $result ipd_ua] [string match "*did not run as planned*" [lindex $result 2]]
} -result {{} 1}

test clock-stop-running {a clock that never stops fails} -body {
    figures [clock_stop $ready_up 0] ipd_ua
} -result {}

test clock-stop-ready-low {ready low when pd rises fails} -body {
    set result [clock_stop {0 0 500n 0} 48]
    list [figures $result ipd_ua] [string match "*did not run as planned*" [lindex $result 2]]
} -result {{} 1}

test clock-stop-ready-fell {ready high at first and low again before pd rises fails} -body {
    figures [clock_stop {0 0 100n 0 101n 1.2 400n 1.2 401n 0} 48] ipd_ua
} -result {}

test clock-stop-other-case {with clockstop 0 the gate is not applied} -body {
    one_near [figures [clock_stop {0 0 500n 0} 0 {clockstop=1 clockstop=0}] ipd_ua] 3.0 0.001
} -result 1

test clock-stop-no-clock {without the clk vector no current is printed} -body {
    figures [clock_stop $ready_up 48 {{vclock clk} {vclock other}}] ipd_ua
} -result {}

# START-UP EVENTS
# The enable rises from 0 to 1.2 V over 100 to 101 ns (0.3 V at 100.25 ns); the event voltage rises
# over 200 to 210 ns (0.6 V at 205 ns).

proc events {enable event {level 0.6}} {
    run_case startup_events_known.spice [list ENABLE $enable EVENT $event LEVEL $level]
}

set enable_up {0 0 100n 0 101n 1.2}

test events-known {both events at their crossings, found} -body {
    set result [events $enable_up {0 0 200n 0 210n 1.2}]
    list [near [lindex [figures $result tenable] end] 100.25e-9 1e-12] \
        [near [lindex [figures $result tevent] end] 205e-9 1e-12] [figures $result found]
} -result {1 1 1.000000e+00}

test events-level {a level of 0.9 V moves the event to 207.5 ns} -body {
    near [lindex [figures [events $enable_up {0 0 200n 0 210n 1.2} 0.9] tevent] end] 207.5e-9 1e-12
} -result 1

test events-rise-only {a fall through the level at 155 ns is passed over for the rise at 305 ns} -body {
    set result [events $enable_up {0 1.2 150n 1.2 160n 0 300n 0 310n 1.2}]
    list [near [lindex [figures $result tevent] end] 305e-9 1e-12] [figures $result found]
} -result {1 1.000000e+00}

test events-no-enable {an enable that never rises is not found} -body {
    set result [events {0 0 500n 0} {0 0 200n 0 210n 1.2}]
    list [lindex [figures $result tenable] end] [figures $result found] \
        [string match "*found no enable or no event*" [lindex $result 2]]
} -result {-1.00000e+00 0.000000e+00 1}

test events-no-event {an event voltage that stops below the level is not found} -body {
    set result [events $enable_up {0 0 200n 0 210n 0.5}]
    list [lindex [figures $result tevent] end] [figures $result found]
} -result {-1.00000e+00 0.000000e+00}

test events-stale {a second measurement that finds no event does not keep the first one's} -body {
    set result [run_case startup_events_stale.spice]
    list [near [figure $result first_event] 205e-9 1e-12] [lindex [figures $result tevent] end] [figures $result found]
} -result {1 -1.00000e+00 0.000000e+00}

test events-no-vector {without the event vector nothing is found and ngspice reports it} -body {
    set result [run_case startup_events_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result found]
} -result {1 0.000000e+00}

# OUTPUT OFFSET
# outp - outn of an operating point in mV.

proc offset {outp outn {replacements {}}} {
    run_case offset_known.spice [list OUTP $outp OUTN $outn {*}$replacements]
}

test offset-known {outp 3 mV above outn reads +3 mV} -body {
    one_near [figures [offset 0.603 0.600] vos_mv] 3.0 1e-6
} -result 1

test offset-sign {outn 3 mV above outp reads -3 mV} -body {
    one_near [figures [offset 0.600 0.603] vos_mv] -3.0 1e-6
} -result 1

test offset-scale {6.5 mV reads 6.5, not a factor off} -body {
    one_near [figures [offset 0.6065 0.600] vos_mv] 6.5 1e-6
} -result 1

test offset-transient {a transient instead of an operating point prints nothing} -body {
    set result [offset 0.603 0.600 [list "op\n.endc" "tran 1n 10n\n.endc"]]
    list [figures $result vos_mv] [string match "*not an operating point*" [lindex $result 2]]
} -result {{} 1}

test offset-no-output {without outn the measurement fails} -body {
    set result [offset 0.603 0.600 {{voutn outn} {voutn other} {rn outn} {rn other}}]
    list [expr {[lindex $result 1] > 0}] [figures $result vos_mv]
} -result {1 {}}

# NOISE REFERRED TO THE LIGHT
# Thermal noise of rnoise at the input, flat transimpedance: in = sqrt(4 k T / R (1 GHz - 10 kHz))
# at 300.15 K, 40.71 nA for 10 kohm and twice that for 2.5 kohm.

proc thermal_na {resistance} {
    expr {1e9 * sqrt(4 * 1.380649e-23 * 300.15 / $resistance * (1e9 - 1e4))}
}

test noise-known {10 kohm: 40.71 nA} -body {
    one_near [figures [run_case noise_known.spice] in_rms_na] [thermal_na 10e3] 0.05
} -result 1

test noise-quarter {2.5 kohm: 81.43 nA} -body {
    one_near [figures [run_case noise_known.spice {{rnoise=10k} {rnoise=2.5k}}] in_rms_na] [thermal_na 2.5e3] 0.1
} -result 1

test noise-no-source {without the source vlight the measurement fails} -body {
    figures [run_case noise_no_source.spice] in_rms_na
} -result {}

test noise-no-gain {an output that does not depend on the light fails} -body {
    set result [run_case noise_no_gain.spice]
    list [figures $result in_rms_na] [string match "*does not depend on vlight*" [lindex $result 2]]
} -result {{} 1}

# LIFT OF A NODE IMPEDANCE
# 1 A into a known network. The lift is the largest |Z| from 10 MHz to 3 GHz over |Z| at 10 MHz.

# |Z| of r in series with l, shunted by c
proc rl_c {f r l c} {
    set w [expr {$::two_pi * $f}]
    expr {sqrt(($r * $r + $w * $w * $l * $l) / (pow(1 - $w * $w * $l * $c, 2) + pow($w * $r * $c, 2)))}
}

# |Z| of 1 kohm in series with two parallel tanks of Q 2, r1 at 300 MHz and r2 at 2 GHz
proc two_tanks {f r1 r2} {
    set re 1000.0
    set im 0.0
    foreach r [list $r1 $r2] f0 {300e6 2e9} {
        set x [expr {2.0 * ($f / $f0 - $f0 / $f)}]
        set re [expr {$re + $r / (1 + $x * $x)}]
        set im [expr {$im - $r * $x / (1 + $x * $x)}]
    }
    expr {hypot($re, $im)}
}

# largest value of a magnitude procedure from 10 MHz to 3 GHz on 20000 points a decade, over its
# value at 10 MHz, and where it lies
proc known_lift {magnitude args} {
    set low [$magnitude 10e6 {*}$args]
    set peak $low
    set where 10e6
    for {set k 0} {$k <= 50000} {incr k} {
        set f [expr {10e6 * pow(10, $k / 20000.0)}]
        if {$f > 3e9} break
        set value [$magnitude $f {*}$args]
        if {$value > $peak} {
            set peak $value
            set where $f
        }
    }
    list [expr {$peak / $low}] [expr {$where / 1e6}]
}

proc lift {network {replacements {}}} {
    run_case lift_known.spice [list NETWORK $network {*}$replacements]
}

set rl_network {rseries node middle R
lseries middle 0 L
cnode node 0 C}

proc rl_case {r l c} {
    lift [string map [list R $r L $l C $c] $::rl_network]
}

test lift-known {500 ohm and 50 nH shunted by 200 fF: lift 1.468 near 1.37 GHz} -body {
    lassign [known_lift rl_c 500.0 50e-9 200e-15] expected where
    set result [rl_case 500 50n 200f]
    list [near [figure $result lift] $expected [expr {0.003 * $expected}]] \
        [near [figure $result lift_peak_mhz] $where [expr {0.02 * $where}]] \
        [near [figure $result lift_low_ohm] 500.0 0.5]
} -result {1 1 1}

test lift-inductance-doubled {100 nH reads its own, greater lift} -body {
    lassign [known_lift rl_c 500.0 100e-9 200e-15] expected
    lassign [known_lift rl_c 500.0 50e-9 200e-15] single
    set value [figure [rl_case 500 100n 200f] lift]
    list [near $value $expected [expr {0.003 * $expected}]] [expr {abs($value - $single) > 0.2}]
} -result {1 1}

test lift-diode-load {a load without inductance falls from 10 MHz on and reads 1} -body {
    set result [rl_case 500 1p 200f]
    list [near [figure $result lift] 1.0 1e-6] [near [figure $result lift_peak_mhz] 10.0 1e-6]
} -result {1 1}

# The resonance at 5 GHz lies above the window, so the lift is the value of the last point at or
# below 3 GHz, which lies between the values at 2.95 and 3 GHz, far below the peak's 40.
test lift-above-window {a peak at 5 GHz counts only up to 3 GHz} -body {
    set low [rl_c 10e6 100.0 20e-9 50e-15]
    set value [figure [rl_case 100 20n 50f] lift]
    list [expr {$value >= [rl_c 2.95e9 100.0 20e-9 50e-15] / $low}] [expr {$value <= [rl_c 3e9 100.0 20e-9 50e-15] / $low}] \
        [expr {[rl_c 5.03e9 100.0 20e-9 50e-15] / $low > 30}]
} -result {1 1 1}

set tanks_network {rbase node first 1k
rfirst first second R1
lfirst first second {R1/(2*6.283185307179586*300e6)}
cfirst first second {2/(R1*6.283185307179586*300e6)}
rsecond second 0 R2
lsecond second 0 {R2/(2*6.283185307179586*2e9)}
csecond second 0 {2/(R2*6.283185307179586*2e9)}}

proc tanks_case {r1 r2} {
    lift [string map [list R1 $r1 R2 $r2] $::tanks_network]
}

test lift-peak-early {the higher of two peaks comes first} -body {
    lassign [known_lift two_tanks 1000.0 500.0] expected where
    set result [tanks_case 1000 500]
    list [near [figure $result lift] $expected [expr {0.003 * $expected}]] \
        [near [figure $result lift_peak_mhz] $where [expr {0.02 * $where}]] [expr {$where < 400}]
} -result {1 1 1}

test lift-peak-late {the higher of two peaks comes last} -body {
    lassign [known_lift two_tanks 500.0 1000.0] expected where
    set result [tanks_case 500 1000]
    list [near [figure $result lift] $expected [expr {0.003 * $expected}]] \
        [near [figure $result lift_peak_mhz] $where [expr {0.02 * $where}]] [expr {$where > 1500}]
} -result {1 1 1}

# The branch's own impedance, r in series with l, read as the node's voltage over the branch's
# current: the 200 fF on the node takes the rest of the injected current and must not count.
proc rl_branch {f r l} {
    set w [expr {$::two_pi * $f}]
    expr {hypot($r, $w * $l)}
}

test lift-branch-known {500 ohm and 30 nH in a sensed branch: lift 1.51 at 3 GHz, the node's capacitance left out} -body {
    lassign [known_lift rl_branch 500.0 30e-9] expected where
    set result [run_case lift_branch_known.spice [list NETWORK "rseries branch middle 500\nlseries middle 0 30n"]]
    lassign [known_lift rl_c 500.0 30e-9 200e-15] node
    list [near [figure $result lift] $expected [expr {0.003 * $expected}]] \
        [near [figure $result lift_peak_mhz] $where [expr {0.02 * $where}]] \
        [near [figure $result lift_low_ohm] 500.0 0.5] [expr {abs($expected - $node) > 0.1}]
} -result {1 1 1 1}

test lift-sweep-late {a sweep that starts above 10 MHz prints no lift} -body {
    set result [lift [string map {R 500 L 50n C 200f} $rl_network] {{ac dec 200 1e6 20e9} {ac dec 200 20e6 20e9}}]
    list [figures $result lift] [string match "*does not span*" [lindex $result 2]]
} -result {{} 1}

test lift-sweep-short {a sweep that stops below 3 GHz prints no lift} -body {
    set result [lift [string map {R 500 L 50n C 200f} $rl_network] {{ac dec 200 1e6 20e9} {ac dec 200 1e6 2e9}}]
    figures $result lift
} -result {}

test lift-missing-vector {without the node's vector the measurement fails} -body {
    set result [run_case lift_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result lift]
} -result {1 {}}

# PEAK IN A WINDOW
# A 0.4 V bump at 50 ns and a 0.25 V bump at 300 ns on a 20 mV floor.

set bumps {0 20m 40n 20m 50n 0.4 60n 20m 290n 20m 300n 0.25 310n 20m 500n 20m}

proc window {wave from to} {
    run_case window_known.spice [list WAVEFORM $wave FROM $from TO $to]
}

test window-first {the window to 100 ns holds the 0.4 V bump} -body {
    one_near [figures [window $bumps 1e-9 100e-9] window_peak] 0.4 1e-4
} -result 1

test window-second {the window from 100 ns holds only the 0.25 V bump} -body {
    one_near [figures [window $bumps 100e-9 500e-9] window_peak] 0.25 1e-4
} -result 1

test window-swapped {the bumps in the other order: 0.25 V first, 0.4 V later} -body {
    set swapped {0 20m 40n 20m 50n 0.25 60n 20m 290n 20m 300n 0.4 310n 20m 500n 20m}
    list [one_near [figures [window $swapped 1e-9 100e-9] window_peak] 0.25 1e-4] \
        [one_near [figures [window $swapped 100e-9 500e-9] window_peak] 0.4 1e-4]
} -result {1 1}

test window-floor {a window between the bumps reads the floor} -body {
    one_near [figures [window $bumps 100e-9 250e-9] window_peak] 0.02 1e-4
} -result 1

test window-outside {a window past the end of the run prints nothing} -body {
    set result [window $bumps 400e-9 600e-9]
    list [figures $result window_peak] [string match "*no points*" [lindex $result 2]]
} -result {{} 1}

test window-reversed {a window that ends before it starts prints nothing} -body {
    figures [window $bumps 300e-9 100e-9] window_peak
} -result {}

test window-missing-vector {without the signal the measurement fails} -body {
    set result [run_case window_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result window_peak]
} -result {1 {}}

# AWAKE FLOOR
# Half of 631 ohm times the photocurrent: 15.775 mV at 50 uA, 1.5775 mV at 5 uA. An output settled
# at 60 mV (76 ns after pd) is awake at 50 uA and not at 200 uA, where the floor is 63.1 mV.

set settled_60mv {0 0 150n 0 160n 70m 200n 60m 500n 60m}

proc awake {iavg} {
    run_case awake_known.spice [list WAVEFORM $::settled_60mv IAVG $iavg]
}

test awake-floor {the floor at 50 and 5 uA} -body {
    list [near [figure [awake 50e-6] awake_floor] 15.775e-3 1e-7] [near [figure [awake 5e-6] awake_floor] 1.5775e-3 1e-8]
} -result {1 1}

test awake-settled {60 mV at 50 uA is awake and settles 76 ns after pd} -body {
    near [figure [awake 50e-6] settle_ns] 76.0 0.2
} -result 1

test awake-too-low {60 mV at 200 uA lies below the floor and fails with the whole run} -body {
    set result [awake 200e-6]
    list [near [figure $result awake_floor] 63.1e-3 1e-6] [near [figure $result settle_ns] 400.0 0.2]
} -result {1 1}

# SLEEP ENTRY
# pd rises at 360 ns. Awake: ready high from 200 ns, output 30 mV against a 15.8 mV floor.
# Asleep at the end: ready low from 361 ns, in back at 20 mV.

set entry_ready {0 0 200n 0 201n 1.2 360n 1.2 361n 0 460n 0}
set entry_output {0 0 200n 0 250n 30m 360n 30m 370n 0 460n 0}
set entry_in {0 20m 100n 20m 110n 0.8 120n 0.25 360n 0.25 365n 0.32 370n 0.15 380n 0.2 390n 20m 460n 20m}

proc entry {{ready {}} {output {}} {input {}}} {
    foreach name {ready output input} default [list $::entry_ready $::entry_output $::entry_in] {
        if {[set $name] eq {}} {set $name $default}
    }
    run_case entry_known.spice [list READY $ready OUTPUT $output INPUT $input]
}

test entry-known {the peak after pd rises is 320 mV, not the 800 mV of the wake} -body {
    one_near [figures [entry] vin_entry_mv] 320.0 0.5
} -result 1

test entry-late-peak {the higher of two peaks after pd comes last} -body {
    set input {0 20m 360n 0.25 365n 0.32 370n 0.15 380n 0.45 390n 20m 460n 20m}
    one_near [figures [entry {} {} $input] vin_entry_mv] 450.0 0.5
} -result 1

test entry-not-ready {ready low before pd rises: no figure} -body {
    set result [entry {0 0 460n 0}]
    list [figures $result vin_entry_mv] [string match "*not awake*" [lindex $result 2]]
} -result {{} 1}

test entry-not-awake {an output below the floor before pd rises: no figure} -body {
    figures [entry {} {0 0 250n 10m 360n 10m 370n 0 460n 0}] vin_entry_mv
} -result {}

test entry-still-ready {ready still high at the end: no figure} -body {
    figures [entry {0 0 200n 0 201n 1.2 460n 1.2}] vin_entry_mv
} -result {}

test entry-unclamped {in left at 0.3 V at the end: no figure} -body {
    figures [entry {} {} {0 20m 360n 0.25 365n 0.32 370n 0.3 460n 0.3}] vin_entry_mv
} -result {}

test entry-missing-vector {without the input node the measurement fails} -body {
    set result [run_case entry_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result vin_entry_mv]
} -result {1 {}}

# RAILS AND ENABLES THROUGH A WAKE
# Supply 1.2 V, logic supply 1.1 V, pd at 100 ns. Each node peaks once after 100 ns; o1r also
# peaks at 1.5 V before it, which must not count.

set rails_base {
    MAIN    {0 1.2 500n 1.2}
    REPLICA {0 1.2 50n 1.2 55n 1.5 60n 1.2 500n 1.2}
    OUTP    {0 0.8 500n 0.8}
    OUTN    {0 0.4 500n 0.4}
    BIAS    {0 0 120n 0 121n 1.1 500n 1.1}
    STAGE   {0 0 180n 0 181n 1.1 500n 1.1}
    FAST    {0 0 120n 0 121n 1.1 200n 1.1 201n 0 500n 0}
    SUPPLY 1.2 LOGIC 1.1 EDGE 100e-9
}

# one waveform replaced, as name and PWL pairs
proc rails {args} {
    set values [dict merge $::rails_base $args]
    set replacements {}
    dict for {key value} $values {lappend replacements $key $value}
    run_case rails_known.spice $replacements
}

test rails-o1 {o1 at 1.23 V: 30 mV above the supply; the early o1r peak does not count} -body {
    set result [rails MAIN {0 1.2 185n 1.2 186n 1.23 187n 1.2 500n 1.2}]
    list [one_near [figures $result wake_peak_mv] 30.0 0.01] [one_near [figures $result wake_swing_mv] 400.0 0.01]
} -result {1 1}

test rails-outn {outn at 1.25 V is the highest: 50 mV} -body {
    one_near [figures [rails OUTN {0 0.4 186n 0.4 187n 1.25 188n 0.4 500n 0.4}] wake_peak_mv] 50.0 0.01
} -result 1

test rails-order {o1r at 1.26 V before o1 at 1.22 V, and the other order: 60 mV both ways} -body {
    set first [rails REPLICA {0 1.2 121n 1.2 122n 1.26 123n 1.2 500n 1.2} MAIN {0 1.2 185n 1.2 186n 1.22 187n 1.2 500n 1.2}]
    set last [rails REPLICA {0 1.2 185n 1.2 186n 1.26 187n 1.2 500n 1.2} MAIN {0 1.2 121n 1.2 122n 1.22 123n 1.2 500n 1.2}]
    list [one_near [figures $first wake_peak_mv] 60.0 0.01] [one_near [figures $last wake_peak_mv] 60.0 0.01]
} -result {1 1}

test rails-inside {outputs under the supply read the closest approach, -400 mV} -body {
    set result [rails MAIN {0 0.6 500n 0.6} REPLICA {0 0.6 500n 0.6}]
    one_near [figures $result wake_peak_mv] -400.0 0.01
} -result 1

test rails-swing-sign {outp below outn by 500 mV reads a swing of 500 mV} -body {
    one_near [figures [rails OUTP {0 0.8 190n 0.8 191n 0.1 192n 0.8 500n 0.8} OUTN {0 0.6 500n 0.6}] wake_swing_mv] 500.0 0.01
} -result 1

test rails-enables {bias_en kicked to 1.14 V and fast to 1.12 V: 40 mV is the greatest} -body {
    set result [rails BIAS {0 0 120n 0 121n 1.1 180n 1.1 181n 1.14 182n 1.1 500n 1.1} \
        FAST {0 0 120n 0 121n 1.1 200n 1.1 200.5n 1.12 201n 0 500n 0}]
    list [one_near [figures $result enable_peak_mv] 40.0 0.01] [one_near [figures $result bias_en_peak_mv] 40.0 0.01] \
        [one_near [figures $result fast_peak_mv] 20.0 0.01] [one_near [figures $result stage_en_peak_mv] 0.0 0.01]
} -result {1 1 1 1}

test rails-enables-order {stage_en kicked highest, after bias_en: 70 mV} -body {
    set result [rails BIAS {0 0 120n 0 121n 1.1 122n 1.13 123n 1.1 500n 1.1} \
        STAGE   {0 0 180n 0 181n 1.1 250n 1.1 251n 1.17 252n 1.1 500n 1.1}]
    list [one_near [figures $result enable_peak_mv] 70.0 0.01] [one_near [figures $result bias_en_peak_mv] 30.0 0.01]
} -result {1 1}

test rails-logic-supply {the enables are read against the logic supply, not the analog one} -body {
    one_near [figures [rails LOGIC 1.0] enable_peak_mv] 100.0 0.01
} -result 1

test rails-no-edge {pd outside the run prints nothing} -body {
    set result [rails EDGE 600e-9]
    list [figures $result wake_peak_mv] [figures $result enable_peak_mv] [string match "*outside the run*" [lindex $result 2]]
} -result {{} {} 1}

test rails-missing-vector {without o1r the measurement fails} -body {
    set result [run_case rails_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result wake_peak_mv]
} -result {1 {}}

# ENABLE EDGES
# 1.2 V supply, timed after 100 ns. A linear rise over 250 ps takes 200 ps from 10 to 90%.

proc edge {wave} {
    run_case edge_known.spice [list WAVEFORM $wave]
}

test edge-known {a 250 ps ramp at 150 ns: 200 ps} -body {
    one_near [figures [edge {0 0 150n 0 150.25n 1.2 300n 1.2}] edge_rise_ps] 200.0 0.5
} -result 1

test edge-doubled {a 500 ps ramp: 400 ps} -body {
    one_near [figures [edge {0 0 150n 0 150.5n 1.2 300n 1.2}] edge_rise_ps] 400.0 0.5
} -result 1

test edge-before {a fast rise before 100 ns does not count; the later 500 ps ramp does} -body {
    one_near [figures [edge {0 0 50n 0 50.1n 1.2 60n 1.2 60.1n 0 150n 0 150.5n 1.2 300n 1.2}] edge_rise_ps] 400.0 0.5
} -result 1

test edge-first {of two rises after 100 ns the first counts, in both orders} -body {
    set slow_first {0 0 150n 0 150.5n 1.2 160n 1.2 160.1n 0 200n 0 200.25n 1.2 300n 1.2}
    set fast_first {0 0 150n 0 150.25n 1.2 160n 1.2 160.1n 0 200n 0 200.5n 1.2 300n 1.2}
    list [one_near [figures [edge $slow_first] edge_rise_ps] 400.0 0.5] [one_near [figures [edge $fast_first] edge_rise_ps] 200.0 0.5]
} -result {1 1}

test edge-fall {a fall is not a rise: a high enable that falls at 150 ns prints nothing} -body {
    figures [edge {0 1.2 150n 1.2 150.25n 0 300n 0}] edge_rise_ps
} -result {}

test edge-short {a rise that stops at 80% prints nothing} -body {
    set result [edge {0 0 150n 0 150.25n 0.96 300n 0.96}]
    list [figures $result edge_rise_ps] [string match "*no rise*" [lindex $result 2]]
} -result {{} 1}

test edge-missing-vector {without the enable the measurement fails} -body {
    set result [run_case edge_no_vector.spice]
    list [expr {[lindex $result 1] > 0}] [figures $result edge_rise_ps]
} -result {1 {}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
