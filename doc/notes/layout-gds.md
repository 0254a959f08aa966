# The GDS of the input stage: EXTBlock and port labels

Magic writes its GDS from the main technology file, which has no layer for EXTBlock (111/0) and
does not generate it over rppd bodies, only over rsil. Without it the kit's LVS does not see an
rppd. tia_front has seven rppd (R2, R3, R3R, R7, R7R, R8, R8R).

## Failures

- A session with the kit's GDS layer set (ihp-sg13g2-GDS.tech) that read the drawn GDS for
  editing wrote it back without contacts (6/0), SBLK and the pin layers.
- With the drawn cell read-only and wrapped in a new top cell, labels painted on MET4PIN were
  not written at all, and labels on MET4 were moved to a layer with no text output. LVS then
  reported that no port had a label on a drawn shape of the top cell.

## Fixes

- layout/gds_finish.tcl reads the drawn GDS with `gds readonly true`, so every drawn cell is
  copied byte for byte, and makes tia_front a new top cell around it. The top cell adds EXTBlock
  over each rppd, 0.185 um past its poly (the boxes come from tia_front_marks.tcl, which the
  drawing script writes), and a piece of each port's track on MET4TXT with the port's label.
- MET4TXT is drawn on 50/25 and read back by Magic as Metal4, so the label sits on a drawn shape
  of the top cell.

DRC and LVS pass on that GDS (`signoff run signoff/tia_front.toml`).

## Later failure

Once the rows were redrawn, the rppd of the filter row failed Rppd.d (EXTBlock enclosure of
GatPoly at least 0.18 um) at seven places, by 2.5 nm. The generator's body can land half a grid
step off the centre asked for, and the boxes were drawn around the centre asked for. They are
now drawn around each body as finally placed, 0.185 um past its poly, once every row is drawn.
