* The supply is not named vdd: both supply measurements must fail
vsupply vdd 0 1.2
rload vdd 0 400k

.control
tran 0.05n 300n
let window_start = 200e-9
let window_stop = 300e-9
.endc
.include $ROOT/tb/measure/supply_current.control
.include $ROOT/tb/measure/supply_power.control
.end
