kind = "models"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 56
unit = "dBohm"
about = "gain at 100 MHz # not a comment"
out_of_reach = [
  "attempt 1, with [brackets] and # inside: 55.5 dBohm",
  "attempt 2: 55.8 dBohm",   # a comment ] after an entry
]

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
