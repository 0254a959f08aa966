include = "LIMITS"

[[cell]]
name = "front"
schematic = "build/front.spice"
layout = "build/front.gds"

[[cell]]
name = "gain"
schematic = "build/gain.spice"

[[spec]]
name = "model_error"
figure = "model.error_db"
max = 1
unit = "dB"
about = "model against the transistors"
at = {iavg = [5e-6, 50e-6]}   # both currents

[[bench]]
name = "seq_sim"
command = "tclsh tb/seq_sim.tcl"
no_corners = "logic simulation takes no corner"

[[spec]]
name = "failures"
figure = "seq_sim.failures"
max = 0
about = "testbench failures"
