* prbs: whole receiver woken by its sequencer, then two periods of PRBS7 at 1.25 Gb/s
.param iavg=5e-6 cnt=7
.param treset=10n tpd=20n pd_final=0 tdata=260n
.include $ROOT/tb/top_rig.spice
.include $ROOT/build/stim/prbs7.spice

* light levels 2/11 and 20/11 of the average (10 dB extinction), the average before the data
blight light 0 v={iavg*1e6*2/11} * (1 + 9 * v(pattern))
vprobe_iavg probe_iavg 0 {iavg}
vprobe_tdata probe_tdata 0 {tdata}
.save v(outp) v(outn) v(ready) v(vdd) i(vdd) v(probe_iavg) v(probe_tdata)

.control
tran 10p 470n 0 10p
let difference = v(outp) - v(outn)
wrdata eye.txt difference
let iavg_value = v(probe_iavg)[0]
let tdata_value = v(probe_tdata)[0]
echo "iavg $&iavg_value" > eye.par
echo "tdata $&tdata_value" >> eye.par
echo "ui 800e-12" >> eye.par

* analog supply while receiving
let window_start = 250e-9
let window_stop = 470e-9
.endc
.include $ROOT/tb/measure/supply_power.control
.end
