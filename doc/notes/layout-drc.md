# DRC on the drawn input stage

The first full draw of tia_front (layout/tia_front.tcl) gave 18 errors in the kit's KLayout deck,
all in Metal1 and all at the narrow devices, while every matched row was clean.

## Failures

- M1.d (Metal1 area at least 0.09 um2), 6 times. Under W = 0.56 um the generator's source and
  drain strips carry only a 0.3 x 0.21 um piece of Metal1 around the one contact (M10, M10R and
  the dogbone of M15).
- M1.b (Metal1 space or notch at least 0.18 um), 12 times. At M15 (0.15/4 um) the generator's
  own gate contact sits 0.12 um from the strips. At the 0.3 um devices our gate bar was narrower
  than the generator's smaller gate pad and stuck out below it, which left a notch.

## Fixes

- Every strip of a device narrower than 0.56 um gets 0.4 um more Metal1 away from the gate.
- Under 0.3 um the generator draws no gate contact (`topc 0`). The script extends the poly by
  1 um and places its own contact 0.5 um above the channel.
- Single-finger devices get no gate bar, only the stub to the via.

The next draw was clean, and so was every draw until the rows were split into halves
(`signoff run signoff/tia_front.toml`, DRC on one thread, 5 to 12 s).

## Failures of the halved drawing

- M3.b (Metal3 space at least 0.21 um). A junction with two cuts on a 0.3 um Metal5 track stacked
  its cuts along the track, so its Metal3 pad reached 0.41 um past the lane, 0.09 um from the next
  lane. Cuts beyond what the track's width holds are now set in a line along the lane.
- M4.b (Metal4 space at least 0.21 um). That line of cuts, on the `in` and `o1` tracks, widened the
  Metal4 under the track to 0.19 um from the next Metal4 track. The `in`, `o1` and `y` tracks are
  now drawn as wide as their cuts (1.12, 0.71 and 0.71 um), and a pad wider than its track grows
  towards the rows only.
- M1.b (Metal1 space at least 0.18 um) between the substrate ring and the tap of the last row. The
  script reused the variable that held the next row's top for the lanes' y, so the ring was drawn
  from a lane. The lanes have a variable of their own.
- Rppd.d, in doc/notes/layout-gds.md.
