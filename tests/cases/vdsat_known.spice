* Level-1 devices at known bias, VDSAT = |VGS| - |VT| with VT 0.4 V: margins 50 mV (mfirst),
* 100 mV (msecond) and 200 mV (mthird, PMOS); the test fills in the drain voltages and the list
.param vd_first=0.35 vd_second=0.3 vd_third=0.6
.model nch nmos level=1 vto=0.4 kp=100u
.model pch pmos level=1 vto=-0.4 kp=50u
vdd vdd 0 1.2
vgate_first gate_first 0 0.7
vdrain_first drain_first 0 {vd_first}
mfirst drain_first gate_first 0 0 nch w=10u l=1u
vgate_second gate_second 0 0.6
vdrain_second drain_second 0 {vd_second}
msecond drain_second gate_second 0 0 nch w=10u l=1u
vgate_third gate_third 0 0.4
vdrain_third drain_third 0 {vd_third}
mthird drain_third gate_third vdd vdd pch w=10u l=1u

.control
set vdsat_parameter = vdsat
DEVICES
op
.endc
.include $ROOT/tb/measure/vdsat.control
.end
