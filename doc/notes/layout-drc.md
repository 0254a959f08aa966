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

The next draw was clean, and every draw since (`signoff run signoff/tia_front.toml`, DRC on one
thread, 5 to 8 s).
