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
