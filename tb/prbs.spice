* prbs: whole receiver woken by its sequencer, then PRBS7 at 1.25 Gb/s to 1.5 us
.param iavg=5e-6 cnt=7
.param treset=10n tpd=20n pd_final=0 tdata=260n tstop=1.5u
.include $ROOT/tb/top_rig.spice
.include $ROOT/build/stim/prbs7.spice

* light levels 2/11 and 20/11 of the average (10 dB extinction), the average before the data
blight light 0 v={iavg*1e6*2/11} * (1 + 9 * v(pattern))
vprobe_iavg probe_iavg 0 {iavg}
vprobe_tdata probe_tdata 0 {tdata}
vprobe_bits probe_bits 0 {data_bits}
.csparam tstop={tstop}
.save v(outp) v(outn) v(ready) v(vdd) i(vdd) v(probe_iavg) v(probe_tdata) v(probe_bits)

.control
* The largest step is 2^-36 s. A decimal step such as 10 ps is not a whole number of ulps of
* the time between 477 and 954 ns, so a run of full steps ends about 1e-20 s short of the next
* clock or light breakpoint, and the forced step of that size does not converge in the kit's
* standard cells on vddd ("timestep too small" on vvddd#branch). A power of two adds exactly.
tran 10p $&tstop 0 14.551915228366852p
let difference = v(outp) - v(outn)
wrdata eye.txt difference
let iavg_value = v(probe_iavg)[0]
let tdata_value = v(probe_tdata)[0]
let bits_value = v(probe_bits)[0]
echo "iavg $&iavg_value" > eye.par
echo "tdata $&tdata_value" >> eye.par
echo "ui 800e-12" >> eye.par
echo "bits $&bits_value" >> eye.par
echo "stop $&tstop" >> eye.par

* analog supply while receiving, over the eleven whole PRBS7 periods after the first
let period = 127 * 800e-12
let window_start = tdata_value + period
let window_stop = tdata_value + 12 * period
.endc
.include $ROOT/tb/measure/supply_power.control
.end
