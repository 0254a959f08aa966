# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tia_front.tcl
# Devices are the kit's generators; every wire below is drawn by hand.

# DRAWING PRIMITIVES
proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc tap {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set implant [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $contact $x1 $y1 $x2 $y2
    rect $implant [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# CHANNEL
# One vertical track a net, left of the rows. The signal path's tracks sit nearest the rows, the
# nets with most lanes nearest of all, each between two of the replica's.
set tracks {
    vdd 1.2 vss 1.2 vbg 0.3 vbgf 0.3 vbn 0.3 vbp 0.3 vbp7 0.3 vbp7r 0.3 en 0.3 ren 0.3 enb 0.3
    renb 0.3 hold 0.3 sense 0.3 g5r 0.3 g5 0.3 g1r 0.3 g1 0.3 xr 0.3 x 0.3 yr 0.3 y 0.3 o1r 0.3
    o1 0.3 inr 0.3 in 0.3
}
set trackx [dict create]
set trackw [dict create]
set x 0.3
foreach {net width} $tracks {
    set spacing [expr {$net in {g5r g5 g1r g1 yr y xr x o1r o1 inr in} ? 0.6 : 0.4}]
    dict set trackx $net [expr {$x + $width / 2.0}]
    dict set trackw $net $width
    set x [expr {$x + $width + $spacing}]
}
set rowx [expr {$x + 1.0}]
set reach [dict create]
set marks [open tia_front_marks.tcl w]
set dummies 0
set rowend 0.0

proc track_touch {net y} {
    global reach
    dict lappend reach $net $y
}

# metal3 lane from the net's track to its last tap, or between its taps for a net of one row
proc lane {net y xstart xend} {
    global trackx
    if {![dict exists $trackx $net]} {
        rect m3 [expr {$xstart - 0.15}] [expr {$y - 0.15}] [expr {$xend + 0.15}] [expr {$y + 0.15}]
        return
    }
    set tx [dict get $trackx $net]
    rect m3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$xend + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    if {[track_layer $net] eq "m5"} {
        rect m4 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.55}]
        rect via4 [expr {$tx - 0.15}] [expr {$y + 0.25}] [expr {$tx + 0.15}] [expr {$y + 0.55}]
    }
    track_touch $net $y
}

# Signal tracks run in Metal5 and the replica's in Metal4 between them, so the nearest signal
# track on the same layer is two pitches away. The via to Metal5 sits above the lane, along the
# track, to keep the vias unstacked.
proc track_layer {net} {
    expr {$net in {g5 g1 y x o1 in} ? "m5" : "m4"}
}

# metal1 strip of a tie to its supply track, through offset vias
proc tie_lane {net y x2} {
    global trackx
    set tx [dict get $trackx $net]
    rect m1 [expr {$tx - 0.55}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect via1 [expr {$tx - 0.55}] [expr {$y - 0.15}] [expr {$tx - 0.25}] [expr {$y + 0.15}]
    rect m2 [expr {$tx - 0.55}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.55}] [expr {$y + 0.15}]
    rect via3 [expr {$tx + 0.25}] [expr {$y - 0.15}] [expr {$tx + 0.55}] [expr {$y + 0.15}]
    track_touch $net $y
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
# takes it down, so no Metal2 runs beside the neighbouring strip over the channel.
proc mos {kind name w l nf x y} {
    box values 0 0 0 0
    set contact [expr {$w < 0.3 ? 0 : 1}]
    set vias [expr {$w < 0.56 ? 100 : 0}]
    magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l $l nf $nf guard 0 topc $contact botc 0 viagate 0 \
        viasrc $vias viadrn $vias
    set yshift [expr {$kind eq "n" ? 0.095 : 0.03}]
    if {$w < 0.3} {set yshift 0.0}
    set width [place $name $yshift 0 0]
    place $name $yshift [expr {$x + $width / 2.0}] $y
    return $width
}

# Magic writes rppd without its EXTBlock, so each body is listed for layout/gds_finish.tcl.
proc resistor {kind name w l x y} {
    global marks
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l bar 0 guard 0
    set width [place $name 0 0 0]
    set cx [expr {$x + $width / 2.0}]
    place $name 0 $cx $y
    if {$kind eq "rppd"} {
        set dx [expr {$w / 2.0 + 0.18}]
        set dy [expr {$l / 2.0 + 0.43 + 0.18}]
        puts $marks "extblock [grid [expr {$cx - $dx}]] [grid [expr {$y - $dy}]] [grid [expr {$cx + $dx}]] [grid [expr {$y + $dy}]]"
    }
    return $width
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
# A unit is a device with its terminals: sources, drains and lower plates drop to the lanes below
# the row, gates and upper plates rise to the lanes above it. Matched rows end in shorted dummies.
proc unit_extent {unit} {
    lassign $unit type name w l
    switch $type {
        res {return [list [expr {$l / 2.0 + 0.43}] [expr {$l / 2.0 + 0.43}]]}
        cap {return [list [expr {$w / 2.0 + 2.5}] [expr {$w / 2.0 + 1.6}]]}
        default {return [list [expr {$w / 2.0}] [expr {$w / 2.0}]]}
    }
}

proc tapped {net x} {
    upvar lanestart lanestart lanend lanend
    if {![dict exists $lanend $net] || [dict get $lanend $net] < $x} {dict set lanend $net $x}
    if {![dict exists $lanestart $net] || [dict get $lanestart $net] > $x} {dict set lanestart $net $x}
}

proc row {kind top units toplanes bottomlanes} {
    global rowx
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set above 0.0
    set below 0.0
    foreach unit $units {
        lassign [unit_extent $unit] up down
        set above [expr {max($above, $up)}]
        set below [expr {max($below, $down)}]
    }
    set nbottom [llength $bottomlanes]
    set yc [expr {$top - 0.4 - 1.4 - 0.8 * ([llength $toplanes] - 1) - $above}]
    # a lane named - is left empty, to space two signal lanes apart
    foreach net $toplanes index [lsearch -all $toplanes *] {
        dict set laney $net [expr {$yc + $above + 1.4 + 0.8 * $index}]
    }
    foreach net $bottomlanes index [lsearch -all $bottomlanes *] {
        dict set bottomy $net [expr {$yc - $below - 1.1 - 0.8 * $index}]
    }
    set toplanes [lsearch -all -inline -not -exact $toplanes -]
    set bottomlanes [lsearch -all -inline -not -exact $bottomlanes -]
    set tiey [expr {$yc - $below - 1.1 - 0.8 * ($nbottom - 1) - 1.0}]
    set lanestart [dict create]
    set lanend [dict create]

    set x $rowx
    foreach unit $units {
        set type [lindex $unit 0]
        if {$type eq "res"} {
            lassign $unit type name w l model upper lower
            set width [resistor $model $name $w $l $x $yc]
            set cx [expr {$x + $width / 2.0}]
            set half_pad [expr {$w / 2.0 - 0.07}]
            set pad_top [expr {$l / 2.0 + ($model eq "rsil" ? 0.345 : 0.425)}]
            set ytop [dict get $laney $upper]
            rect m2 [expr {$cx - $half_pad}] [expr {$yc + $pad_top - 0.2}] [expr {$cx + $half_pad}] [expr {$ytop + 0.15}]
            rect via2 [expr {$cx - $half_pad}] [expr {$ytop - 0.15}] [expr {$cx + $half_pad}] [expr {$ytop + 0.15}]
            tapped $upper [expr {$cx + $half_pad}]
            set ybottom [dict get $bottomy $lower]
            rect m2 [expr {$cx - $half_pad}] [expr {$ybottom - 0.15}] [expr {$cx + $half_pad}] [expr {$yc - $pad_top + 0.2}]
            rect via2 [expr {$cx - $half_pad}] [expr {$ybottom - 0.15}] [expr {$cx + $half_pad}] [expr {$ybottom + 0.15}]
            tapped $lower [expr {$cx + $half_pad}]
            set x [expr {$x + $width + 0.8}]
            continue
        }
        if {$type eq "cap"} {
            # upper plate through TopMetal1 and TopVia1, both plates to their lanes in metal4
            lassign $unit type name w upper lower
            set width [capacitor $name $w $x $yc]
            set cx [expr {$x + $width / 2.0}]
            set half [expr {$w / 2.0 + 0.6}]
            set yvia [expr {$yc + $half + 1.2}]
            rect m6 [expr {$cx - 1.1}] $yc [expr {$cx + 1.1}] [expr {$yvia + 1.1}]
            rect via5 [expr {$cx - 0.6}] [expr {$yvia - 0.6}] [expr {$cx + 0.6}] [expr {$yvia + 0.6}]
            rect m5 [expr {$cx + 0.6}] [expr {$yvia - 0.3}] [expr {$cx + 1.6}] [expr {$yvia + 0.3}]
            rect via4 [expr {$cx + 1.15}] [expr {$yvia - 0.15}] [expr {$cx + 1.45}] [expr {$yvia + 0.15}]
            set ytop [dict get $laney $upper]
            rect m4 [expr {$cx + 1.15}] [expr {$yvia - 0.15}] [expr {$cx + 1.45}] [expr {$ytop + 0.15}]
            rect via3 [expr {$cx + 1.15}] [expr {$ytop - 0.15}] [expr {$cx + 1.45}] [expr {$ytop + 0.15}]
            tapped $upper [expr {$cx + 1.45}]
            set ybottom [dict get $bottomy $lower]
            rect m5 [expr {$cx - 0.4}] [expr {$yc - $half - 1.0}] [expr {$cx + 0.4}] [expr {$yc - $half + 0.1}]
            rect via4 [expr {$cx - 0.15}] [expr {$yc - $half - 0.9}] [expr {$cx + 0.15}] [expr {$yc - $half - 0.6}]
            rect m4 [expr {$cx - 0.15}] [expr {$ybottom - 0.15}] [expr {$cx + 0.15}] [expr {$yc - $half - 0.6}]
            rect via3 [expr {$cx - 0.15}] [expr {$ybottom - 0.15}] [expr {$cx + 0.15}] [expr {$ybottom + 0.15}]
            tapped $lower [expr {$cx + 0.15}]
            set x [expr {$x + $width + 2.0}]
            continue
        }
        lassign $unit type name w l nf source drain gate
        if {$type eq "dummy"} {
            global dummies
            set name D[incr dummies]
            set nf 1
            set source $supply
            set drain $supply
        }
        set width [mos $kind $name $w $l $nf $x $yc]
        set cx [expr {$x + $width / 2.0}]
        set p [pitch $w $l]
        set dtop [expr {$yc + $w / 2.0}]
        if {$w < 0.3} {set dtop [expr {$yc + 0.075}]}
        lassign [strip_span $w] slo shi

        # sources and drains
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set ylane [dict get $bottomy $net]
            if {$w < 0.56} {
                rect m2 [expr {$sx - 0.1}] [expr {$ylane - 0.15}] [expr {$sx + 0.1}] [expr {$yc + $slo + 0.1}]
                rect m1 [expr {$sx - 0.15}] [expr {$yc + $slo - 0.3}] [expr {$sx + 0.15}] [expr {$yc + $slo + 0.1}]
            } else {
                rect m1 [expr {$sx - 0.13}] [expr {$yc + $slo - 0.05}] [expr {$sx + 0.13}] [expr {$yc + $slo + 0.35}]
                rect via1 [expr {$sx - 0.1}] [expr {$yc + $slo}] [expr {$sx + 0.1}] [expr {$yc + $slo + 0.3}]
                rect m2 [expr {$sx - 0.1}] [expr {$ylane - 0.15}] [expr {$sx + 0.1}] [expr {$yc + $slo + 0.3}]
            }
            rect via2 [expr {$sx - 0.1}] [expr {$ylane - 0.15}] [expr {$sx + 0.1}] [expr {$ylane + 0.15}]
            tapped $net [expr {$sx + 0.1}]
        }

        # gate contacts joined, or tied to the strips in a dummy
        set first [expr {$cx + (0.5 - $nf / 2.0) * $p}]
        set last [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $p}]
        if {$type eq "dummy"} {
            rect m1 [expr {$cx - $p / 2.0 - 0.1}] [expr {$dtop - 0.3}] [expr {$cx + $p / 2.0 + 0.1}] [expr {$dtop + 0.325}]
        } else {
            if {$w < 0.3} {
                rect poly [expr {$cx - 0.5}] $dtop [expr {$cx + 0.5}] [expr {$dtop + 1.0}]
                rect pc [expr {$cx - 0.18}] [expr {$dtop + 0.5}] [expr {$cx + 0.18}] [expr {$dtop + 0.86}]
                rect m1 [expr {$cx - 0.25}] [expr {$dtop + 0.45}] [expr {$cx + 0.25}] [expr {$dtop + 0.91}]
            } else {
                if {$nf > 1} {
                    rect m1 [expr {$first - 0.1}] [expr {$dtop + 0.115}] [expr {$last + 0.1}] [expr {$dtop + 0.325}]
                }
                rect m1 [expr {$cx - 0.15}] [expr {$dtop + 0.2}] [expr {$cx + 0.15}] [expr {$dtop + 0.9}]
            }
            rect via1 [expr {$cx - 0.15}] [expr {$dtop + 0.6}] [expr {$cx + 0.15}] [expr {$dtop + 0.9}]
            set ylane [dict get $laney $gate]
            rect m2 [expr {$cx - 0.15}] [expr {$dtop + 0.6}] [expr {$cx + 0.15}] [expr {$ylane + 0.15}]
            rect via2 [expr {$cx - 0.15}] [expr {$ylane - 0.15}] [expr {$cx + 0.15}] [expr {$ylane + 0.15}]
            tapped $gate [expr {$cx + 0.15}]
        }
        set x [expr {$x + $width + 0.8}]
    }

    foreach net [concat $toplanes $bottomlanes] {
        if {![dict exists $lanend $net]} {
            puts "row at $top: no tap on lane $net, left out"
        }
    }
    foreach net $toplanes {
        if {![dict exists $lanend $net]} continue
        lane $net [dict get $laney $net] [dict get $lanestart $net] [dict get $lanend $net]
    }
    foreach net $bottomlanes {
        if {![dict exists $lanend $net]} continue
        lane $net [dict get $bottomy $net] [dict get $lanestart $net] [dict get $lanend $net]
    }
    tap [expr {$kind eq "n" ? "p" : "n"}] [expr {$rowx - 0.5}] [expr {$tiey - 0.43}] [expr {$x - 0.3}] [expr {$tiey + 0.43}]
    tie_lane $supply $tiey [expr {$x - 0.3}]
    global rowend
    set rowend [expr {max($rowend, $x)}]
    set bottom [expr {$tiey - 0.9}]
    if {$kind eq "p"} {
        rect nwell [expr {$rowx - 1.0}] $bottom [expr {$x + 0.2}] $top
    }
    return [expr {$bottom - 1.0}]
}

# CELL
load tia_front_drawn
box values 0 0 0 0
set y 0.0

# active load of the booster
foreach suffix {0 1 2} {
    set y [row p $y [list \
        {dummy D 5 1} \
        [list mos M7A$suffix 5 1 4 vdd y vbp7] \
        [list mos M7R$suffix 5 1 4 vdd yr vbp7r] \
        [list mos M7B$suffix 5 1 4 vdd y vbp7] \
        {dummy D 5 1}] {vbp7 vbp7r} {yr vdd - y}]
}

# booster with its compensation and clamps
set y [row n $y {
    {dummy D 3 0.13}
    {mos M3A 3 0.13 2 vss y x}
    {mos M3R 3 0.13 2 vss yr xr}
    {mos M3B 3 0.13 2 vss y x}
    {dummy D 3 0.13}
    {mos M12 4 0.13 1 vss y enb}
    {res R1 1 1 rsil g1 y}
    {res R3 0.5 3.9 rppd y cz}
    {cap C1 8.0 x cz}
    {mos M11 2 0.13 1 vss x enb}
    {mos M12R 0.5 0.13 1 vss yr renb}
    {res R1R 1 1 rsil g1r yr}
    {res R3R 0.5 6 rppd yr czr}
    {cap C1R 6.0 xr czr}
    {mos M11R 0.5 0.13 1 vss xr renb}} {x enb y xr renb yr g1 - g1r} {y vss x cz yr czr xr}]

# booster current source
set y [row p $y {
    {dummy D 3.5 1}
    {mos M6A 3.5 1 4 vdd x vbp}
    {mos M6R 3.5 1 4 vdd xr vbp}
    {mos M6B 3.5 1 4 vdd x vbp}
    {dummy D 3.5 1}} {vbp} {x vdd xr}]

# booster input and the input clamps
foreach suffix {0 1} {
    set extra [expr {$suffix == 0 ? {{mos M14 2 0.13 1 vss in hold} {mos M14R 1 0.13 1 vss inr renb}} : {}}]
    set lanes [expr {$suffix == 0 ? {vbgf hold renb} : {vbgf}}]
    set y [row n $y [concat [list \
        {dummy D 1 0.25} \
        [list mos M2A$suffix 1 0.25 4 in x vbgf] \
        [list mos M2R$suffix 1 0.25 4 inr xr vbgf] \
        [list mos M2B$suffix 1 0.25 4 in x vbgf] \
        {dummy D 1 0.25}] $extra] $lanes {x vss in xr inr}]
}

# input bias sinks
foreach suffix {0 1} {
    set y [row n $y [list \
        {dummy D 2 1} \
        [list mos M4A$suffix 2 1 8 vss in vbn] \
        [list mos M4R$suffix 2 1 8 vss inr vbn] \
        [list mos M4B$suffix 2 1 8 vss in vbn] \
        {dummy D 2 1}] {vbn} {in vss inr}]
}

# common-gate input device and its replica in common centroid, each row led by one AI gate resistor
foreach suffix {0 1} resistor {{res R8 2 0.5 rppd g5 o1} {res R8R 2 1.28 rppd g5r o1r}} {
    set y [row n $y [list \
        $resistor \
        {dummy D 5 0.25} \
        [list mos M1A$suffix 5 0.25 2 in o1 g1] \
        [list mos M1R$suffix 5 0.25 2 inr o1r g1r] \
        [list mos M1B$suffix 5 0.25 2 in o1 g1] \
        {dummy D 5 0.25}] [list [lindex $resistor 5] - g1 - g1r] {o1 vss in o1r inr}]
}

# active-inductor load and the output clamps
set y [row p $y {
    {dummy D 4 0.13}
    {mos M5A 4 0.13 2 vdd o1 g5}
    {mos M5R 4 0.13 2 vdd o1r g5r}
    {mos M5B 4 0.13 2 vdd o1 g5}
    {dummy D 4 0.13}
    {mos M13 1 0.13 1 vdd o1 en}
    {mos M13R 1 0.13 1 vdd o1r ren}} {g5 - g5r en ren} {o1 vdd - o1r}]

# enables and the hold pull-up
set y [row p $y {
    {dummy D 1 0.13}
    {mos M9 0.5 0.13 1 vdd enb en}
    {mos M9R 0.5 0.13 1 vdd renb ren}
    {mos M18 1 0.13 1 vdd hold en}
    {mos M15 0.15 4 1 vdd hold vss}
    {dummy D 1 0.13}} {en ren vss} {vdd enb renb hold}]
set y [row n $y {
    {dummy D 1 0.13}
    {mos M10 0.3 0.13 1 vss enb en}
    {mos M10R 0.3 0.13 1 vss renb ren}
    {mos M16 1 1 1 sense hold vbn}
    {mos M17 1 0.13 1 vss sense en}
    {dummy D 1 0.13}} {en ren vbn} {vss enb renb hold sense}]

# bias line filters, the matched R7 pair between shorted dummies
set y [row n $y {
    {res RD0 0.5 19.4 rppd vss vss}
    {res R7 0.5 19.4 rppd vbp vbp7}
    {res R7R 0.5 19.4 rppd vbp vbp7r}
    {res R2 0.5 19.4 rppd vbg vbgf}
    {res RD1 0.5 19.4 rppd vss vss}
    {cap C2 10.0 vbgf vss}} {vss vbp vbg vbgf} {vbp7 vbp7r vbgf vss}]

# SUBSTRATE RING
set ring [list -1.2 [expr {$y - 0.6}] [expr {$rowend + 1.5}] 1.6]
lassign $ring left lower right upper
tap p $left $lower [expr {$left + 0.6}] $upper
tap p [expr {$right - 0.6}] $lower $right $upper
tap p $left [expr {$upper - 0.6}] $right $upper
tap p $left $lower $right [expr {$lower + 0.6}]
tie_lane vss [expr {$lower + 0.3}] $right

# TRACKS AND PORTS
foreach {net width} $tracks {
    set ys [dict get $reach $net]
    set tx [dict get $trackx $net]
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set layer [track_layer $net]
    if {$layer eq "m5"} {set yhi [expr {$yhi + 0.4}]}
    rect $layer [expr {$tx - $width / 2.0}] $ylo [expr {$tx + $width / 2.0}] $yhi
    if {$net in {vdd vss in o1 o1r vbn vbp vbg en ren}} {
        set pin [list [grid [expr {$tx - 0.15}]] [grid [expr {$yhi - 0.6}]] [grid [expr {$tx + 0.15}]] [grid [expr {$yhi - 0.3}]]]
        puts $marks "port $net [string map {m4 MET4 m5 MET5} $layer] $pin"
    }
}

close $marks
select top cell
puts "tia_front_drawn bbox [box values]"
writeall force
gds write tia_front_drawn.gds
quit -noprompt
