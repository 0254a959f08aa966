# Run from build/layout: magic -dnull -noconsole -T $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-GDS.tech gds_finish.tcl
# The drawn cell is copied as Magic wrote it. The top cell adds what Magic's own GDS lacks:
# EXTBlock over each rppd body, grown 0.185 um past its poly, and the port labels.

proc extblock {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint EXTBLOCK
}

# Only the text layers carry a label into the GDS here, so the pin is a piece of the track on
# its metal's text layer.
proc port {name metal x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint ${metal}TXT
    label $name c ${metal}TXT
}

gds readonly true
gds rescale false
gds read tia_front_drawn.gds
load tia_front
box values 0 0 0 0
getcell tia_front_drawn child 0 0 parent 0 0
source tia_front_marks.tcl
gds write tia_front.gds
quit -noprompt
