* Supply vdd with a known load, averaged from 200 to 300 ns; the test fills in the supply and load
vdd vdd 0 SUPPLY
LOAD

.control
tran 0.05n 300n
let window_start = 200e-9
let window_stop = 300e-9
.endc
.include $ROOT/tb/measure/supply_current.control
.include $ROOT/tb/measure/supply_power.control
.end
