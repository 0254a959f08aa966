# Run from a scratch folder: WIRE_LENGTH=40 CELL=long magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gate_wire.tcl
# A 0.3/0.13 nmos whose gate reaches a Metal3 wire of WIRE_LENGTH um, 0.3 um wide. Its gate
# area is 0.039 um2, so the wire's ratio is 7.7 for each um, against 200 in Ant.b.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

set length $env(WIRE_LENGTH)
load $env(CELL)
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos M1 w 0.3 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
select cell M1
lassign [box values] llx lly urx ury
select clear
set cx [expr {($llx + $urx) / 2.0}]

# gate contact up to Metal3
rect m1 [expr {$cx - 0.15}] [expr {$ury - 0.3}] [expr {$cx + 0.15}] [expr {$ury + 0.6}]
rect via1 [expr {$cx - 0.15}] [expr {$ury + 0.3}] [expr {$cx + 0.15}] [expr {$ury + 0.6}]
rect m2 [expr {$cx - 0.15}] [expr {$ury + 0.3}] [expr {$cx + 0.15}] [expr {$ury + 0.6}]
rect via2 [expr {$cx - 0.15}] [expr {$ury + 0.3}] [expr {$cx + 0.15}] [expr {$ury + 0.6}]
rect m3 [expr {$cx - 0.15}] [expr {$ury + 0.3}] [expr {$cx + $length}] [expr {$ury + 0.6}]

select top cell
writeall force
gds write $env(CELL).gds
quit -noprompt
