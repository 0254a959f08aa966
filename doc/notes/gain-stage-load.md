# Gain stage load too high

## Failure

With 550 ohm loads the transimpedance at 100 MHz was 64 to 68.5 dBohm, far above the 56 dBohm
limit, and the bandwidth fell to 704 MHz at ss_hot (`signoff run signoff/tia.toml` at commit
b26370e, schematic).

## Cause

The pair is a 4:1 mirror of the final M5 (64u a side), so each side carries about 620 uA and the
load sets the gain as 4 R_L at low frequency. The large gain put a Miller multiple of the pair's
Cgd on `o1`, whose impedance is already about 800 ohm because gm5 was kept low for noise, so `o1`
became the dominant pole (872 MHz at ss_cold, from an AC probe of `o1`).

## Fix

The loads are 310 ohm (rppd 2u x 2.2u). The transimpedance is 60 to 63 dBohm and every corner
has more than 900 MHz after the other fixes (commit 62b9a57).

## Second pass

The pair is now a 3:1 mirror of M5 (48u a side) with 410 ohm loads (rppd 2u x 2.93u), which keeps
the transimpedance at 59.5 to 61.7 dBohm and saves about 0.6 mA at ff_hot against the 4:1 pair
(sign-off run at commit 441eee0).
