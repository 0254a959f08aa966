# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tia_front.tcl
# Devices are the kit's generators; every wire below is drawn by hand.

# DRAWING PRIMITIVES
proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc tap {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set implant [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $contact $x1 $y1 $x2 $y2
    rect $implant [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# cuts that Magic's GDS output puts in a via rectangle: 0.19 um squares at 0.41 um pitch,
# 0.48 um once both sides reach 1.42 um
proc cuts {dx dy} {
    set pitch [expr {$dx >= 1.42 && $dy >= 1.42 ? 0.48 : 0.41}]
    set space [expr {$pitch - 0.19}]
    set nx [expr {int(floor(($dx - 0.01 + $space) / $pitch + 1e-6))}]
    set ny [expr {int(floor(($dy - 0.01 + $space) / $pitch + 1e-6))}]
    expr {$nx * $ny}
}

# side of a via rectangle holding n cuts in a line
proc via_span {n} {
    expr {0.3 + 0.41 * ($n - 1)}
}

# CHANNELS
# Main and shared nets have their tracks left of the rows and the replica's right of them, so
# no replica lane runs beside or across a main one. Each list starts with the track nearest the
# rows. Signal tracks are Metal5, with a Metal4 track between two of them.
set left_tracks {
    in 1.12 m5  vbn 0.3 m4  o1 0.71 m5  vbg 0.3 m4  x 0.3 m5  vbp 0.3 m4  g1 0.3 m5  vbp7 0.3 m4
    y 0.71 m5  vbgf 0.3 m4  g5 0.3 m5  sense 0.3 m4  hold 0.3 m4  holdb 0.3 m4  enb 0.3 m4  en 0.3 m4
    vdd_load 2.0 m4  vss 2.0 m4  vdd 2.0 m4
}
set right_tracks {
    inr 0.3 m5  vbp7r 0.3 m4  o1r 0.3 m5  renb 0.3 m4  renbb 0.3 m4  xr 0.3 m5  ren 0.3 m4
    yr 0.3 m5  g1r 0.3 m4  g5r 0.3 m5
}
set track_space 0.5
set track [dict create]
set x 0.3
for {set index [expr {[llength $left_tracks] - 3}]} {$index >= 0} {incr index -3} {
    lassign [lrange $left_tracks $index [expr {$index + 2}]] net width layer
    dict set track $net [dict create x [expr {$x + $width / 2.0}] width $width layer $layer side left]
    set x [expr {$x + $width + $track_space}]
}
set rowx [expr {$x + 0.7}]
# the booster row and the M4 rows fill the width between the channels
set rowright [expr {$rowx + 48.75}]
set reach [dict create]
set lanes {}
set bodies {}
set marks [open tia_front_marks.tcl w]
set dummies 0

# metal1 strip of a tie to its supply track, through offset vias
proc tie_lane {net y x2} {
    global track reach
    set tx [dict get $track $net x]
    rect m1 [expr {$tx - 0.55}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect via1 [expr {$tx - 0.55}] [expr {$y - 0.15}] [expr {$tx - 0.25}] [expr {$y + 0.15}]
    rect m2 [expr {$tx - 0.55}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.55}] [expr {$y + 0.15}]
    rect via3 [expr {$tx + 0.25}] [expr {$y - 0.15}] [expr {$tx + 0.55}] [expr {$y + 0.15}]
    dict lappend reach $net [list [expr {$y - 0.3}] [expr {$y + 0.3}]]
}

# DEVICES
# The generators centre a device on its diffusion in x. In y the box centre sits 0.095 um above
# the diffusion centre for nmos and 0.03 um for pmos (nwell below, gate contact above).
proc place {name yshift x y} {
    select cell $name
    lassign [box values] llx lly urx ury
    set cx [expr {($llx + $urx) / 2.0}]
    set cy [expr {($lly + $ury) / 2.0 - $yshift}]
    move to [grid [expr {$x - ($cx - $llx)}]]um [grid [expr {$y - ($cy - $lly)}]]um
    select clear
    return [expr {$urx - $llx}]
}

# Under 0.3 um the generator's gate contact sits too close to the strips, so the gate is brought
# out through a contact of our own further up.
# From 0.56 um up the strips get no Metal2 of the generator's: one via at the strip's lower end
# takes it down, so no Metal2 runs beside the neighbouring strip over the channel. The drains of
# M3 and M5 carry up to 192 uA, more than half of what their Metal1 takes, so they keep the
# generator's vias and Metal2 along the whole strip.
set drain_vias {M3A M3B M3R M5A M5B M5R}
proc mos {kind name w l nf x y {flip 1}} {
    box values 0 0 0 0
    set contact [expr {$w < 0.3 ? 0 : 1}]
    set vias [expr {$w < 0.56 ? 100 : 0}]
    # the generator calls the outer strips drains, the opposite of the rows here
    set drainvias [expr {$name in $::drain_vias ? 100 : $vias}]
    magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l $l nf $nf guard 0 topc $contact botc 0 viagate 0 \
        viasrc $drainvias viadrn $vias
    set yshift [expr {$kind eq "n" ? 0.095 : 0.03}]
    if {$w < 0.3} {set yshift 0.0}
    set width [place $name $yshift 0 0]
    place $name $yshift [expr {$x + $width / 2.0}] $y
    if {$flip < 0} {
        select cell $name
        upsidedown
        if {$yshift != 0} {move s [grid [expr {2.0 * $yshift}]]um}
        select clear
    }
    return $width
}

# Magic writes rppd without its EXTBlock, so each body is listed for layout/gds_finish.tcl.
proc resistor {kind name w l x y} {
    global bodies
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l bar 0 guard 0
    set width [place $name 0 0 0]
    place $name 0 [expr {$x + $width / 2.0}] $y
    if {$kind eq "rppd"} {lappend bodies [list $name $w $l]}
    return $width
}

# EXTBlock over a body as finally placed, 0.185 um past its poly, since a placed body can sit
# half a grid step off the centre asked for
proc extblocks {} {
    global bodies marks
    foreach body $bodies {
        lassign $body name w l
        select cell $name
        lassign [box values] llx lly urx ury
        select clear
        set cx [expr {($llx + $urx) / 2.0}]
        set cy [expr {($lly + $ury) / 2.0}]
        set dx [expr {$w / 2.0 + 0.185}]
        set dy [expr {$l / 2.0 + 0.43 + 0.185}]
        puts $marks "extblock [grid [expr {$cx - $dx}]] [grid [expr {$cy - $dy}]] [grid [expr {$cx + $dx}]] [grid [expr {$cy + $dy}]]"
    }
}

proc capacitor {name w x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    set width [place $name 0 0 0]
    place $name 0 [expr {$x + $width / 2.0}] $y
    return $width
}

# pitch of source and drain strips
proc pitch {w l} {
    if {$w < 0.3} {return [expr {$l + 0.44}]}
    return [expr {$l + 0.38}]
}

# y range of a strip's metal2, around the diffusion centre
proc strip_span {w} {
    if {$w >= 0.56} {return [list [expr {-$w / 2.0 + 0.135}] [expr {$w / 2.0 - 0.135}]]}
    return {-0.145 0.145}
}

# ROWS
# A unit is a device with its terminals: sources, drains and lower plates go to the lanes on one
# side of the row, gates and upper plates to the lanes on the other. A bar (|) splits a row into
# its main half, placed from the left channel, and its replica half, placed against the right
# one, each ending in shorted dummies.
# A lane slot holds one net, or a main net and a replica net end to end. A slot named - is left
# empty, to space two signal lanes apart. Lanes are 0.3 um wide unless the row's widths say
# otherwise, and its cuts give the cuts in a line where a lane meets a Metal5 track.
# Two rows can face each other across one set of source and drain lanes: the first keeps its
# gates on top and has no tap, the second is mirrored, with its gates and its tap below. Strips
# of a row's up nets go to lanes on the gate side, which leaves the shared lanes to the others.
proc unit_extent {unit} {
    lassign $unit type name w l
    switch $type {
        res {return [list [expr {$l / 2.0 + 0.43}] [expr {$l / 2.0 + 0.43}]]}
        cap {return [list [expr {$w / 2.0 + 2.5}] [expr {$w / 2.0 + 1.6}]]}
        default {return [list [expr {$w / 2.0}] [expr {$w / 2.0}]]}
    }
}

proc mos_parameters {w l nf} {
    set contact [expr {$w < 0.3 ? 0 : 1}]
    set vias [expr {$w < 0.56 ? 100 : 0}]
    list w $w l $l nf $nf guard 0 topc $contact botc 0 viagate 0 viasrc $vias viadrn $vias
}

# width of a unit's device, from a probe instance that is deleted again
proc unit_width {kind unit} {
    lassign $unit type name w l
    box values 0 0 0 0
    switch $type {
        res {magic::gencell sg13g2::[lindex $unit 4] probe w $w l $l bar 0 guard 0}
        cap {magic::gencell sg13g2::cap_cmim probe w $w l $w}
        dummy {magic::gencell sg13g2::sg13_lv_${kind}mos probe {*}[mos_parameters $w $l 1]}
        default {magic::gencell sg13g2::sg13_lv_${kind}mos probe {*}[mos_parameters $w $l [lindex $unit 4]]}
    }
    select cell probe
    lassign [box values] llx lly urx ury
    delete
    select clear
    expr {$urx - $llx}
}

proc unit_gap {unit} {
    expr {[lindex $unit 0] eq "cap" ? 2.0 : 0.8}
}

proc tapped {side net x} {
    upvar lanestart lanestart lanend lanend
    set key [list $side $net]
    if {![dict exists $lanend $key] || [dict get $lanend $key] < $x} {dict set lanend $key $x}
    if {![dict exists $lanestart $key] || [dict get $lanestart $key] > $x} {dict set lanestart $key $x}
}

proc slot_width {slot widths} {
    set width 0.3
    foreach net $slot {
        if {[dict exists $widths $net]} {set width [expr {max($width, [dict get $widths $net])}]}
    }
    return $width
}

# centres of a row's slots, from the first one outwards
proc slot_offsets {slots widths} {
    set offsets {}
    set offset 0.0
    set previous {}
    foreach slot $slots {
        set width [slot_width $slot $widths]
        if {$previous ne ""} {set offset [expr {$offset + $previous / 2.0 + 0.5 + $width / 2.0}]}
        lappend offsets $offset
        set previous $width
    }
    return $offsets
}

# y of a point dy from the device centre, towards the gates
proc at {dy} {
    upvar yc yc dir dir
    expr {$yc + $dir * $dy}
}

proc row {kind top units gateslots sdslots {options {}}} {
    global rowx rowright lanes shared dummies
    set widths [expr {[dict exists $options widths] ? [dict get $options widths] : {}}]
    set cuts [expr {[dict exists $options cuts] ? [dict get $options cuts] : {}}]
    set pair [expr {[dict exists $options pair] ? [dict get $options pair] : ""}]
    set rise [expr {[dict exists $options up] ? [dict get $options up] : {}}]
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    if {[dict exists $options supply]} {set supply [dict get $options supply]}
    set above 0.0
    set below 0.0
    foreach unit $units {
        if {$unit eq "|"} continue
        lassign [unit_extent $unit] up down
        set above [expr {max($above, $up)}]
        set below [expr {max($below, $down)}]
    }
    set gateoffsets [slot_offsets $gateslots $widths]
    set gatey [dict create]
    set sdy [dict create]

    if {$pair eq "second"} {
        set dir -1
        set sdslots [dict get $shared slots]
        set sdy [dict get $shared lanes]
        set yc [expr {[dict get $shared nearest] - 1.1 - $below}]
        set rowtop [dict get $shared edge]
    } else {
        set dir 1
        set lastwidth [slot_width [lindex $gateslots end] $widths]
        set yc [expr {$top - 0.25 - $lastwidth / 2.0 - [lindex $gateoffsets end] - 1.4 - $above}]
        set rowtop $top
        foreach slot $sdslots offset [slot_offsets $sdslots $widths] {
            foreach net $slot {
                if {$net ne "-"} {dict set sdy $net [expr {$yc - $below - 1.1 - $offset}]}
            }
        }
    }
    foreach slot $gateslots offset $gateoffsets {
        foreach net $slot {
            if {$net ne "-"} {dict set gatey $net [expr {$yc + $dir * ($above + 1.4 + $offset)}]}
        }
    }
    set sdoffsets [slot_offsets $sdslots $widths]
    set sdfar [expr {$yc - $below - 1.1 - [lindex $sdoffsets end] - [slot_width [lindex $sdslots end] $widths] / 2.0}]
    if {$pair eq "second"} {
        set lastwidth [slot_width [lindex $gateslots end] $widths]
        set tiey [expr {[at [expr {$above + 1.4 + [lindex $gateoffsets end]}]] - $lastwidth / 2.0 - 0.85}]
    } else {
        set tiey [expr {$sdfar - 0.85}]
    }
    set lanestart [dict create]
    set lanend [dict create]

    # replica half against the right channel
    set split [lsearch -exact $units |]
    if {$split >= 0} {
        set replica 0.0
        foreach unit [lrange $units [expr {$split + 1}] end] {
            set replica [expr {$replica + [unit_width $kind $unit] + [unit_gap $unit]}]
        }
        set replicastart [expr {$rowright - ($replica - [unit_gap [lindex $units end]])}]
    }

    set x $rowx
    foreach unit $units {
        if {$unit eq "|"} {
            if {$x + 2.0 > $replicastart + 1e-6} {
                puts "row at $top: the halves overlap by [format %.2f [expr {$x + 2.0 - $replicastart}]] um"
            }
            set x [expr {max($x + 2.0, $replicastart)}]
            continue
        }
        set type [lindex $unit 0]
        if {$type eq "res"} {
            lassign $unit type name w l model upper lower
            set width [resistor $model $name $w $l $x $yc]
            set cx [expr {$x + $width / 2.0}]
            set half_pad [expr {$w / 2.0 - 0.07}]
            set pad [expr {$l / 2.0 + ($model eq "rsil" ? 0.345 : 0.425)}]
            set ytop [dict get $gatey $upper]
            rect m2 [expr {$cx - $half_pad}] [at [expr {$pad - 0.2}]] [expr {$cx + $half_pad}] [expr {$ytop + $dir * 0.15}]
            rect via2 [expr {$cx - $half_pad}] [expr {$ytop - 0.15}] [expr {$cx + $half_pad}] [expr {$ytop + 0.15}]
            tapped gate $upper [expr {$cx - $half_pad}]
            tapped gate $upper [expr {$cx + $half_pad}]
            set ybottom [dict get $sdy $lower]
            rect m2 [expr {$cx - $half_pad}] [expr {$ybottom - $dir * 0.15}] [expr {$cx + $half_pad}] [at [expr {0.2 - $pad}]]
            rect via2 [expr {$cx - $half_pad}] [expr {$ybottom - 0.15}] [expr {$cx + $half_pad}] [expr {$ybottom + 0.15}]
            tapped sd $lower [expr {$cx - $half_pad}]
            tapped sd $lower [expr {$cx + $half_pad}]
            set x [expr {$x + $width + 0.8}]
            continue
        }
        if {$type eq "cap"} {
            # upper plate through TopMetal1 and TopVia1, both plates to their lanes in metal4
            if {$dir < 0} {error "row at $top: a capacitor in a mirrored row"}
            lassign $unit type name w upper lower
            set width [capacitor $name $w $x $yc]
            set cx [expr {$x + $width / 2.0}]
            set half [expr {$w / 2.0 + 0.6}]
            set yvia [expr {$yc + $half + 1.2}]
            rect m6 [expr {$cx - 1.1}] $yc [expr {$cx + 1.1}] [expr {$yvia + 1.1}]
            rect via5 [expr {$cx - 0.6}] [expr {$yvia - 0.6}] [expr {$cx + 0.6}] [expr {$yvia + 0.6}]
            rect m5 [expr {$cx + 0.6}] [expr {$yvia - 0.3}] [expr {$cx + 1.6}] [expr {$yvia + 0.3}]
            rect via4 [expr {$cx + 1.15}] [expr {$yvia - 0.15}] [expr {$cx + 1.45}] [expr {$yvia + 0.15}]
            set ytop [dict get $gatey $upper]
            rect m4 [expr {$cx + 1.15}] [expr {$yvia - 0.15}] [expr {$cx + 1.45}] [expr {$ytop + 0.15}]
            rect via3 [expr {$cx + 1.15}] [expr {$ytop - 0.15}] [expr {$cx + 1.45}] [expr {$ytop + 0.15}]
            tapped gate $upper [expr {$cx + 1.15}]
            tapped gate $upper [expr {$cx + 1.45}]
            set ybottom [dict get $sdy $lower]
            rect m5 [expr {$cx - 0.4}] [expr {$yc - $half - 1.0}] [expr {$cx + 0.4}] [expr {$yc - $half + 0.1}]
            rect via4 [expr {$cx - 0.15}] [expr {$yc - $half - 0.9}] [expr {$cx + 0.15}] [expr {$yc - $half - 0.6}]
            rect m4 [expr {$cx - 0.15}] [expr {$ybottom - 0.15}] [expr {$cx + 0.15}] [expr {$yc - $half - 0.6}]
            rect via3 [expr {$cx - 0.15}] [expr {$ybottom - 0.15}] [expr {$cx + 0.15}] [expr {$ybottom + 0.15}]
            tapped sd $lower [expr {$cx - 0.15}]
            tapped sd $lower [expr {$cx + 0.15}]
            set x [expr {$x + $width + 2.0}]
            continue
        }
        lassign $unit type name w l nf source drain gate
        if {$type eq "dummy"} {
            set name D[incr dummies]
            set nf 1
            set source $supply
            set drain $supply
        }
        set width [mos $kind $name $w $l $nf $x $yc $dir]
        set cx [expr {$x + $width / 2.0}]
        set p [pitch $w $l]
        set dtop [expr {$w < 0.3 ? 0.075 : $w / 2.0}]
        lassign [strip_span $w] slo shi

        # sources and drains, those of the row's up nets to the gate side
        set rising 0
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            if {$net in $rise && $w >= 0.56} {
                set ylane [dict get $gatey $net]
                rect m1 [expr {$sx - 0.13}] [at [expr {$shi - 0.35}]] [expr {$sx + 0.13}] [at [expr {$shi + 0.05}]]
                rect via1 [expr {$sx - 0.1}] [at [expr {$shi - 0.3}]] [expr {$sx + 0.1}] [at $shi]
                rect m2 [expr {$sx - 0.1}] [at [expr {$shi - 0.3}]] [expr {$sx + 0.1}] [expr {$ylane + $dir * 0.15}]
                rect via2 [expr {$sx - 0.1}] [expr {$ylane - 0.15}] [expr {$sx + 0.1}] [expr {$ylane + 0.15}]
                tapped gate $net [expr {$sx - 0.1}]
                tapped gate $net [expr {$sx + 0.1}]
                set rising 1
                continue
            }
            set ylane [dict get $sdy $net]
            if {$w >= 0.56 && $k % 2 == 1 && $name in $::drain_vias} {
                rect m2 [expr {$sx - 0.1}] [expr {$ylane - $dir * 0.15}] [expr {$sx + 0.1}] [at [expr {$slo + 0.3}]]
            } elseif {$w < 0.56} {
                rect m2 [expr {$sx - 0.1}] [expr {$ylane - $dir * 0.15}] [expr {$sx + 0.1}] [at [expr {$slo + 0.1}]]
                rect m1 [expr {$sx - 0.15}] [at [expr {$slo - 0.3}]] [expr {$sx + 0.15}] [at [expr {$slo + 0.1}]]
            } else {
                rect m1 [expr {$sx - 0.13}] [at [expr {$slo - 0.05}]] [expr {$sx + 0.13}] [at [expr {$slo + 0.35}]]
                rect via1 [expr {$sx - 0.1}] [at $slo] [expr {$sx + 0.1}] [at [expr {$slo + 0.3}]]
                rect m2 [expr {$sx - 0.1}] [expr {$ylane - $dir * 0.15}] [expr {$sx + 0.1}] [at [expr {$slo + 0.3}]]
            }
            rect via2 [expr {$sx - 0.1}] [expr {$ylane - 0.15}] [expr {$sx + 0.1}] [expr {$ylane + 0.15}]
            tapped sd $net [expr {$sx - 0.1}]
            tapped sd $net [expr {$sx + 0.1}]
        }

        # gate contacts joined, or tied to the strips in a dummy. Where strips rise, the gate is
        # taken out past the first strip.
        set first [expr {$cx + (0.5 - $nf / 2.0) * $p}]
        set last [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $p}]
        set gx [expr {$rising ? $cx - $nf / 2.0 * $p - 0.5 : $cx}]
        if {$type eq "dummy"} {
            rect m1 [expr {$cx - $p / 2.0 - 0.1}] [at [expr {$dtop - 0.3}]] [expr {$cx + $p / 2.0 + 0.1}] [at [expr {$dtop + 0.325}]]
        } else {
            if {$w < 0.3} {
                rect poly [expr {$cx - 0.5}] [at $dtop] [expr {$cx + 0.5}] [at [expr {$dtop + 1.0}]]
                rect pc [expr {$cx - 0.18}] [at [expr {$dtop + 0.5}]] [expr {$cx + 0.18}] [at [expr {$dtop + 0.86}]]
                rect m1 [expr {$cx - 0.25}] [at [expr {$dtop + 0.45}]] [expr {$cx + 0.25}] [at [expr {$dtop + 0.91}]]
            } else {
                if {$nf > 1 || $rising} {
                    rect m1 [expr {min($first, $gx) - 0.1}] [at [expr {$dtop + 0.115}]] [expr {$last + 0.1}] [at [expr {$dtop + 0.325}]]
                }
                rect m1 [expr {$gx - 0.15}] [at [expr {$dtop + 0.2}]] [expr {$gx + 0.15}] [at [expr {$dtop + 0.9}]]
            }
            rect via1 [expr {$gx - 0.15}] [at [expr {$dtop + 0.6}]] [expr {$gx + 0.15}] [at [expr {$dtop + 0.9}]]
            set ylane [dict get $gatey $gate]
            rect m2 [expr {$gx - 0.15}] [at [expr {$dtop + 0.6}]] [expr {$gx + 0.15}] [expr {$ylane + $dir * 0.15}]
            rect via2 [expr {$gx - 0.15}] [expr {$ylane - 0.15}] [expr {$gx + 0.15}] [expr {$ylane + 0.15}]
            tapped gate $gate [expr {$gx - 0.15}]
            tapped gate $gate [expr {$gx + 0.15}]
        }
        set x [expr {$x + $width + 0.8}]
    }
    if {$x - 0.8 > $rowright + 1e-6} {
        puts "row at $top: [format %.2f [expr {$x - 0.8 - $rowx}]] um wide, past the right channel"
    }

    foreach side {gate sd} lanesy [list $gatey $sdy] {
        dict for {net y} $lanesy {
            set key [list $side $net]
            if {![dict exists $lanend $key]} {
                if {$pair eq ""} {puts "row at $top: no tap on lane $net, left out"}
                continue
            }
            set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.3}]
            set count [expr {[dict exists $cuts $net] ? [dict get $cuts $net] : 1}]
            lappend lanes [list $net $y [dict get $lanestart $key] [dict get $lanend $key] $width $count $top]
        }
    }
    set right [expr {$split >= 0 ? $rowright : $x - 0.8}]
    if {$pair eq "first"} {
        set shared [dict create slots $sdslots lanes $sdy edge $sdfar \
            nearest [expr {$yc - $below - 1.1 - [lindex $sdoffsets end]}]]
        set bottom $sdfar
    } else {
        tap [expr {$kind eq "n" ? "p" : "n"}] [expr {$rowx - 0.5}] [expr {$tiey - 0.43}] [expr {$right + 0.5}] [expr {$tiey + 0.43}]
        tie_lane $supply $tiey [expr {$right + 0.5}]
        set bottom [expr {$tiey - 0.9}]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$rowx - 1.0}] $bottom [expr {$right + 1.0}] $rowtop
    }
    if {$pair eq "first"} {return $bottom}
    return [expr {$bottom - 1.0}]
}

# CELL
load tia_front_drawn
box values 0 0 0 0
set y 0.0

# active load of the booster, two rows facing each other and one alone
foreach suffix {0 1 2} pair {first second {}} {
    set y [row p $y [list \
        {dummy D 5 1} \
        [list mos M7A$suffix 5 1 4 vdd y vbp7] \
        [list mos M7B$suffix 5 1 4 vdd y vbp7] \
        {dummy D 5 1} | {dummy D 5 1} \
        [list mos M7R$suffix 5 1 4 vdd yr vbp7r] \
        {dummy D 5 1}] {{vbp7 vbp7r} vdd} {{y yr}} \
        [dict create pair $pair up vdd cuts {y 2}]]
}

# booster with its compensation and clamps, the replica's half mirrored
set y [row n $y {
    {dummy D 3 0.13}
    {mos M3A 3 0.13 2 vss y x}
    {mos M3B 3 0.13 2 vss y x}
    {dummy D 3 0.13}
    {mos M12 4 0.13 1 vss y enb}
    {mos M11 2 0.13 1 vss x enb}
    {res R1 1 1 rsil g1 y}
    {res R3 0.5 3.9 rppd y cz}
    {cap C1 9.6 x cz}
    |
    {cap C1R 6.0 xr czr}
    {res R3R 0.5 6 rppd yr czr}
    {res R1R 1 1 rsil g1r yr}
    {mos M11R 0.5 0.13 1 vss xr renb}
    {mos M12R 0.5 0.13 1 vss yr renb}
    {dummy D 3 0.13}
    {mos M3R 3 0.13 2 vss yr xr}
    {dummy D 3 0.13}} {{x xr} {enb renb} {y yr} {g1 g1r}} {{y yr} vss {x xr} {cz czr}} \
    {widths {y 0.45 vss 0.7} cuts {y 2 yr 2}}]

# booster current source
set y [row p $y {
    {dummy D 3.5 1}
    {mos M6A 3.5 1 4 vdd x vbp}
    {mos M6B 3.5 1 4 vdd x vbp}
    {dummy D 3.5 1} | {dummy D 3.5 1}
    {mos M6R 3.5 1 4 vdd xr vbp}
    {dummy D 3.5 1}} {vbp} {{x xr} vdd}]

# booster input and the input clamps, facing each other across the input lane
foreach suffix {0 1} pair {first second} {
    set main [list {dummy D 1 0.25} [list mos M2A$suffix 1 0.25 4 in x vbgf] [list mos M2B$suffix 1 0.25 4 in x vbgf] {dummy D 1 0.25}]
    set replica [list {dummy D 1 0.25} [list mos M2R$suffix 1 0.25 4 inr xr vbgf] {dummy D 1 0.25}]
    set gates {vbgf {x xr} vss}
    if {$suffix == 0} {
        lappend main {mos M14 2 0.13 1 vss in hold}
        set replica [linsert $replica 0 {mos M14R 1 0.13 1 vss inr renb}]
        lappend gates {hold renb}
    }
    set y [row n $y [concat $main | $replica] $gates {{in inr}} [dict create pair $pair up {x xr vss}]]
}

# input bias sinks, facing each other across the input lane
foreach suffix {0 1} pair {first second} {
    set y [row n $y [list \
        {dummy D 2 1} \
        [list mos M4A$suffix 2 1 8 vss in vbn] \
        [list mos M4B$suffix 2 1 8 vss in vbn] \
        {dummy D 2 1} | {dummy D 2 1} \
        [list mos M4R$suffix 2 1 8 vss inr vbn] \
        {dummy D 2 1}] {vbn vss} {{in inr}} \
        [dict create pair $pair up vss widths {vss 0.4 in 0.45} cuts {in 3 inr 2}]]
}

# common-gate input device and its replica in common centroid, two rows facing each other with
# the replica unit between the main units in both. The replica's strips rise to lanes of their
# own on the gate side, nearest the row, so no replica riser crosses a main lane, and a vss lane
# lies between them and the main gate lane.
foreach suffix {0 1} pair {first second} {
    set y [row n $y [list \
        {dummy D 5 0.25} \
        [list mos M1A$suffix 5 0.25 2 in o1 g1] \
        [list mos M1R$suffix 5 0.25 2 inr o1r g1r] \
        [list mos M1B$suffix 5 0.25 2 in o1 g1] \
        {dummy D 5 0.25}] {g1r o1r inr vss g1} {o1 in} \
        [dict create pair $pair up {vss inr o1r} widths {o1 0.35 in 0.35} cuts {o1 2 in 2}]]
}

# gate resistors and gate capacitors of the active inductors
set y [row n $y {
    {res R8 0.5 2.0 rppd g5 o1}
    {cap C5 3.7 g5 vdd_load}
    |
    {cap C5R 2.6 g5r vdd_load}
    {res R8R 0.5 4.2 rppd g5r o1r}} {{g5 g5r}} {{o1 o1r} vdd_load}]

# active-inductor load and the output clamps, on the load supply with its own well
set y [row p $y {
    {mos M13 1 0.13 1 vdd_load o1 holdb}
    {dummy D 4 0.13}
    {mos M5A 4 0.13 2 vdd_load o1 g5}
    {mos M5B 4 0.13 2 vdd_load o1 g5}
    {dummy D 4 0.13} | {dummy D 4 0.13}
    {mos M5R 4 0.13 2 vdd_load o1r g5r}
    {dummy D 4 0.13}
    {mos M13R 1 0.13 1 vdd_load o1r renbb}} {{g5 g5r} - {holdb renbb}} {{o1 o1r} vdd_load} \
    {supply vdd_load widths {o1 0.4 vdd_load 0.6} cuts {o1 2}}]

# enables and the hold pull-up
set y [row p $y {
    {dummy D 1 0.13}
    {mos M9 0.5 0.13 1 vdd enb en}
    {mos M18 1 0.13 1 vdd hold en}
    {mos M15 0.15 4 1 vdd hold vss}
    {mos M22 0.5 0.13 1 vdd holdb hold}
    {dummy D 1 0.13} | {dummy D 1 0.13}
    {mos M24 0.5 0.13 1 vdd renbb renb}
    {mos M9R 0.5 0.13 1 vdd renb ren}
    {dummy D 1 0.13}} {{en ren} vss {hold renb}} {vdd {enb renb} hold {holdb renbb}}]
set y [row n $y {
    {dummy D 1 0.13}
    {mos M10 0.3 0.13 1 vss enb en}
    {mos M16 1 1 1 sense hold vbn}
    {mos M17 1 0.13 1 vss sense en}
    {mos M23 0.3 0.13 1 vss holdb hold}
    {dummy D 1 0.13} | {dummy D 1 0.13}
    {mos M25 0.3 0.13 1 vss renbb renb}
    {mos M10R 0.3 0.13 1 vss renb ren}
    {dummy D 1 0.13}} {{en ren} vbn {hold renb}} {vss {enb renb} hold sense {holdb renbb}}]

# bias line filters, the matched R7 pair between shorted dummies
set y [row n $y {
    {res RD0 0.5 19.4 rppd vss vss}
    {res R7 0.5 19.4 rppd vbp vbp7}
    {res R7R 0.5 19.4 rppd vbp vbp7r}
    {res R2 0.5 19.4 rppd vbg vbgf}
    {res RD1 0.5 19.4 rppd vss vss}
    {cap C2 10.0 vbgf vss}} {vss vbp vbg vbgf} {vbp7 vbp7r vbgf vss}]

# RIGHT CHANNEL
set x [expr {$rowright + 1.5}]
foreach {net width layer} $right_tracks {
    dict set track $net [dict create x [expr {$x + $width / 2.0}] width $width layer $layer side right]
    set x [expr {$x + $width + $track_space}]
}
set right [expr {$x + 0.2}]

# LANES
# A lane runs from its net's track to the far end of its taps, or between its taps for a net
# of one row. Where it meets a Metal5 track the via to Metal5 sits above the lane, along the
# track, to keep the vias unstacked. More cuts than the track's width holds are set in a line
# along the lane, on a local widening of the track, so the junction stays within the lane's
# own slot.

# lanes of two facing rows merged
set merged [dict create]
foreach lane $lanes {
    lassign $lane net ylane xlo xhi width count row
    set key [list $net [format %.3f $ylane]]
    if {[dict exists $merged $key]} {
        lassign [dict get $merged $key] net ylane olo ohi owidth ocount orow
        set lane [list $net $ylane [expr {min($xlo, $olo)}] [expr {max($xhi, $ohi)}] \
            [expr {max($width, $owidth)}] [expr {max($count, $ocount)}] $orow]
    }
    dict set merged $key $lane
}
set lanes [dict values $merged]

set drawn {}
foreach lane $lanes {
    lassign $lane net ylane xlo xhi width count row
    set half [expr {$width / 2.0}]
    if {![dict exists $track $net]} {
        rect m3 [expr {$xlo - 0.15}] [expr {$ylane - $half}] [expr {$xhi + 0.15}] [expr {$ylane + $half}]
        continue
    }
    set tx [dict get $track $net x]
    set tw [dict get $track $net width]
    set layer [dict get $track $net layer]
    set side [dict get $track $net side]
    if {$layer eq "m4"} {
        set vx [expr {max(0.3, $tw - 0.1) / 2.0}]
        set px1 [expr {$tx - $vx}]
        set px2 [expr {$tx + $vx}]
    } else {
        set padwidth [expr {max($tw, [via_span $count])}]
        set px1 [expr {$side eq "left" ? $tx - $tw / 2.0 : $tx + $tw / 2.0 - $padwidth}]
        set px2 [expr {$px1 + $padwidth}]
    }
    if {$side eq "left"} {
        set extent [list [expr {min($px1, $tx - $tw / 2.0)}] [expr {$xhi + 0.15}]]
    } else {
        set extent [list [expr {$xlo - 0.15}] [expr {max($px2, $tx + $tw / 2.0)}]]
    }
    lassign $extent x1 x2
    rect m3 $x1 [expr {$ylane - $half}] $x2 [expr {$ylane + $half}]
    foreach {other span} $drawn {
        lassign $span oy o1 o2 ohalf
        if {[lindex $other 0] ne $net && abs($oy - $ylane) < $half + $ohalf + 0.21 && $x1 < $o2 + 0.21 && $o1 < $x2 + 0.21} {
            puts "lane $net at [format %.2f $ylane] runs into lane [lindex $other 0]"
        }
    }
    lappend drawn [list $net $ylane] [list $ylane $x1 $x2 $half]
    if {$layer eq "m4"} {
        set vy [expr {max(0.3, $width) / 2.0}]
        rect via3 $px1 [expr {$ylane - $vy}] $px2 [expr {$ylane + $vy}]
        set via [cuts [expr {$px2 - $px1}] [expr {2 * $vy}]]
        set ytop [expr {$ylane + $vy}]
        set ybottom [expr {$ylane - $vy}]
    } else {
        set span [expr {max(0.3, $width)}]
        set y3 [expr {$ylane - $span / 2.0}]
        set y4 [expr {$y3 + $span + 0.1}]
        rect via3 $px1 $y3 $px2 [expr {$y3 + $span}]
        rect m4 $px1 $y3 $px2 [expr {$y4 + $span}]
        rect via4 $px1 $y4 $px2 [expr {$y4 + $span}]
        rect m5 $px1 $y4 $px2 [expr {$y4 + $span}]
        set via [cuts [expr {$px2 - $px1}] $span]
        set ytop [expr {$y4 + $span}]
        set ybottom $y3
    }
    dict lappend reach $net [list $ybottom $ytop]
    puts "junction $net row [format %.2f $row] lane [format %.2f $width] um cuts $via"
}

# SUBSTRATE RING
set ring [list -1.2 [expr {$y - 0.6}] [expr {$right + 1.5}] 1.6]
lassign $ring left lower right upper
tap p $left $lower [expr {$left + 0.6}] $upper
tap p [expr {$right - 0.6}] $lower $right $upper
tap p $left [expr {$upper - 0.6}] $right $upper
tap p $left $lower $right [expr {$lower + 0.6}]
tie_lane vss [expr {$lower + 0.3}] $right

# TRACKS AND PORTS
dict for {net spec} $track {
    if {![dict exists $reach $net]} {
        puts "track $net: no lane, left out"
        continue
    }
    set ylo [tcl::mathfunc::min {*}[lmap span [dict get $reach $net] {lindex $span 0}]]
    set yhi [tcl::mathfunc::max {*}[lmap span [dict get $reach $net] {lindex $span 1}]]
    set tx [dict get $spec x]
    set width [dict get $spec width]
    set layer [dict get $spec layer]
    rect $layer [expr {$tx - $width / 2.0}] [expr {$ylo - 0.1}] [expr {$tx + $width / 2.0}] [expr {$yhi + 0.1}]
    if {$net in {vdd vss vdd_load in o1 o1r vbn vbp vbg en ren}} {
        set pin [list [grid [expr {$tx - 0.15}]] [grid [expr {$yhi - 0.5}]] [grid [expr {$tx + 0.15}]] [grid [expr {$yhi - 0.2}]]]
        puts $marks "port $net [string map {m4 MET4 m5 MET5} $layer] $pin"
    }
}

extblocks
close $marks
select top cell
puts "tia_front_drawn bbox [box values]"
writeall force
gds write tia_front_drawn.gds
quit -noprompt
