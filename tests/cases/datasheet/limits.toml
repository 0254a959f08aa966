kind = "models"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 56
unit = "dBohm"
about = "gain at 100 MHz # not a comment"

[[spec]]
name = "current"
figure = "sleep.i_ua"
max = 5
unit = "uA"
about = "sleep current"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
unit = "mV"
stretch = true
about = "output offset (quoted)"
samples = 30
statistic = "3sigma"

[[spec]]
name = "spread"
figure = "ac.gain_db"
min = 56
unit = "dBohm"
about = "gain in every mismatch sample"
samples = 3
at = {iavg = [5e-6, 50e-6]}
